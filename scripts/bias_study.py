"""Schematic study of the constant-gm reference."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pecktap.blocks import BIAS_REF, reference_subckt  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# the locked corners of the bias block: process, temperature, resistor and capacitor corner
CORNERS = {
    "tt_27": ("tt", 27, "typical"), "tt_cold": ("tt", -40, "typical"), "tt_hot": ("tt", 85, "typical"),
    "ss_cold": ("ss", -40, "high"), "ss_hot": ("ss", 85, "high"),
    "ff_cold": ("ff", -40, "low"), "ff_hot": ("ff", 85, "low"),
}

NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"

# devices whose saturation margin the headroom table shows, one stripe of each
WATCHED = {
    "P3": "xp_x3_1a", "P3C": "xp3c_vbp_1a", "P4": "xp_x4_1a", "P4C": "xp4c_vbn_1a",
    "M2": "xm2_x2_1a", "N2C": "xn2c_vbp_1a", "copy": "xn_ibias_test_1a",
}


def header(corner):
    """Model lines of a corner, as signoff writes them."""
    process, temp, res = CORNERS[corner]
    short = {"typical": "nom"}.get(res, res)
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{short}.spice",
             f"continuous/parameters_cap_{short}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{res}.spice", f"rescap/res_{res}__cap_{res}__lin.spice"]
    lines += [f".include {KIT / name}" for name in files]
    return "\n".join(lines + [f".temp {temp}", ".param vdd=1.2", ""])


def run(folder, deck):
    """Runs one deck in its own folder on one thread and returns its 'name = value' lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        values[name] = float(value)
    if result.returncode or not values:
        raise RuntimeError(f"ngspice failed in {folder}; see run.log there")
    return values


def plain(length):
    """An uncascoded beta multiplier with mirrors of the given length, at the final design's W/L.

    It has no start-up, so it is swept in DC from a hint of the running state.
    """
    def device(name, model, drain, gate, source, body, w_over_l):
        return f"X{name} {drain} {gate} {source} {body} {model} w={w_over_l * length:g} l={length:g}"
    lines = [".subckt bias_ref VDD VSS IBIAS_TEST VBN VBP",
             device("N1", NFET, "VBN", "VBN", "VSS", "VSS", 3.5),
             device("N5", NFET, "IBIAS_TEST", "VBN", "VSS", "VSS", 3.5),
             device("M2", NFET, "VBP", "VBN", "S2", "VSS", 14.0),
             device("P3", PFET, "VBP", "VBP", "VDD", "VDD", 14.0),
             device("P4", PFET, "VBN", "VBP", "VDD", "VDD", 14.0),
             "XR S2 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4",
             ".ends", ""]
    return "\n".join(lines)


def supply_deck(corner, cells, extra=""):
    bench = (ROOT / "benches/supply.sp").read_text().split("\n", 1)[1]
    return f"* study at {corner}\n{header(corner)}{cells}\n{extra}\n{bench}"


def dc_deck(corner, cells, hint=""):
    """The supply span by a DC sweep, the second method against the bench's slow ramp."""
    return (f"* dc sweep at {corner}\n{header(corner)}{cells}\n.option reltol=1e-4\n{hint}\n"
            "Vdd vdd 0 1.2\nX1 vdd 0 ibias vbn vbp bias_ref\nVout ibias 0 0.6\n"
            ".control\ndc Vdd 1.1 1.3 0.01\nlet iref = -i(Vout)\nmeas dc iref_nom find iref at=1.2\n"
            "meas dc iref_max max iref\nmeas dc iref_min min iref\n"
            "let iref_change_pct = 100 * (iref_max - iref_min) / iref_nom\nprint iref_change_pct\n"
            "print iref_nom\n"
            ".endc\n.end\n")


def headroom_deck(corner, cells):
    """The final design at 1.1 V: each watched device's drain-source voltage over its saturation voltage."""
    probes = []
    for name, instance in WATCHED.items():
        model = "msky130_fd_pr__pfet_01v8_lvt" if name.startswith("P") else "msky130_fd_pr__nfet_01v8_lvt"
        path = f"@m.x1.{instance}.{model}"
        probes.append(f"let margin_{name.lower()} = abs({path}[vds]) - abs({path}[vdsat])")
        probes.append(f"print margin_{name.lower()}")
    probes += ["let injector_na = 1e9 * (@m.x1.xinj_vbp_1a.msky130_fd_pr__nfet_01v8_lvt[id] + "
               "@m.x1.xinj_vbp_1b.msky130_fd_pr__nfet_01v8_lvt[id] + "
               "@m.x1.xinj_vcp_1a.msky130_fd_pr__nfet_01v8_lvt[id] + "
               "@m.x1.xinj_vcp_1b.msky130_fd_pr__nfet_01v8_lvt[id])",
               "print injector_na", "let iref_ua = -1e6 * i(Vout)", "print iref_ua",
               "let su_mv = 1000 * v(x1.su)", "print su_mv"]
    return (f"* headroom at {corner}\n{header(corner)}{cells}\n.option reltol=1e-4\n"
            "Vdd vdd 0 1.1\nX1 vdd 0 ibias vbn vbp bias_ref\nVout ibias 0 0.6\n"
            ".control\nop\n" + "\n".join(probes) + "\n.endc\n.end\n")


