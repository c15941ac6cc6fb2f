"""Figures of the mismatch bench, on stand-ins of the bias block with set group voltages."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import bias_study  # noqa: E402
from pecktap import coefficient  # noqa: E402

GROUPS = 8
SUPPLY = 1.2

# names the bench prints for every group, and once for each run
GROUP_FIGURES = ("group_dev_n_pct", "group_dev_p_pct")
RUN_FIGURES = ("first_dev_n_pct", "first_dev_p_pct", "starver_n_ua", "starver_p_ua")


def _bench(folder, vbn, vbp, shim=None, seed=None):
    """Runs the mismatch bench on a stand-in block whose groups sit at vbn above VSS and vbp below VDD."""
    cells = f".include {CASES / 'reference_stub_rising.sp'}\n{shim or bias_study.block_shim(vbn, vbp)}"
    head = bias_study.header("tt", 27, "typical", seed=seed)
    figures = bias_study.run(folder, "mismatch bench on a stand-in", head, cells,
                             bias_study.bench_body("mismatch.sp"), "flat")
    counts = {name: len(figures.get(name, [])) for name in GROUP_FIGURES + RUN_FIGURES}
    expected = {name: GROUPS if name in GROUP_FIGURES else 1 for name in counts}
    if counts != expected:
        raise RuntimeError(f"mismatch bench printed {counts}, not {expected}")
    return figures


def _hand_currents(folder, vbn, vbp):
    """Current in uA of one lone starver of each side at each gate voltage, each at its own operating point."""
    sweep_n = "\n".join(f"alter Vgn = {voltage}\nop\nlet hand_n_ua = -1e6 * i(Vdn)\nprint hand_n_ua"
                        for voltage in vbn)
    sweep_p = "\n".join(f"alter Vgp = {voltage}\nop\nlet hand_p_ua = 1e6 * i(Vdp)\nprint hand_p_ua"
                        for voltage in vbp)
    deck = f"""* lone starvers
{bias_study.header("tt", 27, "typical")}
Vdd vdd 0 {SUPPLY}
Vgn gn 0 0
XN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
Vdn dn 0 0.6
Vgp vdd gp 0
XP dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35
Vdp dp 0 0.6
.control
{sweep_n}
{sweep_p}
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    found = coefficient.figures(coefficient.run(deck, folder))
    currents_n = [value for name, value in found if name == "hand_n_ua"]
    currents_p = [value for name, value in found if name == "hand_p_ua"]
    assert len(currents_n) == len(vbn) and len(currents_p) == len(vbp)
    return currents_n, currents_p


def _deviations(currents):
    mean = sum(currents) / len(currents)
    return [100 * (current - mean) / mean for current in currents]


def test_equal_groups_read_zero(tmp_path):
    print("mismatch bench on eight equal groups")
    figures = _bench(tmp_path / "bench", [0.68] * GROUPS, [0.6] * GROUPS)
    for name in GROUP_FIGURES + ("first_dev_n_pct", "first_dev_p_pct"):
        assert figures[name] == [pytest.approx(0.0, abs=1e-6)] * len(figures[name])

    # the mean is one lone starver's current
    (current_n,), (current_p,) = _hand_currents(tmp_path / "hand", [0.68], [0.6])
    print(f"starvers {figures['starver_n_ua'][0]:.4f} and {figures['starver_p_ua'][0]:.4f} uA, "
          f"hand {current_n:.4f} and {current_p:.4f} uA")
    assert figures["starver_n_ua"] == [pytest.approx(current_n, rel=1e-4)]
    assert figures["starver_p_ua"] == [pytest.approx(current_p, rel=1e-4)]


# the largest deviation of each side first in one case and last in the other
SPREAD_N = [0.686, 0.68, 0.678, 0.681, 0.68, 0.677, 0.68, 0.682]
SPREAD_P = [0.6, 0.603, 0.598, 0.6, 0.601, 0.597, 0.6, 0.61]


