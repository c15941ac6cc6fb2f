"""Study of the bias block."""

import argparse
import functools
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pecktap import coefficient  # noqa: E402
from pecktap.blocks import BIAS, BIAS_REF, bias_subckt  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
EXTRACTED = ROOT / "build/signoff/bias/netlists/bias.spice"

# the locked corners of the bias block: process, temperature and resistor corner
CORNERS = {
    "tt_27": ("tt", 27, "typical"), "tt_cold": ("tt", -40, "typical"), "tt_hot": ("tt", 85, "typical"),
    "ss_cold": ("ss", -40, "high"), "ss_hot": ("ss", 85, "high"),
    "ff_cold": ("ff", -40, "low"), "ff_hot": ("ff", 85, "low"),
}

# every combination of transistor corner, resistor corner and temperature
CROSSINGS = {f"{process}_{res}_{temp}": (process, temp, res)
             for process in ("tt", "ss", "ff", "sf", "fs")
             for res in ("typical", "high", "low")
             for temp in (-40, 27, 85)}

# the crossing that each locked corner is
CROSSING_OF = {corner: f"{process}_{res}_{temp}" for corner, (process, temp, res) in CORNERS.items()}

# the resistor as signoff simulates it, and with its body's temperature coefficient applied
VIEWS = ("flat", "tc")

# branches of the block, which the benches load
BRANCHES = 8

MC_CORNERS = ("tt_27", "ff_hot")
MC_SEEDS = tuple(range(1, 31))

BUDGET_SPAN = 2.0
BUDGET_MARGIN = 0.050
BUDGET_SETTLE = 1.0
BUDGET_INJECTED = 0.1

NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
POLARITY = {NFET: "n", PFET: "p"}

# every mirror, cascode and diode, by polarity and its drain, gate and source block nets, where "#" stands
# for the number of a branch
ROLES = {
    ("p", "VBP", "VBP", "VDD"): "P3",
    ("p", "XREF_X4", "VBP", "VDD"): "P4",
    ("p", "VCN", "VBP", "VDD"): "VCN source",
    ("p", "VCP", "VCP", "VDD"): "VCP diode",
    ("p", "VBN", "VCP", "XREF_X4"): "P4C",
    ("n", "VBP", "VCN", "XREF_X2"): "N2C",
    ("n", "XREF_X2", "VBN", "XREF_S2"): "M2",
    ("n", "VBN", "VBN", "VSS"): "N1",
    ("n", "IBIAS_TEST", "VBN", "VSS"): "copy",
    ("n", "VCP", "VBN", "VSS"): "VCP source",
    ("n", "VCN", "VCN", "VSS"): "VCN diode",
    ("n", "XTREE_XI", "VBN", "VSS"): "tree copy",
    ("n", "XTREE_VT", "VCN", "XTREE_XI"): "tree copy cascode",
    ("p", "XTREE_VT", "XTREE_VT", "VDD"): "tree diode",
    ("p", "BR#", "XTREE_VT", "VDD"): "tree output",
    ("p", "VCNB", "XTREE_VT", "VDD"): "VCNB source",
    ("n", "VCNB", "VCNB", "VSS"): "VCNB diode",
    ("p", "VBN#", "VCP", "BR#"): "branch cascode",
    ("n", "VBN#", "VBN#", "VSS"): "VBN diode",
    ("n", "XEND#_XC", "VBN#", "VSS"): "VBN copy",
    ("n", "VBP#", "VCNB", "XEND#_XC"): "copy cascode",
    ("p", "VBP#", "VBP#", "VDD"): "VBP diode",
}

# the roles that every branch has once
BRANCH_ROLES = {name for key, name in ROLES.items() if any("#" in net for net in key)}

