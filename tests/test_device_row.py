"""Rows of fingers with a rail for each drain net."""

import dataclasses

import pytest

from pecktap import tech
from pecktap.primitives.device_row import LETTERS, RowParams, device_row, row_devices, row_subckt
from pecktap.primitives.row import LATCHUP_MARGIN
from pecktap.primitives.params import MAX_FINGERS, MAX_STRIPE

from geometry import region as _region
from test_pair import _stripes

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"


def _row(**changes):
    values = dict(name="r", pattern="CABD", drains=("VBN", "OUT", "VCP", "SU"), gate="VBN", source="VSS",
                  body="VSS", w=2.0, l=1.0)
    values.update(changes)
    return RowParams(**values)


def _expected(params):
    """Gate, left and right nets of every stripe, with the end dummies on the source."""
    source = params.source
    stripes = [(source, source, source)]
    for letter in params.pattern:
        drain = params.drains[LETTERS.index(letter)]
        stripes += [(params.gate, source, drain), (params.gate, drain, source)]
    return [stripes + [(source, source, source)]]


@pytest.mark.parametrize("params", [
    _row(),
    _row(pattern="CABBAABBA", drains=("X3", "X4", "VCN"), gate="VBP", source="VDD", body="VDD", w=7.0, l=4.0,
         device=PFET),
    _row(pattern="AAAA", drains=("VBP",), gate="VCN", source="X2", body="VSS", w=0.42, l=0.15),
    _row(pattern="AB", drains=("VBP", "VCP"), gate="SU", w=14.0, l=8.0),
    _row(pattern="BCDEAFGHIIHGFAEDCB", drains=("VT",) + tuple(f"VBN{k}" for k in range(1, 9)), gate="VT",
         source="VDD", body="VDD", w=20.0, l=4.0, device=PFET),
])
def test_drawn_wiring_reads_back_as_the_pattern(params):
    print(f"reading back {params.pattern} on {params.drains}")
    assert _stripes(device_row(params)) == _expected(params)


@pytest.mark.parametrize("pattern, drains", [("A", ("OUT",)), ("ABBA", ("OUT", "SU")), ("CABD", ("VBN", "OUT", "VCP", "SU"))])
def test_a_short_gate_rail_covers_only_its_contacts(pattern, drains):
    params = _row(pattern=pattern, drains=drains, gate="G", w=0.42, l=0.15, short_gate=True)
    print(f"reading back {pattern} with a short gate rail")
    drawn = device_row(params)
    assert _stripes(drawn) == _expected(params)
    full = device_row(dataclasses.replace(params, short_gate=False))
    gate, wide = drawn.port("G").box, full.port("G").box
    assert wide[0] < gate[0] and gate[2] < wide[2]
    assert (gate[1], gate[3]) == (wide[1], wide[3])
    assert [port for port in drawn.ports if port.name != "G"] == [port for port in full.ports if port.name != "G"]


@pytest.mark.parametrize("pattern, drains", [("A", ("OUT",)), ("ABBA", ("OUT", "SU")), ("CABD", ("VBN", "OUT", "VCP", "SU"))])
def test_short_drain_rails_cover_only_their_contacts(pattern, drains):
    params = _row(pattern=pattern, drains=drains, gate="G", w=0.42, l=0.15, short_drains=True)
    print(f"reading back {pattern} with short drain rails")
    drawn = device_row(params)
    assert _stripes(drawn) == _expected(params)
    full = device_row(dataclasses.replace(params, short_drains=False))
    for net in drains:
        rail, wide = drawn.port(net).box, full.port(net).box
        assert wide[0] < rail[0] and rail[2] < wide[2]
        assert (rail[1], rail[3]) == (wide[1], wide[3])
    assert [port for port in drawn.ports if port.name not in drains] == [
        port for port in full.ports if port.name not in drains]


def test_every_rail_starts_at_the_left_edge():
    drawn = device_row(_row())
    lefts = {port.box[0] for port in drawn.ports}
    assert len(lefts) == 1
    assert lefts.pop() <= drawn.cell.bbox().left * drawn.layout.dbu + 0.5


@pytest.mark.parametrize("device", [NFET, PFET])
def test_tall_rows_take_a_second_body_strip(device):
    distance = tech.rule("latchup_tap_distance") - LATCHUP_MARGIN
    short, tall = _row(w=12.0, device=device), _row(w=14.0, device=device)
    for params, strips in ((short, 1), (tall, 2)):
        drawn = device_row(params)
        assert _region(drawn.cell, "tap").count() == strips, params.w

        # every point of the diffusion lies within the limit of a tap
        diff, taps = _region(drawn.cell, "diff"), _region(drawn.cell, "tap")
        reach = round(distance / drawn.layout.dbu)
        assert (diff - taps.sized(reach)).is_empty(), params.w
    assert [port.name for port in device_row(tall).ports].count("VSS") == 3


def test_devices_follow_the_pattern():
    params = _row(pattern="CABD")
    lines = row_devices(params, prefix="N_")
    assert lines[0].startswith("XN_DUMMY_L VSS VSS VSS VSS ") and lines[-1].startswith("XN_DUMMY_R ")
    drains = [line.split()[1] for line in lines[1:-1]]
    assert drains == ["VCP", "VCP", "VBN", "VBN", "OUT", "OUT", "SU", "SU"]
    assert all(" VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1" in line for line in lines[1:-1])
    assert row_subckt(params).splitlines()[2] == ".subckt r VBN OUT VCP SU VSS"


@pytest.mark.parametrize("changes, message", [
    ({"pattern": "ABE"}, "only ABCD name drain nets"),
    ({"drains": tuple("ABCDEFGHI"), "pattern": "ABCDEFGHJ"}, "only ABCDEFGHI name drain nets"),
    ({"pattern": "AB"}, "drain net VCP has no finger"),
    ({"pattern": ""}, "pattern must give"),
    ({"pattern": "A" * (MAX_FINGERS + 1), "drains": ("VBN",)}, "pattern must give"),
    ({"drains": ()}, "drains must be a tuple"),
    ({"drains": ["VBN", "OUT", "VCP", "SU"]}, "drains must be a tuple"),
    ({"drains": tuple("ABCDEFGHIJ"), "pattern": "ABCDEFGHIJ"}, "drains must be a tuple"),
    ({"drains": ("VBN", "VBN", "VCP", "SU")}, "repeat a net"),
    ({"source": "OUT"}, "also a drain net"),
    ({"gate": "OUT"}, "may only be the first drain net"),
    ({"gate": "1x"}, "gate net"),
    ({"body": ""}, "body net"),
    ({"w": 0.415}, "below the kit's minimum"),
    ({"w": MAX_STRIPE + 0.005}, "above the largest"),
    ({"l": 0.145}, "below the kit's minimum"),
    ({"l": 1.0025}, "off the"),
    ({"l": 0.345, "device": PFET}, "below the kit's minimum"),
    ({"device": "nfet_01v8"}, "unknown device"),
    ({"kit": "nokit"}, "unknown kit"),
    ({"name": "row 1"}, "plain identifier"),
    ({"short_gate": 1}, "short_gate must be True or False"),
    ({"short_gate": True}, "cannot be short"),
    ({"short_drains": "yes"}, "short_drains must be True or False"),
    ({"short_drains": True}, "cannot be short"),
])
def test_bad_rows_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        _row(**changes)


def test_a_row_needs_row_params():
    with pytest.raises(TypeError):
        device_row("r")
    with pytest.raises(TypeError):
        row_devices(None)
