"""Schematic study of the tap latch."""

import argparse
import pathlib
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from bias_study import CORNERS, header, table  # noqa: E402
from pecktap.tdc import latch_bench  # noqa: E402

NFET, PFET = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
SEEDS = tuple(range(1, 31))
EXTREMES = ("tt_27", "ss_cold", "ff_hot")


def flip_flop(sizes, front=True):
    """Static master-slave flip-flop; sizes maps each group to (nfet w, l, pfet w, l), total widths in um.
    Without front, the master's pass gate sits on the tap itself."""
    lines = [f".subckt {latch_bench.CELL} d clk q vdd vss"]

    def inverter(name, a, y, group):
        wn, ln, wp, lp = sizes[group]
        lines.append(f"XN{name} {y} {a} vss vss {NFET} w={wn:g} l={ln:g}")
        lines.append(f"XP{name} {y} {a} vdd vdd {PFET} w={wp:g} l={lp:g}")

    def pass_gate(name, a, b, ngate, pgate):
        wn, ln, wp, lp = sizes["passgate"]
        lines.append(f"XN{name} {b} {ngate} {a} vss {NFET} w={wn:g} l={ln:g}")
        lines.append(f"XP{name} {b} {pgate} {a} vdd {PFET} w={wp:g} l={lp:g}")

    # the front inverter, the clock pair, master, slave and output
    master_in = "d"
    if front:
        inverter(0, "d", "db", "data")
        master_in = "db"
    inverter(1, "clk", "ckb", "clock")
    inverter(2, "ckb", "ck", sizes.get("clock_buffer") and "clock_buffer" or "clock")
    pass_gate(3, master_in, "m1", "ckb", "ck")
    inverter(4, "m1", "m2", "forward")
    inverter(5, "m2", "m3", "keeper")
    pass_gate(6, "m3", "m1", "ck", "ckb")
    pass_gate(7, "m2", "s1", "ck", "ckb")
    inverter(8, "s1", "s2", "slave_forward" if "slave_forward" in sizes else "forward")
    inverter(9, "s2", "s3", "slave_keeper" if "slave_keeper" in sizes else "keeper")
    pass_gate(10, "s3", "s1", "ckb", "ck")
    inverter(11, "s2" if front else "s1", "q", "output")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def sense_amplifier(sizes):
    """pfet-input sense amplifier against VDD/2 with nfet and pfet cross-coupled pairs, and an SR latch of
    nfet pull-downs on cross-coupled inverters; the reference is a bench source inside the cell."""
    lines = [f".subckt {latch_bench.CELL} d clk q vdd vss", "Vref ref vss {vdd/2}"]

    def device(name, kind, drain, gate, source, group):
        width, length = sizes[group]
        model, body = (NFET, "vss") if kind == "n" else (PFET, "vdd")
        lines.append(f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}")

    device("C1N", "n", "ckb", "clk", "vss", "clock_n")
    device("C1P", "p", "ckb", "clk", "vdd", "clock_p")
    device("T", "p", "t", "ckb", "vdd", "tail")
    device("I1", "p", "x1", "d", "t", "pair")
    device("I2", "p", "x2", "ref", "t", "pair")
    device("N1", "n", "x1", "x2", "vss", "cross_n")
    device("N2", "n", "x2", "x1", "vss", "cross_n")
    device("P1", "p", "x1", "x2", "t", "cross_p")
    device("P2", "p", "x2", "x1", "t", "cross_p")
    device("Z1", "n", "x1", "ckb", "vss", "reset")
    device("Z2", "n", "x2", "ckb", "vss", "reset")
    device("S", "n", "nb", "x2", "vss", "pull")
    device("R", "n", "n", "x1", "vss", "pull")
    device("K1N", "n", "n", "nb", "vss", "latch_n")
    device("K1P", "p", "n", "nb", "vdd", "latch_p")
    device("K2N", "n", "nb", "n", "vss", "latch_n")
    device("K2P", "p", "nb", "n", "vdd", "latch_p")
    device("ON", "n", "q", "nb", "vss", "output_n")
    device("OP", "p", "q", "nb", "vdd", "output_p")
    device("DN", "n", "spare", "n", "vss", "output_n")
    device("DP", "p", "spare", "n", "vdd", "output_p")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def clock_sampled(sizes):
    """Flip-flop whose master samples through a pass gate on the clock pin itself, and whose master keeper is
    a clocked inverter enabled only after the buffered clock has turned."""
    lines = [f".subckt {latch_bench.CELL} d clk q vdd vss"]

    def device(name, kind, drain, gate, source, group):
        wn, ln, wp, lp = sizes[group]
        width, length, model, body = (wn, ln, NFET, "vss") if kind == "n" else (wp, lp, PFET, "vdd")
        lines.append(f"X{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}")

    def inverter(name, a, y, group):
        device(name + "N", "n", y, a, "vss", group)
        device(name + "P", "p", y, a, "vdd", group)

    inverter("F", "d", "db", "data")
    inverter("C1", "clk", "ckb", "clock")
    inverter("C2", "ckb", "ck", "clock")
    device("SWP", "p", "h", "clk", "db", "passgate")
    device("SWN", "n", "h", "ckb", "db", "passgate")
    inverter("M", "h", "g", "forward")
    device("KP1", "p", "ka", "g", "vdd", "keeper")
    device("KP2", "p", "h", "ckb", "ka", "keeper")
    device("KN2", "n", "h", "ck", "kb", "keeper")
    device("KN1", "n", "kb", "g", "vss", "keeper")
    device("TSN", "n", "s1", "ck", "g", "passgate")
    device("TSP", "p", "s1", "ckb", "g", "passgate")
    inverter("S", "s1", "s2", "keeper")
    device("LP1", "p", "la", "s2", "vdd", "keeper")
    device("LP2", "p", "s1", "ck", "la", "keeper")
    device("LN2", "n", "s1", "ckb", "lb", "keeper")
    device("LN1", "n", "lb", "s2", "vss", "keeper")
    inverter("O", "s2", "q", "output")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


