"""Figures of the supply-step run, on made-up delays and against the waveform at one point."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bias_study  # noqa: E402
import supply_step  # noqa: E402

BIN = 100e-12


def _values(changes=None, own=None, drift=0.0, chain=20.0, rest=5.0, width=36.0):
    """Printed values of one case: every cell 100 ps before the step, with the given changes (cell to
    seconds) after it in the group and in its twin."""
    values = {}
    for group, moved in (("g", changes or {}), ("q", own or {})):
        for cell in range(1, 9):
            values[f"delay_{group}_2_{cell}"] = [BIN + drift]
            values[f"delay_{group}_1_{cell}"] = [BIN]
            values[f"delay_{group}_0_{cell}"] = [BIN + moved.get(cell, 0.0)]
    values.update(chain_ns=[chain], rest_ns=[rest], width_ns=[width], vsg_change_mv=[0.1], vbn_change_mv=[0.05])
    return values


@pytest.mark.parametrize("changes, rising, falling", [
    # the larger rising change is the slower one
    ({2: -1e-12, 4: 3e-12, 1: 0.5e-12}, 0.03, 0.005),
    # the larger rising change is the faster one, in the other order
    ({2: -3e-12, 4: 1e-12, 1: 0.5e-12}, -0.03, 0.005),
    # the falling cells in both orders, the rising ones unchanged
    ({3: 2e-12, 7: -2.5e-12}, 0.0, -0.025),
    ({3: -2.5e-12, 7: 2e-12}, 0.0, -0.025),
])
def test_the_worst_cell_of_each_kind_is_picked_with_its_sign(changes, rising, falling):
    found = supply_step.figures(_values(changes), 0)
    assert found["lsb_ps"] == pytest.approx(100.0)
    assert found["rising_lsb"] == pytest.approx(rising, abs=1e-9)
    assert found["falling_lsb"] == pytest.approx(falling, abs=1e-9)


def test_the_twin_gives_the_cells_own_change():
    found = supply_step.figures(_values({2: 4e-12}, own={2: 1e-12, 5: -2e-12}), 0)
    assert found["rising_lsb"] == pytest.approx(0.04)
    assert found["own_rising_lsb"] == pytest.approx(0.01)
    assert found["own_falling_lsb"] == pytest.approx(-0.02)


@pytest.mark.parametrize("changes, message", [
    ({"drift": 0.051e-12}, "had not settled"),
    ({"chain": 36.1}, "past START"),
    ({"rest": 1.99}, "under 2.0 ns"),
])
def test_a_run_outside_its_timing_fails(changes, message):
    with pytest.raises(supply_step.StepError, match=message):
        supply_step.figures(_values(**changes), 0)


def test_a_run_just_inside_its_timing_passes():
    found = supply_step.figures(_values(drift=0.049e-12, chain=35.9, rest=2.01), 0)
    assert found["settle_ps"] == pytest.approx(0.049)


def test_a_missing_delay_or_case_fails():
    values = _values()
    del values["delay_g_0_5"]
    with pytest.raises(supply_step.StepError, match="no delay_g_0_5"):
        supply_step.figures(values, 0)
    with pytest.raises(supply_step.StepError, match="for current case 2"):
        supply_step.figures(_values(), 1)


def test_a_failed_run_fails(tmp_path):
    body = bias_study.bench_body("supply_step.sp").replace("X2 0 vbn bias_decap", "X2 0 vbn no_such_cell")
    with pytest.raises(Exception, match="ngspice failed"):
        supply_step.run("tt_27", tmp_path, body)


def _crossing(time, wave, level, rising, after):
    """The first crossing of level after a time, interpolated, in the given direction."""
    above = wave > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > after) & (above[1:] == rising))
    k = edges[0]
    return time[k] + (level[k] - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def test_a_delay_agrees_with_the_waveform(tmp_path):
    # the high current alone on three firings, with the taps of the second rising cell written out
    body = bias_study.bench_body("supply_step.sp")
    for old, new in (("set currents = ( 4.2u 21u )", "set currents = ( 21u )"),
                     ("set periods = ( 60n 30n )", "set periods = ( 30n )"),
                     ("set widths = ( 36n 5n )", "set widths = ( 5n )"),
                     ("set firings = ( 24 8 )", "set firings = ( 3 )"),
                     ("set steps = ( 20p 5p )", "set steps = ( 5p )"),
                     ("foreach case 1 2", "foreach case 1"),
                     ("    echo \"branch current", f"    wrdata {tmp_path}/taps.txt v(g3) v(g4) v(vdd)\n    echo \"branch current")):
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    cells = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in supply_step.CELLS)
    values = bias_study.run(tmp_path, "one delay", bias_study.header("tt", 27, "typical"), cells, body, "flat")
    data = np.loadtxt(tmp_path / "taps.txt")
    time, g3, g4, vdd = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    # the firing after the step starts at 2 ns plus three periods of 30 ns; g3 falls into the cell, g4 rises
    start = 2e-9 + 3 * 30e-9
    into = _crossing(time, g3, vdd / 2, False, start)
    out = _crossing(time, g4, vdd / 2, True, start)
    printed = values["delay_g_0_4"][0]
    print(f"cell 4 after the step: {printed * 1e12:.3f} ps printed, {(out - into) * 1e12:.3f} ps from the waveform")
    assert printed == pytest.approx(out - into, abs=0.05e-12)
