"""Figures of the bias benches, on stand-ins of known current, and the reference against the hand formula."""

import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bias_study  # noqa: E402

# a factor of two either way falls well outside this band
HAND_BAND = (0.75, 1.33)


def _bench(bench, stub, folder):
    """Runs a bench deck on a stand-in of bias_ref and returns its printed figures."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    deck = f"* {bench} on {stub}\n.param vdd=1.2\n.include {CASES / stub}\n{body}"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    if result.returncode or "rror" in result.stdout + result.stderr:
        raise RuntimeError(f"ngspice failed on {stub}: {result.stdout[-400:]}{result.stderr[-400:]}")
    return figures


@pytest.mark.parametrize("stub, span", [
    ("reference_stub_rising.sp", 2.0),
    ("reference_stub_falling.sp", 2.0),
    ("reference_stub_peak.sp", 100 * 0.05 / 10.05),
])
def test_supply_span_of_known_currents(tmp_path, stub, span):
    print(f"supply bench on {stub}")
    figures = _bench("supply.sp", stub, tmp_path)
    # the ramp is sampled every 1 us, 0.2 mV of supply, which rounds off the peak a little
    assert figures["iref_change_pct"] == [pytest.approx(span, rel=5e-3)]


# the stand-ins' current does not follow the supply, so a step reads 0.99 us more than a ramp
RAMP, STEP = 1.0, 0.01


@pytest.mark.parametrize("stub, entered", [
    # enters 9.9 uA at 2.45 us
    ("reference_stub_late.sp", 2.45),
    # falls from 12 uA through 10.1 uA at 1.77 us
    ("reference_stub_overshoot.sp", 1.77),
    # enters 9.9 uA at 0.495 us, before the ramp ends
    ("reference_stub_early.sp", 0.495),
    # just above half the lowest running current, entering its band at 1.98 us
    ("reference_stub_weak_above.sp", 1.98),
])
def test_startup_settling_of_known_currents(tmp_path, stub, entered):
    print(f"start-up bench on {stub}")
    settles = _bench("startup.sp", stub, tmp_path)["settle_us"]
    # the ramp to the nominal supply, then the steps to the low and the high supply
    expected = [max(entered - RAMP, 0.0)] + [entered - STEP] * 2
    assert settles == [pytest.approx(value, abs=0.02) for value in expected]


def test_the_study_runs_ramps_and_steps_to_each_supply(tmp_path):
    body = bias_study.startup_body()
    deck = f"* six cases\n.param vdd=1.2\n.include {CASES / 'reference_stub_late.sp'}\n{body}"
    settles = bias_study.run(tmp_path, "six cases", "", deck.split("\n", 1)[1], "", "flat")["settle_us"]
    assert settles == [pytest.approx(value, abs=0.02) for value in [1.45] * 3 + [2.44] * 3]


@pytest.mark.parametrize("stub", [
    # no current at all
    "reference_stub_dead.sp",
    # just below half the lowest running current
    "reference_stub_weak_below.sp",
])
def test_a_dead_reference_reads_the_whole_window(tmp_path, stub):
    print(f"start-up bench on {stub}")
    assert _bench("startup.sp", stub, tmp_path)["settle_us"] == [pytest.approx(5.0)] * 3


def test_a_missing_reference_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* no bias_ref here\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        _bench("startup.sp", tmp_path / "empty.sp", tmp_path)


def test_iref_matches_the_hand_formula(tmp_path):
    iref, mu_cox, resistance = bias_study.hand_iref()
    print(f"hand: mu_n Cox {mu_cox * 1e6:.1f} uA/V2, R {resistance:.0f} Ohm, IREF {iref * 1e6:.2f} uA")
    simulated = _study_supply(tmp_path, "tt_27", "flat")["iref_nom"][0]
    ratio = simulated / iref
    print(f"simulated IREF {simulated * 1e6:.2f} uA, ratio {ratio:.3f}")
    assert within(ratio)


def _study_supply(folder, corner, view, cells=None):
    process, temp, res = bias_study.CORNERS[corner]
    cells = cells or (ROOT / "cells/bias_ref.spice").read_text()
    return bias_study.run(folder, "supply", bias_study.header(process, temp, res), cells,
                          bias_study.bench_body("supply.sp"), view)


def within(ratio):
    return HAND_BAND[0] <= ratio <= HAND_BAND[1]


@pytest.mark.parametrize("ratio, inside", [(0.749, False), (0.751, True), (1.329, True), (1.331, False),
                                           (0.5, False), (2.0, False)])
def test_the_hand_band_catches_a_factor_of_two(ratio, inside):
    assert within(ratio) is inside


def test_hand_formula_needs_the_model(tmp_path, monkeypatch):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous/models_fet.spice").write_text("* garbled: no nlowvt bins\n.model x nmos\n")
    monkeypatch.setattr(bias_study, "KIT", tmp_path)
    with pytest.raises(RuntimeError, match="no nlowvt bin"):
        bias_study.hand_iref()
    (tmp_path / "continuous/models_fet.spice").unlink()
    with pytest.raises(FileNotFoundError):
        bias_study.hand_iref()


def test_slow_ramp_agrees_with_a_dc_sweep(tmp_path):
    ramp = _study_supply(tmp_path / "ramp", "tt_27", "flat")["iref_change_pct"][0]
    process, temp, res = bias_study.CORNERS["tt_27"]
    body = bias_study.DC_BODY.replace(".nodeset v(vbn)=0.6 v(vbp)=0.45\n", "")
    swept = bias_study.run(tmp_path / "dc", "dc sweep", bias_study.header(process, temp, res),
                           (ROOT / "cells/bias_ref.spice").read_text(), body, "flat")["iref_change_pct"][0]
    print(f"span at tt_27: {ramp:.3f}% on the slow ramp, {swept:.3f}% by the DC sweep")
    assert abs(ramp - swept) < 0.05
