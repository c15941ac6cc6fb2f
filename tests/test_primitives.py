"""Mirror and guard ring generators."""

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.cells import MIRROR_1X4, TEST_CELLS
from pecktap.layout import Canvas, Drawn, Port, new_layout
from pecktap.ring_check import check
from pecktap.primitives import (MirrorParams, RingParams, guard_ring, mirror, mirror_devices,
                                mirror_subckt)

from geometry import region as _region


def _labels(cell, name):
    number, datatype = tech.LAYERS[name]
    layout = cell.layout()
    found = {}
    for shape in cell.shapes(layout.layer(number, datatype)).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def _gates(cell):
    return _region(cell, "poly") & _region(cell, "diff")


# finger order
def _centroids(pattern):
    """Mean finger position of the diode (A) and the output (B), in finger pitches."""
    spots = {role: [index for index, found in enumerate(pattern) if found == role] for role in "AB"}
    return sum(spots["A"]) / len(spots["A"]), sum(spots["B"]) / len(spots["B"])


@pytest.mark.parametrize("n_in, n_out, expected", [
    (1, 4, "BBABB"),
    (2, 8, "BBABBBBABB"),
    (1, 1, "AB"),
    (2, 2, "ABBA"),
    (4, 4, "ABBAABBA"),
    (2, 6, "BABBBBAB"),
    (6, 6, "ABBAABBAABBA"),
])
def test_pattern_spreads_the_diode(n_in, n_out, expected):
    pattern = MirrorParams(name="m", n_in=n_in, n_out=n_out).pattern()
    assert pattern == expected
    assert pattern.count("A") == n_in and pattern.count("B") == n_out


def test_centroids_of_a_worked_case():
    # 2:6 as BABBBBAB: A at 1 and 6 gives 3.5; B at 0, 2, 3, 4, 5, 7 gives 21 / 6 = 3.5
    assert _centroids("BABBBBAB") == (3.5, 3.5)

    # 1:3 cannot be symmetric: BABB puts A at 1 and B at 5 / 3, 2 / 3 of a finger apart
    assert _centroids("BABB") == pytest.approx((1.0, 5 / 3))


@pytest.mark.parametrize("n_in", range(1, 9))
@pytest.mark.parametrize("n_out", range(1, 9))
def test_pattern_is_common_centroid_where_the_counts_allow(n_in, n_out):
    pattern = MirrorParams(name="m", n_in=n_in, n_out=n_out).pattern()
    diode, output = _centroids(pattern)
    total = n_in + n_out
    if n_in % 2 == 0 or n_out % 2 == 0:
        # an odd row has a centre finger, and an even row with even counts pairs up
        assert pattern == pattern[::-1]
        assert diode == pytest.approx(output)
    else:
        # both odd: the diode sum misses n_in (total - 1) / 2 by at least a half
        assert abs(diode - output) == pytest.approx(0.5 * total / (n_in * n_out))


def _drawn_order(drawn):
    """Finger order read off the layout: each drain strip's li, through mcon, to the IN or OUT rail."""
    cell = drawn.cell
    li, mcon, diff = _region(cell, "li"), _region(cell, "mcon"), _region(cell, "diff")
    roles = {}
    for name, role in (("IN", "A"), ("OUT", "B")):
        rail = db.Region(db.DBox(*drawn.port(name).box).to_itype(cell.layout().dbu))
        for strip in li.interacting(mcon & rail).interacting(diff).each():
            roles[strip.bbox().center().x] = role
    return "".join(roles[x] for x in sorted(roles))


@pytest.mark.parametrize("n_in, n_out", [(1, 4), (2, 2), (2, 6), (3, 3), (4, 4)])
def test_drawn_drains_follow_the_pattern(n_in, n_out):
    params = MirrorParams(name="m", n_in=n_in, n_out=n_out, w=0.42, l=0.15)
    drawn = mirror(params)
    assert _drawn_order(drawn) == params.pattern()


# drawn devices
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_mirror_draws_two_stripes_a_finger_and_two_dummies(device):
    params = MirrorParams(name="m", n_in=1, n_out=4, w=2.0, l=1.0, device=device)
    drawn = mirror(params)
    cell = drawn.cell
    gates = _gates(cell)
    assert gates.count() == 2 * params.fingers + 2
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (1000, 2000)
    assert (_region(cell, "nwell").is_empty()) == (device == "nfet_01v8_lvt")


