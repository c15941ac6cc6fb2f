"""Measurement code of the tap latch benches."""

import pathlib

import pytest

from pecktap.tdc import latch_bench as bench
from pecktap.tdc.latch_bench import BenchError

VDD = 1.2
HIGH, LOW = 1.2, 0.0


def _trace(rising, threshold, last=None):
    """Trace rows of a bisection against a latch that decides for the new value at leads above threshold."""
    new, old = (HIGH, LOW) if rising else (LOW, HIGH)
    rows = [(bench.LATE, old), (bench.EARLY, new)]
    low, high = bench.LATE, bench.EARLY
    for _ in range(bench.STEPS):
        mid = (low + high) / 2
        if mid > threshold:
            rows.append((mid, new))
            high = mid
        else:
            rows.append((mid, old))
            low = mid
    if last is not None:
        rows[-1] = (rows[-1][0], last)
    return rows


@pytest.mark.parametrize("rising", [1, 0])
def test_bisection_finds_the_threshold(rising):
    print(f"bisection on a stand-in latch, {'rising' if rising else 'falling'} tap")
    found = bench.bisection(_trace(rising, 37.3), rising, VDD)
    assert abs(found - 37.3) < 0.1


def test_bisection_reads_an_unresolved_step_by_its_side():
    rows = _trace(1, 12.0, last=0.7)
    assert abs(bench.bisection(rows, 1, VDD) - 12.0) < 0.2


def test_bisection_refuses_bad_traces():
    print("bisection refusals")
    good = _trace(1, 5.0)
    with pytest.raises(BenchError, match="runs in the rising trace"):
        bench.bisection(good[:-1], 1, VDD)
    with pytest.raises(BenchError, match="new value with the tap"):
        bench.bisection([(good[0][0], HIGH)] + good[1:], 1, VDD)
    with pytest.raises(BenchError, match="old value with the tap"):
        bench.bisection([good[0], (good[1][0], LOW)] + good[2:], 1, VDD)
    shifted = good[:3] + [(good[3][0] + 1.0, good[3][1])] + good[4:]
    with pytest.raises(BenchError, match="not the middle"):
        bench.bisection(shifted, 1, VDD)
    with pytest.raises(BenchError, match="short of full level"):
        bench.bisection([(good[0][0], 0.6)] + good[1:], 1, VDD)


def test_bisection_refuses_a_wide_bracket(monkeypatch):
    monkeypatch.setattr(bench, "STEPS", 8)
    rows = _trace(1, 3.0)
    with pytest.raises(BenchError, match="ps wide"):
        bench.bisection(rows, 1, VDD)


def _scan_rows(threshold, rising=1):
    new, old = (HIGH, LOW) if rising else (LOW, HIGH)
    count = int(round((bench.EARLY - bench.LATE) / bench.COARSE)) + 1
    coarse = [(bench.LATE + index * bench.COARSE,) for index in range(count)]
    coarse = [(lead, new if lead > threshold else old) for (lead,) in coarse]
    first = next(lead for lead, value in coarse if value == new)
    fine = [(first - bench.COARSE + index * bench.FINE,) for index in range(int(bench.COARSE / bench.FINE) + 1)]
    fine = [(lead, new if lead > threshold else old) for (lead,) in fine]
    return coarse, fine


@pytest.mark.parametrize("rising", [1, 0])
def test_scan_brackets_the_threshold(rising):
    print("scan on a stand-in latch")
    coarse, fine = _scan_rows(-12.2, rising)
    old, new = bench.scan(coarse, fine, rising, VDD)
    assert (old, new) == (-12.5, -12.0)


def test_scan_refuses_a_latch_that_turns_back():
    coarse, fine = _scan_rows(20.2)
    fine[-2] = (fine[-2][0], LOW)
    with pytest.raises(BenchError, match="old value again"):
        bench.scan(coarse, fine, 1, VDD)
    coarse, fine = _scan_rows(20.2)
    with pytest.raises(BenchError, match="does not run from the old value"):
        bench.scan([row for row in coarse if row[0] < 20.2], fine, 1, VDD)
    with pytest.raises(BenchError, match="not by"):
        bench.scan(coarse[:3] + coarse[4:], fine, 1, VDD)


