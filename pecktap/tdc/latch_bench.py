"""Benches of the tap latch."""

import argparse
import math
import os
import pathlib
import re
import statistics
import sys

from pecktap import coefficient

CELL = "tap_latch"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")

# tap slew of the planning delay cell, in V/ps, and the clock's 0 to VDD edge as a tree leaf drives it
SLEW = 9e-3
CLOCK_EDGE = 40.0

# the measured clock edge, after a priming pulse that loads the old value; the extracted slave needs a
# clock pulse of 1.5 ns to pass a sample on at ss_cold, and the extracted CKB settles within 1% of VDD about
# 1.4 ns after the pulse there, so the edge comes 2.9 ns after it and the data may lead by up to EARLY
CLOCK_AT = 4500.0
PRIME = (100.0, 1600.0)

# the kickback and load benches' own priming pulse, which ends before their data and clock edges start
SHORT_PRIME = (100.0, 300.0)

# time after the measured edge that a run lasts, in ps, long enough for the extracted cell at ss_cold, and a
# shorter one for the mismatch seeds, which need the decision but not the resolution time
WINDOW = 2500.0
APERTURE_WINDOW = 1500.0

# bisection of the data lead: from LATE, the tap after the clock, to EARLY, the tap before it, halved STEPS
# times to under 0.1 ps; the extracted cell decides up to about 600 ps early at ss_cold
LATE = -500.0
EARLY = 1000.0
STEPS = 14

# the second method's scan: coarse steps over the span, then fine steps inside the coarse bracket
COARSE = 10.0
FINE = 0.5

# largest time step of every transient, in ps
STEP = 2.0

# output within this fraction of VDD of a rail is at full level
FULL = 0.1

# leads of the clock edge around a tap's crossing in the kickback bench, in ps
KICK_LEADS = (-20, -5, 0, 5, 20)

# START's fall into the kickback bench's line, long enough after the priming pulse for the clock pair to settle
START = 1200.0

# current of the kickback bench's starving diodes
STARVING = "250u"

# wire between a delay cell and its latch, and the load on the latch output
WIRE = "1f"
OUTPUT_LOAD = "2f"

# budgets of the latch
BUDGET_RESOLUTION = 1.0
BUDGET_SIGMA = 2.0
BUDGET_KICK = 1.0

EDGES = {"rise": 1, "fall": 0}


class BenchError(RuntimeError):
    pass


def _lead_param():
    return f".param lead = 0\n.param rising = 1\n.param v0 = {{vdd*(1-rising)}}\n"


def _sources():
    """Clock with its priming pulse, and a data ramp at the tap's slew that crosses VDD/2 lead ps before the
    clock does."""
    ramp = f"{{vdd/{SLEW:g}}}"
    half_edge = CLOCK_EDGE / 2
    return "\n".join([
        f".param tramp = {ramp}",
        "Vdd vdd 0 {vdd}",
        f"Vclk clk 0 pwl(0 0 {PRIME[0]:g}p 0 {PRIME[0] + CLOCK_EDGE:g}p {{vdd}} {PRIME[1]:g}p {{vdd}} "
        f"{PRIME[1] + CLOCK_EDGE:g}p 0 {CLOCK_AT - half_edge:g}p 0 {CLOCK_AT + half_edge:g}p {{vdd}})",
        f"Vd d 0 pwl(0 {{v0}} {{({CLOCK_AT:g} - lead - tramp/2)*1p}} {{v0}} "
        f"{{({CLOCK_AT:g} - lead + tramp/2)*1p}} {{vdd - v0}})",
        f"X1 d clk q vdd 0 {CELL}",
        f"Cq q 0 {OUTPUT_LOAD}",
        ".csparam vhalf = {vdd/2}",
    ])


_DECIDE = """        meas tran qbefore find v(q) at={before}
        meas tran qend find v(q) at={stop}
        let isnew = 0
        if $edge = 1
            if qend > vhalf
                let isnew = 1
            end
        else
            if qend < vhalf
                let isnew = 1
            end
        end"""


def _run(stop):
    before = f"{CLOCK_AT - CLOCK_EDGE / 2:g}p"
    return f"        reset\n        tran {STEP:g}p {stop} 0 {STEP:g}p\n" + _DECIDE.format(before=before, stop=stop)


