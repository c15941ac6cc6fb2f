"""Generators over every legal parameter on the grid."""

import functools

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.blocks.tree import LocalParams, TreeParams, local, tree
from pecktap.layout import new_layout
from pecktap.primitives import MirrorParams, PairParams, RingParams, guard_ring, mirror, pair
from pecktap.primitives.device_row import MAX_DRAINS, LETTERS, RowParams, device_row
from pecktap.primitives.params import MAX_CLEARANCE, MAX_FINGERS, MAX_RING_PITCH, MAX_RING_WIDTH, MAX_STRIPE
from pecktap.ring_check import check

from geometry import (NM, Sheet, cut_faults, grid_steps as _grid_steps, latchup, region, report, sweep,
                      units, wiring_faults)


def _poly_faults(sheet):
    poly = sheet.region("poly")
    sheet.fault(poly.width_check(units("poly_width")), "poly narrower than poly.1a")
    sheet.fault(poly.space_check(units("poly_space")), "poly space or notch below poly.2")


def _latchup_faults(sheet):
    for rule, beyond in latchup(sheet.region):
        sheet.fault(beyond, f"diffusion out of a tap contact's reach ({rule})")


def _gates(sheet):
    """Each case's gates, where poly crosses diffusion."""
    return sheet.split(sheet.region("poly") & sheet.region("diff"))


def _count_gates(sheet, expected):
    """Files a fault against each case whose gate count is not expected(params)."""
    for index, gates in enumerate(_gates(sheet)):
        want = expected(sheet.keys[index][1])
        if len(gates) != want:
            sheet.file(index, f"{len(gates)} gates drawn, not {want}")


def _drawn_sheet(cases, draw, gate_count, wiring, latch_up):
    """Draws one chunk with draw(params, layout) and files what every row generator is checked for: poly,
    cuts, the gate count, the wiring layers and, where asked, the tap reach."""
    sheet = Sheet()
    for key, params in cases:
        sheet.add((key, params), lambda layout: draw(params, layout))
    _poly_faults(sheet)
    cut_faults(sheet)
    _count_gates(sheet, gate_count)
    wiring_faults(sheet, wiring)
    if latch_up:
        _latchup_faults(sheet)
    return sheet


def _mirror_sheet(cases, latch_up=True, draw=mirror):
    """Draws one chunk of mirrors with draw(params, layout) and returns what is wrong with their dummy heads,
    poly, cuts, metal and taps."""
    sheet = _drawn_sheet(cases, draw, lambda params: 2 * params.fingers + 2, ("li", "met1"), latch_up)

    # size the gates, and mirror each end dummy's poly about its own stripe
    poly = sheet.region("poly")
    for index, gates in enumerate(_gates(sheet)):
        params = sheet.keys[index][1]
        if {(gate.bbox().width(), gate.bbox().height()) for gate in gates} != {
                (round(params.l / NM), round(params.w / NM))}:
            sheet.file(index, "a gate is not w by l")
        gates.sort(key=lambda gate: gate.bbox().left)
        for gate in gates[:1] + gates[-1:]:
            stripe = gate.bbox()
            dummy = poly.interacting(db.Region(stripe))
            flipped = dummy.transformed(db.Trans(db.Trans.M90, stripe.left + stripe.right, 0))
            if not (dummy ^ flipped).is_empty():
                sheet.file(index, f"dummy head at x = {stripe.left * NM:.3f} um is not symmetric about its stripe")
    return _faults(sheet)


def _pair_sheet(cases, latch_up=True):
    """Draws one chunk of pairs and returns what is wrong with their poly, cuts, metal, vias and taps."""
    return _faults(_drawn_sheet(cases, pair, lambda params: 2 * 2 * params.fingers + 2 * len(params.rows()),
                                ("li", "met1", "met2"), latch_up))


def _row_sheet(cases, latch_up=True):
    """Draws one chunk of device rows and returns what is wrong with their poly, cuts, metal and taps."""
    return _faults(_drawn_sheet(cases, device_row, lambda params: 2 * len(params.pattern) + 2, ("li", "met1"),
                                latch_up))


def _faults(sheet):
    """The sheet's faults keyed by each case's own key."""
    return {key: found for (key, _), found in sheet.faults.items()}


def _checks(sheet_check, field):
    """The sheet check for a sweep over field. Only the width moves the diffusion's far edge away from
    the body strip, which runs the whole row at every length, so only width sweeps check latch-up."""
    return functools.partial(sheet_check, latch_up=field == "w")