def test_full_level_time_just_inside_and_past_the_budget():
    print("resolution just inside and just past 1 ns")
    clock = 0.8e-9
    for delay, expected in ((0.999e-9, 0.999), (1.001e-9, 1.001)):
        times = [0.0, clock, clock + delay - 1e-12, clock + delay, 2.0e-9]
        values = [0.0, 0.0, 0.5, 1.2 * (1 - bench.FULL) + 0.001, 1.2]
        assert abs(bench.full_level_time(times, values, clock, True, VDD) - expected) < 1e-6
    assert bench.full_level_time([0, 1e-9, 2e-9], [0.0, 0.6, 0.7], clock, True, VDD) == bench.WINDOW / 1000
    with pytest.raises(BenchError):
        bench.full_level_time([0.0], [0.0], clock, True, VDD)


def test_read_wrdata_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        bench.read_wrdata(tmp_path / "none")
    path = tmp_path / "wave"
    path.write_text(" 0.0 0.0\n 1e-12 0.1 junk\n")
    with pytest.raises(BenchError, match="garbled"):
        bench.read_wrdata(path)


def _kick_stdout(fall_shifts, rise_shifts):
    lines = ["reference 1e-9 1.1e-9 20e-12 25e-12"]
    lines += [f"kick 1 {lead} {1e-9 + shift * 1e-12:.15g} 1.1e-9" for lead, shift in zip(bench.KICK_LEADS, fall_shifts)]
    lines += [f"kick 2 {lead} 1e-9 {1.1e-9 + shift * 1e-12:.15g}" for lead, shift in zip(bench.KICK_LEADS, rise_shifts)]
    return "\n".join(lines)


def test_kick_picks_the_worst_in_either_order():
    print("kickback worst over unequal shifts, both orders")
    count = len(bench.KICK_LEADS)
    small = [0.1] * count
    large = [0.1] * count
    large[3] = -1.01
    first = bench.kick_figures(_kick_stdout(large, small), VDD)
    second = bench.kick_figures(_kick_stdout(small, large), VDD)
    assert abs(first["kick_ps"] - 1.01) < 1e-6 and abs(second["kick_ps"] - 1.01) < 1e-6
    assert abs(first["kick_fall_ps"] - 1.01) < 1e-6 and abs(second["kick_rise_ps"] - 1.01) < 1e-6
    assert abs(first["tap_slew_mv_ps"] - 0.24 * 1e3 / 25) < 1e-6


def test_kick_refuses_missing_and_garbled():
    count = len(bench.KICK_LEADS)
    text = _kick_stdout([0.0] * count, [0.0] * count)
    with pytest.raises(BenchError, match="reference runs"):
        bench.kick_figures(text.split("\n", 1)[1], VDD)
    with pytest.raises(BenchError, match="kickback runs on tap 2"):
        bench.kick_figures(text.rsplit("\n", 1)[0], VDD)
    with pytest.raises(BenchError, match="garbled"):
        bench.kick_figures(text + "\nkick 2 5 nan", VDD)


def test_load_figures_and_refusals():
    print("load figures from charges")
    stdout = "load -2.4e-15 2.4e-15 -3.6e-15 3.0e-15 -30e-15 1.2 1.2"
    found = bench.load_figures(stdout, VDD)
    assert abs(found["data_cap_ff"] - 2.0) < 1e-9
    assert abs(found["clock_cap_ff"] - 3.0) < 1e-9
    assert abs(found["energy_fj"] - 36.0) < 1e-9
    with pytest.raises(BenchError, match="which no load can"):
        bench.load_figures("load 2.4e-15 2.4e-15 -3.6e-15 3.0e-15 -30e-15 1.2 1.2", VDD)
    with pytest.raises(BenchError, match="not high"):
        bench.load_figures("load -2.4e-15 2.4e-15 -3.6e-15 3.0e-15 -30e-15 1.2 0.6", VDD)
    with pytest.raises(BenchError, match="load runs"):
        bench.load_figures("", VDD)


def _corner(resolution, kick):
    return {"resolution_1ps_ns": resolution, "kick_ps": kick}


def test_judge_just_inside_and_past_each_budget():
    print("latch budgets just inside and just past")
    good = {"ss_cold": _corner(0.999, 0.5), "tt_27": _corner(0.2, 0.999)}
    assert bench.judge(good, {"rise": 1.99, "fall": 2.0}) == []
    misses = bench.judge({"ss_cold": _corner(1.001, 0.5), "tt_27": _corner(0.2, 1.001)},
                         {"rise": 2.01, "fall": 1.0})
    assert [miss[0] for miss in misses] == ["resolution_1ps_ns", "kick_ps", "aperture_sigma_rise_ps"]
    assert misses[1][3] == "tt_27"