def test_mirror_labels_every_port_on_metal():
    drawn = mirror(MIRROR_1X4)
    cell = drawn.cell
    labels = _labels(cell, "met1_label")
    assert set(labels) == {"IN", "OUT", "S", "B"}
    met1 = _region(cell, "met1")
    for x, y in labels.values():
        point = db.Box(round(x * 1000) - 1, round(y * 1000) - 1, round(x * 1000) + 1, round(y * 1000) + 1)
        assert not (db.Region(point) & met1).is_empty()


def test_mirror_is_symmetric_about_its_centre():
    drawn = mirror(MIRROR_1X4)
    cell = drawn.cell
    gates = _gates(cell)
    box = gates.bbox()
    mirrored = gates.transformed(db.Trans(db.Trans.M90, box.left + box.right, 0))
    assert (gates ^ mirrored).is_empty()


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_gate_rail_sits_one_met1_space_under_the_source_rail(device):
    drawn = mirror(MirrorParams(name="m", device=device))
    met1 = _region(drawn.cell, "met1")
    x0, y0, x1, _ = (round(value * 1000) for value in drawn.port("S").box)

    # find the nearest met1 below the source rail, across the rail's span
    below = met1 & db.Region(db.Box(x0, y0 - 5000, x1, y0))
    gap = y0 - max(polygon.bbox().top for polygon in below.each())
    assert gap == round(tech.rule("met1_space") * 1000)


def test_netlist_has_the_drawn_devices():
    lines = mirror_devices(MIRROR_1X4)
    assert len(lines) == 2 * MIRROR_1X4.fingers + 2
    dummies = [line for line in lines if line.startswith("XDUMMY")]
    assert all(line.split()[1:5] == ["S", "S", "S", "B"] for line in dummies)
    diodes = [line for line in lines if line.split()[1:3] == ["IN", "IN"]]
    outputs = [line for line in lines if line.split()[1] == "OUT"]
    assert (len(diodes), len(outputs)) == (2, 8)
    text = mirror_subckt(MIRROR_1X4)
    assert ".subckt mirror_1x4 IN OUT S B" in text and text.rstrip().endswith(".ends")
    assert "generated by" in text


def test_committed_netlists_match_the_generator():
    import pathlib
    root = pathlib.Path(__file__).resolve().parents[1]
    for name, (_, netlist) in TEST_CELLS.items():
        assert (root / "cells" / f"{name}.spice").read_text() == netlist(), name


# guard ring
@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_closes_around_the_cell(kind):
    layout = db.Layout()
    inner = mirror(MIRROR_1X4, layout)
    inner_box = inner.cell.bbox()
    net = "B" if kind == "p" else "GR"
    ringed = guard_ring(inner, RingParams(kind=kind, net=net))
    ring = ringed.cell
    tap = _region(ring, "tap") - _region(inner.cell, "tap")
    closed = [polygon for polygon in tap.each() if polygon.holes() == 1]
    assert len(closed) == 1
    assert closed[0].bbox().enlarged(-1000, -1000).contains(inner_box.p1)
    assert net in _labels(ring, "met1_label")
    assert set(_labels(ring, "met1_label")) >= {"IN", "OUT", "S", "B"}
    assert (_region(ring, "nwell").is_empty()) == (kind == "p")


def test_n_ring_shares_the_well_of_a_pfet_cell():
    layout = db.Layout()
    inner = mirror(MirrorParams(name="p", device="pfet_01v8_lvt"), layout)
    ringed = guard_ring(inner, RingParams(kind="n", net="B"))
    ring = ringed.cell
    wells = list(_region(ring, "nwell").each())
    assert len(wells) == 1 and wells[0].holes() == 0
    assert (_region(ring, "tap") - _region(ring, "nwell")).is_empty()


NFET = MirrorParams(name="nm", n_in=1, n_out=1, w=0.42, l=0.15)
PFET = MirrorParams(name="pm", n_in=1, n_out=1, w=0.42, l=0.35, device="pfet_01v8_lvt")