def offset_deck(resolution=True):
    """Bisection of the decision offset for a rising and a falling tap, then the resolution runs 1 ps and
    10 ps either side of it."""
    # vectors made while a transient's plot is current vanish with it, so the state is kept in variables
    stop = f"{CLOCK_AT + (WINDOW if resolution else APERTURE_WINDOW):g}p"
    lines = ["* Tap latch decision offset and resolution", _lead_param() + _sources(), ".control",
             "foreach edge 1 0", "    alterparam rising = $edge"]

    # the bracket's ends must decide for the old and the new value
    for lead in (LATE, EARLY):
        lines += [f"    alterparam lead = {lead:g}", _run(stop), f'    echo "trace $edge {lead:g} $&qend $&qbefore"']
    lines += [f"    set lo = {LATE:g}", f"    set hi = {EARLY:g}", f"    repeat {STEPS}",
              "        let mid = ($lo + $hi) / 2", '        set mid = "$&mid"', "        alterparam lead = $mid",
              _run(stop), '        echo "trace $edge $mid $&qend $&qbefore"',
              "        if isnew = 1", '            set hi = "$mid"', "        else", '            set lo = "$mid"',
              "        end", "    end"]
    if resolution:
        lines += ["    set side = 0", "    foreach shift 1 -1 10 -10", "        let next = $side + 1",
                  '        set side = "$&next"', "        let shifted = ($lo + $hi) / 2 + $shift",
                  '        set shifted = "$&shifted"', "        alterparam lead = $shifted", _run(stop),
                  "        meas tran tclk when v(clk)=vhalf rise=2",
                  '        echo "resolution $edge $shift $shifted $&tclk $&qbefore"',
                  "        wrdata resolution$edge$side v(q)", "    end"]
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_deck():
    """The second method: the data lead scanned in coarse steps over the span, then in fine steps."""
    stop = f"{CLOCK_AT + WINDOW:g}p"
    coarse = int(round((EARLY - LATE) / COARSE)) + 1
    fine = int(round(COARSE / FINE)) + 1
    lines = ["* Tap latch decision offset by a scan of the data time", _lead_param() + _sources(), ".control",
             "foreach edge 1 0", "    alterparam rising = $edge", f"    set lead = {LATE:g}", "    set found = 0",
             f"    set first = {EARLY + COARSE:g}",
             f"    repeat {coarse}", "        alterparam lead = $lead", _run(stop),
             '        echo "coarse $edge $lead $&qend $&qbefore"',
             "        if isnew = 1", "            if $found = 0", '                set first = "$lead"',
             "                set found = 1", "            end", "        end", f"        let next = $lead + {COARSE:g}", '        set lead = "$&next"',
             "    end",
             f"    let start = $first - {COARSE:g}", '    set lead = "$&start"', f"    repeat {fine}",
             "        alterparam lead = $lead", _run(stop), '        echo "fine $edge $lead $&qend $&qbefore"',
             f"        let next = $lead + {FINE:g}", '        set lead = "$&next"', "    end",
             "end", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_deck():
    """A falling and a rising planning cell drive a latch each; the clock edge is placed around each tap's
    crossing and the crossing is compared with a run whose clock edge comes late."""
    cells = """* planning cells without their tap load: the latch and a wire stand in for it
.subckt fall in out vbn vdd
XS out in s 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XT s vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
XR out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends
.subckt rise in out vbp vdd
XS out in s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XT s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
XR out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
"""
    body = f"""* Tap latch kickback on a planning delay cell's tap
{cells}
.param tclk = {START + 2000:g}p
Vdd vdd 0 {{vdd}}

* starving bias from 1:1 diodes of the starvers' sizes, at the current that gives the planning cell's tap
* slew of about 9 mV/ps at tt_27
Ibn vdd vbn {STARVING}
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
Ibp vbp 0 {STARVING}
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35

* START through a rising driver cell, then the falling tap 1 and the rising tap 2, each with its latch
Vin in 0 pwl(0 {{vdd}} {START:g}p {{vdd}} {START + 20:g}p 0)
XD in t0 vbp vdd rise
XC1 t0 t1 vbn vdd fall
XC2 t1 t2 vbp vdd rise
XC3 t2 t3 vbn vdd fall
XC4 t3 t4 vbp vdd rise
C1 t1 0 {WIRE}
C2 t2 0 {WIRE}
C3 t3 0 {WIRE}
X1 t1 clk q1 vdd 0 {CELL}
X2 t2 clk q2 vdd 0 {CELL}
Cq1 q1 0 {OUTPUT_LOAD}
Cq2 q2 0 {OUTPUT_LOAD}

* a short clock pulse first, then the measured edge at tclk; the kickback is read on the taps, not on Q
Vclk clk 0 pwl(0 0 {SHORT_PRIME[0]:g}p 0 {SHORT_PRIME[0] + CLOCK_EDGE:g}p {{vdd}} {SHORT_PRIME[1]:g}p {{vdd}} \
{SHORT_PRIME[1] + CLOCK_EDGE:g}p 0 {{tclk - {CLOCK_EDGE / 2:g}p}} 0 {{tclk + {CLOCK_EDGE / 2:g}p}} {{vdd}})
.csparam vhalf = {{vdd/2}}
.csparam v40 = {{0.4*vdd}}
.csparam v60 = {{0.6*vdd}}

.control
reset
tran {STEP:g}p {START + 1500:g}p 0 {STEP:g}p
meas tran ref1 when v(t1)=vhalf fall=1
meas tran ref2 when v(t2)=vhalf rise=1
meas tran fall40 when v(t1)=v40 fall=1
meas tran fall60 when v(t1)=v60 fall=1
meas tran rise40 when v(t2)=v40 rise=1
meas tran rise60 when v(t2)=v60 rise=1
let slew1 = fall40 - fall60
let slew2 = rise60 - rise40
echo "reference $&ref1 $&ref2 $&slew1 $&slew2"
set ref1 = "$&ref1"
set ref2 = "$&ref2"
foreach tap 1 2
    foreach lead {' '.join(str(lead) for lead in KICK_LEADS)}
        if $tap = 1
            let at = $ref1 + $lead * 1e-12
        else
            let at = $ref2 + $lead * 1e-12
        end
        set at = "$&at"
        alterparam tclk = $at
        reset
        tran {STEP:g}p {START + 1500:g}p 0 {STEP:g}p
        meas tran cross1 when v(t1)=vhalf fall=1
        meas tran cross2 when v(t2)=vhalf rise=1
        echo "kick $tap $lead $&cross1 $&cross2"
    end
end
.endc
.end
"""
    return body


def load_deck():
    """Charge drawn by the data and clock pins over their edges, and the supply's energy over one sample. The
    clock stays high for 1.5 ns, which the extracted cell needs at ss_cold to pass the sample to Q."""
    edge = 100.0
    return f"""* Tap latch input loads and energy per sample
Vdd vdd 0 {{vdd}}
Vd d 0 pwl(0 0 500p 0 {500 + edge:g}p {{vdd}} 1000p {{vdd}} {1000 + edge:g}p 0 1500p 0 {1500 + edge:g}p {{vdd}})
Vclk clk 0 pwl(0 0 {SHORT_PRIME[0]:g}p 0 {SHORT_PRIME[0] + CLOCK_EDGE:g}p {{vdd}} {SHORT_PRIME[1]:g}p {{vdd}}
+ {SHORT_PRIME[1] + CLOCK_EDGE:g}p 0 2000p 0 {2000 + CLOCK_EDGE:g}p {{vdd}} 3500p {{vdd}} {3500 + CLOCK_EDGE:g}p 0)
X1 d clk q vdd 0 {CELL}
Cq q 0 {OUTPUT_LOAD}
.control
tran {STEP:g}p 4500p 0 {STEP:g}p
meas tran qdrise integ i(vd) from=450p to=950p
meas tran qdfall integ i(vd) from=950p to=1450p
meas tran qcrise integ i(vclk) from=1950p to=3450p
meas tran qcfall integ i(vclk) from=3450p to=4450p
meas tran qsample integ i(vdd) from=1950p to=4450p
meas tran qend find v(q) at=4450p
meas tran qmid find v(q) at=3450p
echo "load $&qdrise $&qdfall $&qcrise $&qcfall $&qsample $&qmid $&qend"
.endc
.end
"""


# parsing and figures

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _rows(stdout, word, count):
    """The number rows that the deck echoed after word, each of count numbers."""
    rows = []
    for line in stdout.splitlines():
        parts = line.split()
        if not parts or parts[0] != word:
            continue
        if len(parts) != count + 1 or not all(re.fullmatch(_NUMBER, part) for part in parts[1:]):
            raise BenchError(f"garbled {word} line: {line.strip()!r}")
        rows.append([float(part) for part in parts[1:]])
    return rows


def _decided(qend, rising, vdd, full=True):
    """True for the new value, False for the old. With full, an output short of full level is an error;
    without, it is read by its side of VDD/2, as a run within a hair of the decision point can end
    unresolved."""
    if qend >= (1 - FULL) * vdd:
        high = True
    elif qend <= FULL * vdd:
        high = False
    elif full or not -FULL * vdd < qend < (1 + FULL) * vdd:
        raise BenchError(f"output at {qend:.3f} V, short of full level at the end of the run")
    else:
        high = qend > vdd / 2
    return high == bool(rising)


def held_old(rows, rising, vdd):
    """Refuses a run whose output did not stand at the old value's full level just before the measured edge,
    from rows of (lead, output before the edge). Such a run does not measure a decision from the old value,
    although its bracket can still look right."""
    old = 0.0 if rising else vdd
    for lead, before in rows:
        if abs(before - old) > FULL * vdd:
            raise BenchError(f"output at {before:.3f} V just before the measured edge with the "
                             f"{'rising' if rising else 'falling'} tap {lead:g} ps ahead, not at the old "
                             f"value's full level: the priming pulse did not load it")


def bisection(rows, rising, vdd):
    """The decision offset in ps from one edge's trace rows (lead, output at the end)."""
    if len(rows) != STEPS + 2:
        raise BenchError(f"{len(rows)} runs in the {'rising' if rising else 'falling'} trace, not {STEPS + 2}")
    (late, q_late), (early, q_early) = rows[0], rows[1]
    if (late, early) != (LATE, EARLY):
        raise BenchError(f"bracket runs at {late:g} and {early:g} ps, not {LATE:g} and {EARLY:g} ps")
    if _decided(q_late, rising, vdd):
        raise BenchError(f"decided for the new value with the tap {-LATE:g} ps after the clock")
    if not _decided(q_early, rising, vdd):
        raise BenchError(f"decided for the old value with the tap {EARLY:g} ps before the clock")
    low, high = LATE, EARLY
    for lead, qend in rows[2:]:
        if not low < lead < high or abs(lead - (low + high) / 2) > 1e-3:
            raise BenchError(f"bisection step at {lead:g} ps is not the middle of {low:g} to {high:g} ps")
        if _decided(qend, rising, vdd, full=False):
            high = lead
        else:
            low = lead
    if high - low > 0.1:
        raise BenchError(f"bisection ended {high - low:.3f} ps wide")
    return (low + high) / 2


def scan(coarse, fine, rising, vdd):
    """The decision offset bracket (old, new) in ps from the scan's coarse and fine rows."""
    def first_new(rows, step, what):
        leads = [lead for lead, _ in rows]
        for before, after in zip(leads, leads[1:]):
            if abs(after - before - step) > 1e-3:
                raise BenchError(f"{what} scan steps from {before:g} to {after:g} ps, not by {step:g} ps")
        decisions = [_decided(qend, rising, vdd) for _, qend in rows]
        if not decisions or decisions[0] or not decisions[-1]:
            raise BenchError(f"{what} scan does not run from the old value to the new")
        turn = decisions.index(True)
        if not all(decisions[turn:]):
            raise BenchError(f"{what} scan decides for the old value again after {leads[turn]:g} ps")
        return leads[turn - 1], leads[turn]
    old, new = first_new(coarse, COARSE, "coarse")
    if fine and (abs(fine[0][0] - old) > 1e-3 or abs(fine[-1][0] - new) > 1e-3):
        raise BenchError(f"fine scan runs from {fine[0][0]:g} to {fine[-1][0]:g} ps, not over {old:g} to {new:g}")
    return first_new(fine, FINE, "fine")


def full_level_time(times, values, clock, final, vdd):
    """Time in ns from the clock edge to the output's last entry into the band around its final rail."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("no output waveform")
    rail = vdd if final else 0.0
    band = FULL * vdd
    if abs(values[-1] - rail) > band:
        return WINDOW / 1000
    last = clock
    for index in range(1, len(times)):
        if times[index] <= clock:
            continue
        if abs(values[index - 1] - rail) > band >= abs(values[index] - rail):
            last = times[index]
    return max(0.0, last - clock) * 1e9


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    times, values = [], []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts or not re.fullmatch(_NUMBER, parts[0]):
            continue
        if len(parts) != 2 or not re.fullmatch(_NUMBER, parts[1]):
            raise BenchError(f"garbled waveform line in {path}: {line.strip()!r}")
        times.append(float(parts[0]))
        values.append(float(parts[1]))
    return times, values


def offset_figures(stdout, folder, vdd, resolution=True):
    """Decision offsets for each edge and, with resolution, the resolution times."""
    trace = _rows(stdout, "trace", 4)
    figures = {}
    for name, rising in EDGES.items():
        rows = [row[1:] for row in trace if row[0] == rising]
        held_old([(lead, before) for lead, _, before in rows], rising, vdd)
        figures[f"offset_{name}_ps"] = bisection([(lead, qend) for lead, qend, _ in rows], rising, vdd)
    figures["offset_split_ps"] = figures["offset_rise_ps"] - figures["offset_fall_ps"]
    if not resolution:
        return figures
    runs = _rows(stdout, "resolution", 5)
    if len(runs) != 8:
        raise BenchError(f"{len(runs)} resolution runs, not 8")
    for rising in EDGES.values():
        held_old([(run[2], run[4]) for run in runs if run[0] == rising], rising, vdd)
    worst = {1: 0.0, 10: 0.0}
    sides = {1: 0, 0: 0}
    for rising, shift, lead, clock, _ in runs:
        rising = int(rising)
        sides[rising] += 1
        expected = figures[f"offset_{'rise' if rising else 'fall'}_ps"] + shift
        if abs(lead - expected) > 1e-3:
            raise BenchError(f"resolution run at {lead:g} ps, not {expected:g} ps")
        times, values = read_wrdata(pathlib.Path(folder) / f"resolution{rising}{sides[rising]}")
        new = shift > 0
        high = new if rising else not new
        taken = full_level_time(times, values, clock, high, vdd)
        if abs(values[-1] - (vdd if not high else 0.0)) <= FULL * vdd:
            raise BenchError(f"decided against its side with the tap {shift:g} ps from the decision point")
        worst[abs(int(shift))] = max(worst[abs(int(shift))], taken)
    figures["resolution_1ps_ns"] = worst[1]
    figures["resolution_10ps_ns"] = worst[10]
    return figures


def sweep_figures(stdout, vdd):
    """The scan's bracket for each edge."""
    coarse = _rows(stdout, "coarse", 4)
    fine = _rows(stdout, "fine", 4)
    figures = {}
    for name, rising in EDGES.items():
        steps = [row[1:] for row in coarse if row[0] == rising]
        fine_steps = [row[1:] for row in fine if row[0] == rising]
        held_old([(lead, before) for lead, _, before in steps + fine_steps], rising, vdd)
        old, new = scan([row[:2] for row in steps], [row[:2] for row in fine_steps], rising, vdd)
        figures[f"scan_{name}_old_ps"] = old
        figures[f"scan_{name}_new_ps"] = new
    return figures


def kick_figures(stdout, vdd):
    """Largest shift of each tap's crossing, in ps, over the clock leads."""
    reference = _rows(stdout, "reference", 4)
    if len(reference) != 1:
        raise BenchError(f"{len(reference)} reference runs, not 1")
    ref = {1: reference[0][0], 2: reference[0][1]}
    runs = _rows(stdout, "kick", 4)
    figures = {}
    for tap, name in ((1, "fall"), (2, "rise")):
        shifts = [abs(row[1 + tap] - ref[tap]) * 1e12 for row in runs if row[0] == tap]
        if len(shifts) != len(KICK_LEADS):
            raise BenchError(f"{len(shifts)} kickback runs on tap {tap}, not {len(KICK_LEADS)}")
        figures[f"kick_{name}_ps"] = max(shifts)
    figures["kick_ps"] = max(figures["kick_fall_ps"], figures["kick_rise_ps"])
    # the 40 to 60% times of each tap give its slew at the crossing
    times = [reference[0][2], reference[0][3]]
    if min(times) <= 0:
        raise BenchError(f"tap 40 to 60% times {times} are not positive")
    figures["tap_slew_mv_ps"] = 0.2 * vdd * 1e3 / (max(times) * 1e12)
    figures["tap_slew_fast_mv_ps"] = 0.2 * vdd * 1e3 / (min(times) * 1e12)
    return figures


def load_figures(stdout, vdd):
    """Data and clock pin capacitance in fF, the larger of either edge, and the energy per sample in fJ."""
    rows = _rows(stdout, "load", 7)
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} load runs, not 1")
    qdrise, qdfall, qcrise, qcfall, qsample, qmid, qend = rows[0]
    # a source's current is counted into its positive node, so charge delivered is minus the integral
    charges = {"data rise": -qdrise, "data fall": qdfall, "clock rise": -qcrise, "clock fall": qcfall,
               "sample": -qsample}
    for what, charge in charges.items():
        if charge <= 0:
            raise BenchError(f"{what} drew {charge:g} C, which no load can")
    # the sample must have been taken by the time the clock has fallen again
    if abs(qend - vdd) > FULL * vdd:
        raise BenchError(f"output at {qend:.3f} V after the sample, not high")
    return {"data_cap_ff": max(charges["data rise"], charges["data fall"]) / vdd * 1e15,
            "clock_cap_ff": max(charges["clock rise"], charges["clock fall"]) / vdd * 1e15,
            "energy_fj": charges["sample"] * vdd * 1e15}