def _sizes(device, field):
    """Every value of w or l on the grid for the device, each with the other size at its minimum."""
    model = tech.device(device)
    smallest = {"w": model.min_w, "l": model.min_l}
    return [(value, {**smallest, field: value}) for value in _grid_steps(smallest[field], MAX_STRIPE)]


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("field", ["l", "w"])
def test_mirror_holds_at_every_length_and_width(device, field):
    sizes = _sizes(device, field)
    print(f"drawing {len(sizes)} mirrors of {device} over {field}")

    # draw the smallest mirror at each value, the other size at its minimum
    faults = sweep(((value, MirrorParams(name="m", n_in=1, n_out=1, device=device, **size))
                    for value, size in sizes), _checks(_mirror_sheet, field))
    assert not faults, report(faults, f"values of {field}")


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("field", ["l", "w"])
def test_pair_holds_at_every_length_and_width(device, field):
    sizes = _sizes(device, field)
    print(f"drawing {len(sizes)} two-row pairs of {device} over {field}")

    # draw the smallest two-row pair at each value, the other size at its minimum
    faults = sweep(((value, PairParams(name="p", fingers=4, pattern="ABBA/BAAB", device=device, **size))
                    for value, size in sizes), _checks(_pair_sheet, field))
    assert not faults, report(faults, f"values of {field}")


def test_pair_holds_at_small_finger_counts():
    cases = [(pattern, fingers) for pattern, unit in (("ABBA", 2), ("ABBA/BAAB", 4))
             for fingers in range(unit, 17, unit)]
    print(f"drawing {len(cases)} pairs")
    faults = sweep(((case, PairParams(name="p", fingers=case[1], pattern=case[0], w=0.42, l=0.15))
                    for case in cases), _pair_sheet)
    assert not faults, report(faults, "pairs")


def test_mirror_holds_at_small_finger_counts():
    counts = [(n_in, n_out) for n_in in range(1, 9) for n_out in range(1, 9)]
    print(f"drawing {len(counts)} finger counts")

    # draw each count at the nfet minimum
    faults = sweep(((count, MirrorParams(name="m", n_in=count[0], n_out=count[1], w=0.42, l=0.15))
                    for count in counts), _mirror_sheet)
    assert not faults, report(faults, "counts")


def test_patterns_hold_at_every_finger_count():
    print(f"ordering {MAX_FINGERS} x {MAX_FINGERS} finger counts")
    for n_in in range(1, MAX_FINGERS + 1):
        for n_out in range(1, MAX_FINGERS + 1):
            pattern = MirrorParams(name="m", n_in=n_in, n_out=n_out).pattern()
            assert (pattern.count("A"), pattern.count("B")) == (n_in, n_out)

            # compare twice the position sums, which are whole numbers
            total = n_in + n_out
            gap = abs(2 * n_out * sum(i for i, role in enumerate(pattern) if role == "A")
                      - 2 * n_in * sum(i for i, role in enumerate(pattern) if role == "B"))
            if n_in % 2 == 0 or n_out % 2 == 0:
                assert pattern == pattern[::-1] and gap == 0, (n_in, n_out, pattern)
            else:
                assert gap == total, (n_in, n_out, pattern)


def _ring_sheet(cases):
    """Draws one chunk of guard rings around small mirrors and returns what is wrong with their cuts,
    and what the project's ring check says of each."""
    sheet = Sheet()
    for key, (ring, inner) in cases:
        sheet.add((key, ring), lambda layout: guard_ring(mirror(inner, layout), ring))

    # space the cuts and enclose them
    cut_faults(sheet)

    # run the project's own ring check on each ringed cell
    for index, drawn in enumerate(sheet.drawn):
        passed, message = check(sheet.layout, drawn.cell, sheet.keys[index][1].kind)
        if not passed:
            sheet.file(index, message)
    return _faults(sheet)


def _ring_cases(values, field):
    """Rings of both kinds, each around the mirror whose body it may share."""
    for value in values:
        yield RingParams(kind="p", net="B", **{field: value}), MirrorParams(name="n", n_in=1, n_out=1,
                                                                             w=0.42, l=0.15)
        yield RingParams(kind="n", net="B", **{field: value}), MirrorParams(
            name="p", n_in=1, n_out=1, w=0.42, l=0.35, device="pfet_01v8_lvt")