@pytest.mark.parametrize("params, ring, ports, substrate, well", [
    (NFET, RingParams(kind="p", net="B"), ["IN", "OUT", "S", "B"], "B", None),
    (PFET, RingParams(kind="p", net="VSUB"), ["IN", "OUT", "S", "B", "VSUB"], "VSUB", "B"),
    (PFET, RingParams(kind="n", net="B"), ["IN", "OUT", "S", "B"], None, "B"),
    (NFET, RingParams(kind="n", net="NW"), ["IN", "OUT", "S", "B", "NW"], "B", "NW"),
])
def test_ring_net_is_a_port_of_the_ringed_cell(params, ring, ports, substrate, well):
    # draw the ring
    ringed = guard_ring(mirror(params), ring)
    assert (ringed.names, ringed.substrate, ringed.well) == (ports, substrate, well)
    assert ring.net in _labels(ringed.cell, "met1_label")

    # write the netlist from the parameters alone
    head = mirror_subckt(params, name="ringed", ring=ring).splitlines()[2]
    assert head == ".subckt ringed " + " ".join(ports)


@pytest.mark.parametrize("params, ring, message", [
    (PFET, RingParams(kind="p", net="B"), "B is the n-well's net of pm"),
    (NFET, RingParams(kind="p", net="VSUB"), "pm already ties the substrate to B".replace("pm", "nm")),
    (PFET, RingParams(kind="n", net="VDD"), "shares the n-well of pm, which is on B"),
    (NFET, RingParams(kind="n", net="B"), "B is the substrate's net of nm"),
    (NFET, RingParams(kind="n", net="OUT"), "OUT is already a port of nm"),
])
def test_ring_on_a_conflicting_net_is_refused(params, ring, message):
    with pytest.raises(ValueError, match=message):
        guard_ring(mirror(params), ring)
    with pytest.raises(ValueError, match=message):
        mirror_subckt(params, ring=ring)


@pytest.mark.parametrize("width, rows", [(0.41, 1), (0.745, 1), (0.75, 2), (1.2, 3), (1.5, 4), (2.0, 5)])
def test_wide_ring_holds_a_row_of_contacts_for_each_that_fits(tmp_path, width, rows):
    ringed = guard_ring(mirror(NFET), RingParams(width=width))

    # count the licon rows in the ring's lower left corner square
    tap = _region(ringed.cell, "tap")
    corner = tap.bbox()
    square = db.Region(db.Box(corner.left, corner.bottom, corner.left + round(width * 1000),
                              corner.bottom + round(width * 1000)))
    licon = _region(ringed.cell, "licon").inside(square)
    assert len({polygon.bbox().bottom for polygon in licon.each()}) == rows

    # run the ring check on the written cell
    path = tmp_path / "ring.gds"
    ringed.write(path)
    layout = db.Layout()
    layout.read(str(path))
    passed, message = check(layout, layout.cell(ringed.cell.name))
    assert passed, message


def _metal_nets(drawn):
    """Label names on each metal net of a drawn cell, from met1 through via to met2."""
    layout, cell = drawn.layout, drawn.cell
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("met1", "via", "met2")}
    for name in layers:
        l2n.connect(layers[name])
    l2n.connect(layers["met1"], layers["via"])
    l2n.connect(layers["via"], layers["met2"])
    l2n.extract_netlist()
    nets = {}
    for port in drawn.ports:
        net = l2n.probe_net(layers[port.layer], db.DPoint(*port.centre))
        nets.setdefault(net.cluster_id, set()).add(port.name)
    return list(nets.values())


@pytest.mark.parametrize("device, kind", [("nfet_01v8_lvt", "p"), ("pfet_01v8_lvt", "n")])
def test_ring_is_strapped_to_every_body_rail(device, kind):
    params = MirrorParams(name="wide", n_in=1, n_out=2, w=20.0, l=1.0, device=device)
    inner = mirror(params)
    assert [port.name for port in inner.ports].count("B") == 2

    # the two body rails and the ring are one metal net, and no other port joins them
    ringed = guard_ring(inner, RingParams(kind=kind, net="B"))
    nets = _metal_nets(ringed)
    assert sorted(map(sorted, nets)) == [["B"], ["IN"], ["OUT"], ["S"]]
    assert [port.name for port in ringed.ports].count("B") == 3


def test_ring_strap_blocked_on_every_side_is_refused():
    canvas = Canvas(new_layout(), "boxed")
    canvas.rect("diff", 0.0, 0.0, 0.5, 0.5)

    # a met1 port inside a closed met1 frame of another net
    canvas.rect("met1", 0.9, 0.9, 1.1, 1.1)
    canvas.port("B", 0.9, 0.9, 1.1, 1.1)
    for box in ((0.5, 0.5, 1.5, 0.7), (0.5, 1.3, 1.5, 1.5), (0.5, 0.7, 0.7, 1.3), (1.3, 0.7, 1.5, 1.3)):
        canvas.rect("met1", *box)
    inner = canvas.finish(substrate="B")
    with pytest.raises(ValueError, match="port B on met1 .* cannot be strapped to the ring"):
        guard_ring(inner, RingParams(kind="p", net="B"))