def test_judge_picks_the_worst_corner_and_edge_in_either_order():
    first = bench.judge({"ss_cold": _corner(0.5, 1.2), "ff_hot": _corner(0.2, 1.5)}, {"rise": 2.5, "fall": 3.0})
    second = bench.judge({"ff_hot": _corner(0.2, 1.5), "ss_cold": _corner(0.5, 1.2)}, {"fall": 3.0, "rise": 2.5})
    for misses in (first, second):
        assert misses[0][1:] == (1.5, bench.BUDGET_KICK, "ff_hot")
        assert misses[1][0] == "aperture_sigma_fall_ps"


def test_judge_refuses_missing_figures():
    with pytest.raises(BenchError, match="no figures at ss_cold"):
        bench.judge({"tt_27": _corner(0.2, 0.1)}, {"rise": 1.0, "fall": 1.0})
    with pytest.raises(BenchError, match="no kick_ps at tt_27"):
        bench.judge({"ss_cold": _corner(0.2, 0.1), "tt_27": {"resolution_1ps_ns": 0.1}}, {"rise": 1.0, "fall": 1.0})
    with pytest.raises(BenchError, match="both edges"):
        bench.judge({"ss_cold": _corner(0.2, 0.1)}, {"rise": 1.0})


def test_sigma_refuses_a_lost_seed():
    assert abs(bench.sigma([1.0, 3.0]) - 2 ** 0.5) < 1e-12
    with pytest.raises(BenchError):
        bench.sigma([1.0, None])
    with pytest.raises(BenchError):
        bench.sigma([1.0])


def _trace_lines(before_rise=LOW, before_fall=HIGH):
    """Echoed trace lines of both edges, with the output before the measured edge as given."""
    rows = [f"trace 1 {lead:.12g} {value} {before_rise}" for lead, value in _trace(1, 10.0)]
    rows += [f"trace 0 {lead:.12g} {value} {before_fall}" for lead, value in _trace(0, -4.0)]
    return "\n".join(rows)


def test_offset_figures_refuse_a_missing_waveform(tmp_path):
    rows = _trace_lines()
    found = bench.offset_figures(rows, tmp_path, VDD, resolution=False)
    assert abs(found["offset_rise_ps"] - 10.0) < 0.1 and abs(found["offset_fall_ps"] + 4.0) < 0.1
    assert abs(found["offset_split_ps"] - 14.0) < 0.2
    with pytest.raises(BenchError, match="resolution runs"):
        bench.offset_figures(rows, tmp_path, VDD, resolution=True)
    rise = found["offset_rise_ps"]
    with_runs = rows + "\n" + "\n".join(f"resolution 1 {shift} {rise + shift:.12g} 8e-10 0.0"
                                         for shift in (1, -1, 10, -10))
    fall = found["offset_fall_ps"]
    with_runs += "\n" + "\n".join(f"resolution 0 {shift} {fall + shift:.12g} 8e-10 1.2" for shift in (1, -1, 10, -10))
    with pytest.raises(BenchError, match="no waveform"):
        bench.offset_figures(with_runs, tmp_path, VDD, resolution=True)
    with pytest.raises(BenchError, match="just before the measured edge with the falling tap"):
        bench.offset_figures(with_runs.replace("8e-10 1.2", "8e-10 0.9"), tmp_path, VDD, resolution=True)


@pytest.mark.parametrize("rising", [1, 0])
def test_held_old_just_inside_and_past_full_level(rising):
    print(f"old value before the measured edge, {'rising' if rising else 'falling'} tap")
    band = bench.FULL * VDD
    old = LOW if rising else HIGH
    inward = 1 if rising else -1
    bench.held_old([(bench.LATE, old), (12.5, old + inward * (band - 0.001))], rising, VDD)
    with pytest.raises(BenchError, match="not at the old value's full level"):
        bench.held_old([(bench.LATE, old), (12.5, old + inward * (band + 0.001))], rising, VDD)
    # the new value's rail is past the band as well, whichever comes first in the rows
    new = HIGH if rising else LOW
    for rows in ([(1.0, old), (2.0, new)], [(2.0, new), (1.0, old)]):
        with pytest.raises(BenchError, match=f"{'rising' if rising else 'falling'} tap 2 ps ahead"):
            bench.held_old(rows, rising, VDD)