@pytest.mark.parametrize("field, least, most", [
    ("width", tech.rule("licon_size") + 2 * tech.rule("licon_tap_enclosure_end"), MAX_RING_WIDTH),
    ("clearance", tech.rule("implant_enclosure") + tech.rule("implant_space"), MAX_CLEARANCE),
    ("contact_pitch", tech.rule("mcon_size") + tech.rule("mcon_space"), MAX_RING_PITCH),
])
def test_guard_rings_hold_at_every_size(field, least, most):
    values = _grid_steps(least, most)
    print(f"drawing {2 * len(values)} rings over {len(values)} values of {field}")

    # draw a p and an n ring at each value
    faults = sweep((((ring.kind, getattr(ring, field)), (ring, inner)) for ring, inner in _ring_cases(values, field)),
                   _ring_sheet)
    assert not faults, report(faults, "rings")


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("field", ["l", "w"])
def test_device_row_holds_at_every_length_and_width(device, field):
    sizes = _sizes(device, field)
    print(f"drawing {len(sizes)} device rows of {device} over {field}")

    # draw a diode row with four drain rails at each value, the other size at its minimum
    faults = sweep(((value, RowParams(name="r", pattern="CABD", drains=("D1", "D2", "D3", "D4"), gate="D1",
                                      source="S", body="B", device=device, **size))
                    for value, size in sizes), _checks(_row_sheet, field))
    assert not faults, report(faults, f"values of {field}")



@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_device_row_holds_at_every_drain_count(device):
    print(f"drawing rows of 1 to {MAX_DRAINS} drain rails in {device}")

    # draw each drain count as a diode row at the minimum size, with a finger for every drain and back
    cases = []
    for count in range(1, MAX_DRAINS + 1):
        letters = LETTERS[:count]
        cases.append((count, RowParams(name="r", pattern=letters + letters[::-1], drains=tuple(
            f"D{index}" for index in range(count)), gate="D0", source="S", body="B", device=device,
            w=tech.device(device).min_w, l=tech.device(device).min_l)))
    faults = sweep(iter(cases), _row_sheet)
    assert not faults, report(faults, "drain counts")

@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("short", [{"short_gate": True}, {"short_drains": True},
                                   {"short_gate": True, "short_drains": True}])
def test_short_rail_rows_hold_at_every_drain_count(device, short):
    print(f"drawing rows of 1 to {MAX_DRAINS} drain rails in {device} with {short}")

    # draw each drain count at the minimum size, with a finger for every drain and back
    model = tech.device(device)
    cases = []
    for count in range(1, MAX_DRAINS + 1):
        letters = LETTERS[:count]
        cases.append((count, RowParams(name="r", pattern=letters + letters[::-1], drains=tuple(
            f"D{index}" for index in range(count)), gate="G", source="S", body="B", device=device,
            w=model.min_w, l=model.min_l, **short)))
    faults = sweep(iter(cases), _row_sheet)
    assert not faults, report(faults, "drain counts")


def _booster_sheet(cases, draw, latch_up=True):
    """Draws one chunk of branch ends or trees and returns what is wrong with their poly, cuts, metal, vias
    and taps."""
    count = lambda params: sum(2 * len(row.pattern) + 2 for row in params.rows())
    return _faults(_drawn_sheet(cases, draw, count, ("li", "met1", "met2"), latch_up))


def _draw_local(params, layout):
    return local(params, layout)[0]


def _draw_tree(params, layout):
    return tree(params, layout)[0]


# grid steps between the values of a block's size sweep, where a prime stride lands on odd and even multiples
# alike, and the blocks on one sheet, few enough that a sweep's sheets share out among the workers
STRIDE = 37
BLOCK_CHUNK = 40


def _spread(device, field):
    """Values of w or l on the grid from the device's minimum to MAX_STRIPE, STRIDE steps apart, and the
    largest."""
    model = tech.device(device)
    values = _grid_steps(model.min_w if field == "w" else model.min_l, MAX_STRIPE)
    return values[::STRIDE] + ([values[-1]] if (len(values) - 1) % STRIDE else [])


