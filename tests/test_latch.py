"""Tap latch."""

import dataclasses
import itertools

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.layout import new_layout
from pecktap.tdc import TAP_LATCH, LatchParams, Sizes, latch, latch_devices, latch_subckt
from pecktap.tdc.latch import EDGE, GROUPS, MAX_L, MAX_PITCH, MAX_W, PORTS, WELL_EDGE, _plan

from geometry import NM, grid_steps, one_net_each, region, report, sweep, units
from test_sweeps import _drawn_sheet, _faults

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
SUPPLIES = {"VDD", "VSS"}

# layers whose spacing two abutted latches must keep, with the rule of each
ABUTTED = {"nwell": "nwell_space", "diff": "diff_space", "tap": "diff_space", "nsdm": "implant_space",
           "psdm": "implant_space", "lvtn": "lvtn_space"}


def _fitted(**groups):
    """The latch at these sizes and at its smallest pitch."""
    params = LatchParams(name="l", pitch=MAX_PITCH, **groups)
    return dataclasses.replace(params, pitch=params.least_pitch)


def _gate_count(params):
    return sum(2 * len(row.pattern) + 2 for _, row in params.rows())


def _pair(params, layout):
    """Two copies of the latch abutted at the pitch, in a cell of their own, returned as the first copy's
    Drawn with the pair as its cell."""
    drawn = latch(params, layout)
    pair = layout.create_cell(f"{params.name}_pair")
    for index in range(2):
        shift = round(index * params.pitch / NM)
        pair.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(shift, 0)))
    return dataclasses.replace(drawn, cell=pair)


def _edges(sheet):
    """Files each case whose shapes leave its pitch, or come nearer its sides than the edge rooms."""
    for index, drawn in enumerate(sheet.drawn):
        params = sheet.keys[index][1]
        alone = drawn.layout.cell(next(drawn.cell.each_child_cell()))
        for name in tech.LAYERS:
            found = region(alone, name)
            if found.is_empty():
                continue
            box = found.bbox()
            room = WELL_EDGE if name == "nwell" else EDGE
            if box.left < round(room / NM) or box.right > round((params.pitch - room) / NM):
                sheet.file(index, f"{name} comes within {room} um of the cell's sides")


def _latch_sheet(cases):
    """Draws one chunk of latches, each as an abutted pair, and returns what is wrong with their poly, cuts,
    metal, vias, taps, gate count, edge rooms and spacing across the join."""
    sheet = _drawn_sheet(cases, _pair, lambda params: 2 * _gate_count(params), ("li", "met1", "met2"), True)
    for name, rule in ABUTTED.items():
        sheet.fault(sheet.region(name).space_check(units(rule)), f"{name} closer than {tech.RULES[rule].kit_rule}")
    _edges(sheet)

    # check the wells and implants where rows share strips or are filled between
    layer = sheet.region
    for name, rule in (("nwell", "nwell_width"), ("nsdm", "implant_width"), ("psdm", "implant_width"),
                       ("lvtn", "lvtn_width")):
        sheet.fault(layer(name).width_check(units(rule)), f"{name} narrower than {tech.RULES[rule].kit_rule}")
    sheet.fault(layer("nsdm") & layer("psdm"), "nsdm overlaps psdm")
    nwell = layer("nwell")
    for what, found, rule in (("n+ diffusion", layer("diff") & layer("nsdm"), "ndiff_nwell_space"),
                              ("p+ tap", layer("tap") & layer("psdm"), "ptap_nwell_space")):
        sheet.fault(found & nwell, f"{what} in the n-well")
        sheet.fault(found.separation_check(nwell, units(rule)), f"{what} closer to the n-well than "
                                                                f"{tech.RULES[rule].kit_rule}")
    for what, found, rule in (("p+ diffusion", layer("diff") & layer("psdm"), "pdiff_nwell_enclosure"),
                              ("n+ tap", layer("tap") & layer("nsdm"), "tap_nwell_enclosure")):
        sheet.fault(found - nwell, f"{what} out of the n-well")
        sheet.fault(nwell.enclosing_check(found, units(rule)), f"{what} enclosed by less than "
                                                               f"{tech.RULES[rule].kit_rule}")

    # every label on one net of its own in each latch alone
    for index, (key, params) in enumerate(sheet.keys):
        try:
            names = one_net_each(latch(params, new_layout()))
        except AssertionError as error:
            sheet.file(index, str(error).splitlines()[0])
            continue
        if not set(PORTS) <= names:
            sheet.file(index, f"ports {sorted(set(PORTS) - names)} carry no label")
    return _faults(sheet)


