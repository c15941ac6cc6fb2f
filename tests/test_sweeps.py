"""Generators over every legal parameter on the grid."""

import multiprocessing
import os

import klayout.db as db
import pytest

from pecktap import tech
from pecktap.layout import new_layout
from pecktap.primitives import MirrorParams, PairParams, RingParams, guard_ring, mirror, pair
from pecktap.primitives.device_row import LATCHUP_MARGIN, RowParams, device_row
from pecktap.primitives.params import MAX_CLEARANCE, MAX_FINGERS, MAX_RING_WIDTH, MAX_STRIPE
from pecktap.ring_check import check

from geometry import grid_steps as _grid_steps, region as _region

NM = 0.001

# each case is drawn on its own, so the sweeps share out over up to four cores
WORKERS = 4


def _um(name):
    return round(tech.rule(name) / NM)


def _cut_faults(cell):
    """Cut spacing, and mcon enclosure in met1, of any cell, as text."""
    faults = []
    for layer, space in (("licon", "licon_space"), ("mcon", "mcon_space")):
        if not _region(cell, layer).space_check(_um(space)).is_empty():
            faults.append(f"{layer} closer than {tech.rule(space)} um")
    if not (_region(cell, "mcon") - _region(cell, "met1").sized(-_um("met1_mcon_enclosure"))).is_empty():
        faults.append("an mcon is less than met1.4 inside met1")
    return faults


def _mirror_faults(params):
    """What is wrong with the dummy heads, poly and cuts of one mirror, as text."""
    drawn = mirror(params)
    cell = drawn.cell
    poly, diff = _region(cell, "poly"), _region(cell, "diff")
    gates = sorted((poly & diff).each(), key=lambda gate: gate.bbox().left)
    faults = []

    # count the gates and their sizes
    if len(gates) != 2 * params.fingers + 2:
        faults.append(f"{len(gates)} gates drawn")
    if {(gate.bbox().width(), gate.bbox().height()) for gate in gates} != {
            (round(params.l / NM), round(params.w / NM))}:
        faults.append("a gate is not w by l")

    # mirror each end dummy's poly about its own stripe
    for gate in (gates[0], gates[-1]):
        stripe = gate.bbox()
        dummy = poly.interacting(db.Region(stripe))
        flipped = dummy.transformed(db.Trans(db.Trans.M90, stripe.left + stripe.right, 0))
        if not (dummy ^ flipped).is_empty():
            faults.append(f"dummy head at x = {stripe.left * NM:.3f} um is not symmetric about its stripe")
    return faults + _poly_and_contact_faults(cell)


def _poly_and_contact_faults(cell):
    """Poly width and spacing, and the spacing and enclosure of every contact, as text."""
    poly, diff = _region(cell, "poly"), _region(cell, "diff")
    faults = []
    if not poly.width_check(_um("poly_width")).is_empty():
        faults.append("poly narrower than poly.1a")
    if not poly.space_check(_um("poly_space")).is_empty():
        faults.append("poly space or notch below poly.2")

    # space the cuts and enclose them in what they join
    faults += _cut_faults(cell)
    licon = _region(cell, "licon")
    if not ((licon & diff) - diff.sized(-_um("licon_diff_enclosure"))).is_empty():
        faults.append("a diffusion licon is less than licon.5a inside diffusion")
    if not ((licon & poly) - poly.sized(-_um("licon_poly_enclosure"))).is_empty():
        faults.append("a poly licon is less than licon.8 inside poly")
    if not (licon - _region(cell, "li")).is_empty():
        faults.append("a licon is not under li")
    return faults


def _pair_faults(params):
    """What is wrong with the poly, cuts, metal and vias of one pair, as text."""
    drawn = pair(params)
    cell = drawn.cell
    faults = _poly_and_contact_faults(cell)
    gates = _region(cell, "poly") & _region(cell, "diff")
    if gates.count() != 2 * 2 * params.fingers + 2 * len(params.rows()):
        faults.append(f"{gates.count()} gates drawn")

    # width and spacing of each wiring layer
    for layer, width, space in (("li", "li_width", "li_space"), ("met1", "met1_width", "met1_space"),
                                ("met2", "met2_width", "met2_space")):
        region = _region(cell, layer)
        if not region.width_check(_um(width)).is_empty() or not region.space_check(_um(space)).is_empty():
            faults.append(f"{layer} narrower or closer than {tech.RULES[width].kit_rule} or {tech.RULES[space].kit_rule}")

    # space the vias and enclose them in both metals
    via = _region(cell, "via")
    if not via.space_check(_um("via_space")).is_empty():
        faults.append("via closer than via.2")
    for layer, side in (("met1", "met1_via_enclosure"), ("met2", "met2_via_enclosure")):
        if not (via - _region(cell, layer).sized(-_um(side))).is_empty():
            faults.append(f"a via is less than {tech.RULES[side].kit_rule} inside {layer}")
    return faults


def _row_faults(params):
    """What is wrong with the poly, cuts, metal and body taps of one device row, as text."""
    drawn = device_row(params)
    cell = drawn.cell
    faults = _poly_and_contact_faults(cell)
    gates = _region(cell, "poly") & _region(cell, "diff")
    if gates.count() != 2 * len(params.pattern) + 2:
        faults.append(f"{gates.count()} gates drawn")
    for layer, width, space in (("li", "li_width", "li_space"), ("met1", "met1_width", "met1_space")):
        region = _region(cell, layer)
        if not region.width_check(_um(width)).is_empty() or not region.space_check(_um(space)).is_empty():
            faults.append(f"{layer} narrower or closer than {tech.RULES[width].kit_rule} or {tech.RULES[space].kit_rule}")

    # keep every diffusion point within the latch-up distance of a body tap
    reach = _um("latchup_tap_distance") - round(LATCHUP_MARGIN / NM)
    if not (_region(cell, "diff") - _region(cell, "tap").sized(reach)).is_empty():
        faults.append("diffusion beyond the latch-up distance of a tap")
    return faults