@pytest.mark.parametrize("kind, prefix, device", [
    ("local", "mu", "pfet_01v8_lvt"),
    ("local", "mi", "pfet_01v8_lvt"),
    ("local", "ip", "pfet_01v8_lvt"),
    ("local", "in", "nfet_01v8_lvt"),
    ("tree", "ip", "pfet_01v8_lvt"),
    ("tree", "md", "nfet_01v8_lvt"),
    ("tree", "in", "nfet_01v8_lvt"),
    ("tree", "mb", "nfet_01v8_lvt"),
])
@pytest.mark.parametrize("field", ["l", "w"])
def test_boosters_hold_over_their_sizes(kind, prefix, device, field):
    params, draw = (LocalParams, _draw_local) if kind == "local" else (TreeParams, _draw_tree)
    values = _spread(device, field)
    name = f"{prefix}_{field}"
    print(f"drawing {len(values)} {kind} blocks over {name}")

    # draw the block at each value, every other size at its default
    faults = sweep(((value, params(name="b", **{name: value})) for value in values),
                   functools.partial(_booster_sheet, draw=draw, latch_up=field == "w"), chunk=BLOCK_CHUNK)
    assert not faults, report(faults, f"values of {name}")


def test_branch_end_holds_at_every_capacitor_count():
    counts = range(0, MAX_FINGERS + 1)
    print(f"drawing {len(counts)} branch ends over q_fingers")

    # draw each count of VBP capacitor fingers, every size at its default
    faults = sweep(((count, LocalParams(name="b", q_fingers=count)) for count in counts),
                   functools.partial(_booster_sheet, draw=_draw_local), chunk=BLOCK_CHUNK)
    assert not faults, report(faults, "capacitor counts")


# the sheet and its checks
def test_a_fault_is_filed_against_the_case_that_holds_it():
    cases = [(width, MirrorParams(name="m", n_in=1, n_out=1, w=width, l=0.15)) for width in (0.42, 2.0, 0.5)]
    sheet = Sheet()
    for key, params in cases:
        sheet.add((key, params), lambda layout: mirror(params, layout))

    # plant a licon too close to the middle case's first licon, and a diffusion far from any tap in the last
    middle = sheet.split(sheet.region("licon"))[1][0].bbox()
    sheet.top.shapes(sheet.layout.layer(*tech.LAYERS["licon"])).insert(middle.moved(0, middle.height() + 100))
    last = sheet.drawn[2].cell.bbox().moved(0, sheet.shifts[2])
    far = db.Box(last.right + 16000, last.bottom, last.right + 16500, last.bottom + 500)
    for layer in ("diff", "nsdm"):
        sheet.top.shapes(sheet.layout.layer(*tech.LAYERS[layer])).insert(far)
    cut_faults(sheet)
    _latchup_faults(sheet)
    assert _faults(sheet) == {2.0: ["licon closer than licon.2"], 0.5: ["diffusion out of a tap contact's reach (LU.2)"]}


def test_a_dummy_head_off_its_stripe_is_found():
    def damaged(params, layout):
        drawn = mirror(params, layout)
        if params.name == "off":
            # widen the left dummy's head by one grid step on its left side only
            poly = region(drawn.cell, "poly")
            head = min(poly.each(), key=lambda polygon: polygon.bbox().left).bbox()
            top = head.top
            drawn.cell.shapes(layout.layer(*tech.LAYERS["poly"])).insert(
                db.Box(head.left - 5, top - 170, head.left, top))
        return drawn

    cases = [(name, MirrorParams(name=name, n_in=1, n_out=1, w=0.42, l=0.155)) for name in ("clean", "off")]
    faults = _mirror_sheet(cases, draw=damaged)
    assert list(faults) == ["off"]
    assert any("is not symmetric about its stripe" in text for text in faults["off"])


@pytest.mark.parametrize("distance, passes", [(14.915, True), (14.92, False)])
def test_latchup_reach_ends_at_magics_distance(distance, passes):
    layout = new_layout()
    cell = layout.create_cell("reach")

    def draw(layer, box):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.DBox(*box).to_itype(NM))

    # a contacted p+ tap, and n diffusion whose far edge lies at the distance from the contact
    for layer, box in (("tap", (0, 0, 0.41, 0.41)), ("psdm", (-0.125, -0.125, 0.535, 0.535)),
                       ("licon", (0.12, 0.12, 0.29, 0.29)),
                       ("diff", (0.12, 1.0, 0.29, 0.29 + distance)), ("nsdm", (0, 0.875, 0.41, 0.415 + distance))):
        draw(layer, box)
    sheet_faults = [rule for rule, beyond in latchup(lambda name: region(cell, name)) if not beyond.is_empty()]
    assert sheet_faults == ([] if passes else ["LU.2"])