# the start-up's switches, which are meant to sit in triode or off
STARTUP = {
    ("p", "XREF_SU", "VSS", "VDD"), ("n", "XREF_SU", "VBN", "VSS"), ("n", "VBP", "XREF_SU", "VSS"),
    ("n", "VCP", "XREF_SU", "VSS"),
    # the tree's and the branch ends' boosters, which are off once the block has settled
    ("p", "XTREE_H2", "XTREE_VT", "VDD"), ("n", "XTREE_H2", "VBN", "VSS"), ("p", "XTREE_G2", "XTREE_H2", "VDD"),
    ("n", "XTREE_G2", "XTREE_H2", "VSS"), ("n", "XTREE_VT", "XTREE_G2", "VSS"),
    ("p", "XEND#_H", "VCP", "VDD"), ("n", "XEND#_H", "VBN#", "VSS"), ("p", "XEND#_G", "XEND#_H", "VDD"),
    ("n", "XEND#_G", "XEND#_H", "VSS"), ("p", "VBN#", "XEND#_G", "VDD"),
}

# a branch's own nets, and the number they carry
BRANCH_NET = re.compile(r"^(VBN|VBP|BR|XEND)(\d+)(_.*)?$")

# the bench's reading of IREF at 1.1 V against the margin run's
AGREEMENT = 0.01


class StudyError(RuntimeError):
    pass


def header(process, temp, res, vdd=1.2, seed=None):
    """Model lines of a corner, as signoff writes them, with mismatch on when a seed is given."""
    short = {"typical": "nom"}.get(res, res)
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{short}.spice",
             f"continuous/parameters_cap_{short}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{res}.spice", f"rescap/res_{res}__cap_{res}__lin.spice"]
    lines += [f".include {KIT / name}" for name in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines + [f".temp {temp}", f".param vdd={vdd}", ""])


def subcircuits(cells):
    """Each subcircuit of a netlist: its ports and its lines."""
    found, current = {}, None
    for line in cells.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


@functools.lru_cache(maxsize=4)
def devices(cells, top="bias"):
    """Each transistor of the block: path, polarity, model and its drain, gate and source block nets.

    The hierarchy is flattened with the extractor's naming, so that a part's own
    net reads as the instance and the net (XTREE_VT), and both netlists give the
    same names. Extracted nets carry a suffix after a double underscore. Devices
    whose drain and source are one net (dummies and the decoupling bank) are left out.
    """
    bodies = subcircuits(cells)
    if top not in bodies:
        raise StudyError(f"the netlist has no {top} subcircuit")
    found = []

    def walk(name, path, nets):
        def block(net):
            net = net.split("__")[0].upper()
            return nets.get(net, "_".join(path + [net]).upper())

        for words in bodies[name][1]:
            if words[0][0] not in "Xx":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and nodes[4] in POLARITY:
                drain, gate, source = (block(net) for net in nodes[:3])
                if drain != source:
                    found.append((".".join(path + [words[0]]).lower(), POLARITY[nodes[4]], nodes[4], drain, gate,
                                  source))
            elif nodes[-1].lower() in bodies:
                ports = bodies[nodes[-1].lower()][0]
                walk(nodes[-1].lower(), path + [words[0]], dict(zip(ports, (block(net) for net in nodes[:-1]))))

    ports = bodies[top][0]
    walk(top, [], dict(zip(ports, ports)))
    return tuple(found)


def pattern(net, numbers):
    """The net with its branch number replaced by '#', which is added to numbers."""
    match = BRANCH_NET.match(net)
    if not match:
        return net
    numbers.add(int(match.group(2)))
    return f"{match.group(1)}#{match.group(3) or ''}"


def role(polarity, drain, gate, source):
    """The device's role and its branch (None outside the branches), or None for a start-up switch."""
    numbers = set()
    nets = [pattern(net, numbers) for net in (drain, gate, source)]
    for key in ((polarity, *nets), (polarity, nets[2], nets[1], nets[0])):
        if key in ROLES and len(numbers) <= 1:
            return ROLES[key], next(iter(numbers), None)
        if key in STARTUP:
            return None
    raise StudyError(f"no role for a {polarity}fet with drain {drain}, gate {gate}, source {source}")


def ramp(level):
    """A 1 us supply ramp in ten pieces, as in the supply bench."""
    return "pwl(0 0 " + " ".join(f"{step / 10:g}u {level * step / 10:.6g}" for step in range(1, 11)) + ")"