def _sizes(device, field):
    """Every value of w or l on the grid for the device, each with the other size at its minimum."""
    model = tech.device(device)
    smallest = {"w": model.min_w, "l": model.min_l}
    return [(value, {**smallest, field: value}) for value in _grid_steps(smallest[field], MAX_STRIPE)]


def _sweep(cases, faults_of=None):
    """Draws every (key, params) case in a pool of workers and returns the faults, keyed by the case."""
    cases = list(cases)
    workers = min(WORKERS, os.cpu_count() or 1)
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        found = pool.map(faults_of or _mirror_faults, [params for _, params in cases], chunksize=64)
    return {key: faults for (key, _), faults in zip(cases, found) if faults}


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_mirror_holds_at_every_length(device):
    lengths = _grid_steps(tech.device(device).min_l, MAX_STRIPE)
    print(f"drawing {len(lengths)} lengths of {device}")

    # draw the smallest mirror at each length
    faults = _sweep((length, MirrorParams(name="m", n_in=1, n_out=1, w=0.42, l=length, device=device))
                    for length in lengths)
    assert not faults, f"{len(faults)} lengths fail, first {sorted(faults)[:5]}: {faults[min(faults)]}"


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_mirror_holds_at_every_width(device):
    model = tech.device(device)
    widths = _grid_steps(model.min_w, MAX_STRIPE)
    print(f"drawing {len(widths)} widths of {device}")

    # draw the smallest mirror at each width
    faults = _sweep((width, MirrorParams(name="m", n_in=1, n_out=1, w=width, l=model.min_l, device=device))
                    for width in widths)
    assert not faults, f"{len(faults)} widths fail, first {sorted(faults)[:5]}: {faults[min(faults)]}"


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("field", ["l", "w"])
def test_pair_holds_at_every_length_and_width(device, field):
    sizes = _sizes(device, field)
    print(f"drawing {len(sizes)} two-row pairs of {device} over {field}")

    # draw the smallest two-row pair at each value, the other size at its minimum
    faults = _sweep(((value, PairParams(name="p", fingers=4, pattern="ABBA/BAAB", device=device, **size))
                     for value, size in sizes), _pair_faults)
    assert not faults, f"{len(faults)} values fail, first {sorted(faults)[:5]}: {faults[min(faults)]}"


def test_pair_holds_at_small_finger_counts():
    cases = [(pattern, fingers) for pattern, unit in (("ABBA", 2), ("ABBA/BAAB", 4))
             for fingers in range(unit, 17, unit)]
    print(f"drawing {len(cases)} pairs")
    faults = _sweep(((case, PairParams(name="p", fingers=case[1], pattern=case[0], w=0.42, l=0.15))
                     for case in cases), _pair_faults)
    assert not faults, f"{len(faults)} pairs fail: {faults}"


def test_mirror_holds_at_small_finger_counts():
    counts = [(n_in, n_out) for n_in in range(1, 9) for n_out in range(1, 9)]
    print(f"drawing {len(counts)} finger counts")

    # draw each count at the nfet minimum
    faults = _sweep((count, MirrorParams(name="m", n_in=count[0], n_out=count[1], w=0.42, l=0.15))
                    for count in counts)
    assert not faults, f"{len(faults)} counts fail, first {sorted(faults)[:5]}: {faults[min(faults)]}"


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


def _ring_faults(case):
    """What is wrong with one guard ring around a small mirror, as text."""
    ring, inner = case
    drawn = guard_ring(mirror(inner, new_layout()), ring)
    cell = drawn.cell

    # space the cuts, and enclose the ring's licon in tap
    faults = _cut_faults(cell)
    tap = _region(cell, "tap")
    if not ((_region(cell, "licon") & tap) - tap.sized(-_um("licon_diff_enclosure"))).is_empty():
        faults.append("a ring licon is less than licon.5a inside its tap")

    # run the project's own ring check
    passed, message = check(drawn.layout, cell, ring.kind)
    if not passed:
        faults.append(message)
    return faults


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
])
def test_guard_rings_hold_at_every_size(field, least, most):
    values = _grid_steps(least, most)
    print(f"drawing {2 * len(values)} rings over {len(values)} values of {field}")

    # draw a p and an n ring at each value
    faults = _sweep((((ring.kind, getattr(ring, field)), (ring, inner))
                     for ring, inner in _ring_cases(values, field)), _ring_faults)
    assert not faults, f"{len(faults)} rings fail, first {sorted(faults)[:5]}: {faults[min(faults)]}"


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("field", ["l", "w"])
def test_device_row_holds_at_every_length_and_width(device, field):
    sizes = _sizes(device, field)
    print(f"drawing {len(sizes)} device rows of {device} over {field}")

    # draw a diode row with four drain rails at each value, the other size at its minimum
    faults = _sweep(((value, RowParams(name="r", pattern="CABD", drains=("D1", "D2", "D3", "D4"), gate="D1",
                                       source="S", body="B", device=device, **size))
                     for value, size in sizes), _row_faults)
    assert not faults, f"{len(faults)} values fail, first {sorted(faults)[:5]}: {faults[min(faults)]}"
