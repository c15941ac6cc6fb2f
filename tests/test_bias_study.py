"""The reference study's reading of netlists and margins, and its budget verdicts."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bias_study  # noqa: E402

CELLS = (ROOT / "cells/bias_ref.spice").read_text()

EXTRACTED = """.subckt bias_ref VDD VSS IBIAS_TEST VBN VBP
X0 VSS__label1xt158 VBN__label17xt25 VSS__label1xt157 VSS__label1xt43 sky130_fd_pr__nfet_01v8_lvt w=2 l=1.005
X1 VBN__label17xt15 vcp__label4xt11 x4__label8xt26 VDD__label2xt36 sky130_fd_pr__pfet_01v8_lvt w=7 l=1
X2 x4__label8xt2 vcp__label4xt1 VBN__label17xt3 VDD__label2xt3 sky130_fd_pr__pfet_01v8_lvt w=7 l=1
R0 VBN__label17xt15 VBN__label17xt3 1.5
.ends
"""


def test_extracted_nets_are_read_by_their_block_net():
    found = bias_study.devices(EXTRACTED)
    # the decoupling gate with drain and source on VSS is left out
    assert [device[0] for device in found] == ["x1", "x2"]
    assert [bias_study.role(*device[1:2], *device[3:]) for device in found] == ["P4C", "P4C"]


def test_the_schematic_has_every_role_and_nothing_unknown():
    names = {bias_study.role(polarity, drain, gate, source)
             for _, polarity, _, drain, gate, source in bias_study.devices(CELLS)}
    assert names - {None} == set(bias_study.ROLES.values())
    assert None in names


def test_an_unknown_device_is_refused():
    with pytest.raises(bias_study.StudyError, match="no role for a nfet with drain X9"):
        bias_study.role("n", "X9", "VBN", "VSS")


def _values(cells, margin):
    return {f"margin_{index}": [margin(index)] for index in range(len(bias_study.devices(cells)))}


@pytest.mark.parametrize("order", [(0.12, 0.03), (0.03, 0.12)])
def test_the_least_margin_of_a_role_is_taken_in_either_order(order):
    stripes = [index for index, device in enumerate(bias_study.devices(CELLS))
               if bias_study.role(device[1], *device[3:]) == "M2"]
    first, second = stripes[:2]
    values = _values(CELLS, lambda index: {first: order[0], second: order[1]}.get(index, 0.2))
    assert bias_study.margins(CELLS, values)["M2"] == pytest.approx(0.03)


def test_a_missing_margin_or_role_fails():
    values = _values(CELLS, lambda index: 0.2)
    first = next(index for index, device in enumerate(bias_study.devices(CELLS))
                 if bias_study.role(device[1], *device[3:]) is not None)
    values.pop(f"margin_{first}")
    with pytest.raises(bias_study.StudyError, match="no margin printed"):
        bias_study.margins(CELLS, values)
    with pytest.raises(bias_study.StudyError, match="no device found for"):
        bias_study.margins(EXTRACTED, _values(EXTRACTED, lambda index: 0.2))


@pytest.mark.parametrize("worst, least, met", [
    (2.001, False, False), (1.999, False, True),
    (0.0499, True, False), (0.0501, True, True),
])
def test_a_budget_just_past_its_limit_is_missed(worst, least, met):
    limit = bias_study.BUDGET_MARGIN if least else bias_study.BUDGET_SPAN
    line = bias_study.verdict("case", worst, "tt_27", limit, least=least)
    assert ("MISSED" not in line) is met


def test_the_study_runs_six_start_up_cases():
    body = bias_study.startup_body()
    assert "foreach case 1 2 3 4 5 6" in body and "set offsets = ( -0.1 0 0.1 -0.1 0 0.1 )" in body


def test_a_changed_bench_is_not_silently_run_with_three_cases(monkeypatch):
    monkeypatch.setattr(bias_study, "bench_body",
                        lambda name: "set rises = ( 1u 10n )\nset offsets = ( 0 0.1 )\nforeach case 1 2\n")
    with pytest.raises(bias_study.StudyError, match="has no line"):
        bias_study.startup_body()


def test_each_seed_draws_its_own_mismatch(tmp_path):
    def iref(seed, name):
        return bias_study.run(tmp_path / name, "margins", bias_study.header("tt", 27, "typical", seed=seed), CELLS,
                              bias_study.margin_body(CELLS), "flat")["iref_ua"][0]
    first, again, second = iref(1, "a"), iref(1, "b"), iref(2, "c")
    print(f"IREF {first:.4f} uA with seed 1 twice ({again:.4f}), {second:.4f} uA with seed 2")
    assert first == again
    assert abs(first - second) > 1e-4 * first