def sigma(values):
    """Sample standard deviation; every seed must have given a figure."""
    if len(values) < 2 or any(value is None or math.isnan(value) for value in values):
        raise BenchError(f"{len(values)} values, or a seed without a figure")
    return statistics.stdev(values)


def worst(figures, key):
    """The largest value of a figure over corners, as (value, corner); every corner must have it."""
    if not figures:
        raise BenchError(f"no corners for {key}")
    found = []
    for corner, values in figures.items():
        if key not in values or values[key] is None or math.isnan(values[key]):
            raise BenchError(f"no {key} at {corner}")
        found.append((values[key], corner))
    return max(found)


def judge(figures, sigmas, resolution_corner="ss_cold"):
    """Misses of the latch budgets, as (figure, value, limit, where). figures maps each corner to its offset
    and kick figures, and sigmas each edge to the aperture sigma at tt_27."""
    misses = []
    if resolution_corner not in figures:
        raise BenchError(f"no figures at {resolution_corner}")
    value = worst({resolution_corner: figures[resolution_corner]}, "resolution_1ps_ns")[0]
    if value > BUDGET_RESOLUTION:
        misses.append(("resolution_1ps_ns", value, BUDGET_RESOLUTION, resolution_corner))
    value, corner = worst(figures, "kick_ps")
    if value > BUDGET_KICK:
        misses.append(("kick_ps", value, BUDGET_KICK, corner))
    if set(sigmas) != set(EDGES):
        raise BenchError(f"aperture sigma for {sorted(sigmas)}, not for both edges")
    edge = max(sigmas, key=lambda name: sigmas[name])
    if sigmas[edge] > BUDGET_SIGMA:
        misses.append((f"aperture_sigma_{edge}_ps", sigmas[edge], BUDGET_SIGMA, "tt_27"))
    return misses