def test_offset_figures_refuse_an_output_not_held_or_missing():
    with pytest.raises(BenchError, match="rising tap .* not at the old value's full level"):
        bench.offset_figures(_trace_lines(before_rise=0.121), None, VDD, resolution=False)
    with pytest.raises(BenchError, match="falling tap .* not at the old value's full level"):
        bench.offset_figures(_trace_lines(before_fall=1.079), None, VDD, resolution=False)
    # a trace line without the output before the edge, or with it garbled
    short = "\n".join(" ".join(line.split()[:4]) for line in _trace_lines().splitlines())
    with pytest.raises(BenchError, match="garbled trace line"):
        bench.offset_figures(short, None, VDD, resolution=False)
    with pytest.raises(BenchError, match="garbled trace line"):
        bench.offset_figures(_trace_lines(before_fall="nan"), None, VDD, resolution=False)


def test_sweep_figures_refuse_an_output_not_held():
    coarse, fine = _scan_rows(-12.2)
    lines = [f"coarse 1 {lead:g} {value} {LOW}" for lead, value in coarse]
    lines += [f"fine 1 {lead:g} {value} {LOW}" for lead, value in fine]
    fall_coarse, fall_fine = _scan_rows(30.4, rising=0)
    lines += [f"coarse 0 {lead:g} {value} {HIGH}" for lead, value in fall_coarse]
    lines += [f"fine 0 {lead:g} {value} {HIGH}" for lead, value in fall_fine]
    found = bench.sweep_figures("\n".join(lines), VDD)
    assert (found["scan_rise_old_ps"], found["scan_rise_new_ps"]) == (-12.5, -12.0)
    assert (found["scan_fall_old_ps"], found["scan_fall_new_ps"]) == (30.0, 30.5)
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " 0.6"
    with pytest.raises(BenchError, match="falling tap .* not at the old value's full level"):
        bench.sweep_figures("\n".join(lines), VDD)


def test_main_refuses_missing_files(tmp_path, capsys):
    code = None
    with pytest.raises(SystemExit) as stop:
        bench.main(["load", "--header", str(tmp_path / "none"), "--netlist", str(tmp_path / "none"),
                    "--folder", str(tmp_path), "--vdd", "1.2"])
    code = stop.value.code
    assert code != 0


# benches on stand-in latches whose figures are known by hand

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def _header():
    import sys
    sys.path.insert(0, str(CASES.parent.parent / "scripts"))
    from bias_study import header
    return header("tt", 27, "typical")


def test_offset_bench_on_a_known_delay(tmp_path):
    print("offset bench on a stand-in with a 7 ps delay before an ideal master-slave track-and-hold")
    found = bench.measure("offset", _header(), CASES / "latch_standin_delay.sp", tmp_path, VDD)
    # 7 ps of line, 0.1 ps of switch RC and the 2 ps time step; a swapped edge or sense would read about -7 ps
    for edge in ("rise", "fall"):
        assert 6.8 <= found[f"offset_{edge}_ps"] <= 7.3
    assert abs(found["offset_split_ps"]) < 0.1
    assert found["resolution_1ps_ns"] < 0.01


def test_offset_bench_refuses_a_latch_transparent_before_the_edge(tmp_path):
    print("offset bench on a stand-in whose output follows the tap while the clock is low")
    with pytest.raises(BenchError, match="rising tap 1000 ps ahead, not at the old value's full level"):
        bench.measure("aperture", _header(), CASES / "latch_standin_transparent.sp", tmp_path, VDD)


def test_load_bench_on_known_capacitors(tmp_path):
    print("load bench on a stand-in with 2 fF and 3 fF pins and a 10 fF clocked load")
    found = bench.measure("load", _header(), CASES / "latch_standin_loads.sp", tmp_path, VDD)
    assert abs(found["data_cap_ff"] - 2.0) < 0.02
    # 3 fF and the inverter's gate, which holds about 0.42 um2 of oxide
    assert 4.5 < found["clock_cap_ff"] < 7.5
    # one charge of 10 fF to 1.2 V is 14.4 fJ, plus the inverter's own
    assert 14.4 < found["energy_fj"] < 19.0


def test_kick_bench_sees_no_kick_without_coupling(tmp_path):
    print("kick bench on a stand-in with no path from clock to tap")
    found = bench.measure("kick", _header(), CASES / "latch_standin_quiet.sp", tmp_path, VDD)
    assert found["kick_ps"] < 0.02
    assert found["tap_slew_mv_ps"] > 1.0


def test_bench_fails_on_a_broken_netlist(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt tap_latch d clk q vdd vss\nR1 d nowhere\n.ends\n")
    with pytest.raises(BenchError):
        bench.measure("load", _header(), broken, tmp_path / "run", VDD)