@pytest.mark.parametrize("vbn, vbp", [
    (SPREAD_N, SPREAD_P),
    (SPREAD_N[::-1], SPREAD_P[::-1]),
])
def test_unequal_groups_match_the_hand_check(tmp_path, vbn, vbp):
    print(f"mismatch bench on VBN {vbn} and VBP {vbp}")
    figures = _bench(tmp_path / "bench", vbn, vbp)
    currents_n, currents_p = _hand_currents(tmp_path / "hand", vbn, vbp)
    expected_n, expected_p = _deviations(currents_n), _deviations(currents_p)
    print(f"hand deviations n {[round(value, 3) for value in expected_n]}")
    print(f"hand deviations p {[round(value, 3) for value in expected_p]}")
    gaps = [abs(read - hand) for read, hand in zip(figures["group_dev_n_pct"] + figures["group_dev_p_pct"],
                                                     expected_n + expected_p)]
    print(f"largest gap to the hand deviations {max(gaps):.2e} points")

    assert figures["group_dev_n_pct"] == [pytest.approx(value, abs=2e-3) for value in expected_n]
    assert figures["group_dev_p_pct"] == [pytest.approx(value, abs=2e-3) for value in expected_p]
    assert figures["first_dev_n_pct"] == [pytest.approx(expected_n[0], abs=2e-3)]
    assert figures["first_dev_p_pct"] == [pytest.approx(expected_p[0], abs=2e-3)]
    assert figures["starver_n_ua"] == [pytest.approx(sum(currents_n) / GROUPS, rel=1e-4)]
    assert figures["starver_p_ua"] == [pytest.approx(sum(currents_p) / GROUPS, rel=1e-4)]


def test_the_spread_catches_a_doubled_or_flipped_reading(tmp_path):
    # a reading doubled or of the wrong sign misses the 2e-3 band by the largest deviation
    currents_n, currents_p = _hand_currents(tmp_path, SPREAD_N, SPREAD_P)
    for side, currents in (("n", currents_n), ("p", currents_p)):
        largest = max(_deviations(currents), key=abs)
        print(f"largest hand deviation on the {side} side {largest:.3f}%")
        assert abs(largest) > 2.0


@pytest.mark.parametrize("seed", [1, 2])
def test_the_readout_has_no_mismatch(tmp_path, seed):
    # a lone readout at mult=1 spreads by 10.7% (n) and 1.6% (p) over seeds, and by 100 times less at mult=10000
    print(f"mismatch bench on equal groups with mismatch on, seed {seed}")
    figures = _bench(tmp_path, [0.68] * GROUPS, [0.6] * GROUPS, seed=seed)
    worst_n = max(abs(value) for value in figures["group_dev_n_pct"])
    worst_p = max(abs(value) for value in figures["group_dev_p_pct"])
    print(f"largest deviation {worst_n:.4f}% (n), {worst_p:.4f}% (p)")
    assert worst_n < 0.6 and worst_p < 0.1


def test_a_missing_port_fails(tmp_path):
    print("mismatch bench on a stand-in without VBP8")
    shim = bias_study.block_shim().replace(" VBP8\n", "\n", 1).replace("VP8 VDD VBP8 0.6\n", "")
    assert shim.count("VBP8") == 0
    with pytest.raises(coefficient.CoefficientError, match="ngspice failed"):
        _bench(tmp_path, None, None, shim=shim)


@pytest.mark.parametrize("vbn, vbp, side", [
    ([0.0] * GROUPS, [0.6] * GROUPS, "n"),
    ([0.68] * GROUPS, [0.0] * GROUPS, "p"),
])
def test_a_dead_side_fails(tmp_path, vbn, vbp, side):
    # groups that are off read equal currents of 17 pA (n) or 13 nA (p), which would pass as perfect matching
    print(f"mismatch bench on a stand-in with every {side} group off")
    with pytest.raises(coefficient.CoefficientError, match="ngspice failed"):
        _bench(tmp_path, vbn, vbp)


def test_a_missing_figure_fails(tmp_path, monkeypatch):
    print("mismatch bench without its group 1 VBP line")
    body = bias_study.bench_body("mismatch.sp")
    assert body.count("print first_dev_p_pct\n") == 1
    monkeypatch.setattr(bias_study, "bench_body", lambda name: body.replace("print first_dev_p_pct\n", ""))
    with pytest.raises(RuntimeError, match="printed"):
        _bench(tmp_path, [0.68] * GROUPS, [0.6] * GROUPS)
