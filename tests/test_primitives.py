"""Mirror and guard ring generators."""

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.cells import MIRROR_1X4, TEST_CELLS
from pecktap.layout import Drawn
from pecktap.primitives import (MirrorParams, RingParams, guard_ring, mirror, mirror_devices,
                                mirror_subckt)


def _region(cell, name):
    number, datatype = tech.LAYERS[name]
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
    region.merge()
    return region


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
    ringed = guard_ring(inner, RingParams(kind=kind, net="GR"))
    ring = ringed.cell
    tap = _region(ring, "tap") - _region(inner.cell, "tap")
    closed = [polygon for polygon in tap.each() if polygon.holes() == 1]
    assert len(closed) == 1
    assert closed[0].bbox().enlarged(-1000, -1000).contains(inner_box.p1)
    assert "GR" in _labels(ring, "met1_label")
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