def margin_body(cells, vdd=1.1):
    """Starts the block on a ramp to vdd and prints |vds| - |vdsat| of every mirror, cascode and diode."""
    probes = []
    for index, (instance, polarity, model, drain, gate, source) in enumerate(devices(cells)):
        path = f"@m.x1.{instance}.m{model}"
        if role(polarity, drain, gate, source) is not None:
            probes += [f"let margin_{index} = abs({path}[vds]) - abs({path}[vdsat])", f"print margin_{index}"]
        elif gate == "XREF_SU":
            probes += [f"let injector_{index} = 1e9 * abs({path}[id])", f"print injector_{index}"]
    nets = {"VDD": "vdd", "VSS": "0", "IBIAS_TEST": "ibias"}
    ports = " ".join(nets.get(port, port.lower()) for port in subcircuits(cells)["bias"][0])
    return (f".options klu\nVdd vdd 0 {ramp(vdd)}\nX1 {ports} bias\nVout ibias 0 0.6\n"
            ".control\noption method=gear\ntran 10n 20u 0 1u uic\n"
            "let iref_ua = -1e6 * i(Vout)[length(time) - 1]\nprint iref_ua\n" + "\n".join(probes) + "\n.endc\n.end\n")


def bench_body(name):
    return (ROOT / "benches" / name).read_text().split("\n", 1)[1]


def block_shim(vbn=(0.68,) * BRANCHES, vbp=(0.6,) * BRANCHES):
    """A stand-in of the bias block around the reference, for the benches that instantiate the block.

    Each branch's VBN is held at vbn[k] above VSS and its VBP at vbp[k] below
    VDD by ideal sources, so that the benches' branch loads and cells run. A
    value may be a source's whole specification, such as a pwl.
    """
    nets = [f"VBN{k}" for k in range(1, BRANCHES + 1)] + [f"VBP{k}" for k in range(1, BRANCHES + 1)]
    lines = [f".subckt bias VDD VSS IBIAS_TEST {' '.join(nets)}", "X1 VDD VSS IBIAS_TEST VBN VBP VCN VCP bias_ref"]
    for k in range(1, BRANCHES + 1):
        lines.append(f"VN{k} VBN{k} VSS {vbn[k - 1]}")
        lines.append(f"VP{k} VDD VBP{k} {vbp[k - 1]}")
    # the benches decouple each VBN, which the ideal sources above make moot
    lines += [".ends", ".subckt bias_decap VSS VBN", "C1 VBN VSS 1p"]
    return "\n".join(lines + [".ends", ""])


# the start-up bench's three cases, and the study's six: ramps and steps to 1.1, 1.2 and 1.3 V
BENCH_CASES = ("set rises = ( 1u 10n 10n )", "set offsets = ( 0 -0.1 0.1 )", "foreach case 1 2 3")
STUDY_CASES = ("set rises = ( 1u 1u 1u 10n 10n 10n )", "set offsets = ( -0.1 0 0.1 -0.1 0 0.1 )",
               "foreach case 1 2 3 4 5 6")


def startup_body():
    body = bench_body("startup.sp")
    for bench, study in zip(BENCH_CASES, STUDY_CASES):
        if body.count(bench) != 1:
            raise StudyError(f"benches/startup.sp has no line '{bench}'")
        body = body.replace(bench, study)
    return body