def _values(least, most):
    """The least value, an odd grid multiple between, and the most."""
    steps = grid_steps(least, most)
    middle = steps[len(steps) // 2]
    if round(middle / tech.GRID) % 2 == 0:
        middle = steps[len(steps) // 2 + 1]
    return [least, middle, most]


def _size_cases():
    for group in GROUPS:
        base = getattr(LatchParams(), group)
        for polarity, device in (("n", NFET), ("p", PFET)):
            model = tech.device(device)
            for what, least, most in (("w", model.min_w, MAX_W), ("l", model.min_l, MAX_L)):
                for value in _values(least, most):
                    sizes = dataclasses.replace(base, **{f"{polarity}_{what}": value})
                    yield (group, f"{polarity}_{what}", value), _fitted(**{group: sizes})

    # every group at its widest and at its longest stripes together
    for what, sizes in (("w", Sizes(n_w=MAX_W, p_w=MAX_W)), ("l", Sizes(n_l=MAX_L, p_l=MAX_L))):
        yield ("every", what, "most"), _fitted(**{group: sizes for group in GROUPS})


def test_latch_holds_over_every_size():
    cases = list(_size_cases())
    print(f"drawing {len(cases)} abutted latch pairs over {len(GROUPS)} groups' sizes")
    faults = sweep(iter(cases), _latch_sheet, chunk=12)
    assert not faults, report(faults, "sizes")


def test_latch_holds_over_its_pitch():
    least = TAP_LATCH.least_pitch
    pitches = sorted({least, tech.snap(least + 0.005), 8.0, 8.005, MAX_PITCH})
    print(f"drawing the default latch at pitches {pitches}")
    cases = [(pitch, dataclasses.replace(TAP_LATCH, name="l", pitch=pitch)) for pitch in pitches]
    faults = sweep(iter(cases), _latch_sheet)
    assert not faults, report(faults, "pitches")


def test_the_cell_is_exactly_the_pitch_wide():
    drawn = latch(TAP_LATCH)
    x0, y0, x1, y1 = drawn.boundary
    box = drawn.cell.bbox()
    print(f"latch of {x1 - x0} by {y1 - y0:.3f} um, drawn over {box.width() * NM:.3f} um")
    assert (x0, x1) == (0.0, TAP_LATCH.pitch)
    assert x0 < box.left * NM and box.right * NM < x1
    assert (y0, y1) == (box.bottom * NM, box.top * NM)
    assert TAP_LATCH.least_pitch <= 8.0


def test_inputs_enter_at_the_top_and_the_output_leaves_at_the_bottom():
    drawn = latch(TAP_LATCH)
    _, bottom, _, top = drawn.boundary
    print("finding the pins")
    for name in ("D", "CLK"):
        assert drawn.port(name).box[3] == top
    assert drawn.port("Q").box[1] == bottom
    for name in ("VDD", "VSS"):
        assert (drawn.port(name).box[1], drawn.port(name).box[3]) == (bottom, top)
    assert all(port.layer == "met2" for port in drawn.ports if port.name in PORTS)

    # D reaches only the input inverter at the top, and its gates are the top two rows
    met2 = region(drawn.cell, "met2")
    d_track = met2.interacting(db.Region(db.DBox(*drawn.port("D").box).to_itype(NM)))
    assert d_track.count() == 1
    assert [row.gate for _, row in TAP_LATCH.rows()[:2]] == ["D", "D"]
    assert d_track.bbox().bottom >= _row_boxes(drawn)[1].bottom


def test_d_and_clk_tracks_lie_apart():
    drawn = latch(TAP_LATCH)
    d, clk = drawn.port("D").box, drawn.port("CLK").box
    left, right = sorted((d, clk))
    between = [port for port in drawn.ports if port.name in ("VDD", "VSS")
               and left[2] <= port.box[0] and port.box[2] <= right[0]]
    print(f"D at x = {d[0]} um and CLK at x = {clk[0]} um")
    assert len(between) == 2


def _row_boxes(drawn):
    """The boxes of the latch's rows, top to bottom."""
    boxes = [instance.bbox() for instance in drawn.cell.each_inst()]
    return sorted(boxes, key=lambda box: -box.top)


def test_each_pair_of_rows_begins_on_the_polarity_above():
    polarities = "".join(row.name[-1] for _, row in LatchParams().rows())
    assert polarities == "pnnp" * 5 + "pn"

    # check that a stage of two rows begins on the polarity of the body strip above it at every size split
    print("checking the row order at every size split")
    for keeper, output in ((Sizes(n_l=0.2), Sizes()), (Sizes(p_l=0.4), Sizes()), (Sizes(n_w=0.5, p_w=0.5), Sizes()),
                           (Sizes(), Sizes(n_w=0.84))):
        rows = LatchParams(keeper=keeper, output=output).rows()
        polarities = "".join(row.name[-1] for _, row in rows)
        stages = [stage for stage, _ in rows]
        for index in range(2, len(rows) - 1, 2):
            if stages[index] == stages[index + 1]:
                assert polarities[index] == polarities[index - 1], polarities


def test_stages_share_their_drain_rails_and_body_strips():
    drawn = latch(TAP_LATCH)
    boxes = _row_boxes(drawn)
    apart = [index for index, (upper, lower) in enumerate(zip(boxes, boxes[1:])) if upper.bottom >= lower.top]
    print(f"{len(boxes)} rows in {(boxes[0].top - boxes[-1].bottom) * NM:.3f} um, apart after rows {apart}")

    # Every two rows overlap on a shared rail or strip, but where the two-finger row meets the body strip of
    # a narrower row, which keeps met1.2 to it.
    stages = [stage for stage, _ in TAP_LATCH.rows()]
    assert apart == [stages.index("keeper_s") - 1]
    assert boxes[apart[0]].bottom - boxes[apart[0] + 1].top == round(tech.rule("met1_space") / NM)


def test_switching_tracks_keep_away_from_each_other_and_the_supplies():
    tracks = _plan(TAP_LATCH.rows(), TAP_LATCH.pitch).tracks
    gaps = []
    for first, second in itertools.combinations(sorted(tracks), 2):
        (x0, x1, low, high), (u0, u1, under, over) = tracks[first], tracks[second]
        if {first, second} != SUPPLIES and low < over and under < high:
            gaps.append((round(max(x0, u0) - min(x1, u1), 3), first, second))
    print(f"nearest tracks: {min(gaps)}")
    assert min(gaps)[0] >= 0.5


def test_rows_join_only_at_equal_sizes():
    print("counting rows")
    joined = LatchParams().rows()
    assert [row.drains for stage, row in joined if stage == "keeper_s"] == [("S3", "Q"), ("S3", "Q")]
    split = LatchParams(output=Sizes(n_w=0.84)).rows()
    assert len(split) == len(joined) + 1
    assert [row.drains for stage, row in split if stage == "keeper_s"] == [("S3", "Q"), ("S3",)]
    assert [row.drains for stage, row in split if stage == "output"] == [("Q",)]


@pytest.mark.parametrize("changes, message", [
    ({"pitch": 6.0}, "whose smallest pitch is 6.8 um"),
    ({"pitch": 8.0025}, "off the"),
    ({"pitch": MAX_PITCH + 0.005}, "above the largest"),
    ({"pitch": "8"}, "must be a length"),
    ({"pitch": True}, "must be a length"),
    ({"data": Sizes(n_w=0.415)}, "data n_w = 0.415 um is below the kit's minimum"),
    ({"clock": Sizes(n_l=0.145)}, "clock n_l = 0.145 um is below the kit's minimum"),
    ({"keeper": Sizes(p_l=0.345)}, "keeper p_l = 0.345 um is below the kit's minimum"),
    ({"output": Sizes(p_w=0.4)}, "output p_w = 0.4 um is below the kit's minimum"),
    ({"passgate": Sizes(n_w=0.4225)}, "off the"),
    ({"forward": Sizes(p_l=0.3525)}, "off the"),
    ({"forward": Sizes(n_w=MAX_W + 0.005)}, "above the largest"),
    ({"passgate": Sizes(p_l=MAX_L + 0.005)}, "above the largest"),
    ({"data": Sizes(n_w="0.84")}, "must be a length"),
    ({"data": (0.84, 0.15, 0.42, 0.35)}, "data must be Sizes"),
    ({"kit": "nokit"}, "unknown kit"),
    ({"name": "tap latch"}, "plain identifier"),
])
def test_bad_latches_are_refused(changes, message):
    print(f"refusing {changes}")
    with pytest.raises(ValueError, match=message):
        LatchParams(**changes)


def test_the_smallest_pitch_is_named_at_any_size():
    params = _fitted(keeper=Sizes(p_l=1.0))
    print(f"smallest pitch with a 1 um keeper pfet: {params.pitch} um")
    assert params.pitch > TAP_LATCH.least_pitch
    with pytest.raises(ValueError, match=f"smallest pitch is {params.pitch} um"):
        dataclasses.replace(params, pitch=tech.snap(params.pitch - 0.005))


def test_the_generator_needs_latch_params():
    with pytest.raises(TypeError):
        latch("tap_latch")
    with pytest.raises(TypeError):
        latch_devices(None)


def _devices(text):
    """Each device line as (name, drain, gate, source, body, polarity, w, l)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, w, l = line.split()
            polarity = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}[model]
            found.append((name, drain, gate, source, body, polarity, float(w[2:]), float(l[2:])))
    return found


def test_netlist_holds_every_finger_and_its_dummies():
    params = LatchParams(data=Sizes(n_w=1.005, n_l=0.155, p_w=0.84, p_l=0.4), output=Sizes(n_w=0.6))
    text = latch_subckt(params)
    lines = text.splitlines()
    print(f"reading {len(lines)} netlist lines")
    assert lines[2] == ".subckt tap_latch D CLK Q VDD VSS"
    devices = _devices(text)
    rows = params.rows()
    assert len(devices) == sum(2 * len(row.pattern) + 2 for _, row in rows)
    assert all(" m=" not in line for line in lines)

    # two stripes a transistor, and the body on the supply of its polarity
    fingers = [device for device in devices if "DUMMY" not in device[0]]
    assert len(fingers) == 2 * 2 * 12
    assert all(body == {"n": "VSS", "p": "VDD"}[polarity] for _, _, _, _, body, polarity, _, _ in devices)

    # each stripe at its group's size
    data = [device for device in fingers if device[2] == "D"]
    assert sorted((polarity, w, l) for *_, polarity, w, l in data) == [("n", 1.005, 0.155)] * 2 + [("p", 0.84, 0.4)] * 2
    output = [device for device in fingers if device[1] == "Q"]
    assert sorted((polarity, w) for *_, polarity, w, _ in output) == [("n", 0.6)] * 2 + [("p", 0.42)] * 2

    # every dummy shorted to its row's source
    for name, drain, gate, source, *_ in devices:
        if "DUMMY" in name:
            assert drain == gate == source


def test_pass_gates_open_on_opposite_phases():
    devices = _devices(latch_subckt(TAP_LATCH))
    print("sorting the pass gates")
    gates = {}
    for _, drain, gate, source, _, polarity, _, _ in devices:
        if drain != source and "VDD" not in (drain, source) and "VSS" not in (drain, source):
            gates.setdefault(frozenset((drain, source)), set()).add((polarity, gate))
    assert gates == {
        frozenset(("DB", "M1")): {("n", "CKB"), ("p", "CK")},
        frozenset(("M1", "M3")): {("n", "CK"), ("p", "CKB")},
        frozenset(("M2", "S1")): {("n", "CK"), ("p", "CKB")},
        frozenset(("S1", "S3")): {("n", "CKB"), ("p", "CK")},
    }


def _settle(devices, levels):
    """Levels after the switches settle, from a switch-level reading of the netlist.

    Each group of nodes joined by conducting channels takes the supply that
    it reaches. A group that reaches neither, or both while the clocks are
    still changing, keeps its levels for that pass; a fight left at the end
    fails.
    """
    for _ in range(100):
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                node = parent[node]
            return node

        # join the nodes through every conducting channel, and note the supplies that each group reaches
        channels = [(drain, source) for _, drain, gate, source, _, polarity, _, _ in devices
                    if levels.get(gate) == (1 if polarity == "n" else 0)]
        for drain, source in channels:
            if not {drain, source} & SUPPLIES:
                parent[root(drain)] = root(source)
        reached = {}
        for drain, source in channels:
            for node, other in ((drain, source), (source, drain)):
                if other in SUPPLIES and node not in SUPPLIES:
                    reached.setdefault(root(node), set()).add(other)

        # set each group that reaches one supply
        new, fights = dict(levels), []
        for _, drain, _, source, *_ in devices:
            for node in {drain, source} - SUPPLIES:
                supplies = reached.get(root(node), set())
                if len(supplies) == 2:
                    fights.append(node)
                elif supplies:
                    new[node] = 1 if supplies == {"VDD"} else 0
        if new == levels:
            assert not fights, f"supplies meet at {sorted(set(fights))}"
            return levels
        levels = new
    raise AssertionError("the switches do not settle")


def test_q_takes_d_at_the_rising_edge_only():
    devices = _devices(latch_subckt(TAP_LATCH))
    levels = {"VDD": 1, "VSS": 0, "CLK": 0, "D": 0}
    print("clocking a bit pattern through the netlist")

    # sample once to set the slave
    levels = _settle(devices, levels)
    levels = _settle(devices, {**levels, "CLK": 1})
    assert levels["Q"] == 0
    for bit in (1, 1, 0, 1, 0, 0):
        # D moves while CLK is high, then CLK falls: Q holds
        held = levels["Q"]
        levels = _settle(devices, {**levels, "D": bit})
        assert levels["Q"] == held
        levels = _settle(devices, {**levels, "CLK": 0})
        assert levels["Q"] == held

        # D settles with CLK low, then CLK rises: Q takes D
        levels = _settle(devices, {**levels, "D": 1 - bit})
        levels = _settle(devices, {**levels, "D": bit})
        assert levels["Q"] == held
        levels = _settle(devices, {**levels, "CLK": 1})
        assert levels["Q"] == bit
        assert all(levels[node] in (0, 1) for node in ("M1", "M2", "M3", "S1", "S2", "S3"))