MINIMUM = (0.84, 0.15, 0.84, 0.35)

# the chosen flip-flop
CHOSEN = {"data": (0.84, 0.15, 1.26, 0.35), "clock": MINIMUM, "passgate": MINIMUM,
          "forward": (2.52, 0.15, 0.84, 0.35), "keeper": MINIMUM, "output": MINIMUM}

SENSE = {"clock_n": (1.68, 0.15), "clock_p": (1.68, 0.35), "tail": (4.0, 0.35), "pair": (1.68, 0.35),
         "cross_n": (1.68, 0.15), "cross_p": (0.84, 0.35), "reset": (0.84, 0.15), "pull": (0.84, 0.15),
         "latch_n": (0.84, 0.15), "latch_p": (0.84, 0.35), "output_n": (0.84, 0.15), "output_p": (0.84, 0.35)}

# sizing attempts in the order they were run, each a netlist and what changed
ATTEMPTS = {
    "ff_wide_front": (flip_flop({**CHOSEN, "data": (1.68, 0.15, 0.84, 0.35), "clock": (1.68, 0.15, 1.68, 0.35),
                                 "forward": (1.68, 0.15, 1.68, 0.35)}),
                      "flip-flop, front inverter trip at about 0.62 V at tt_27, wide forward inverters"),
    "ff_min_forward": (flip_flop({**CHOSEN, "data": (1.68, 0.15, 0.84, 0.35), "clock": (1.68, 0.15, 1.68, 0.35),
                                  "forward": MINIMUM}),
                       "the same with minimum forward inverters"),
    "ff_direct": (flip_flop({**CHOSEN, "forward": (1.68, 0.15, 1.68, 0.35), "clock_buffer": (1.68, 0.15, 1.68, 0.35)},
                            front=False),
                  "no front inverter: the master's pass gate on the tap"),
    "ff_direct_strong_p": (flip_flop({**CHOSEN, "forward": (0.84, 0.15, 2.52, 0.35),
                                      "clock_buffer": (1.68, 0.15, 1.68, 0.35)}, front=False),
                           "no front inverter, forward pfets three times the nfets"),
    "ff_front_min": (flip_flop({**CHOSEN, "data": MINIMUM, "forward": (2.52, 0.15, 0.84, 0.35),
                                "clock_buffer": (1.68, 0.15, 1.68, 0.35)}),
                     "front inverter of minimum devices, forward nfets three times the pfets"),
    "ff_front_p2": (flip_flop({**CHOSEN, "data": (0.84, 0.15, 1.68, 0.35), "forward": (2.52, 0.15, 0.84, 0.35),
                               "clock_buffer": (1.68, 0.15, 1.68, 0.35)}),
                    "front pfet twice the nfet"),
    "ff_wide_clock": (flip_flop({**CHOSEN, "clock": (1.68, 0.15, 1.68, 0.35)}),
                      "the chosen sizes with both clock inverters doubled"),
    "ff_chosen": (flip_flop(CHOSEN), "front pfet 1.5 times the nfet, both clock inverters minimum"),
    "ff_clock_sampled": (clock_sampled({**CHOSEN, "forward": MINIMUM}),
                         "master pass gate on the clock pin itself, keeper enabled after the buffered clock"),
    "sense_amplifier": (sense_amplifier(SENSE),
                        "pfet-input sense amplifier against VDD/2 with both cross-coupled pairs and an SR latch"),
}


