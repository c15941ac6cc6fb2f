"""Precision poly resistor generator."""

import math
import os
import pathlib
import re
import subprocess
import time

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.cells import RES_0P35_L051, RES_1P41X3
from pecktap.primitives import RingParams, ResistorParams, guard_ring, resistor, resistor_devices, resistor_subckt
from pecktap.primitives.params import MAX_RESISTOR_LENGTH, MAX_STRIPES, SHORTEST_RESISTOR
from pecktap.primitives.resistor import contact_end

from geometry import NM, Sheet, grid_steps, region, report, sweep

ROOT = pathlib.Path(__file__).resolve().parents[1]

# slots in each contact end by width, rpm.1g to rpm.1k of the kit's rules
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# model figures of sky130_fd_pr__res_xhigh_po at tt: sheet, length and width loss, and head
SHEET = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
HEAD = 188.2
HEAD_WIDTH = 1.41


def _nm(name):
    return round(tech.rule(name) / NM)


def _boxes(polygons):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in polygons))


# parameters
@pytest.mark.parametrize("change, message", [
    ({"w": 0.34}, "w = 0.34 um is not a width that the kit models"),
    ({"w": 1.0}, "use one of 0.35, 0.69, 1.41, 2.85, 5.73"),
    ({"w": "1.41"}, "w must be a width in um"),
    ({"l": tech.snap(SHORTEST_RESISTOR - tech.GRID)}, "below the kit's minimum of 0.51 um"),
    ({"l": tech.snap(MAX_RESISTOR_LENGTH + tech.GRID)}, "above the largest of 40.0 um"),
    ({"l": 4.002}, "off the 0.005 um grid"),
    ({"stripes": 0}, "stripes must be at least 1"),
    ({"stripes": MAX_STRIPES + 1}, "stripes must be at most 16"),
    ({"stripes": 2.0}, "stripes must be a whole number"),
    ({"dummies": 1}, "dummies must be True or False"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"name": "res 1"}, "must be a plain identifier"),
    ({"name": ""}, "must be a plain identifier"),
])
def test_bad_parameters_are_refused(change, message):
    settings = {"name": "r", "w": 1.41, "l": 4.0, "stripes": 3, "dummies": True} | change
    with pytest.raises(ValueError, match=re.escape(message)):
        ResistorParams(**settings)


def test_limits_are_accepted():
    for w in tech.XHIGH_PO_WIDTHS:
        for l in (SHORTEST_RESISTOR, MAX_RESISTOR_LENGTH):
            for stripes in (1, MAX_STRIPES):
                ResistorParams(name="r", w=w, l=l, stripes=stripes)


def test_shortest_body_keeps_the_resistor_width_inside_the_contacts():
    # Magic's contact reaches li.5 into each end of the body, and the rest must still be 0.35 um
    assert SHORTEST_RESISTOR == pytest.approx(0.51)


