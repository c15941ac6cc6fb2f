"""Supply step on a running group: the schematic run of benches/supply_step.sp at every corner."""

import argparse
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import bias_study  # noqa: E402

ROOT = bias_study.ROOT
CELLS = ("bias_local", "bias_decap")
GROUPS = ("g", "q")
FIRINGS = (2, 1, 0)
CELL_COUNT = 8

# consecutive firings before the step must agree this closely, or the bias had not settled
SETTLED_PS = 0.05
# the group must rest this long between its reset and the step
REST_NS = 2.0


class StepError(RuntimeError):
    pass


def _delay(values, case, group, firing, cell):
    name = f"delay_{group}_{firing}_{cell}"
    found = values.get(name, [])
    if len(found) <= case:
        raise StepError(f"the run printed no {name} for current case {case + 1}")
    return found[case]


def _one(values, name, case):
    found = values.get(name, [])
    if len(found) <= case:
        raise StepError(f"the run printed no {name} for current case {case + 1}")
    return found[case]


def _worst(changes, cells):
    """The change of largest size among the given cells (1 to 8), with its sign."""
    return max((changes[cell - 1] for cell in cells), key=abs)


def figures(values, case):
    """The figures of one current case from the printed delays: changes of the worst rising and falling
    cell 10 ns after the step against the firing before it, in the group and in its twin, in LSB."""
    delays = {(group, firing): [_delay(values, case, group, firing, cell) for cell in range(1, CELL_COUNT + 1)]
              for group in GROUPS for firing in FIRINGS}
    settled = delays[("g", 1)]
    lsb = sum(settled) / CELL_COUNT
    if lsb <= 0:
        raise StepError(f"the group's mean delay before the step is {lsb * 1e12:.3g} ps")
    drift = max(abs(now - then) for group in GROUPS
                for now, then in zip(delays[(group, 1)], delays[(group, 2)]))
    if drift * 1e12 > SETTLED_PS:
        raise StepError(f"two firings before the step differ by {drift * 1e12:.3g} ps: the bias had not settled")
    chain, rest, width = (_one(values, name, case) for name in ("chain_ns", "rest_ns", "width_ns"))
    if chain > width:
        raise StepError(f"the group runs {chain:.3g} ns, past START's {width:.3g} ns")
    if rest < REST_NS:
        raise StepError(f"the group rests {rest:.3g} ns before the step, under {REST_NS} ns")
    change = [after - before for after, before in zip(delays[("g", 0)], settled)]
    own = [after - before for after, before in zip(delays[("q", 0)], delays[("q", 1)])]
    # odd cells fall, even cells rise
    falling, rising = range(1, CELL_COUNT + 1, 2), range(2, CELL_COUNT + 1, 2)
    return {
        "lsb_ps": lsb * 1e12,
        "rising_lsb": _worst(change, rising) / lsb,
        "falling_lsb": _worst(change, falling) / lsb,
        "own_rising_lsb": _worst(own, rising) / lsb,
        "own_falling_lsb": _worst(own, falling) / lsb,
        "vsg_change_mv": _one(values, "vsg_change_mv", case),
        "vbn_change_mv": _one(values, "vbn_change_mv", case),
        "settle_ps": drift * 1e12,
    }


def run(corner, folder, body=None):
    """Runs the deck at one corner on the schematic cells; returns the figures of each current case."""
    process, temp, res = bias_study.CORNERS[corner]
    cells = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    values = bias_study.run(folder, f"supply step at {corner}", bias_study.header(process, temp, res), cells,
                            body or bias_study.bench_body("supply_step.sp"), "flat")
    cases = len(values.get("chain_ns", []))
    if not cases:
        raise StepError(f"the run at {corner} printed no case")
    return [figures(values, case) for case in range(cases)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(bias_study.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/supply_step")
    args = parser.parse_args(argv)
    unknown = [corner for corner in args.corners if corner not in bias_study.CORNERS]
    if unknown:
        parser.error(f"unknown corners {', '.join(unknown)}")

    print(f"running {len(args.corners)} corners on {args.jobs} workers")
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        jobs = {corner: pool.submit(run, corner, args.out / corner) for corner in args.corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    print("| corner | current | LSB (ps) | rising (LSB) | own rising | falling (LSB) | own falling | VSG move (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, cases in results.items():
        for current, found in zip(("4.2 uA", "21 uA"), cases):
            print(f"| {corner} | {current} | {found['lsb_ps']:.1f} | {found['rising_lsb']:+.4f} | "
                  f"{found['own_rising_lsb']:+.4f} | {found['falling_lsb']:+.4f} | {found['own_falling_lsb']:+.4f} | "
                  f"{found['vsg_change_mv']:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
