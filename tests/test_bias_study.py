"""The block study's reading of netlists and margins, and its budget verdicts."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bias_study  # noqa: E402
from pecktap.blocks import BIAS, bias_subckt  # noqa: E402

CELLS = bias_subckt(BIAS)

# a few devices of branch 3 and of the tree and the reference, named as Magic names them in the flat netlist
EXTRACTED = """.subckt bias VDD VSS IBIAS_TEST VBN1 VBN2 VBN3 VBN4 VBN5 VBN6 VBN7 VBN8 VBP1 VBP2 VBP3 VBP4 VBP5 VBP6 VBP7 VBP8
X0 br3__a_17361_12791t10 xtree_vt__a_15137_10541t43 VDD__label1xt178 VDD__label1xt177 sky130_fd_pr__pfet_01v8_lvt ad=2.8 pd=20.28 as=2.8 ps=20.28 w=20 l=2
X1 br3__a_17361_12791t4 vcp__a_309_n3356t10 VBN3__label13xt2 VDD__label1xt137 sky130_fd_pr__pfet_01v8_lvt w=14 l=1
X2 VBP3__label12xt1 vcnb xend3_xc__a_25616_n8058t1 VSS__label0xt17 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
X3 xend3_xc__a_25616_n8058t16 VBN3__label13xt10 VSS__label0xt374 VSS__label0xt373 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4
X4 VBN3__label13xt11 VBN3__label13xt10 VSS__label0xt519 VSS__label0xt518 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=4
X5 VDD__label1xt409 VBP3__label12xt24 VBP3__label12xt25 VDD__label1xt408 sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X6 xtree_vt__a_15137_10541t6 xtree_vt__a_15137_10541t5 VDD__label1xt114 VDD__label1xt113 sky130_fd_pr__pfet_01v8_lvt w=20 l=2
X7 xtree_vt__a_15137_10541t8 vcn__a_209_n8256t70 xtree_xi__a_14628_10541t12 VSS__label0xt163 sky130_fd_pr__nfet_01v8_lvt w=7 l=1
X8 vbn__a_1901_7517t3 vcp__a_309_n3356t1 xref_x4__a_1460_25731t4 VDD__label1xt36 sky130_fd_pr__pfet_01v8_lvt w=7 l=1
X9 xend3_xc__a_25616_n8058t18 xend3_xc__a_25616_n8058t16 xend3_xc__a_25616_n8058t17 VSS__label0xt98 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
X10 VSS__label0xt49 vbn__a_1901_7517t29 VSS__label0xt48 VSS__label0xt47 sky130_fd_pr__nfet_01v8_lvt w=2 l=1.005
R0 br3__a_17361_12791t10 br3__a_17361_12791t4 1.5
C0 xtree_vt__a_15137_10541t6 VSS 1.7e-15
.ends bias
"""

EXTRACTED_ROLES = [("tree output", 3), ("branch cascode", 3), ("copy cascode", 3), ("VBN copy", 3),
                   ("VBN diode", 3), ("VBP diode", 3), ("tree diode", None), ("tree copy cascode", None),
                   ("P4C", None)]


def _roles(cells):
    return [bias_study.role(polarity, drain, gate, source)
            for _, polarity, _, drain, gate, source in bias_study.devices(cells)]


def test_the_schematic_has_every_role_and_nothing_unknown():
    found = _roles(CELLS)
    print(f"{len(found)} devices in the block's schematic")
    names = {named[0] for named in found if named}
    assert names == set(bias_study.ROLES.values())
    for name in sorted(bias_study.BRANCH_ROLES):
        branches = sorted(named[1] for named in found if named and named[0] == name)
        print(f"{name}: {len(branches)} devices over branches {sorted(set(branches))}")
        assert set(branches) == set(range(1, bias_study.BRANCHES + 1))
    # the start-up switches have no role
    assert None in found


def test_schematic_devices_are_probed_through_their_parts():
    found = {device[0]: device[3:] for device in bias_study.devices(CELLS)}
    assert found["xtree.xp_br1_1a"] == ("BR1", "XTREE_VT", "VDD")
    assert found["xend3.xk_vbp_1a"] == ("VBP3", "VCNB", "XEND3_XC")
    assert found["xref.xm2_x2_1a"] == ("XREF_X2", "VBN", "XREF_S2")
    body = bias_study.margin_body(CELLS)
    assert "@m.x1.xtree.xp_br1_1a.msky130_fd_pr__pfet_01v8_lvt[vds]" in body
    assert "X1 vdd 0 ibias vbn1 vbn2" in body


def test_extracted_nets_are_read_by_their_block_net():
    found = bias_study.devices(EXTRACTED)
    print(f"extracted devices: {[device[0] for device in found]}")
    # the dummy with drain and source on one net and the decoupling gate are left out
    assert [device[0] for device in found] == [f"x{index}" for index in range(9)]
    assert _roles(EXTRACTED) == EXTRACTED_ROLES


def test_a_branch_wired_to_another_branch_is_refused():
    with pytest.raises(bias_study.StudyError, match="no role for a pfet with drain VBN3, gate VCP, source BR4"):
        bias_study.role("p", "VBN3", "VCP", "BR4")


def test_an_unknown_device_is_refused():
    with pytest.raises(bias_study.StudyError, match="no role for a nfet with drain X9"):
        bias_study.role("n", "X9", "VBN", "VSS")


def _values(cells, margin):
    return {f"margin_{index}": [margin(index)] for index in range(len(bias_study.devices(cells)))}


@pytest.mark.parametrize("order", [(0.12, 0.03), (0.03, 0.12)])
def test_the_least_margin_of_a_role_is_taken_in_either_order(order):
    found = bias_study.devices(CELLS)
    outputs = [index for index, device in enumerate(found)
               if (bias_study.role(device[1], *device[3:]) or ("",))[0] == "tree output"]
    first, second = outputs[0], outputs[-1]
    print(f"margins {order} on {found[first][0]} and {found[second][0]}")
    values = _values(CELLS, lambda index: {first: order[0], second: order[1]}.get(index, 0.2))
    value, device = bias_study.margins(CELLS, values)["tree output"]
    assert value == pytest.approx(0.03)
    assert device == "branch 1 " + found[first if order[0] < order[1] else second][0]


def test_a_missing_margin_or_role_fails():
    values = _values(CELLS, lambda index: 0.2)
    first = next(index for index, device in enumerate(bias_study.devices(CELLS))
                 if bias_study.role(device[1], *device[3:]) is not None)
    values.pop(f"margin_{first}")
    with pytest.raises(bias_study.StudyError, match="no margin printed"):
        bias_study.margins(CELLS, values)
    with pytest.raises(bias_study.StudyError, match="no device found for .*tree output 1"):
        bias_study.margins(EXTRACTED, _values(EXTRACTED, lambda index: 0.2))


def test_a_netlist_without_the_block_fails():
    reference = (ROOT / "cells/bias_ref.spice").read_text()
    with pytest.raises(bias_study.StudyError, match="no bias subcircuit"):
        bias_study.devices(reference)
    with pytest.raises(bias_study.StudyError, match="no bias subcircuit"):
        bias_study.margin_body(reference)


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
        print(f"margin run on the block, seed {seed}")
        return bias_study.run(tmp_path / name, "margins", bias_study.header("tt", 27, "typical", seed=seed), CELLS,
                              bias_study.margin_body(CELLS), "flat")["iref_ua"][0]
    first, again, second = iref(1, "a"), iref(1, "b"), iref(2, "c")
    print(f"IREF {first:.4f} uA with seed 1 twice ({again:.4f}), {second:.4f} uA with seed 2")
    assert first == again
    assert abs(first - second) > 1e-4 * first
