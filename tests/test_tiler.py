"""Tiler and capacitor bank generators."""

import dataclasses
import time

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.layout import Canvas, new_layout
from pecktap.primitives.capacitor import (CAPBANK_4X4, DENSEST, SHORTEST_GATE, CapParams, cap_unit, capbank,
                                          capbank_devices, capbank_subckt, most_gate_contacts)
from pecktap.primitives.params import MAX_STRIPE
from pecktap.primitives.tiler import MAX_TILES, tiler

from geometry import NM, Sheet, grid_steps as _grid_steps, region as _region, report, sweep

SMALL = CapParams(name="cb", w=0.42, l=SHORTEST_GATE, rows=1, columns=1)


def _nm(value):
    return round(value / NM)


def _rule(name):
    return _nm(tech.rule(name))


def _core(outer, amount, directional=False):
    """Where a cut lies inside outer by at least amount on every side, or, directional, on both sides in x or
    on both sides in y, for the rules that take amount in one direction only."""
    if directional:
        return outer.sized(-amount, 0, 2) + outer.sized(0, -amount, 2)
    return outer.sized(-amount)


# drawing rules
def _layers(cell, names=("poly", "diff", "tap", "licon", "li", "mcon", "met1")):
    """Drawn layers, flat and merged, by name, and the gates where poly crosses diffusion."""
    layers = {name: _region(cell, name) for name in names}
    layers["gate"] = layers["poly"] & layers["diff"]
    return layers


def _layout_faults(layers):
    """Spacing and enclosure faults of poly, diffusion, cuts, li and met1 anywhere in the layers, as text."""
    return [text for found, text in _layout_markers(layers) if not found.is_empty()]


def _layout_markers(layers):
    """Each spacing and enclosure rule of poly, diffusion, cuts, li and met1, as (markers, text)."""
    poly, diff, tap = layers["poly"], layers["diff"], layers["tap"]
    li, met1 = layers["li"], layers["met1"]
    licon, mcon, gate = layers["licon"], layers["mcon"], layers["gate"]
    on_poly, on_diff, on_tap = licon & poly, licon & diff, licon & tap
    faults = []

    def fault(found, text):
        faults.append((found, text))

    # check poly and its contacts
    fault(poly.width_check(_rule("poly_width")), "poly narrower than poly.1a")
    fault(poly.space_check(_rule("poly_space")), "poly closer than poly.2")
    fault((poly - gate).separation_check(tap, _rule("poly_tap_space")), "poly closer than poly.5 to tap")
    fault(on_poly - (_core(poly, _rule("licon_poly_enclosure")) & _core(poly, _rule("licon_poly_enclosure_end"), True)),
          "a poly licon is less than licon.8 inside poly or misses licon.8a")
    fault(on_poly.separation_check(diff, _rule("poly_licon_diff_space")),
          "a poly licon is closer than licon.14 to diffusion")
    fault(on_poly.separation_check(tap, _rule("poly_licon_pdiff_space")),
          "a poly licon is closer than licon.9 to the p tap")

    # check diffusion, tap and their contacts
    fault((diff + tap).space_check(_rule("diff_space")), "diffusion or tap closer than diff/tap.3")
    fault(on_diff - (_core(diff, _rule("licon_diff_enclosure")) & _core(diff, _rule("licon_diff_enclosure_end"), True)),
          "a diffusion licon is less than licon.5a inside diffusion or misses licon.5c")
    fault(on_tap - _core(tap, _rule("licon_tap_enclosure_end"), True), "a tap licon misses licon.7")
    fault(on_diff.separation_check(gate, _rule("licon_gate_space")),
          "a diffusion licon is closer than licon.11 to the gate")

    # check the cuts
    fault(licon.isolated_check(_rule("licon_space")), "licon closer than licon.2")
    fault(mcon.isolated_check(_rule("mcon_space")), "mcon closer than mcon.2")
    fault(mcon - li, "an mcon is not under li")
    fault(mcon - (_core(met1, _rule("met1_mcon_enclosure")) & _core(met1, _rule("met1_mcon_enclosure_end"), True)),
          "an mcon is less than met1.4 inside met1 or misses met1.5")

    # check li and met1
    fault(li.width_check(_rule("li_width")), "li narrower than li.1")
    fault(li.space_check(_rule("li_space")), "li closer than li.3")
    fault(li.with_area(0, round(tech.rule("li_area") / NM ** 2) + 1, False), "li at or below the li.6 area")
    fault(licon - _core(li, _rule("li_licon_enclosure_end"), True),
          "a licon misses li.5")
    fault(met1.width_check(_rule("met1_width")), "met1 narrower than met1.1")
    fault(met1.space_check(_rule("met1_space")), "met1 closer than met1.2")
    return faults


