"""Precision poly resistor in straight stripes."""

import math

from pecktap.layout import Canvas, contact_count, contact_row, mcon_row, new_layout
from pecktap.primitives.params import ResistorParams
from pecktap.tech import rule, snap, snap_up


def contact_end():
    """Length of poly at each end of a stripe beyond the body, which holds the contact slots, in um."""
    return snap(rule("res_contact_extension") - rule("li_licon_enclosure_end"))


def slot_count(w):
    """Contact slots side by side across a stripe of width w, as many as rpm.1g to rpm.1k allow."""
    border = rule("li_licon_enclosure_end")
    size, space = rule("res_contact_width"), rule("res_contact_space")
    return int(math.floor((w - 2 * border + space) / (size + space) + 1e-9))


def slot_margin(w):
    """Distance from a stripe's side to its outermost contact slot, in um."""
    size, space = rule("res_contact_width"), rule("res_contact_space")
    count = slot_count(w)
    return snap((w - count * size - (count - 1) * space) / 2)


def stripe_space(w):
    """Gap between neighbouring stripes, in um.

    Slots in neighbouring stripes face each other along their long sides, so
    licon.2c holds between them too, and at w = 0.35 um it is wider than
    the poly spacing.
    """
    return max(rule("res_space"), snap_up(rule("res_contact_space") - 2 * slot_margin(w)))


def _slots(canvas, x, w, bottom):
    """A row of contact slots across the stripe at x, from bottom up."""
    size, space = rule("res_contact_width"), rule("res_contact_space")
    left = snap(x + slot_margin(w))
    slots = []
    for index in range(slot_count(w)):
        x0 = snap(left + index * (size + space))
        slots.append(canvas.box(x0, bottom, snap(x0 + size), snap(bottom + rule("res_contact_length"))))
    canvas.insert("licon", slots)


def _pad(canvas, x, w, y0, y1):
    """Met1 over one contact end, with a grid of mcon on its li."""
    mcon, space = rule("mcon_size"), rule("mcon_space")
    side, end = rule("met1_mcon_enclosure"), rule("met1_mcon_enclosure_end")
    rows = contact_count(y1 - y0, mcon, space, end)
    span = rows * mcon + (rows - 1) * space
    bottom = snap(y0 + (y1 - y0 - span) / 2)
    for row in range(rows):
        contact_row(canvas, "mcon", x, snap(x + w), snap(bottom + row * (mcon + space)), mcon, space, side)
    canvas.rect("met1", x, y0, snap(x + w), y1)


def resistor(params, layout=None):
    """Draws the resistor in a new cell of the layout (default: a layout of its own), with ports R0, R1 and B."""
    if not isinstance(params, ResistorParams):
        raise TypeError("resistor() takes ResistorParams")
    canvas = Canvas(layout or new_layout(), params.name)
    w, l = params.w, params.l
    end = contact_end()
    height = snap(2 * end + l)
    reach = rule("li_licon_enclosure_end")

    # place the stripes left to right, dummies outermost
    pitch = snap(w + stripe_space(w))
    count = params.stripes + 2 * params.dummies
    xs = [snap(index * pitch) for index in range(count)]
    active = xs[1:-1] if params.dummies else xs
    right = snap(xs[-1] + w)

    # draw each stripe with its body marker, slots and li over both ends
    bottom_li, top_li = (0.0, snap(end + reach)), (snap(height - end - reach), height)
    for x in xs:
        canvas.rect("poly", x, 0, snap(x + w), height)
        canvas.rect("poly_res", x, end, snap(x + w), snap(end + l))
        _slots(canvas, x, w, snap(end - rule("res_contact_length")))
        _slots(canvas, x, w, snap(height - end))
        for y0, y1 in (bottom_li, top_li):
            canvas.rect("li", x, y0, snap(x + w), y1)

    # join neighbouring stripes at alternate ends, first at the top
    for index in range(params.stripes - 1):
        y0, y1 = top_li if index % 2 == 0 else bottom_li
        canvas.rect("li", active[index], y0, snap(active[index + 1] + w), y1)

    # cover the stripes with the resistor implants
    grow = rule("urpm_enclosure")
    urpm = [-grow, -grow, snap(right + grow), snap(height + grow)]
    widen = snap_up(max(0.0, rule("urpm_width") - (urpm[2] - urpm[0])) / 2)
    urpm[0], urpm[2] = snap(urpm[0] - widen), snap(urpm[2] + widen)
    canvas.rect("urpm", *urpm)
    npc = rule("res_npc_enclosure")
    canvas.rect("npc", -npc, -npc, snap(right + npc), snap(height + npc))

    # lay the body tap strip under the stripes, across the urpm's width
    licon = rule("licon_size")
    tap_top = -rule("res_diff_space")
    tap_bottom = snap(tap_top - licon - 2 * rule("licon_tap_enclosure_end"))
    cut = snap((tap_top + tap_bottom - licon) / 2)
    canvas.rect("tap", urpm[0], tap_bottom, urpm[2], tap_top)
    contact_row(canvas, "licon", urpm[0], urpm[2], cut, licon, rule("licon_space"), rule("licon_tap_enclosure_end"))
    canvas.rect("li", urpm[0], cut, urpm[2], snap(cut + licon))
    m1_end = rule("met1_mcon_enclosure_end")
    mcon_row(canvas, snap(urpm[0] + m1_end), snap(urpm[2] - m1_end), cut)
    canvas.rect("met1", urpm[0], tap_bottom, urpm[2], tap_top)

    # one psdm over the stripes and the tap
    enclosure = rule("implant_enclosure")
    psdm = rule("res_psdm_enclosure")
    canvas.rect("psdm", min(-psdm, snap(urpm[0] - enclosure)), snap(tap_bottom - enclosure),
                max(snap(right + psdm), snap(urpm[2] + enclosure)), snap(height + psdm))

    # tie both ends of each dummy to the tap by an li strap along its outer side
    if params.dummies:
        strap = rule("li_width")
        for x0, x1 in ((snap(-strap), 0.0), (right, snap(right + strap))):
            canvas.rect("li", x0, cut, x1, height)

    # contact the two free ends in met1
    _pad(canvas, active[0], w, 0.0, end)
    far = (snap(height - end), height) if params.stripes % 2 else (0.0, end)
    _pad(canvas, active[-1], w, *far)
    canvas.port("R0", active[0], 0.0, snap(active[0] + w), end)
    canvas.port("R1", active[-1], far[0], snap(active[-1] + w), far[1])
    canvas.port("B", urpm[0], tap_bottom, urpm[2], tap_top)

    # keep half the urpm spacing around everything, the widest spacing of the cell's layers
    margin = snap_up(rule("urpm_space") / 2)
    x0, y0, x1, y1 = (snap(value) for value in canvas.bbox_um())
    boundary = (snap(x0 - margin), snap(y0 - margin), snap(x1 + margin), snap(y1 + margin))
    return canvas.finish(substrate="B", boundary=boundary)