# running

DECKS = {"offset": lambda: offset_deck(True), "aperture": lambda: offset_deck(False), "sweep": sweep_deck,
         "kick": kick_deck, "load": load_deck}


def measure(bench, header, netlist, folder, vdd):
    """Runs one bench on the netlist in folder and returns its figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = DECKS[bench]()
    title, body = text.split("\n", 1)
    deck = "\n".join([title, header, f".include {pathlib.Path(netlist).resolve()}", body])
    try:
        stdout = coefficient.run(deck, folder)
    except coefficient.CoefficientError as error:
        raise BenchError(str(error)) from error
    if bench in ("offset", "aperture"):
        return offset_figures(stdout, folder, vdd, bench == "offset")
    if bench == "sweep":
        return sweep_figures(stdout, vdd)
    if bench == "kick":
        return kick_figures(stdout, vdd)
    return load_figures(stdout, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs a bench of the tap latch in a signoff command bench.")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("--header", type=pathlib.Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=pathlib.Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "folder", "vdd"):
        if getattr(args, name) is None:
            parser.error(f"no --{name}, and no SIGNOFF_{name.upper()} or SIGNOFF_DIR set")
    for path in (args.header, args.netlist):
        if not path.is_file():
            parser.error(f"no file {path}")
    try:
        found = measure(args.bench, args.header.read_text(), args.netlist, args.folder, args.vdd)
    except BenchError as error:
        print(f"latch bench {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