def test_guard_ring_refuses_an_empty_cell():
    layout = db.Layout()
    empty = Drawn(layout.create_cell("empty"), (), layout)
    with pytest.raises(ValueError, match="empty"):
        guard_ring(empty, RingParams())


# bad input
@pytest.mark.parametrize("changes, message", [
    ({"n_in": 0}, "n_in must be at least 1"),
    ({"n_out": 0}, "n_out must be at least 1"),
    ({"n_out": 2.0}, "whole number"),
    ({"n_in": True}, "whole number"),
    ({"w": 0.415}, "below the kit's minimum of 0.42"),
    ({"l": 0.145}, "below the kit's minimum of 0.15"),
    ({"w": 20.005}, "w = 20.005 um is above the largest of 20.0 um"),
    ({"l": 20.005}, "l = 20.005 um is above the largest of 20.0 um"),
    ({"n_in": 33}, "n_in must be at most 32"),
    ({"n_out": 33}, "n_out must be at most 32"),
    ({"device": "pfet_01v8_lvt", "l": 0.345}, "below the kit's minimum of 0.35"),
    ({"w": 1.002}, "off the 0.005 um grid"),
    ({"w": "2"}, "length in um"),
    ({"device": "nfet_01v8"}, "unknown device"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"name": "bad name"}, "plain identifier"),
])
def test_mirror_refuses_bad_parameters(changes, message):
    values = {"name": "m", "n_in": 1, "n_out": 4, "w": 2.0, "l": 1.0}
    values.update(changes)
    with pytest.raises(ValueError, match=message):
        MirrorParams(**values)


@pytest.mark.parametrize("values", [
    {"w": 0.42, "l": 0.15},
    {"device": "pfet_01v8_lvt", "w": 0.42, "l": 0.35},
])
def test_mirror_draws_at_the_kit_minimum(values):
    params = MirrorParams(name="m", **values)
    drawn = mirror(params)
    assert _gates(drawn.cell).count() == 2 * params.fingers + 2


@pytest.mark.parametrize("changes, message", [
    ({"kind": "x"}, "ring kind"),
    ({"net": ""}, "net name"),
    ({"width": 0.405}, "below the kit's minimum of 0.41"),
    ({"clearance": 0.5}, "below the kit's minimum of 0.505"),
    ({"width": 2.005}, "ring width = 2.005 um is above the largest of 2.0 um"),
    ({"clearance": 2.005}, "clearance = 2.005 um is above the largest of 2.0 um"),
    ({"contact_pitch": 0.355}, "contact_pitch = 0.355 um is below the kit's minimum of 0.36 um"),
    ({"contact_pitch": 0.765}, "contact_pitch = 0.765 um is above the largest of 0.76 um"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
])
def test_guard_ring_refuses_bad_parameters(changes, message):
    with pytest.raises(ValueError, match=message):
        RingParams(**changes)


def test_generators_refuse_the_wrong_parameter_type():
    with pytest.raises(TypeError):
        mirror(RingParams())
    with pytest.raises(TypeError):
        guard_ring(mirror(MIRROR_1X4), MIRROR_1X4)


# ports and written cells
def test_port_refuses_a_layer_without_pins_and_an_empty_box():
    with pytest.raises(ValueError, match="port X is on li, which carries no pins"):
        Port("X", "li", (0.0, 0.0, 1.0, 1.0))
    with pytest.raises(ValueError, match="port X has an empty box"):
        Port("X", "met1", (1.0, 0.0, 1.0, 1.0))


def test_unknown_port_names_the_ports_there_are():
    drawn = mirror(MIRROR_1X4)
    assert drawn.port("OUT").layer == "met1"
    with pytest.raises(KeyError, match="mirror_1x4 has no port VDD; it has IN, OUT, S, B"):
        drawn.port("VDD")


def test_ringed_cell_is_written_as_one_top_cell(tmp_path):
    ringed = TEST_CELLS["mirror_1x4_ring"][0]()

    # write and read back
    path = tmp_path / "ring.gds"
    ringed.write(path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["mirror_1x4_ring"]