def _implant_faults(cell):
    """Select implant and lvtn faults, as text."""
    layers = _layers(cell, ("poly", "diff", "tap", "nsdm", "psdm", "lvtn"))
    diff, tap, gate = layers["diff"], layers["tap"], layers["gate"]
    nsdm, psdm, lvtn = layers["nsdm"], layers["psdm"], layers["lvtn"]
    enclosure = _rule("implant_enclosure")
    found = {
        "nsdm overlaps psdm": nsdm & psdm,
        "diffusion is less than nsd.5a inside nsdm": diff - nsdm.sized(-enclosure),
        "tap is less than psd.5a inside psdm": tap - psdm.sized(-enclosure),
        "a gate is less than lvtn.4b inside lvtn": gate - lvtn.sized(-_rule("lvtn_enclosure")),
    }
    for name, region, width, space in (("nsdm", nsdm, "implant_width", "implant_space"),
                                       ("psdm", psdm, "implant_width", "implant_space"),
                                       ("lvtn", lvtn, "lvtn_width", "lvtn_space")):
        found[f"{name} narrower than {tech.RULES[width].kit_rule}"] = region.width_check(_rule(width))
        found[f"{name} closer than {tech.RULES[space].kit_rule}"] = region.space_check(_rule(space))
    return [text for text, shapes in found.items() if not shapes.is_empty()]