def run(folder, title, head, cells, body, view):
    """Runs one deck in its own folder on one thread; returns each printed name's values in order."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if view == "tc":
        head = coefficient.scale_header(head, folder)
    stdout = coefficient.run(f"* {title}\n{head}{cells}\n{body}", folder, timeout=3600)
    values = {}
    for name, value in coefficient.figures(stdout):
        values.setdefault(name, []).append(value)
    if not values:
        raise StudyError(f"no figures in {folder}")
    return values


def margins(cells, values):
    """The least margin of each role, with the device that has it and its branch."""
    least, found = {}, set()
    for index, (instance, polarity, model, drain, gate, source) in enumerate(devices(cells)):
        named = role(polarity, drain, gate, source)
        if named is None:
            continue
        if f"margin_{index}" not in values:
            raise StudyError(f"no margin printed for {instance}")
        found.add(named)
        name, branch = named
        where = instance if branch is None else f"branch {branch} {instance}"
        least[name] = min(least.get(name, (math.inf, "")), (values[f"margin_{index}"][0], where))
    expected = {(name, branch if name in BRANCH_ROLES else None) for name in ROLES.values()
                for branch in range(1, BRANCHES + 1)}
    missing = sorted(f"{name} {branch}" if branch else name for name, branch in expected - found)
    if missing:
        raise StudyError(f"no device found for {', '.join(missing)}")
    return least


def injected(values):
    """What the start-up's injectors still carry, as a share of IREF (%)."""
    currents = [value[0] for name, value in values.items() if name.startswith("injector_")]
    if not currents:
        raise StudyError("no injector current printed")
    return 100 * sum(currents) * 1e-3 / values["iref_ua"][0]


def plain(length):
    """An uncascoded beta multiplier with mirrors of the given length, at fixed W/L.

    It has no start-up, so it is swept in DC from a hint of the running state.
    """
    def device(name, model, drain, gate, source, body, w_over_l):
        return f"X{name} {drain} {gate} {source} {body} {model} w={w_over_l * length:g} l={length:g}"
    lines = [".subckt bias_ref VDD VSS IBIAS_TEST VBN VBP VCN VCP", "RVCN VCN VSS 1meg", "RVCP VCP VSS 1meg",
             device("N1", NFET, "VBN", "VBN", "VSS", "VSS", 3.5),
             device("N5", NFET, "IBIAS_TEST", "VBN", "VSS", "VSS", 3.5),
             device("M2", NFET, "VBP", "VBN", "S2", "VSS", 14.0),
             device("P3", PFET, "VBP", "VBP", "VDD", "VDD", 14.0),
             device("P4", PFET, "VBN", "VBP", "VDD", "VDD", 14.0),
             "XR S2 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=4",
             ".ends", ""]
    return "\n".join(lines)


DC_BODY = (".option reltol=1e-4\n.nodeset v(vbn)=0.6 v(vbp)=0.45\n"
           "Vdd vdd 0 1.2\nX1 vdd 0 ibias vbn vbp vcn vcp bias_ref\nVout ibias 0 0.6\n"
           ".control\ndc Vdd 1.1 1.3 0.01\nlet iref = -i(Vout)\nmeas dc iref_nom find iref at=1.2\n"
           "meas dc iref_max max iref\nmeas dc iref_min min iref\n"
           "let iref_change_pct = 100 * (iref_max - iref_min) / iref_nom\nprint iref_change_pct\n"
           ".endc\n.end\n")


