"""Mirror tree, branch ends and the bias block."""

import dataclasses
import math

import pytest

from pecktap.blocks import (BIAS, BiasParams, DecapParams, LocalParams, TreeParams, bias, bias_subckt, decap,
                            decap_subckt, local, tree)
from pecktap import tech
from pecktap.blocks.bias import DROP_SPACE, GROUP, bias_nets
from pecktap.blocks.tree import CAP_ROW, MAX_BRANCHES, local_subckt, tree_pattern, tree_subckt
from pecktap.primitives.capacitor import CapParams
from pecktap.primitives.params import MAX_FINGERS
from pecktap.ring_check import check

from geometry import one_net_each


@pytest.fixture(scope="module")
def block():
    print("drawing the bias block")
    return bias(BIAS)


def _centroid(pattern, letter):
    places = [index for index, found in enumerate(pattern) if found == letter]
    return sum(places) / len(places)


def test_patterns_hold_every_finger_and_centre_it():
    print("ordering every legal tree row")
    for branches in range(1, MAX_BRANCHES + 1):
        for n_in in range(1, MAX_FINGERS + 1):
            for n_out in range(1, (MAX_FINGERS - n_in) // branches + 1):
                pattern = tree_pattern(n_in, n_out, branches)
                letters = "ABCDEFGHI"[:branches + 1]
                assert [pattern.count(letter) for letter in letters] == [n_in] + [n_out] * branches
                assert set(pattern) == set(letters)
                centre = (len(pattern) - 1) / 2
                for letter in letters:
                    odd = n_in % 2 if letter == "A" else n_out % 2
                    shift = abs(_centroid(pattern, letter) - centre)
                    if odd:
                        assert shift < branches, (n_in, n_out, branches, letter, pattern)
                    else:
                        assert shift == 0, (n_in, n_out, branches, letter, pattern)


def test_the_default_tree_is_one_to_one_and_symmetric():
    params = TreeParams()
    assert params.ratio == 1.0
    assert params.rows()[0].pattern == "BCDEAFGHIBCDEAFGHIIHGFAEDCB"


def test_halving_either_side_of_the_ratio_moves_only_its_fingers():
    lines = lambda params: tree_subckt(params).splitlines()
    count = lambda text, prefix: sum(line.startswith(prefix) for line in text)
    base = lines(TreeParams(n_in=2, n_out=2))
    input_halved = lines(TreeParams(n_in=1, n_out=2))
    output_halved = lines(TreeParams(n_in=2, n_out=1))
    assert count(base, "XP_VT_") == 4 and count(input_halved, "XP_VT_") == 2
    assert count(base, "XP_BR3_") == 4 and count(output_halved, "XP_BR3_") == 2
    assert count(output_halved, "XP_VT_") == 4


def test_tree_netlist_copies_iref_through_a_cascode():
    text = tree_subckt(TreeParams())
    assert text.splitlines()[2] == ".subckt bias_tree VDD VSS VBN VCN VCNB " + " ".join(f"BR{k}" for k in range(1, 9))
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    copies = [words for words in devices if words[1:4] == ["XI", "VBN", "VSS"]]
    cascodes = [words for words in devices if words[1:4] == ["VT", "VCN", "XI"]]
    assert len(copies) == 2 and len(cascodes) == 8
    assert sum(words[1:4] == ["VCNB", "VT", "VDD"] for words in devices) == 6
    assert sum(words[1:4] == ["VCNB", "VCNB", "VSS"] for words in devices) == 2
    outputs = [words for words in devices if words[1:4] == ["BR5", "VT", "VDD"]]
    assert len(outputs) == 6
    assert all(" m=" not in line for line in text.splitlines())


def test_local_netlist_cascodes_the_tree_output_and_the_copy():
    text = local_subckt(LocalParams())
    assert text.splitlines()[2] == ".subckt bias_local VDD VSS VBN VBP IN VCP VCN"
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    count = lambda nets: sum(words[1:4] == nets for words in devices)
    assert count(["VBN", "VCP", "IN"]) == 6
    assert count(["VBN", "VBN", "VSS"]) == 4
    assert count(["XC", "VBN", "VSS"]) == 4
    assert count(["VBP", "VCN", "XC"]) == 16
    assert count(["VBP", "VBP", "VDD"]) == 8
    assert all(" m=" not in line for line in text.splitlines())


PFET, NFET = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"


def _stripes(text, prefix):
    """The device lines under a prefix, end dummies aside, as word lists."""
    return [line.split() for line in text.splitlines()
            if line.startswith(f"X{prefix}_") and "_DUMMY_" not in line.split()[0]]


@pytest.mark.parametrize("prefix, nets, model, size", [
    ("MU", ["H", "VCP", "VDD", "VDD"], PFET, "w=1.5 l=2"),
    ("MS", ["H", "VBN", "VSS", "VSS"], NFET, "w=3 l=4"),
    ("IP", ["G", "H", "VDD", "VDD"], PFET, "w=0.42 l=1"),
    ("IN", ["G", "H", "VSS", "VSS"], NFET, "w=0.42 l=1"),
    ("MI", ["VBN", "G", "VDD", "VDD"], PFET, "w=4 l=1"),
])
def test_branch_end_netlist_holds_the_booster(prefix, nets, model, size):
    stripes = _stripes(local_subckt(LocalParams()), prefix)
    print(f"{prefix}: {len(stripes)} stripes")
    assert [words[1:] for words in stripes] == [nets + [model] + size.split()] * 2


@pytest.mark.parametrize("prefix, nets, model, size", [
    ("PB_H2", ["H2", "VT", "VDD", "VDD"], PFET, "w=20 l=2"),
    ("MD", ["H2", "VBN", "VSS", "VSS"], NFET, "w=2 l=4"),
    ("IP", ["G2", "H2", "VDD", "VDD"], PFET, "w=0.42 l=1"),
    ("IN", ["G2", "H2", "VSS", "VSS"], NFET, "w=0.42 l=1"),
    ("MB", ["VT", "G2", "VSS", "VSS"], NFET, "w=2 l=1"),
])
def test_tree_netlist_holds_the_booster(prefix, nets, model, size):
    stripes = _stripes(tree_subckt(TreeParams()), prefix)
    print(f"{prefix}: {len(stripes)} stripes")
    assert [words[1:] for words in stripes] == [nets + [model] + size.split()] * 2


def test_booster_sizes_follow_their_parameters():
    local_text = local_subckt(LocalParams(n_w=1.005, n_l=0.155, mu_w=2.5, mu_l=0.355, ip_w=0.6, ip_l=0.5,
                                          in_w=0.7, in_l=0.25, mi_w=6.0, mi_l=0.4))
    tree_text = tree_subckt(TreeParams(w=12.0, l=1.5, md_w=3.0, md_l=2.5, ip_w=0.5, ip_l=0.6, in_w=0.8,
                                       in_l=0.3, mb_w=1.0, mb_l=0.5))
    for text, prefix, size in ((local_text, "MS", "w=1.005 l=0.155"), (local_text, "MU", "w=2.5 l=0.355"),
                               (local_text, "IP", "w=0.6 l=0.5"), (local_text, "IN", "w=0.7 l=0.25"),
                               (local_text, "MI", "w=6 l=0.4"), (tree_text, "PB_H2", "w=12 l=1.5"),
                               (tree_text, "MD", "w=3 l=2.5"), (tree_text, "IP", "w=0.5 l=0.6"),
                               (tree_text, "IN", "w=0.8 l=0.3"), (tree_text, "MB", "w=1 l=0.5")):
        assert {" ".join(words[-2:]) for words in _stripes(text, prefix)} == {size}, prefix


@pytest.mark.parametrize("fingers", [0, 1, CAP_ROW, CAP_ROW + 1, 10, MAX_FINGERS])
def test_vbp_capacitors_sit_on_vdd_in_short_rows(fingers):
    params = LocalParams(q_fingers=fingers, p_w=4.0, p_l=1.5)
    rows = params.cap_rows()
    print(f"{fingers} capacitor fingers in rows of {[len(row.pattern) for row in rows]}")
    assert sum(len(row.pattern) for row in rows) == fingers
    assert all(len(row.pattern) <= CAP_ROW for row in rows)
    assert max((len(row.pattern) for row in rows), default=0) - min((len(row.pattern) for row in rows), default=0) <= 1
    devices = [line.split() for line in local_subckt(params).splitlines() if line.startswith("XQ")]
    stripes = [words for words in devices if "_DUMMY_" not in words[0]]
    assert [words[1:] for words in stripes] == [["VDD", "VBP", "VDD", "VDD", PFET, "w=4", "l=1.5"]] * 2 * fingers
    assert all(words[1:5] == ["VDD"] * 4 for words in devices if "_DUMMY_" in words[0])
    assert f"{fingers} capacitor fingers to VDD" in local_subckt(params).splitlines()[0]


def test_booster_keeps_the_ports():
    assert local_subckt(LocalParams()).splitlines()[2] == ".subckt bias_local VDD VSS VBN VBP IN VCP VCN"
    assert TreeParams().ports == ("VDD", "VSS", "VBN", "VCN", "VCNB") + tuple(f"BR{k}" for k in range(1, 9))


def test_decap_netlist_holds_the_vbn_bank_on_vss():
    params = DecapParams()
    text = decap_subckt(params)
    assert text.splitlines()[2] == ".subckt bias_decap VSS VBN"
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert sum(words[1:5] == ["VSS", "VBN", "VSS", "VSS"] for words in devices) == params.decap_n.units
    assert sum(words[1:5] == ["VSS", "VSS", "VSS", "VSS"] for words in devices) == params.decap_n.dummies
    assert len(devices) == params.decap_n.units + params.decap_n.dummies
    assert all(" m=" not in line for line in text.splitlines())


@pytest.mark.parametrize("params", [
    DecapParams(),
    DecapParams("decap_small", CapParams("decap_small_n", w=0.42, l=0.4, rows=1, columns=1)),
    DecapParams("decap_odd", CapParams("decap_odd_n", w=1.005, l=0.405, rows=2, columns=3, tap_pitch=0.93)),
])
def test_decap_bank_is_one_net(params):
    assert one_net_each(decap(params)) == {"VBN", "VSS"}


def test_branch_end_nets_are_each_labelled_once():
    drawn, _ = local(LocalParams(name="end_odd", c_fingers=1, c_l=0.355, n_fingers=3, n_w=0.755, k_fingers=1,
                                 k_l=0.15, p_fingers=2, p_l=0.355, q_fingers=7, mu_w=0.425, mu_l=0.355,
                                 ip_w=0.755, ip_l=0.355, in_w=0.425, in_l=0.155, mi_w=1.005, mi_l=0.505))
    assert one_net_each(drawn) == {"VBN", "VBP", "VDD", "VSS", "IN", "VCP", "VCN", "XC", "H", "G"}


@pytest.mark.parametrize("fingers", [0, 1, 10])
def test_branch_end_nets_hold_at_any_capacitor_count(fingers):
    drawn, _ = local(LocalParams(name=f"end_q{fingers}", q_fingers=fingers))
    assert one_net_each(drawn) == {"VBN", "VBP", "VDD", "VSS", "IN", "VCP", "VCN", "XC", "H", "G"}


def test_tree_nets_are_each_labelled_once():
    drawn, _, _ = tree(TreeParams(name="tree_odd", branches=3, bias_fingers=1, md_w=0.425, md_l=0.155,
                                  ip_w=0.755, ip_l=0.355, in_w=0.425, in_l=0.155, mb_w=1.005, mb_l=0.505))
    assert one_net_each(drawn) == {"VDD", "VSS", "VBN", "VCN", "VCNB", "XI", "VT", "H2", "G2", "BR1", "BR2", "BR3"}


def test_block_netlist_places_every_branch_end():
    text = bias_subckt(BIAS)
    block = text[text.index(".subckt bias "):]
    assert block.splitlines()[0] == ".subckt bias VDD VSS IBIAS_TEST " + " ".join(bias_nets(8))
    ends = [line for line in block.splitlines() if line.startswith("XEND")]
    assert ends == [f"XEND{k} VDD VSS VBN{k} VBP{k} BR{k} VCP VCNB bias_local" for k in range(1, 9)]
    for name in ("bias_ref", "bias_tree", "bias_local"):
        assert f".subckt {name} " in text


def test_block_ports_and_nets(block):
    assert sorted(set(port.name for port in block.ports)) == sorted(BIAS.ports)
    assert one_net_each(block) == set(BIAS.ports)


def test_branch_ends_sit_at_the_pitch_of_eight_slices(block):
    lefts = sorted(port.box[0] for port in block.ports if port.name.startswith("VBN"))
    steps = {round(right - left, 3) for left, right in zip(lefts, lefts[1:])}
    assert steps == {BIAS.pitch}


def test_the_block_ring_check_passes(block):
    passed, message = check(block.layout, block.cell, "p")
    print(message)
    assert passed


def _least_slice_pitch(params):
    """The shortest slice pitch on the grid at which a branch end fits its pitch of eight slices."""
    drawn, _ = local(params.local)
    box = drawn.cell.bbox()
    need = (box.right - box.left) * drawn.layout.dbu + DROP_SPACE
    return round(math.ceil(round(need / GROUP / tech.GRID, 6)) * tech.GRID, 3)


def test_the_least_pitch_fits_and_one_step_less_is_refused():
    least = _least_slice_pitch(BIAS)
    print(f"least slice pitch {least} um")
    drawn = bias(dataclasses.replace(BIAS, name="bias_tight", reference=None, tree=None, local=None,
                                     slice_pitch=least))
    passed, message = check(drawn.layout, drawn.cell, "p")
    assert passed, message
    assert one_net_each(drawn) == set(BIAS.ports)
    with pytest.raises(ValueError, match="too wide for the pitch of eight slices"):
        bias(dataclasses.replace(BIAS, slice_pitch=round(least - tech.GRID, 3)))


@pytest.mark.parametrize("offset", [0.005, 0.13, 1.0, 2.345, 6.0])
def test_blocks_hold_over_the_pitch(offset):
    pitch = round(_least_slice_pitch(BIAS) + offset, 3)
    print(f"drawing the block at a slice pitch of {pitch} um")
    drawn = bias(dataclasses.replace(BIAS, name="bias_at", reference=None, tree=None, local=None,
                                     slice_pitch=pitch))
    assert one_net_each(drawn) == set(BIAS.ports)
    passed, message = check(drawn.layout, drawn.cell, "p")
    assert passed, message


@pytest.mark.parametrize("changes, message", [
    ({"branches": 0}, "branches must be at least 1"),
    ({"branches": MAX_BRANCHES + 1}, f"branches must be at most {MAX_BRANCHES}"),
    ({"n_out": 4}, "more than 32"),
    ({"n_in": 0}, "n_in must be at least 1"),
    ({"w": 0.3}, "below the kit's minimum"),
    ({"copy_l": 0.1}, "below the kit's minimum"),
    ({"bias_fingers": MAX_FINGERS}, f"bias_fingers must be at most {MAX_FINGERS - 1}"),
    ({"md_w": 0.415}, "below the kit's minimum"),
    ({"md_l": 0.145}, "below the kit's minimum"),
    ({"ip_l": 0.345}, "below the kit's minimum"),
    ({"ip_w": 0.4225}, "off the 0.005 um grid"),
    ({"in_w": 20.005}, "above the largest"),
    ({"in_l": "1"}, "must be a length in um"),
    ({"mb_w": 0.0}, "below the kit's minimum"),
    ({"mb_l": 20.005}, "above the largest"),
    ({"name": "tree 1"}, "plain identifier"),
])
def test_bad_trees_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        TreeParams(**changes)


@pytest.mark.parametrize("changes, message", [
    ({"n_fingers": 0}, "n_fingers must be at least 1"),
    ({"n_fingers": 17}, "n_fingers must be at most 16"),
    ({"c_fingers": 0}, "c_fingers must be at least 1"),
    ({"k_fingers": 33}, "k_fingers must be at most 32"),
    ({"k_l": 0.1}, "below the kit's minimum"),
    ({"p_l": 0.3}, "below the kit's minimum"),
    ({"q_fingers": -1}, "q_fingers must be at least 0"),
    ({"q_fingers": MAX_FINGERS + 1}, f"q_fingers must be at most {MAX_FINGERS}"),
    ({"q_fingers": 2.0}, "q_fingers must be a whole number"),
    ({"q_fingers": True}, "q_fingers must be a whole number"),
    ({"mu_w": 0.415}, "below the kit's minimum"),
    ({"mu_l": 0.345}, "below the kit's minimum"),
    ({"ip_w": 20.005}, "above the largest"),
    ({"ip_l": 1.0025}, "off the 0.005 um grid"),
    ({"in_l": 0.145}, "below the kit's minimum"),
    ({"in_w": None}, "must be a length in um"),
    ({"mi_w": 0.3}, "below the kit's minimum"),
    ({"mi_l": 20.005}, "above the largest"),
    ({"name": "end 1"}, "plain identifier"),
])
def test_bad_branch_ends_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        LocalParams(**changes)


@pytest.mark.parametrize("changes, message", [
    ({"decap_n": "bank"}, "decap_n must be CapParams"),
    ({"name": "decap 1"}, "plain identifier"),
])
def test_bad_decaps_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        DecapParams(**changes)


@pytest.mark.parametrize("changes, message", [
    ({"slice_pitch": 0.0}, "slice_pitch"),
    ({"slice_pitch": 8.001}, "off the 0.005 um grid"),
    ({"tree": TreeParams(name="bias")}, "four names"),
    ({"local": "end"}, "local must be LocalParams"),
])
def test_bad_blocks_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        BiasParams(**changes)


def test_generators_need_their_params():
    for generator in (tree, local, decap, bias):
        with pytest.raises(TypeError):
            generator("bias")