# connectivity
def _net_faults(sheet, layers):
    """Files what is wrong with each bank's G and B nets, read by one LayoutToNetlist over the sheet.

    Every shape of poly, licon, li, mcon and met1 must be on G or B, and
    each gate on the net of its unit's kind.
    """
    extractor = db.LayoutToNetlist("sheet", NM)

    # register the layers themselves, which the extractor takes over, so nothing else may read them after
    registered = {name: layers[name] for name in ("poly", "licon", "li", "mcon", "met1")}
    gates = sheet.split(layers["gate"])
    for name, region in registered.items():
        extractor.register(region, name)

    # join licon to li to mcon to met1
    for lower, upper in (("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        extractor.connect(registered[lower], registered[upper])
    for name in ("poly", "li", "met1"):
        extractor.connect(registered[name])
    extractor.extract_netlist()

    def net(name, point):
        found = extractor.probe_net(registered[name], point)
        return None if found is None else found.cluster_id

    for index, drawn in enumerate(sheet.drawn):
        params = sheet.keys[index][1]
        g = {net("met1", sheet.box(index, port.box).center()) for port in drawn.ports if port.name == "G"}
        b = {net("met1", sheet.box(index, port.box).center()) for port in drawn.ports if port.name == "B"}
        if len(g) != 1 or None in g:
            sheet.file(index, f"G labels sit on {len(g)} nets")
        if len(b) != 1 or None in b:
            sheet.file(index, f"B labels sit on {len(b)} nets")
        if g == b:
            sheet.file(index, "G and B are one net")

        # find each gate's net, active units inside the ring
        width = _nm(drawn.boundary[2] / (params.columns + 2))
        height = _nm(drawn.boundary[3] / (params.rows + 2))
        for gate in gates[index]:
            centre = gate.bbox().center()
            column, row = int(centre.x // width), int((centre.y - sheet.shifts[index]) // height)
            active = 1 <= row <= params.rows and 1 <= column <= params.columns
            found = net("poly", centre)
            if active and {found} != g:
                sheet.file(index, f"active gate in row {row}, column {column} is not on G")
            if not active and {found} != b:
                sheet.file(index, f"dummy gate in row {row}, column {column} is not on B")

    # leave no shape on a net of its own
    counts = [0] * len(sheet.keys)
    for found in extractor.netlist().top_circuit().each_net():
        shapes = next(shapes for shapes in (extractor.shapes_of_net(found, region) for region in registered.values())
                      if not shapes.is_empty())
        counts[sheet.case(shapes.bbox())] += 1
    for index, count in enumerate(counts):
        if count != 2:
            sheet.file(index, f"{count} nets where only G and B should be")


def _bank_sheet(cases):
    """Draws one chunk of banks and returns what is wrong with each, keyed by the case's key."""
    sheet = Sheet()
    for key, params in cases:
        sheet.add((key, params), lambda layout: capbank(params, layout))
    layers = _layers(sheet.top)
    for found, text in _layout_markers(layers):
        sheet.fault(found, text)
    _net_faults(sheet, layers)
    return {key: found for (key, _), found in sheet.faults.items()}


# sweeps
@pytest.mark.parametrize("field, least, other", [
    ("l", SHORTEST_GATE, "w"),
    ("w", tech.device("nfet_01v8_lvt").min_w, "l"),
])
def test_bank_holds_at_every_length_and_width(field, least, other):
    values = _grid_steps(least, MAX_STRIPE)
    print(f"drawing {len(values)} values of {field} in a 1 x 1 bank at {other} = {getattr(SMALL, other)} um")
    start = time.monotonic()
    faults = sweep(((value, dataclasses.replace(SMALL, **{field: value})) for value in values), _bank_sheet)
    print(f"drew them in {time.monotonic() - start:.1f} s")
    assert not faults, report(faults, f"values of {field}")


def test_bank_holds_at_small_array_sizes():
    sizes = [(rows, columns) for rows in range(1, 9) for columns in range(1, 9)]
    print(f"drawing {len(sizes)} array sizes at the smallest unit")
    faults = sweep(((size, dataclasses.replace(SMALL, rows=size[0], columns=size[1])) for size in sizes),
                   _bank_sheet)
    assert not faults, report(faults, "sizes")


def test_bank_holds_at_every_contact_pitch():
    # pitches up to past the tallest diffusion column and the widest unit of the sweep, each unit of w 3.005 um
    values = _grid_steps(DENSEST, 4.0)
    base = dataclasses.replace(SMALL, w=3.005, l=1.005)
    print(f"drawing {len(values)} contact pitches in a 1 x 1 bank")
    faults = sweep(((value, dataclasses.replace(base, contact_pitch=value)) for value in values), _bank_sheet)
    assert not faults, report(faults, "contact pitches")


def test_bank_holds_at_every_tap_pitch():
    # the tap pitch alone, up to past the widest unit of the sweep, with the diffusion contacts dense
    values = _grid_steps(DENSEST, 4.0)
    base = dataclasses.replace(SMALL, w=3.005, l=1.005)
    print(f"drawing {len(values)} tap pitches in a 1 x 1 bank")
    faults = sweep(((value, dataclasses.replace(base, tap_pitch=value)) for value in values), _bank_sheet)
    assert not faults, report(faults, "tap pitches")


def test_a_sparse_tap_pitch_thins_only_the_taps():
    base = dataclasses.replace(SMALL, w=8.0, l=4.0)
    dense, sparse = capbank(base), capbank(dataclasses.replace(base, tap_pitch=2.0))
    count = lambda drawn: _region(drawn.cell, "licon").count()
    taps = lambda drawn: (_region(drawn.cell, "licon") & _region(drawn.cell, "tap")).count()
    print(f"licon: {count(dense)} dense, {count(sparse)} with taps at 2 um; on taps {taps(dense)} and {taps(sparse)}")
    assert taps(sparse) < taps(dense) / 3
    assert count(dense) - count(sparse) == taps(dense) - taps(sparse)


def test_a_sparse_pitch_places_fewer_contacts():
    dense = capbank(dataclasses.replace(SMALL, w=8.0, l=4.0))
    sparse = capbank(dataclasses.replace(SMALL, w=8.0, l=4.0, contact_pitch=2.0))
    count = lambda drawn: _region(drawn.cell, "licon").count()
    print(f"licon: {count(dense)} dense, {count(sparse)} at a 2 um pitch")
    assert count(sparse) < count(dense) / 3


def test_capbank_4x4_is_clean_and_connected():
    assert _bank_sheet([(CAPBANK_4X4.name, CAPBANK_4X4)]) == {}


@pytest.mark.parametrize("w, l", [(0.42, SHORTEST_GATE), (0.42, 0.405), (2.0, 1.005), (20.0, 20.0),
                                  (MAX_STRIPE, SHORTEST_GATE), (0.42, MAX_STRIPE)])
def test_implants_and_lvtn_hold_across_the_boundaries(w, l):
    # the select implants and lvtn are rectangles that move with w and l alone, so a few banks cover them
    drawn = capbank(dataclasses.replace(SMALL, w=w, l=l, rows=2, columns=2))
    assert _implant_faults(drawn.cell) == []


def test_checks_catch_a_short_and_a_crowded_cut():
    drawn = capbank(SMALL)
    canvas = Canvas(drawn.layout, "patched")
    canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
    patched = dataclasses.replace(drawn, cell=canvas.cell)

    # bridge the bottom B strip to the G rail in met1, and crowd an mcon above the strip's first
    x0, _, _, rail_top = drawn.port("G").box
    canvas.rect("met1", x0, 0, x0 + 0.3, rail_top)
    canvas.rect("mcon", 0.06, 0.185, 0.23, 0.355)
    sheet = Sheet()
    sheet.add(("patched", SMALL), lambda layout: _copy(patched, layout))
    _net_faults(sheet, _layers(sheet.top))
    assert "G and B are one net" in sheet.faults[("patched", SMALL)]
    assert "mcon closer than mcon.2" in _layout_faults(_layers(patched.cell))

    # put a licon in li that reaches past it on two adjacent sides only
    canvas.rect("licon", -2.0, -2.0, -1.83, -1.83)
    canvas.rect("li", -2.08, -2.0, -1.83, -1.75)
    assert "a licon misses li.5" in _layout_faults(_layers(patched.cell))

    # put a licon across the left edge of a dummy's diffusion
    canvas.rect("licon", 0.1, 0.6, 0.27, 0.77)
    assert "a diffusion licon is less than licon.5a inside diffusion or misses licon.5c" in _layout_faults(
        _layers(patched.cell))

    # cover a diffusion corner with psdm
    assert _implant_faults(patched.cell) == []
    unit = drawn.boundary[2] / 3
    canvas.rect("psdm", unit, unit, unit + 0.5, unit + 1.0)
    assert "nsdm overlaps psdm" in _implant_faults(patched.cell)


def _copy(drawn, layout):
    """A Drawn cell copied with everything under it into another layout."""
    cell = layout.create_cell(drawn.cell.name)
    cell.copy_tree(drawn.cell)
    return dataclasses.replace(drawn, cell=cell, layout=layout)


# drawn order
@pytest.mark.parametrize("rows, columns", [(1, 1), (4, 4), (2, 5), (3, 1)])
def test_tiler_places_each_unit_once_inside_a_complete_ring(rows, columns):
    drawn = capbank(dataclasses.replace(SMALL, rows=rows, columns=columns))
    width = drawn.boundary[2] / (columns + 2)
    height = drawn.boundary[3] / (rows + 2)
    units = [instance for instance in drawn.cell.each_inst() if instance.cell.name in ("cb_unit", "cb_dummy")]
    assert len(units) == (rows + 2) * (columns + 2)

    # place each one on the pitch of the boundary
    placed = {}
    for instance in units:
        spot = instance.dcplx_trans.disp
        key = (round(spot.y / height), round(spot.x / width))
        assert (spot.x, spot.y) == pytest.approx((key[1] * width, key[0] * height))
        placed[key] = instance.cell.name
    assert len(placed) == len(units)

    # put the active units inside and the dummies on every ring place
    ring = {(row, column) for row in range(rows + 2) for column in range(columns + 2)
            if row in (0, rows + 1) or column in (0, columns + 1)}
    assert {key for key, name in placed.items() if name == "cb_dummy"} == ring
    assert {key for key, name in placed.items() if name == "cb_unit"} == {
        (row, column) for row in range(1, rows + 1) for column in range(1, columns + 1)}

    # draw each cell once, and the outer strips' mcon rows one unit wide
    assert {drawn.layout.cell(index).name for index in drawn.cell.each_child_cell()} == {
        "cb_unit", "cb_dummy", "cb_tap_contacts"}
    contacts = [instance for instance in drawn.cell.each_inst() if instance.cell.name == "cb_tap_contacts"]
    assert len(contacts) == 2 * (columns + 2)


def test_bank_has_merged_tap_strips_and_labelled_ports():
    params = dataclasses.replace(SMALL, rows=2, columns=3)
    drawn = capbank(params)
    assert (drawn.names, drawn.substrate) == (["G", "B"], "B")

    # merge each row boundary's strips into one across the array
    strips = list(_region(drawn.cell, "tap").each())
    assert len(strips) == params.rows + 3
    assert {round(strip.bbox().width() * NM, 3) for strip in strips} == {drawn.boundary[2]}

    # label G on an active unit and B on both outer strips, in the top cell
    labels = drawn.cell.shapes(drawn.layout.layer(*tech.LAYERS["met1_label"]))
    assert sorted(shape.text.string for shape in labels.each()) == ["B", "B", "G"]
    assert {port.layer for port in drawn.ports} == {"met1"}
    strips = sorted(port.box[1] for port in drawn.ports if port.name == "B")
    assert strips[0] < 0 < drawn.boundary[3] < strips[1] + 0.23
    x0, y0, x1, y1 = drawn.port("G").box
    width = drawn.boundary[2] / (params.columns + 2)
    height = drawn.boundary[3] / (params.rows + 2)
    assert (x0, x1) == pytest.approx((width, 2 * width)) and height < y0 < y1 < 2 * height


def test_every_row_labels_g_on_each_row_of_one_net():
    params = dataclasses.replace(SMALL, rows=3, columns=2, every_row=True)
    drawn = capbank(params)
    labels = drawn.cell.shapes(drawn.layout.layer(*tech.LAYERS["met1_label"]))
    assert sorted(shape.text.string for shape in labels.each()) == ["B", "B", "G", "G", "G"]
    height = drawn.boundary[3] / (params.rows + 2)
    rows = sorted(int(port.box[1] // height) for port in drawn.ports if port.name == "G")
    assert rows == [1, 2, 3]
    assert _bank_sheet([("every_row", params)]) == {}


def test_bank_holds_every_row_at_small_array_sizes():
    sizes = [(rows, columns) for rows in range(1, 7) for columns in range(1, 4)]
    faults = sweep(((size, dataclasses.replace(SMALL, rows=size[0], columns=size[1], every_row=True))
                    for size in sizes), _bank_sheet)
    assert not faults, report(faults, "sizes with a port on every row")


def test_dummy_has_no_met1():
    dummy = cap_unit(SMALL, dummy=True)
    assert _region(dummy.cell, "met1").is_empty()
    assert _region(dummy.cell, "mcon").is_empty()
    assert dummy.ports == ()


# netlist
def test_netlist_holds_every_unit_and_dummy():
    lines = capbank_devices(CAPBANK_4X4)
    assert len(lines) == 36
    active = [line.split() for line in lines if line.startswith("XC")]
    dummies = [line.split() for line in lines if line.startswith("XDUMMY")]
    assert (len(active), len(dummies)) == (16, 20)
    assert all(fields[1:5] == ["B", "G", "B", "B"] for fields in active)
    assert all(fields[1:5] == ["B", "B", "B", "B"] for fields in dummies)
    assert all(fields[5:] == ["sky130_fd_pr__nfet_01v8_lvt", "w=2", "l=1.005"] for fields in active + dummies)
    assert not any("m=" in line for line in lines)

    text = capbank_subckt(CAPBANK_4X4).splitlines()
    assert text[0].startswith("* capbank_4x4: 4 x 4 nfet_01v8_lvt")
    assert text[1] == ("* generated by pecktap.build from pecktap/primitives/capacitor.py; "
                       "edit the generator, not this file")
    assert text[2] == ".subckt capbank_4x4 G B"
    assert text[-1] == ".ends"


# bad input
def _pieces(params=SMALL):
    layout = new_layout()
    return cap_unit(params, layout), cap_unit(params, layout, dummy=True)


def _strips(layout, name, top_height):
    """A cell with the unit's boundary and tap strips whose top strip is top_height tall."""
    unit, _ = _pieces()
    width, height = unit.boundary[2], unit.boundary[3]
    canvas = Canvas(layout, name)
    canvas.rect("tap", 0, -0.205, width, 0.205)
    canvas.rect("tap", 0, height - top_height / 2, width, height + top_height / 2)
    return canvas.finish(substrate="B", boundary=unit.boundary)


@pytest.mark.parametrize("change, message", [
    ({"rows": 0}, "rows must be at least 1, not 0"),
    ({"columns": 0}, "columns must be at least 1, not 0"),
    ({"rows": MAX_TILES + 1}, f"rows must be at most {MAX_TILES}, not {MAX_TILES + 1}"),
    ({"columns": MAX_TILES + 1}, f"columns must be at most {MAX_TILES}"),
    ({"rows": 2.0}, "rows must be a whole number, not 2.0"),
    ({"columns": True}, "columns must be a whole number, not True"),
    ({"name": "bad name"}, "cell name 'bad name' must be a plain identifier"),
    ({"name": 7}, "cell name 7 must be a plain identifier"),
])
def test_tiler_refuses_bad_counts_and_names(change, message):
    unit, dummy = _pieces()
    values = {"unit": unit, "rows": 1, "columns": 1, "dummy": dummy, "name": "array"}
    values.update(change)
    with pytest.raises(ValueError, match=message):
        tiler(**values)


def test_tiler_refuses_bad_units():
    unit, dummy = _pieces()

    # refuse what is not a Drawn
    with pytest.raises(TypeError, match="Drawn result of a generator as its unit"):
        tiler(unit.cell, 1, 1, dummy, "array")
    with pytest.raises(TypeError, match="as its dummy"):
        tiler(unit, 1, 1, SMALL, "array")

    # refuse missing boundaries and substrate, and a dummy of another size or layout
    cases = [
        (dataclasses.replace(unit, boundary=None), dummy, "unit cb_unit has no boundary"),
        (unit, dataclasses.replace(dummy, boundary=None), "dummy cb_dummy has no boundary"),
        (dataclasses.replace(unit, substrate=None), dummy, "unit cb_unit names no substrate net"),
        (unit, cap_unit(dataclasses.replace(SMALL, w=0.5), unit.layout, dummy=True),
         r"dummy cb_dummy\S* boundary is 1\.2 x 1\.775 um, not the unit's 1\.2 x 1\.695 um"),
        (unit, cap_unit(SMALL, dummy=True), "dummy cb_dummy must be drawn in the unit's layout"),
        (unit, unit, "dummy cb_unit has met1 within met1.2 of the array's met1 strip on its bottom"),
    ]
    for bad_unit, bad_dummy, message in cases:
        with pytest.raises(ValueError, match=message):
            tiler(bad_unit, 1, 1, bad_dummy, "array")


def test_tiler_refuses_taps_that_do_not_straddle_the_edges():
    unit, dummy = _pieces()
    x0, y0, x1, y1 = unit.boundary

    # move one edge of the boundary off its strip
    for boundary, side in (((x0, y0 + 0.3, x1, y1), "bottom"), ((x0, y0, x1, y1 - 0.3), "top")):
        with pytest.raises(ValueError, match=f"unit cb_unit has no tap across the whole of its {side}"):
            tiler(dataclasses.replace(unit, boundary=boundary), 1, 1,
                  dataclasses.replace(dummy, boundary=boundary), "array")

    # widen the boundary past the strips' ends
    with pytest.raises(ValueError, match="no tap across the whole of its bottom"):
        wide = (x0 - 0.1, y0, x1, y1)
        tiler(dataclasses.replace(unit, boundary=wide), 1, 1, dataclasses.replace(dummy, boundary=wide),
              "array")

    # draw strips that would not overlap exactly
    layout = unit.layout
    uneven = _strips(layout, "uneven", 0.5)
    with pytest.raises(ValueError, match="unit uneven has different tap strips"):
        tiler(uneven, 1, 1, dummy, "array")

    # refuse a dummy whose outer strips carry no li for the array's mcon
    bare = _strips(layout, "bare", 0.41)
    with pytest.raises(ValueError, match="dummy bare has no li under a row of mcon"):
        tiler(unit, 1, 1, bare, "array")


@pytest.mark.parametrize("changes, message", [
    ({"rows": 0}, "rows must be at least 1"),
    ({"columns": 65}, "columns must be at most 64"),
    ({"rows": 1.5}, "rows must be a whole number"),
    ({"w": 0.415}, "w = 0.415 um is below the kit's minimum of 0.42 um for nfet_01v8_lvt"),
    ({"w": 20.005}, "w = 20.005 um is above the largest of 20.0 um"),
    ({"w": 2.002}, "off the 0.005 um grid"),
    ({"l": 0.145}, "below the kit's minimum of 0.15"),
    ({"l": 0.395}, "l = 0.395 um is below 0.4 um, the shortest gate whose poly contact pad keeps li spacing"),
    ({"l": 20.005}, "l = 20.005 um is above the largest of 20.0 um"),
    ({"l": "1"}, "l must be a length in um"),
    ({"device": "pfet_01v8_lvt"}, "capacitors are drawn as nfet_01v8_lvt gates only, not 'pfet_01v8_lvt'"),
    ({"device": "nfet_01v8"}, "nfet_01v8_lvt gates only"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"name": "4x4"}, "plain identifier"),
    ({"contact_pitch": 0.335}, "contact_pitch = 0.335 um is below the kit's minimum of 0.34 um"),
    ({"contact_pitch": 2.001}, "off the 0.005 um grid"),
    ({"contact_pitch": 20.005}, "above the largest"),
    ({"tap_pitch": 0.335}, "tap_pitch = 0.335 um is below the kit's minimum of 0.34 um"),
    ({"tap_pitch": 2.001}, "off the 0.005 um grid"),
    ({"every_row": 1}, "every_row must be True or False"),
])
def test_capacitor_refuses_bad_parameters(changes, message):
    values = {"name": "cb", "w": 2.0, "l": 1.005, "rows": 4, "columns": 4}
    values.update(changes)
    with pytest.raises(ValueError, match=message):
        CapParams(**values)


def test_capacitor_generators_refuse_the_wrong_parameter_type():
    for generator in (capbank, cap_unit, capbank_devices, capbank_subckt):
        with pytest.raises(TypeError, match="takes CapParams"):
            generator(CAPBANK_4X4.name)


def test_shortest_gate_follows_the_li_rule():
    # li.3 between the pad and each column, less licon.11 on both sides, around one contact
    least = tech.rule("licon_size") + 2 * (tech.rule("li_space") - tech.rule("licon_gate_space"))
    assert SHORTEST_GATE == pytest.approx(least)
    CapParams(name="cb", w=0.42, l=round(SHORTEST_GATE + tech.GRID, 3))


@pytest.mark.parametrize("w", [0.42, 3.005])
def test_bank_holds_at_the_most_gate_contacts_of_every_length(w):
    values = _grid_steps(SHORTEST_GATE, 6.0)
    base = dataclasses.replace(SMALL, w=w)
    print(f"drawing {len(values)} lengths with the most gate contacts that each holds, at w = {w} um")
    faults = sweep(((value, dataclasses.replace(base, l=value, gate_contacts=most_gate_contacts(value)))
                    for value in values), _bank_sheet)
    assert not faults, report(faults, "lengths")


def test_too_many_gate_contacts_are_refused():
    with pytest.raises(ValueError, match="gate_contacts must be at most 11"):
        dataclasses.replace(SMALL, l=4.0, gate_contacts=12)