def hand_iref():
    """IREF of the beta multiplier by the square law, from the kit's tt nfet model and resistor equations."""
    diode = next(row for row in BIAS_REF.rows() if row.name.endswith("_n"))
    models = (KIT / "continuous/models_fet.spice").read_text()
    block = None
    for match in re.finditer(r"\.model nlowvt_model\.\d+ nmos(.*?)(?=\.model|\.ends)", models, re.S):
        text = match.group(1)
        get = lambda key: float(re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", text).group(1))
        if get("lmin") <= diode.l * 1e-6 <= get("lmax") and get("wmin") <= diode.w * 1e-6 <= get("wmax"):
            block = (get("u0"), get("toxe"))
    if block is None:
        raise RuntimeError(f"no nlowvt bin holds l = {diode.l} um, w = {diode.w} um")
    u0, toxe = block
    mu_cox = u0 * 3.9 * 8.854e-12 / toxe
    w_over_l = 2 * diode.w / diode.l * diode.fingers("VBN")
    k = next(row for row in BIAS_REF.rows() if row.name.endswith("_m2")).fingers("X2") / diode.fingers("VBN")

    # the resistor's body and two heads, at tt and 27 C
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


def verdict(name, worst, where, limit, least=False):
    met = worst >= limit if least else worst <= limit
    sense = "at least" if least else "at most"
    return f"budget {name}: {'met' if met else 'MISSED'}, worst {worst:.4g} at {where} ({sense} {limit:g})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/study")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED,
                        help="the extracted netlist, as `signoff run signoff/bias.toml` leaves it")
    parser.add_argument("--only-netlist", choices=("schematic", "extracted"),
                        help="run the study on one netlist only")
    parser.add_argument("--crossings", nargs="+", choices=list(CROSSINGS), metavar="CROSSING",
                        help="run these crossings only, and the locked corners and seeds among them")
    parser.add_argument("--seeds", type=int, default=len(MC_SEEDS), choices=range(0, len(MC_SEEDS) + 1),
                        metavar="COUNT", help=f"mismatch seeds at each corner (0 to {len(MC_SEEDS)})")
    args = parser.parse_args(argv)
    netlists = {}
    if args.only_netlist != "extracted":
        netlists["schematic"] = bias_subckt(BIAS)
    if args.only_netlist != "schematic":
        if not args.extracted.is_file():
            parser.error(f"no extracted netlist {args.extracted}: run `signoff run signoff/bias.toml` first")
        netlists["extracted"] = args.extracted.read_text()
    for name, cells in netlists.items():
        try:
            margins(cells, {f"margin_{i}": [0.0] for i in range(len(devices(cells)))})
        except StudyError as error:
            parser.error(f"the {name} netlist: {error}")

    # the chosen crossings, and the locked corners and mismatch corners among them
    crossings = {name: CROSSINGS[name] for name in CROSSINGS if name in (args.crossings or CROSSINGS)}
    corners = {name: value for name, value in CORNERS.items() if CROSSING_OF[name] in crossings}
    mc_corners = [corner for corner in MC_CORNERS if corner in corners]
    seeds = MC_SEEDS[:args.seeds]

    # write each netlist once for the decks to include, since the extracted one is 2.5 MB
    included = {}
    for netlist, cells in netlists.items():
        target = (args.out / f"{netlist}.spice").resolve()
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(cells)
        included[netlist] = f".include {target}"

    # every deck of the study, each in its own folder, every bench but the plain one on the whole block
    margin_bodies = {netlist: margin_body(cells) for netlist, cells in netlists.items()}
    jobs = {}
    for length in (1, 2, 4, 8, 16):
        for corner, (process, temp, res) in corners.items():
            jobs[("plain", length, corner)] = (args.out / f"plain_l{length}" / corner, f"plain L = {length} um",
                                               header(process, temp, res), plain(length), DC_BODY, "flat")
    for netlist, cells in included.items():
        for view in VIEWS:
            for corner, (process, temp, res) in crossings.items():
                folder = args.out / netlist / view / corner
                jobs[("supply", netlist, view, corner)] = (folder / "supply", "supply", header(process, temp, res),
                                                          cells, bench_body("supply.sp"), view)
                jobs[("margin", netlist, view, corner)] = (folder / "margin", "margins at 1.1 V",
                                                          header(process, temp, res), cells, margin_bodies[netlist],
                                                          view)
            for corner, (process, temp, res) in corners.items():
                jobs[("startup", netlist, view, corner)] = (args.out / netlist / view / corner / "startup", "startup",
                                                           header(process, temp, res), cells, startup_body(), view)
                if corner in mc_corners:
                    for seed in seeds:
                        jobs[("mc", netlist, view, corner, seed)] = (
                            args.out / netlist / view / corner / f"seed{seed}", f"supply, seed {seed}",
                            header(process, temp, res, seed=seed), cells, bench_body("supply.sp"), view)
    print(f"bias study: {len(jobs)} ngspice runs on {args.workers} workers", flush=True)

    # a run that fails is kept as its error, and reported
    def attempt(job):
        try:
            return run(*job)
        except (coefficient.CoefficientError, StudyError, subprocess.TimeoutExpired) as error:
            return error

    with ThreadPoolExecutor(args.workers) as pool:
        futures = {key: pool.submit(attempt, job) for key, job in jobs.items()}
        results = {}
        for done, (key, future) in enumerate(futures.items(), 1):
            results[key] = future.result()
            if done % 100 == 0:
                print(f"  {done} of {len(jobs)} runs done", flush=True)
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}

    def good(key):
        return key in results and key not in failed

    # a bench whose IREF at 1.1 V disagrees with the margin run's has left the running state
    for netlist in netlists:
        for view in VIEWS:
            for corner in crossings:
                supply, margin = ("supply", netlist, view, corner), ("margin", netlist, view, corner)
                if good(supply) and good(margin):
                    bench = results[supply]["iref_low"][0] * 1e6
                    held = results[margin]["iref_ua"][0]
                    if abs(bench - held) > AGREEMENT * held:
                        failed[supply] = StudyError(f"IREF at 1.1 V reads {bench:.3f} uA in the bench and "
                                                    f"{held:.3f} uA in the margin run")

    # the least margin of each role and its device, for every margin run that gave figures
    least = {key: margins(netlists[key[1]], value) for key, value in results.items()
             if key[0] == "margin" and good(key)}

    def weakest(key):
        """The least margin of a margin run, and where it is."""
        name = min(least[key], key=least[key].get)
        value, device = least[key][name]
        return value, name, device

    # span of the plain reference over 1.1 V to 1.3 V against its mirror length
    rows = []
    for length in (1, 2, 4, 8, 16):
        rows.append([f"{length} um"] + [f"{results[('plain', length, c)]['iref_change_pct'][0]:.2f}"
                                         if good(("plain", length, c)) else "failed" for c in corners])
    print(table("Span of IREF over 1.1 V to 1.3 V (%), uncascoded, by mirror length", ["L"] + list(corners),
                rows))

    # the locked corners: current, spans, start-up and the least margin, for each netlist and view
    budgets = []
    for netlist in netlists:
        for view in VIEWS:
            rows = []
            for corner in corners:
                crossing = CROSSING_OF[corner]
                keys = [("supply", netlist, view, crossing), ("startup", netlist, view, corner),
                        ("margin", netlist, view, crossing)]
                if not all(good(key) for key in keys):
                    rows.append([corner, "failed"] + [""] * 6)
                    continue
                supply, startup, margin = (results[key] for key in keys)
                lowest, name, device = weakest(keys[2])
                rows.append([corner, f"{supply['iref_ua'][0]:.2f}", f"{supply['iref_change_pct'][0]:.2f}",
                             f"{supply['branch_change_pct'][0]:.2f}",
                             " ".join(f"{value:.2f}" for value in startup["settle_us"]),
                             f"{lowest:.3f}", f"{name} ({device})", f"{injected(margin):.1e}"])
            print(table(f"Locked corners, {netlist}, {view} resistor",
                        ["corner", "IREF (uA)", "span (%)", "branch span (%)",
                         "settling (us): ramp to 1.1 1.2 1.3 V, step to 1.1 1.2 1.3 V",
                         "least margin at 1.1 V (V)", "device", "injected at 1.1 V (% of IREF)"], rows))
            settles = [(max(results[("startup", netlist, view, c)]["settle_us"]), c) for c in corners
                       if good(("startup", netlist, view, c))]
            if settles:
                budgets.append(verdict(f"start-up, {netlist}, {view}", *max(settles), BUDGET_SETTLE))
            left = [(injected(results[("margin", netlist, view, CROSSING_OF[c])]), c) for c in corners
                    if good(("margin", netlist, view, CROSSING_OF[c]))]
            if left:
                budgets.append(verdict(f"injected share of IREF (%), {netlist}, {view}", *max(left), BUDGET_INJECTED))

    # margins of each role over the locked corners and over every crossing
    locked = tuple(CROSSING_OF[c] for c in corners)
    for netlist in netlists:
        rows = []
        for name in dict.fromkeys(ROLES.values()):
            row = [name]
            for view in VIEWS:
                for group in (locked, tuple(crossings)):
                    found = [(*least[("margin", netlist, view, c)][name], c)
                             for c in group if ("margin", netlist, view, c) in least]
                    if found:
                        value, device, corner = min(found)
                        row.append(f"{value:.3f} {corner} ({device})")
                    else:
                        row.append("failed")
            rows.append(row)
        print(table(f"Least saturation margin |vds| - |vdsat| at 1.1 V (V), {netlist}",
                    ["role", "flat, locked", "flat, crossings", "tc, locked", "tc, crossings"], rows))
        for view in VIEWS:
            for group, label in ((locked, "locked corners"), (tuple(crossings), "crossings")):
                found = []
                for corner in group:
                    if ("margin", netlist, view, corner) in least:
                        value, name, device = weakest(("margin", netlist, view, corner))
                        found.append((value, f"{corner} ({name}, {device})"))
                if found:
                    budgets.append(verdict(f"margin of all {len(ROLES)} roles, {netlist}, {view}, {label}",
                                           *min(found), BUDGET_MARGIN, least=True))

    # spans of IREF and of the branch currents at every crossing
    for netlist in netlists:
        rows = []
        for corner in crossings:
            row = [corner]
            for view in VIEWS:
                key = ("supply", netlist, view, corner)
                row += ([f"{results[key][name][0]:.2f}" for name in ("iref_ua", "iref_change_pct",
                                                                     "branch_change_pct")]
                        if good(key) else ["failed", "", ""])
            rows.append(row)
        print(table(f"Crossings, {netlist}", ["corner", "IREF flat (uA)", "span flat (%)", "branch span flat (%)",
                                              "IREF tc (uA)", "span tc (%)", "branch span tc (%)"], rows))
        for view in VIEWS:
            for name, label in (("iref_change_pct", "line regulation"),
                                ("branch_change_pct", "branch line regulation")):
                found = [(results[("supply", netlist, view, c)][name][0], c) for c in crossings
                         if good(("supply", netlist, view, c))]
                if found:
                    budgets.append(verdict(f"{label}, {netlist}, {view}, crossings", *max(found), BUDGET_SPAN))

    # mismatch: fixed seeds at two corners
    rows = []
    for netlist in netlists:
        for view in VIEWS:
            for corner in mc_corners:
                keys = [("mc", netlist, view, corner, seed) for seed in seeds]
                irefs = [results[key]["iref_ua"][0] for key in keys if good(key)]
                spans = [results[key]["iref_change_pct"][0] for key in keys if good(key)]
                lost = [key[-1] for key in keys if not good(key)]
                if len(irefs) < 2:
                    rows.append([netlist, view, corner, f"{len(irefs)} of {len(keys)}"] + [""] * 4)
                    continue
                mean = statistics.mean(irefs)
                rows.append([netlist, view, corner, f"{len(irefs)} of {len(keys)}"
                             + (f" (seeds {', '.join(map(str, lost))} failed)" if lost else ""),
                             f"{mean:.2f}", f"{100 * statistics.stdev(irefs) / mean:.2f}",
                             f"{statistics.mean(spans):.2f}", f"{min(spans):.2f} to {max(spans):.2f}"])
    print(table(f"Mismatch, {len(seeds)} fixed seeds", ["netlist", "view", "corner", "seeds run", "IREF mean (uA)",
                                                        "IREF sigma (%)", "span mean (%)", "span range (%)"], rows))

    iref, mu_cox, resistance = hand_iref()
    if good(("supply", "schematic", "flat", "tt_typical_27")):
        simulated = results[("supply", "schematic", "flat", "tt_typical_27")]["iref_nom"][0]
        print(f"hand formula at tt_27: mu_n Cox = {mu_cox * 1e6:.1f} uA/V2, R = {resistance:.0f} Ohm, "
              f"IREF = {iref * 1e6:.2f} uA; simulated {simulated * 1e6:.2f} uA, ratio {simulated / iref:.3f}\n")

    print("\n".join(budgets))
    for key, error in sorted(failed.items(), key=lambda item: str(item[0])):
        print(f"failed: {' '.join(map(str, key))}: {str(error).splitlines()[0]}")
    print(f"bias study: {len(jobs) - len(failed)} of {len(jobs)} runs gave figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
