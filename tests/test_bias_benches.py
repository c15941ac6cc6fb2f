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
from pecktap.blocks import BIAS  # noqa: E402

# a factor of two either way falls well outside this band
HAND_BAND = (0.75, 1.33)


def _bench(bench, stub, folder, shim=None, body=None, models=False):
    """Runs a bench deck on a stand-in of bias_ref inside a stand-in of the block, and returns its printed
    figures; models includes the kit's tt models for the bench's own devices."""
    body = body or (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    head = bias_study.header("tt", 27, "typical") if models else ".param vdd=1.2\n"
    deck = f"* {bench} on {stub}\n{head}.include {CASES / stub}\n{shim or bias_study.block_shim()}\n{body}"
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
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
    figures = _bench("supply.sp", stub, tmp_path, models=True)
    # the five levels hold the peak at the nominal supply
    assert figures["iref_change_pct"] == [pytest.approx(span, rel=5e-3)]


# the stand-ins' current does not follow the supply, so a step reads 0.99 us more than a ramp
RAMP, STEP = 1.0, 0.01
# a branch current of fixed bias in each case, seen through the bench's low-pass
HELD = (0.0, 0.03, 0.03)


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
    figures = _bench("startup.sp", stub, tmp_path, models=True)
    # the ramp to the nominal supply, then the steps to the low and the high supply
    expected = [max(entered - RAMP, 0.0)] + [entered - STEP] * 2
    assert figures["settle_us"] == [pytest.approx(value, abs=0.02) for value in expected]
    assert figures["iref_us"] == figures["settle_us"]
    # the stand-in's branches hold their bias from the start, which the bench's low-pass reaches about
    # 0.03 us after a step
    for name in ("vbn_us", "vbp_us"):
        assert figures[name] == [pytest.approx(value, abs=0.02) for value in HELD], name


def test_the_study_runs_ramps_and_steps_to_each_supply(tmp_path):
    body = bias_study.startup_body()
    cells = f".include {CASES / 'reference_stub_late.sp'}\n{bias_study.block_shim()}"
    settles = bias_study.run(tmp_path, "six cases", bias_study.header("tt", 27, "typical"), cells, body,
                             "flat")["settle_us"]
    assert settles == [pytest.approx(value, abs=0.02) for value in [1.45] * 3 + [2.44] * 3]


@pytest.mark.parametrize("stub", [
    # no current at all
    "reference_stub_dead.sp",
    # just below half the lowest running current
    "reference_stub_weak_below.sp",
])
def test_a_dead_reference_reads_the_whole_window(tmp_path, stub):
    print(f"start-up bench on {stub}")
    figures = _bench("startup.sp", stub, tmp_path, models=True)
    for name in ("settle_us", "iref_us", "vbn_us", "vbp_us"):
        assert figures[name] == [pytest.approx(3.0)] * 3


def test_a_missing_reference_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* no bias_ref here\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        _bench("startup.sp", tmp_path / "empty.sp", tmp_path, models=True)


def _late(vbn=None, vbp=None):
    """A block stand-in whose branches hold their bias from the start, except the given ones, each a
    (branch, time in us) whose VBN or VBP moves by 2% at that time and then stays."""
    vbns, vbps = [0.68] * 8, [0.6] * 8
    for values, moved, level in ((vbns, vbn, 0.68), (vbps, vbp, 0.6)):
        for branch, at in moved or ():
            values[branch - 1] = f"pwl(0 {level * 1.02} {at}u {level * 1.02} {at + 0.001}u {level})"
    return bias_study.block_shim(vbns, vbps)


@pytest.mark.parametrize("vbn, vbp, expected", [
    # a VBN diode current last, after the reference's 2.45 us
    ([(5, 2.8)], None, {"vbn_us": 2.8, "vbp_us": 0.0, "settle_us": 2.8}),
    # a VBP copy last, a VBN diode current after IREF but before it
    ([(3, 2.6)], [(2, 2.9)], {"vbn_us": 2.6, "vbp_us": 2.9, "settle_us": 2.9}),
    # the same two the other way round
    ([(2, 2.9)], [(3, 2.6)], {"vbn_us": 2.9, "vbp_us": 2.6, "settle_us": 2.9}),
    # both branch currents before the reference, which is then the latest
    ([(1, 1.8)], [(8, 2.1)], {"vbn_us": 1.8, "vbp_us": 2.1, "settle_us": 2.45}),
])
def test_startup_is_the_latest_of_iref_and_every_branch_current(tmp_path, vbn, vbp, expected):
    print(f"start-up bench with VBN moved at {vbn} and VBP at {vbp}")
    figures = _bench("startup.sp", "reference_stub_late.sp", tmp_path, shim=_late(vbn, vbp), models=True)
    # the ramp case counts from the ramp's end, the steps from 10 ns; a branch current's 2% step of
    # bias reaches its band up to 0.05 us late through the bench's low-pass
    for name, at in list(expected.items()) + [("iref_us", 2.45)]:
        if not at:
            assert figures[name] == [pytest.approx(value, abs=0.02) for value in HELD], name
            continue
        late = 0.05 if name in ("vbn_us", "vbp_us") or at != 2.45 else 0.0
        values = [max(at - RAMP, 0.0), at - STEP, at - STEP]
        assert figures[name] == [pytest.approx(value + late / 2, abs=0.02 + late / 2) for value in values], name


# each replica of the supply bench becomes a current of 10 uA times its gate voltage over the nominal one
LINEAR = """.subckt linear_n d g s b w=1 l=1
B1 d s I = 10u * V(g, s) / 0.68
.ends
.subckt linear_p d g s b w=1 l=1
B1 s d I = 10u * V(s, g) / 0.6
.ends
"""


def _linear_supply():
    body = (ROOT / "benches/supply.sp").read_text().split("\n", 1)[1]
    lines = []
    for line in body.splitlines():
        if line.startswith("XRN"):
            line = line.replace("sky130_fd_pr__nfet_01v8_lvt", "linear_n")
        elif line.startswith("XRP"):
            line = line.replace("sky130_fd_pr__pfet_01v8_lvt", "linear_p")
        lines.append(line)
    return LINEAR + "\n".join(lines) + "\n"


def _branches(folder, vbn, vbp):
    shim = bias_study.block_shim(vbn, vbp)
    return _bench("supply.sp", "reference_stub_rising.sp", folder, shim=shim, body=_linear_supply(), models=True)


def _spread(values):
    mean = sum(values) / len(values)
    return 100 * max(abs(value - mean) for value in values) / mean


@pytest.mark.parametrize("vbn, vbp", [
    # one branch's VBN high by enough that its current stands just past 1% from the mean
    ([0.68] * 2 + [0.68 * 1.0116] + [0.68] * 5, [0.6] * 8),
    # the worst in the VBP copies, the VBN side a little spread
    ([0.68, 0.681] + [0.68] * 6, [0.6] * 4 + [0.6 * 0.988] + [0.6] * 3),
    # the worst on the VBN side, the VBP side a little spread
    ([0.68] * 7 + [0.68 * 0.985], [0.6, 0.6006] + [0.6] * 6),
])
def test_branch_spread_is_the_worst_side(tmp_path, vbn, vbp):
    print(f"branch spread of VBN {vbn} and VBP {vbp}")
    figures = _branches(tmp_path, vbn, vbp)
    expected_n, expected_p = _spread(vbn), _spread(vbp)
    assert figures["spread_n_pct"] == [pytest.approx(expected_n, rel=1e-3, abs=1e-6)]
    assert figures["spread_p_pct"] == [pytest.approx(expected_p, rel=1e-3, abs=1e-6)]
    assert figures["branch_spread_pct"] == [pytest.approx(max(expected_n, expected_p), rel=1e-3)]
    # the branch current is every stripe of the VBN diode, each read as one replica
    stripes = 2 * BIAS.local.n_fingers
    assert figures["branch_ua"] == [pytest.approx(10 * stripes * sum(vbn) / 8 / 0.68, rel=1e-3)]


def test_equal_branches_read_no_spread(tmp_path):
    figures = _branches(tmp_path, [0.68] * 8, [0.6] * 8)
    assert figures["branch_spread_pct"] == [pytest.approx(0.0, abs=1e-6)]


def test_branch_change_follows_the_sweep(tmp_path):
    # VBN of branch 4 climbs by 1.5% over the levels, and the VBP copies by less
    vbn = [0.68] * 8
    vbn[3] = "pwl(0 0 25u 0.68 45u 0.6902)"
    vbp = [0.6] * 8
    vbp[0] = "pwl(0 0 25u 0.6 45u 0.603)"
    figures = _branches(tmp_path, vbn, vbp)
    assert figures["branch_change_pct"] == [pytest.approx(100 * 0.0102 / 0.6851, rel=2e-3)]


def _end(vbn_bump=0.0, vbp_bump=0.0):
    """A stand-in of the branch end and its decoupling whose VBN and VBP take a bump 1 ns into the run."""
    return f""".subckt bias_local VDD VSS VBN VBP IN VCP VCN
RIN IN VSS 10k
B1 VBN VSS V = 0.6 + V(bn, VSS)
VBN_BUMP bn VSS pwl(0 0 1.002n 0 1.005n {vbn_bump} 1.008n 0)
B2 VDD VBP V = 0.6 + V(bp, VSS)
VBP_BUMP bp VSS pwl(0 0 1.002n 0 1.005n {vbp_bump} 1.008n 0)
.ends
.subckt bias_decap VSS VBN
R1 VBN VSS 1g
.ends
"""


# an inverter of a set delay: the input inverted into a matched line of 3 ns, so that every edge
# arrives unchanged in shape; the bias pin carries nothing
STAND_IN = """.subckt {name} in out bias vdd delay=3n
B1 drive 0 V = V(vdd) - V(in)
T1 drive 0 out 0 Z0=50 TD={{delay}}
R1 out 0 50
.ends
"""


def _kick_body(slower=None):
    """The kick bench with stand-in cells; slower maps a group cell (1 to 8) to its delay's factor over
    the twin's, an expression in the bench's branch current ibranch."""
    body = (ROOT / "benches/kick.sp").read_text().split("\n", 1)[1]
    cells = re.findall(r"^\.subckt (fall|rise) .*?^\.ends$", body, re.M | re.S)
    assert sorted(cells) == ["fall", "rise"], "the kick bench defines no fall and rise cells"
    body = re.sub(r"^\.subckt (fall|rise) .*?^\.ends$", lambda found: STAND_IN.format(name=found.group(1)),
                  body, flags=re.M | re.S)
    # a slow START edge, which the line's interpolation follows to a small part of a picosecond
    body, count = re.subn(r"^(Vin in 0 pwl\(.*) 0\.22n 0\)$", r"\1 1.2n 0)", body, flags=re.M)
    assert count == 1, "the kick bench has no START source"
    for cell, factor in (slower or {}).items():
        body, count = re.subn(rf"^(XG{cell} .*)$", rf"\1 delay={{3n * ({factor})}}", body, flags=re.M)
        assert count == 1, f"the kick bench has no group cell XG{cell}"
    return body


def _kick(folder, slower=None, vbn_bump=0.0, vbp_bump=0.0):
    (folder / "end.sp").write_text(_end(vbn_bump, vbp_bump))
    return _bench("kick.sp", folder / "end.sp", folder, shim="* no block\n", body=_kick_body(slower), models=True)


@pytest.mark.parametrize("slower, worst", [
    # a falling cell just past the budget at the high current only
    ({3: "1 + 0.0101 * (ibranch > 10u)"}, 0.0101),
    # a rising cell faster and a falling cell slower, the faster the larger
    ({4: "0.985", 5: "1.004"}, 0.015),
    # the same two the other way round
    ({4: "1.004", 5: "0.985"}, 0.015),
    # the larger change at the low current, just inside the budget
    ({8: "1 + 0.0099 * (ibranch < 10u)", 1: "1 + 0.005 * (ibranch > 10u)"}, 0.0099),
])
def test_kick_is_the_largest_change_of_any_cell_delay_in_lsb(tmp_path, slower, worst):
    print(f"group cells changed by {slower}")
    figures = _kick(tmp_path, slower)
    assert figures["kick_lsb"] == [pytest.approx(worst, rel=0.02)]
    assert len(figures["case_lsb"]) == 2
    assert figures["bin_ps"] == [pytest.approx(3000, rel=1e-3)] * 2


def test_an_unchanged_group_reads_no_kick(tmp_path):
    assert _kick(tmp_path)["kick_lsb"] == [pytest.approx(0.0, abs=1e-6)]


@pytest.mark.parametrize("vbn_bump, vbp_bump, worst", [(1.2e-3, 0.4e-3, 1.2e-3), (0.4e-3, 1.2e-3, 1.2e-3),
                                                       (0.0, -0.7e-3, 0.7e-3)])
def test_kick_prints_the_largest_move_of_either_node(tmp_path, vbn_bump, vbp_bump, worst):
    print(f"bumps of {vbn_bump * 1e3} mV on VBN and {vbp_bump * 1e3} mV on VBP")
    figures = _kick(tmp_path, vbn_bump=vbn_bump, vbp_bump=vbp_bump)
    assert figures["kick_mv"] == [pytest.approx(1e3 * worst, rel=3e-3)]


def test_a_group_that_never_switches_voids_the_kick(tmp_path):
    # a load cell that never falls stops neither chain, and its edge is never found
    body = _kick_body().replace("XL t8 t9 vbnf vdd fall", "XL t8 t9 vbnf vdd fall\nRSTUCK t9 vdd 1")
    (tmp_path / "end.sp").write_text(_end())
    with pytest.raises(RuntimeError, match="ngspice failed"):
        _bench("kick.sp", tmp_path / "end.sp", tmp_path, shim="* no block\n", body=body, models=True)


# every stripe of a branch end's VBN diode, and of a branch's outputs in the tree, in the block's schematic
DIODE = "@m.x1.xend{branch}.xn_vbn_{finger}{stripe}.msky130_fd_pr__nfet_01v8_lvt[id]"
OUTPUT = "@m.x1.xtree.xp_br{branch}_{finger}{stripe}.msky130_fd_pr__pfet_01v8_lvt[id]"


def _stripes(template, branch, fingers):
    return [template.format(branch=branch, finger=finger, stripe=stripe)
            for finger in range(1, fingers + 1) for stripe in "ab"]


def test_replicas_read_the_diode_currents_and_the_tree_outputs(tmp_path):
    # save the diodes' and the tree outputs' own currents, read them where the bench reads its replicas
    body = (ROOT / "benches/supply.sp").read_text().split("\n", 1)[1]
    probes = {}
    for branch in (1, 8):
        probes[f"diode{branch}"] = _stripes(DIODE, branch, BIAS.local.n_fingers)
        probes[f"output{branch}"] = _stripes(OUTPUT, branch, BIAS.tree.n_out)
    saves = "save all " + " ".join(probe for group in probes.values() for probe in group) + "\n"
    reads = ""
    for name, group in probes.items():
        reads += "".join(f"meas tran {name}_{index} find {probe} at=35u\n" for index, probe in enumerate(group))
        reads += f"let {name}_ua = 1e6 * abs({' + '.join(f'{name}_{index}' for index in range(len(group)))})\n"
        reads += f"print {name}_ua\n"
    reads += "print in_1\nprint in_8\n"
    body = body.replace("option method=gear\n", "option method=gear\n" + saves, 1).replace(".endc", reads + ".endc")
    cells = (ROOT / "cells/bias.spice").read_text()
    figures = bias_study.run(tmp_path, "supply on the schematic", bias_study.header("tt", 27, "typical"), cells,
                             body, "flat")
    stripes = 2 * BIAS.local.n_fingers
    for branch in (1, 8):
        diode, output = figures[f"diode{branch}_ua"][0], figures[f"output{branch}_ua"][0]
        replica = stripes * 1e6 * figures[f"in_{branch}"][0]
        print(f"branch {branch}: tree outputs {output:.4f} uA, diode {diode:.4f} uA, "
              f"{stripes} replica stripes {replica:.4f} uA")
        assert replica == pytest.approx(diode, rel=2e-3)
        # the branch end's cascode passes the sum of the branch's output stripes in the tree
        assert replica == pytest.approx(output, rel=2e-3)

    # one copy of IREF into a 3:3 tree gives every branch IREF less about 10% at tt_27 in the schematic,
    # because the outputs' drains sit nearer VDD than the diode's; a halved or doubled ratio falls far outside
    ratio = figures["branch_ua"][0] / figures["iref_ua"][0]
    print(f"branch current over IREF {ratio:.4f}")
    assert ratio == pytest.approx(BIAS.tree.copy_fingers * BIAS.tree.n_out / BIAS.tree.n_in, rel=0.15)


def test_iref_matches_the_hand_formula(tmp_path):
    iref, mu_cox, resistance = bias_study.hand_iref()
    print(f"hand: mu_n Cox {mu_cox * 1e6:.1f} uA/V2, R {resistance:.0f} Ohm, IREF {iref * 1e6:.2f} uA")
    simulated = _study_supply(tmp_path, "tt_27", "flat")["iref_nom"][0]
    ratio = simulated / iref
    print(f"simulated IREF {simulated * 1e6:.2f} uA, ratio {ratio:.3f}")
    assert within(ratio)


def _study_supply(folder, corner, view, cells=None):
    process, temp, res = bias_study.CORNERS[corner]
    cells = (cells or (ROOT / "cells/bias_ref.spice").read_text()) + "\n" + bias_study.block_shim()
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


def _sizes(bench, prefix):
    """The w and l of every device line of a bench whose name starts with prefix."""
    text = (ROOT / "benches" / bench).read_text()
    found = {(float(w), float(l)) for w, l in
             re.findall(rf"^{prefix}\d+ .* w=([0-9.]+) l=([0-9.]+)\s*$", text, re.M)}
    assert found, f"benches/{bench} has no {prefix} lines"
    return found


def test_the_benches_copy_the_block_sizes():
    # the decks hold the branch end's and the bias diodes' sizes by hand, so they follow the generators here
    local, tree = BIAS.local, BIAS.tree
    vcp = next(row for row in BIAS.reference.rows() if row.name.endswith("_pb"))
    assert _sizes("supply.sp", "XRN") == {(local.n_w, local.n_l)}
    assert _sizes("supply.sp", "XRP") == {(local.p_w, local.p_l)}
    assert _sizes("kick.sp", "XCP") == {(vcp.w, vcp.l)}
    assert _sizes("kick.sp", "XCN") == {(tree.bias_w, tree.bias_l)}