def scan_variants():
    """The sizing scan: front pfet, forward inverters, clock inverters and keepers, total widths in um."""
    variants = {}
    for front_p in (0.84, 1.26, 1.68):
        for forward in ((0.84, 0.84), (1.68, 0.84), (2.52, 0.84), (1.68, 1.68), (2.52, 1.68)):
            for clock in (0.84, 1.68):
                for keeper_p in (0.84, 1.68):
                    name = f"scan_p{front_p:g}_f{forward[0]:g}x{forward[1]:g}_c{clock:g}_k{keeper_p:g}"
                    sizes = {**CHOSEN, "data": (0.84, 0.15, front_p, 0.35),
                             "forward": (forward[0], 0.15, forward[1], 0.35),
                             "clock": (clock, 0.15, clock, 0.35), "keeper": (0.84, 0.15, keeper_p, 0.35)}
                    variants[name] = (flip_flop(sizes), "sizing scan")
    return variants


def run_one(job):
    """Runs one bench on a netlist at a corner, with an optional seed; returns figures or the error."""
    name, bench, corner, seed, out = job
    netlist_text = ATTEMPTS[name][0]
    folder = out / name / bench / (corner if seed is None else f"{corner}_seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.spice"
    netlist.write_text(netlist_text)
    process, temp, res = CORNERS[corner]
    try:
        figures = latch_bench.measure(bench, header(process, temp, res, seed=seed), netlist, folder, 1.2)
    except latch_bench.BenchError as error:
        return job, None, str(error).splitlines()[0]
    return job, figures, None


def scan(args):
    """Resolution at ss_cold for every variant, then the split at every corner for those within budget."""
    variants = scan_variants()
    ATTEMPTS.update(variants)
    with ThreadPoolExecutor(args.workers) as pool:
        first = list(pool.map(run_one, [(name, "offset", "ss_cold", None, args.out) for name in variants]))
        resolved = [job[0] for job, figures, _ in first
                    if figures and figures["resolution_1ps_ns"] <= latch_bench.BUDGET_RESOLUTION]
        print(f"scan: {len(resolved)} of {len(variants)} variants resolve within budget at ss_cold", flush=True)
        second = list(pool.map(run_one, [(name, "aperture", corner, None, args.out) for name in resolved
                                         for corner in CORNERS if corner != "ss_cold"]))
    splits = {}
    for job, figures, error in first + second:
        name, _, corner, _, _ = job
        splits.setdefault(name, {})[corner] = (figures or {}).get("offset_split_ps")
    rows = []
    for job, figures, error in first:
        name = job[0]
        values = [value for value in splits[name].values() if value is not None]
        complete = name in resolved and len(values) == len(CORNERS)
        rows.append((name, number((figures or {}).get("resolution_1ps_ns"), 3),
                     number(min(values), 1) if complete else "-", number(max(values), 1) if complete else "-",
                     (error or "")[:50]))
    rows.sort(key=lambda row: (row[2] == "-", float(row[3]) - float(row[2]) if row[2] != "-" else 0))
    print(table("Sizing scan", ["variant", "resolution at ss_cold (ns)", "least split (ps)", "greatest split (ps)",
                                "failure"], rows))
    return 0


def number(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/latch_study")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), choices=range(0, len(SEEDS) + 1),
                        metavar="COUNT")
    parser.add_argument("--attempts", action="store_true", help="rerun every sizing attempt at three corners")
    parser.add_argument("--scan", action="store_true",
                        help="run the sizing scan: every variant at ss_cold, the resolved ones at every corner")
    args = parser.parse_args(argv)
    if args.scan:
        return scan(args)

    jobs = []
    if args.attempts:
        jobs += [(name, "aperture", corner, None, args.out) for name in ATTEMPTS for corner in EXTREMES]
    for name in ("ff_chosen", "sense_amplifier"):
        for corner in CORNERS:
            jobs += [(name, bench, corner, None, args.out) for bench in ("offset", "kick", "load")]
    if args.attempts:
        jobs += [(name, bench, "tt_27", None, args.out) for name in ("ff_direct", "ff_direct_strong_p")
                 for bench in ("kick", "load")]
    jobs.append(("ff_chosen", "sweep", "tt_27", None, args.out))
    jobs += [("ff_chosen", "aperture", "tt_27", seed, args.out) for seed in SEEDS[:args.seeds]]
    print(f"latch study: {len(jobs)} ngspice runs on {args.workers} workers", flush=True)

    results = {}
    with ThreadPoolExecutor(args.workers) as pool:
        for job, figures, error in pool.map(run_one, jobs):
            name, bench, corner, seed, _ = job
            results[(name, bench, corner, seed)] = (figures, error)
            print(f"  {name} {bench} {corner}{'' if seed is None else f' seed {seed}'}: "
                  f"{error or ', '.join(f'{k} {v:.3g}' for k, v in figures.items())}", flush=True)

    def figure(name, bench, corner, key, seed=None):
        figures, _ = results.get((name, bench, corner, seed), (None, None))
        return None if figures is None else figures.get(key)

    def failure(name, bench, corner):
        return results.get((name, bench, corner, None), (None, None))[1]

    # attempts
    if args.attempts:
        rows = []
        for name, (_, what) in ATTEMPTS.items():
            for corner in EXTREMES:
                error = failure(name, "aperture", corner)
                rows.append((name, corner, number(figure(name, "aperture", corner, "offset_rise_ps")),
                             number(figure(name, "aperture", corner, "offset_fall_ps")),
                             number(figure(name, "aperture", corner, "offset_split_ps")),
                             (error or "")[:60]))
        print(table("Sizing attempts, decision offsets (ps)", ["attempt", "corner", "rising", "falling",
                                                               "split", "failure"], rows))
        rows = [(name, number(figure(name, "kick", "tt_27", "kick_ps"), 2),
                 number(figure(name, "load", "tt_27", "data_cap_ff"), 2),
                 "; ".join(error[:50] for error in (failure(name, "kick", "tt_27"), failure(name, "load", "tt_27"))
                           if error))
                for name in ("ff_direct", "ff_direct_strong_p")]
        print(table("Pass gate on the tap, tt_27", ["attempt", "kick (ps)", "data (fF)", "failure"], rows))

    # both candidates at every corner
    for name in ("ff_chosen", "sense_amplifier"):
        rows = []
        for corner in CORNERS:
            errors = [failure(name, bench, corner) for bench in ("offset", "kick", "load")]
            rows.append((corner, number(figure(name, "offset", corner, "offset_rise_ps")),
                         number(figure(name, "offset", corner, "offset_fall_ps")),
                         number(figure(name, "offset", corner, "offset_split_ps")),
                         number(figure(name, "offset", corner, "resolution_1ps_ns"), 3),
                         number(figure(name, "offset", corner, "resolution_10ps_ns"), 3),
                         number(figure(name, "kick", corner, "kick_ps"), 2),
                         number(figure(name, "kick", corner, "tap_slew_mv_ps"), 1),
                         number(figure(name, "load", corner, "data_cap_ff"), 2),
                         number(figure(name, "load", corner, "clock_cap_ff"), 2),
                         number(figure(name, "load", corner, "energy_fj"), 1),
                         "; ".join(error[:50] for error in errors if error)))
        print(table(f"{name}, schematic", ["corner", "rising (ps)", "falling (ps)", "split (ps)",
                                           "resolution 1 ps (ns)", "10 ps (ns)", "kick (ps)", "tap slew (mV/ps)",
                                           "data (fF)", "clock (fF)", "energy (fJ)", "failure"], rows))

    # the second method at tt_27
    for edge in ("rise", "fall"):
        old = figure("ff_chosen", "sweep", "tt_27", f"scan_{edge}_old_ps")
        new = figure("ff_chosen", "sweep", "tt_27", f"scan_{edge}_new_ps")
        found = figure("ff_chosen", "offset", "tt_27", f"offset_{edge}_ps")
        inside = None not in (old, new, found) and old - 0.05 <= found <= new + 0.05
        print(f"scan at tt_27, {edge}: old at {number(old, 2)} ps, new at {number(new, 2)} ps; bisection "
              f"{number(found, 2)} ps, {'inside' if inside else 'OUTSIDE'} the scan's step")

    # mismatch
    if args.seeds:
        for edge in ("rise", "fall"):
            values = [figure("ff_chosen", "aperture", "tt_27", f"offset_{edge}_ps", seed) for seed in
                      SEEDS[:args.seeds]]
            lost = [seed for seed, value in zip(SEEDS, values) if value is None]
            if lost or len(values) < 2:
                print(f"mismatch, {edge}: seeds {lost} failed, which fails the run")
                continue
            print(f"mismatch, {edge}: {len(values)} seeds, mean {statistics.mean(values):.2f} ps, sigma "
                  f"{statistics.stdev(values):.2f} ps (budget {latch_bench.BUDGET_SIGMA} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