def without_startup(cells):
    """The final design with its injectors taken out, to see what they leave in the reference."""
    return "\n".join(line for line in cells.splitlines() if not line.startswith("XINJ_"))


def hand_iref():
    """IREF of the beta multiplier by the square law, from the kit's tt nfet model and resistor equations."""
    models = (KIT / "continuous/models_fet.spice").read_text()
    block = None
    for match in re.finditer(r"\.model nlowvt_model\.\d+ nmos(.*?)(?=\.model|\.ends)", models, re.S):
        text = match.group(1)
        get = lambda key: float(re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", text).group(1))
        if get("lmin") <= 8e-6 <= get("lmax") and get("wmin") <= 14e-6 <= get("wmax"):
            block = (get("u0"), get("toxe"))
    if block is None:
        raise RuntimeError("no nlowvt bin holds l = 8 um, w = 14 um")
    u0, toxe = block
    mu_cox = u0 * 3.9 * 8.854e-12 / toxe
    w_over_l = 2 * 14.0 / 8.0
    k = 4.0

    # the resistor's body and two heads; the simulator applies no temperature coefficient to this
    # model's expression-valued resistors, so the nominal figure holds at 27 C too
    w, l = BIAS_REF.resistor.w, BIAS_REF.resistor.l
    weff, leff = w - 0.056, l - 0.0592
    resistance = 2000.0 * leff / weff + 2 * 188.2 / (weff + 1.41)
    iref = 2 / (mu_cox * w_over_l * resistance ** 2) * (1 - 1 / math.sqrt(k)) ** 2
    return iref, mu_cox, resistance


def table(title, columns, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(columns, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [title, "", rule, "  ".join(str(c).ljust(w) for c, w in zip(columns, widths)), rule]
    out += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)) for row in rows]
    return "\n".join(out + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/study")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    cells = reference_subckt(BIAS_REF)
    jobs = {}
    for length in (1, 2, 4, 8, 16):
        for corner in CORNERS:
            jobs[("plain", length, corner)] = (args.out / f"plain_l{length}" / corner,
                                               dc_deck(corner, plain(length), ".nodeset v(vbn)=0.6 v(vbp)=0.45"))
    for corner in CORNERS:
        jobs[("final", corner)] = (args.out / "final" / corner, supply_deck(corner, cells))
        jobs[("headroom", corner)] = (args.out / "headroom" / corner, headroom_deck(corner, cells))
        jobs[("dc", corner)] = (args.out / "dc" / corner, dc_deck(corner, cells))
        # without its start-up the reference needs a hint to leave the zero-current state
        jobs[("bare", corner)] = (args.out / "bare" / corner,
                                  dc_deck(corner, without_startup(cells), ".nodeset v(vbn)=0.6 v(vbp)=0.45"))
    print(f"bias study: {len(jobs)} ngspice runs on {args.workers} workers")
    with ThreadPoolExecutor(args.workers) as pool:
        futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    # span of the plain reference over 1.1 V to 1.3 V against its mirror length
    rows = []
    for length in (1, 2, 4, 8, 16):
        rows.append([f"{length} um"] + [f"{results[('plain', length, c)]['iref_change_pct']:.2f}"
                                         for c in CORNERS])
    print(table("Span of IREF over 1.1 V to 1.3 V (%), uncascoded, by mirror length", ["L"] + list(CORNERS),
                rows))

    # the final design: current, span and what the start-up leaves in it
    rows = []
    for corner in CORNERS:
        final, bare, room = results[("final", corner)], results[("bare", corner)], results[("headroom", corner)]
        started = results[("dc", corner)]["iref_nom"]
        left = 100 * (started - bare["iref_nom"]) / bare["iref_nom"]
        rows.append([corner, f"{final['iref_ua']:.2f}", f"{final['iref_change_pct']:.2f}",
                     f"{results[('dc', corner)]['iref_change_pct']:.2f}", f"{room['su_mv']:.1f}",
                     f"{room['injector_na']:.4f}", f"{left:+.4f}"])
    print(table("Final design on the schematic", ["corner", "IREF (uA)", "span (%)", "span by DC sweep (%)",
                                                  "SU at 1.1 V (mV)", "injector at 1.1 V (nA)",
                                                  "IREF with start-up vs without (%)"], rows))

    rows = []
    for corner in CORNERS:
        room = results[("headroom", corner)]
        rows.append([corner] + [f"{room['margin_' + name.lower()]:.3f}" for name in WATCHED])
    print(table("Saturation margin |vds| - |vdsat| at 1.1 V (V)", ["corner"] + list(WATCHED), rows))

    iref, mu_cox, resistance = hand_iref()
    simulated = results[("final", "tt_27")]["iref_nom"]
    print(f"hand formula at tt_27: mu_n Cox = {mu_cox * 1e6:.1f} uA/V2, R = {resistance:.0f} Ohm, "
          f"IREF = {iref * 1e6:.2f} uA; simulated {simulated * 1e6:.2f} uA, ratio {simulated / iref:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
