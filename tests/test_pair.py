"""Common-centroid pair generator."""

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.cells import PAIR_ABBA, PAIR_ABBA_BAAB
from pecktap.primitives import PairParams, pair, pair_devices, pair_subckt

from geometry import latchup, region as _region

NM = 0.001
DRAWN = ["nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "lvtn", "li", "mcon", "met1", "via",
         "met2"]


def _layer(cell, name):
    return cell.layout().layer(*tech.LAYERS[name])


def _netlist(cell):
    """Nets of the drawn wiring, from diffusion and poly through li and met1 to met2, named by labels."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(_layer(cell, name), name)
              for name in ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2")}
    sd = layers["diff"] - layers["poly"]
    l2n.register(sd, "sd")
    labels = {name: l2n.make_text_layer(_layer(cell, name + "_label"), name + "_label") for name in ("met1", "met2")}

    # join the layers bottom to top
    for name in ("poly", "licon", "li", "mcon", "met1", "via", "met2"):
        l2n.connect(layers[name])
    l2n.connect(sd)
    for lower, upper in (("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via"),
                         ("via", "met2")):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(sd, layers["licon"])
    for name in ("met1", "met2"):
        l2n.connect(layers[name], labels[name])
    l2n.extract_netlist()
    return l2n, layers["poly"], sd


def _stripes(drawn):
    """Gate, left and right nets of every gate stripe, top row first and left to right in each row."""
    cell = drawn.cell
    l2n, poly, sd = _netlist(cell)
    gates = list((_region(cell, "poly") & _region(cell, "diff")).each())
    gates.sort(key=lambda gate: (-gate.bbox().bottom, gate.bbox().left))

    def name(layer, x, y):
        net = l2n.probe_net(layer, db.DPoint(x * NM, y * NM))
        return net.name if net is not None and net.name else "?"

    rows = {}
    for gate in gates:
        box = gate.bbox()
        middle = (box.bottom + box.top) / 2
        found = (name(poly, box.center().x, middle), name(sd, box.left - 10, middle), name(sd, box.right + 10, middle))
        rows.setdefault(box.bottom, []).append(found)
    return [rows[key] for key in sorted(rows, reverse=True)]


def _expected(order):
    """Gate, left and right nets of a row of fingers in side letters, with its end dummies."""
    stripes = [("S", "S", "S")]
    for side in order:
        drain, gate = ("D1", "G1") if side == "A" else ("D2", "G2")
        stripes += [(gate, "S", drain), (gate, drain, "S")]
    return stripes + [("S", "S", "S")]


@pytest.mark.parametrize("params", [
    PAIR_ABBA,
    PAIR_ABBA_BAAB,
    PairParams(name="p", fingers=4, w=0.42, l=0.15),
    PairParams(name="p", fingers=8, w=0.42, l=0.35, pattern="ABBA/BAAB", device="pfet_01v8_lvt"),
])
def test_drawn_wiring_reads_back_as_the_pattern(params):
    rows = _stripes(pair(params))
    assert rows == [_expected(order) for order in params.rows()]


@pytest.mark.parametrize("params", [PAIR_ABBA, PairParams(name="p", fingers=4, w=0.42, l=0.15, pattern="ABBA/BAAB")])
def test_both_sides_have_equal_straps_and_contacts(params):
    drawn = pair(params)
    cell = drawn.cell
    l2n, _, sd = _netlist(cell)
    licon, li, mcon = _region(cell, "licon"), _region(cell, "li"), _region(cell, "mcon")
    columns = {"D1": [], "D2": [], "S": []}
    for column in (_region(cell, "diff") - _region(cell, "poly")).each():
        centre = column.bbox().center()
        net = l2n.probe_net(sd, db.DPoint(centre.x * NM, centre.y * NM)).name
        contacts = licon & db.Region(column)
        straps = li.interacting(contacts)
        columns[net].append((contacts.count(), tuple(strap.bbox().height() for strap in straps.each()),
                             (mcon & straps).count()))

    # every drain strap is one li column of one length with one mcon, on both sides
    assert len(columns["D1"]) == len(columns["D2"]) == params.fingers
    assert len(set(columns["D1"] + columns["D2"])) == 1
    count, heights, mcons = columns["D1"][0]
    assert len(heights) == 1 and mcons == 1

    # every source column has as many contacts as a drain, and one mcon at each
    assert {(found, cuts) for found, _, cuts in columns["S"]} == {(count, count)}


def _drawn_region(cell):
    return {name: _region(cell, name) for name in DRAWN}


def test_one_row_is_mirror_symmetric():
    drawn = pair(PAIR_ABBA)
    cell = drawn.cell
    box = cell.bbox()
    flip = db.Trans(db.Trans.M90, box.left + box.right, 0)
    for name, region in _drawn_region(cell).items():
        assert (region ^ region.transformed(flip)).is_empty(), name


@pytest.mark.parametrize("params", [PAIR_ABBA_BAAB, PairParams(name="p", fingers=8, w=3.0, l=0.35,
                                                                   pattern="ABBA/BAAB", device="pfet_01v8_lvt")])
def test_two_rows_are_each_the_others_image_through_the_centre(params):
    drawn = pair(params)
    cell = drawn.cell
    body = db.DBox(*drawn.port("B").box).to_itype(cell.layout().dbu)
    turn = db.Trans(db.Trans.R180, db.Vector(body.left + body.right, body.bottom + body.top))
    for name, region in _drawn_region(cell).items():
        assert (region ^ region.transformed(turn)).is_empty(), name

    # the drain ports are images of each other too
    for first, second in (("D1", "D2"), ("G1", "G2")):
        box = db.DBox(*drawn.port(first).box).to_itype(cell.layout().dbu)
        assert box.transformed(turn) == db.DBox(*drawn.port(second).box).to_itype(cell.layout().dbu)


def test_every_port_is_labelled_on_metal():
    for params in (PAIR_ABBA, PAIR_ABBA_BAAB):
        drawn = pair(params)
        assert drawn.names == ["D1", "D2", "G1", "G2", "S", "B"]
        cell = drawn.cell
        met1 = _region(cell, "met1")
        texts = [shape.text for shape in cell.shapes(_layer(cell, "met1_label")).each() if shape.is_text()]
        assert sorted(text.string for text in texts) == sorted(drawn.names)
        for text in texts:
            assert met1.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1


@pytest.mark.parametrize("device, substrate, well", [("nfet_01v8_lvt", "B", None), ("pfet_01v8_lvt", None, "B")])
def test_body_net_follows_the_device(device, substrate, well):
    drawn = pair(PairParams(name="p", l=0.35, device=device))
    assert (drawn.substrate, drawn.well) == (substrate, well)
    assert _region(drawn.cell, "nwell").is_empty() == (device == "nfet_01v8_lvt")


# netlist
# the body strip that rows share is drawn once, and a tall row takes a second one beyond its far edge
LAST_ONE_STRIP = 12.25


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("pattern, fingers", [("ABBA", 2), ("ABBA/BAAB", 4)])
@pytest.mark.parametrize("w", [LAST_ONE_STRIP, LAST_ONE_STRIP + 0.005, 13.05, 20.0])
def test_tall_pairs_keep_every_diffusion_in_reach_of_a_tap(device, pattern, fingers, w):
    params = PairParams(name="p", fingers=fingers, pattern=pattern, w=w, l=0.35, device=device)
    drawn = pair(params)
    faults = [rule for rule, beyond in latchup(lambda name: _region(drawn.cell, name)) if not beyond.is_empty()]
    assert faults == []

    # one strip for each row's far edge above the threshold, and one that the rows share
    rows = len(params.rows())
    strips = 1 + (rows if w > LAST_ONE_STRIP else 0)
    assert _region(drawn.cell, "tap").count() == strips
    assert [port.name for port in drawn.ports].count("B") == strips

    # no contact is drawn twice where the rows meet
    licon = db.Region(drawn.cell.begin_shapes_rec(_layer(drawn.cell, "licon")))
    assert licon.count() == licon.merged().count()


def test_netlist_lists_every_stripe_and_dummy():
    lines = pair_devices(PAIR_ABBA_BAAB)
    assert len(lines) == 2 * 2 * PAIR_ABBA_BAAB.fingers + 4
    assert sum(" D1 G1 S B " in line for line in lines) == 2 * PAIR_ABBA_BAAB.fingers
    assert sum(" D2 G2 S B " in line for line in lines) == 2 * PAIR_ABBA_BAAB.fingers
    assert sum(" S S S B " in line for line in lines) == 4
    assert all("w=1.005 l=0.155" in line for line in lines)
    text = pair_subckt(PAIR_ABBA)
    assert ".subckt pair_abba D1 D2 G1 G2 S B" in text and text.rstrip().endswith(".ends")


# bad input
@pytest.mark.parametrize("changes, message", [
    ({"fingers": 3}, "ABBA pattern needs an even number of fingers on each side, not 3"),
    ({"fingers": 6, "pattern": "ABBA/BAAB"}, "needs a multiple of 4 of fingers on each side, not 6"),
    ({"pattern": "ABAB"}, "unknown pair pattern 'ABAB'"),
    ({"pattern": "abba"}, "unknown pair pattern 'abba'"),
    ({"fingers": 0}, "fingers must be at least 1"),
    ({"fingers": 34}, "fingers must be at most 32"),
    ({"fingers": 2.0}, "fingers must be a whole number"),
    ({"w": 0.415}, "below the kit's minimum of 0.42 um"),
    ({"l": 0.1525}, "off the 0.005 um grid"),
    ({"l": 0.15, "device": "pfet_01v8_lvt"}, "below the kit's minimum of 0.35 um"),
    ({"l": 20.005}, "above the largest of 20.0 um"),
    ({"device": "nfet_01v8"}, "unknown device"),
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"name": "2pair"}, "must be a plain identifier"),
])
def test_pair_refuses_bad_parameters(changes, message):
    values = {"name": "p", "fingers": 2, "w": 1.0, "l": 0.5}
    values.update(changes)
    with pytest.raises(ValueError, match=message):
        PairParams(**values)


def test_pair_takes_only_pair_parameters():
    with pytest.raises(TypeError, match="takes PairParams"):
        pair({"name": "p"})
    with pytest.raises(TypeError, match="takes PairParams"):
        pair_devices(None)