# geometry
def _resistor_sheet(cases, draw=resistor):
    """Draws one chunk of resistors with draw(params, layout) and returns what is wrong with each, keyed by
    the case's key."""
    sheet = Sheet()
    for key, params in cases:
        sheet.add((key, params), lambda layout: draw(params, layout))
    layer = sheet.region
    poly, body, licon, li = layer("poly"), layer("poly_res"), layer("licon"), layer("li")
    end = round(contact_end() / NM)
    reach = _nm("li_licon_enclosure_end")

    # stripes and bodies of the drawn size, evenly spaced
    for index, (stripes, bodies) in enumerate(zip(sheet.split(poly), sheet.split(body))):
        params = sheet.keys[index][1]
        w, l, count = round(params.w / NM), round(params.l / NM), params.stripes + 2 * params.dummies
        stripes = _boxes(stripes)
        if len(stripes) != count or {(x1 - x0, y1 - y0) for x0, y0, x1, y1 in stripes} != {(w, 2 * end + l)}:
            sheet.file(index, f"stripes are not {count} of {params.w} by {params.l} um with their contact ends")
        gaps = {right[0] - left[2] for left, right in zip(stripes, stripes[1:])}
        if len(gaps) > 1 or min(gaps, default=_nm("res_space")) < _nm("res_space"):
            sheet.file(index, f"stripe gaps {sorted(gaps)} are uneven or below poly.2")
        bodies = _boxes(bodies)
        if len(bodies) != count or {(x1 - x0, y1 - y0) for x0, y0, x1, y1 in bodies} != {(w, l)}:
            sheet.file(index, "a body marker is not w by l")
    sheet.fault(body - poly, "a body marker leaves its poly")

    # contact ends as Magic reads them, with li over all of each
    ends = poly - body
    sheet.fault(ends.with_bbox_height(_nm("res_contact_extension") - reach, True),
                "a contact end does not extend the body by licon.1c + li.5")
    sheet.fault((ends.sized(0, reach) & poly) - li, "a contact end is not wholly under li")

    # slots of the kit's size and count, in poly and li, clear of the body
    slots = licon.interacting(poly)
    slots.merged_semantics = False
    size = (_nm("res_contact_width"), _nm("res_contact_length"))
    sheet.fault(slots.with_bbox_width(size[0], True) + slots.with_bbox_height(size[1], True),
                "a slot is not licon.1b by licon.1c")
    for index, found in enumerate(sheet.split(slots)):
        params = sheet.keys[index][1]
        want = 2 * (params.stripes + 2 * params.dummies) * SLOTS[params.w]
        if len(found) != want:
            sheet.file(index, f"{len(found)} slots drawn, not {SLOTS[params.w]} at each end")
    sheet.fault(slots - poly.sized(-_nm("licon_poly_enclosure_end")), "a slot is less than licon.8a inside poly")
    sheet.fault(slots - li.sized(-reach), "a slot is less than li.5 inside li")
    sheet.fault(slots & body, "a slot reaches into the body")

    # licon.2c holds between slots side by side, and licon.2b's 0.35 um end to end is less than the shortest body
    squares = licon - slots
    space = _nm("res_contact_space")
    sides = slots.edges().with_length(_nm("res_contact_length"), False)
    sheet.fault(sides.space_check(space), "a slot is closer than licon.2c to another slot")
    sheet.fault(slots.separation_check(squares, space), "a slot is closer than licon.2c to a square contact")

    # implants and markers around the stripes, one shape each
    for name, rule in (("urpm", "urpm_enclosure"), ("npc", "res_npc_enclosure"), ("psdm", "res_psdm_enclosure")):
        for index, found in enumerate(sheet.split(layer(name))):
            if len(found) != 1:
                sheet.file(index, f"{name} is {len(found)} shapes, not one")
        sheet.fault(poly - layer(name).sized(-_nm(rule)), f"{name} is less than {tech.rule(rule)} um around the poly")
    for name, rule in (("urpm", "urpm_width"), ("npc", "npc_width"), ("psdm", "implant_width")):
        sheet.fault(layer(name).width_check(_nm(rule)), f"{name} narrower than {tech.RULES[rule].kit_rule}")

    # body tap, clear of the resistor
    tap = layer("tap")
    for index, found in enumerate(sheet.split(tap)):
        if len(found) != 1:
            sheet.file(index, f"the tap is {len(found)} strips, not one")
    sheet.fault(tap.separation_check(poly, _nm("res_diff_space")), "the tap is closer than poly.9 to a stripe")
    sheet.fault(tap & layer("urpm"), "the tap lies under urpm")
    sheet.fault(tap - layer("psdm").sized(-_nm("implant_enclosure")), "the tap is less than nsd.5a inside psdm")
    sheet.fault(squares - tap, "a square contact is off the tap")

    # wiring widths, spacings, areas and cut enclosures
    mcon, met1 = layer("mcon"), layer("met1")
    for name, width, spacing, area in (("li", "li_width", "li_space", "li_area"),
                                       ("met1", "met1_width", "met1_space", "met1_area")):
        found = layer(name)
        text = f"{name} breaks {tech.RULES[width].kit_rule} or {tech.RULES[spacing].kit_rule}"
        sheet.fault(found.width_check(_nm(width)), text)
        sheet.fault(found.space_check(_nm(spacing)), text)
        sheet.fault(found.with_area(0, math.ceil(tech.rule(area) / NM ** 2), False),
                    f"{name} smaller than {tech.RULES[area].kit_rule}")
    sheet.fault(mcon.isolated_check(_nm("mcon_space")), "mcon closer than mcon.2")
    sheet.fault(mcon - (li & met1.sized(-_nm("met1_mcon_enclosure"))), "an mcon is less than met1.4 inside met1 or off li")

    # ports on met1, and the boundary around everything
    ports = db.Region()
    for index, drawn in enumerate(sheet.drawn):
        if drawn.names != ["R0", "R1", "B"] or drawn.substrate != "B":
            sheet.file(index, f"ports {drawn.names}, substrate {drawn.substrate}")
        ports.insert([sheet.box(index, port.box) for port in drawn.ports])
        boundary = sheet.box(index, drawn.boundary)
        inside = drawn.cell.bbox().moved(0, sheet.shifts[index]).enlarged(_nm("urpm_space") // 2)
        if (boundary & inside) != inside:
            sheet.file(index, "the boundary is less than half urpm.2 outside the cell")
    sheet.fault(ports - met1, "a port is not on met1")
    return {key: found for (key, _), found in sheet.faults.items()}


def test_test_cells_hold():
    faults = _resistor_sheet([(params.name, params) for params in (RES_1P41X3, RES_0P35_L051)])
    assert faults == {}


def test_checks_catch_a_missing_slot_and_a_short_body():
    def damaged(params, layout):
        drawn = resistor(params, layout)
        if params.name == "slot":
            licon = drawn.cell.shapes(layout.layer(*tech.LAYERS["licon"]))
            slot = next(shape for shape in licon.each() if shape.bbox().height() == _nm("res_contact_length"))
            licon.erase(slot)
        if params.name == "body":
            body = drawn.cell.shapes(layout.layer(*tech.LAYERS["poly_res"]))
            marker = next(body.each())
            body.replace(marker, marker.bbox().enlarged(0, -5))
        return drawn

    # damage the middle case of three, and leave the others as drawn
    cases = [(name, ResistorParams(name=name, w=1.41, l=4.0, stripes=2)) for name in ("clean", "slot", "body")]
    faults = _resistor_sheet(cases, damaged)
    assert faults == {"slot": ["15 slots drawn, not 2 at each end"],
                      "body": ["a body marker is not w by l", "a contact end does not extend the body by licon.1c + li.5"]}


@pytest.mark.parametrize("w", tech.XHIGH_PO_WIDTHS)
def test_every_width_holds_over_its_lengths(w):
    # two stripes with dummies join once at the top and tie both dummies to B
    lengths = grid_steps(SHORTEST_RESISTOR, MAX_RESISTOR_LENGTH)
    print(f"drawing {len(lengths)} lengths at w = {w} um")
    start = time.monotonic()
    faults = sweep(((l, ResistorParams(name="r", w=w, l=l, stripes=2)) for l in lengths), _resistor_sheet)
    print(f"drew them in {time.monotonic() - start:.1f} s")
    assert not faults, report(faults, "lengths")


@pytest.mark.parametrize("w", tech.XHIGH_PO_WIDTHS)
def test_every_stripe_count_holds(w):
    print(f"drawing 1 to {MAX_STRIPES} stripes at w = {w} um, with and without dummies")
    faults = _resistor_sheet([((stripes, dummies), ResistorParams(name="r", w=w, l=SHORTEST_RESISTOR, stripes=stripes,
                                                                  dummies=dummies))
                              for stripes in range(1, MAX_STRIPES + 1) for dummies in (False, True)])
    assert not faults, report(faults, "counts")


# connectivity
def _netlist(cell):
    """Nets from each stripe's contact ends and the tap through li and met1 to the labels."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)

    poly, body = layer("poly"), layer("poly_res")
    ends = poly - body
    l2n.register(ends, "ends")
    layers = {name: layer(name) for name in ("tap", "licon", "li", "mcon", "met1")}
    label = l2n.make_text_layer(layout.layer(*tech.LAYERS["met1_label"]), "met1_label")
    for found in (ends, *layers.values()):
        l2n.connect(found)
    for lower, upper in (("tap", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1")):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(ends, layers["licon"])
    l2n.connect(layers["met1"], label)
    l2n.extract_netlist()
    return l2n, ends


def _stripe_nets(drawn):
    """Nets of the bottom and top end of every stripe, left to right; an unlabelled net by its id."""
    cell = drawn.cell
    l2n, ends = _netlist(cell)
    found = []
    for stripe in sorted(region(cell, "poly").each(), key=lambda shape: shape.bbox().left):
        box = stripe.bbox()
        pair = []
        for y in (box.bottom + 10, box.top - 10):
            net = l2n.probe_net(ends, db.DPoint(box.center().x * NM, y * NM))
            pair.append(net.name or f"#{net.cluster_id}")
        found.append(tuple(pair))
    return found


def _walk(stripes):
    """Follows the stripes from R0 as a chain, and returns the order in which it met them and where it ended."""
    left, here, order = list(range(len(stripes))), "R0", []
    while True:
        touching = [index for index in left if here in stripes[index]]
        if len(touching) != 1:
            return order, here, len(touching)
        index = touching[0]
        bottom, top = stripes[index]
        here = top if here == bottom else bottom
        order.append(index)
        left.remove(index)


@pytest.mark.parametrize("params", [
    RES_1P41X3,
    RES_0P35_L051,
    ResistorParams(name="r", w=0.35, l=0.51, stripes=2, dummies=True),
    ResistorParams(name="r", w=0.69, l=2.0, stripes=5, dummies=False),
    ResistorParams(name="r", w=5.73, l=1.005, stripes=4, dummies=True),
    ResistorParams(name="r", w=2.85, l=4.0, stripes=MAX_STRIPES, dummies=True),
])
def test_drawn_stripes_run_in_series_from_r0_to_r1(params):
    stripes = _stripe_nets(resistor(params))
    active = stripes[1:-1] if params.dummies else stripes
    print(f"{params.name}: {len(active)} stripes read back")

    # the chain from R0 meets every stripe once, in order, and stops at R1
    order, last, branches = _walk(active)
    assert order == list(range(params.stripes)) and last == "R1" and branches == 0

    # each inner net joins exactly two stripe ends, and no stripe end reaches B
    inner = [net for pair in active for net in pair if net not in ("R0", "R1")]
    assert all(inner.count(net) == 2 for net in inner)
    assert "B" not in inner

    # the dummies reach B only, at both ends
    if params.dummies:
        assert stripes[0] == stripes[-1] == ("B", "B")


def test_ring_around_the_resistor_is_on_the_body():
    drawn = guard_ring(resistor(RES_1P41X3), RingParams(kind="p", net="B"))
    assert drawn.names == ["R0", "R1", "B"]
    with pytest.raises(ValueError, match="put the ring on B"):
        guard_ring(resistor(RES_1P41X3), RingParams(kind="p", net="VSUB"))


# schematic
def test_schematic_lists_each_stripe_and_the_dummies():
    assert resistor_devices(RES_1P41X3) == [
        "XR1 R0 N1 B sky130_fd_pr__res_xhigh_po_1p41 l=4.005",
        "XR2 N1 N2 B sky130_fd_pr__res_xhigh_po_1p41 l=4.005",
        "XR3 N2 R1 B sky130_fd_pr__res_xhigh_po_1p41 l=4.005",
        "XDUMMY_L B B B sky130_fd_pr__res_xhigh_po_1p41 l=4.005",
        "XDUMMY_R B B B sky130_fd_pr__res_xhigh_po_1p41 l=4.005",
    ]
    assert resistor_devices(RES_0P35_L051) == ["XR1 R0 R1 B sky130_fd_pr__res_xhigh_po_0p35 l=0.51"]
    text = resistor_subckt(RES_1P41X3)
    assert ".subckt res_1p41x3 R0 R1 B\n" in text and text.endswith(".ends\n")
    assert " m=" not in text


# resistance
def hand_ohms(w, l, stripes):
    """Body and both heads of each stripe, from the kit model's equations at tt, 25 C and no bias."""
    width = w - WIDTH_LOSS
    return stripes * (SHEET * (l - LENGTH_LOSS) / width + 2 * HEAD / (width + HEAD_WIDTH))


def test_hand_figure_of_the_three_stripe_cell():
    # 2000 * 3.9458 / 1.354 = 5828.4, and 2 * 188.2 / 2.764 = 136.2, for each of 3 stripes
    assert hand_ohms(1.41, 4.005, 3) == pytest.approx(17893.6, abs=0.1)


def _deck(netlist, corner_files):
    """An ngspice deck at tt and 27 C, with the header lines that signoff writes, that prints r_ohm."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / tech.KIT / "libs.tech" / "combined"
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    lines = ["* res_1p41x3 at tt, 27 C"] + [f".param {param}" for param in params]
    lines += [f".include {kit / name}" for name in corner_files]
    lines += [".option seed=1", ".temp 27", f".include {netlist}",
              "I1 0 r0 dc 1u", "X1 r0 0 0 res_1p41x3",
              ".control", "set num_threads=1", "op", "let r_ohm = v(r0) / 1e-6", "print r_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CORNER_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


def test_simulated_resistance_matches_the_hand_figure(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(_deck(ROOT / "cells" / "res_1p41x3.spice", CORNER_FILES))
    print("running ngspice on", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"OMP_NUM_THREADS": "1"})
    found = re.findall(r"^r_ohm\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(found) == 1, f"ngspice printed no r_ohm:\n{(result.stdout + result.stderr)[-3000:]}"
    simulated = float(found[0])

    # the hand figure leaves out temperature and bias, which move the simulated figure by less than 0.01% here
    hand = hand_ohms(RES_1P41X3.w, RES_1P41X3.l, RES_1P41X3.stripes)
    ratio = simulated / hand
    print(f"r_ohm = {simulated:.1f} Ohm, hand {hand:.1f} Ohm, ratio {ratio:.4f}")
    assert 0.98 <= ratio <= 1.02
