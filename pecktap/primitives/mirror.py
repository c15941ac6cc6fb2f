"""Interdigitated current mirror with end dummies."""

from pecktap.layout import Canvas, contact_row, licon_column, mcon_row, new_layout
from pecktap.primitives.params import MirrorParams
from pecktap.tech import rule, snap, snap_up

RAIL = 0.41
ROW_GAP = 0.10
LINK = 0.30
DRAIN_RAIL = 0.65


def _columns(params):
    """Diffusion columns and gate stripes along the row, left to right, in um."""
    end = snap(rule("licon_gate_space") + rule("licon_size") + rule("licon_diff_enclosure"))
    sd = snap(2 * rule("licon_gate_space") + rule("licon_size"))
    l = params.l
    columns = [("outer", None, snap(end - rule("licon_gate_space") - rule("licon_size") / 2))]
    gates = [("dummy", None, end)]
    x = end + l
    columns.append(("S", None, snap(x + sd / 2)))
    x += sd
    for index, role in enumerate(params.pattern()):
        gates.append((role, index, snap(x)))
        x += l
        columns.append(("D" + role, index, snap(x + sd / 2)))
        x += sd
        gates.append((role, index, snap(x)))
        x += l
        columns.append(("S", None, snap(x + sd / 2)))
        x += sd
    gates.append(("dummy", None, snap(x)))
    x += l
    columns.append(("outer", None, snap(x + end - columns[0][2])))
    return columns, gates, snap(x + end)


def mirror(params, layout=None):
    """Draws the mirror in a new cell of the layout (default: a layout of its own)."""
    if not isinstance(params, MirrorParams):
        raise TypeError("mirror() takes MirrorParams")
    canvas = Canvas(layout or new_layout(), params.name)
    polarity = params.model.polarity
    columns, gates, width = _columns(params)
    w, l = params.w, params.l
    half = rule("li_width") / 2
    mcon = rule("mcon_size")
    m1_end = rule("met1_mcon_enclosure_end")

    # place the rails, bottom to top
    space = rule("met1_space")
    source_rail = (-ROW_GAP - RAIL, -ROW_GAP)
    gate_rail = (source_rail[0] - space - RAIL, source_rail[0] - space)
    body_rail = (gate_rail[0] - space - RAIL, gate_rail[0] - space)
    in_rail = (w + DRAIN_RAIL, w + DRAIN_RAIL + RAIL)
    out_rail = (in_rail[1] + space, in_rail[1] + space + RAIL)
    link = (w + LINK, w + LINK + rule("licon_size"))
    side = snap(columns[0][2] - half - m1_end - space)
    left_edge = snap(side - RAIL)
    right_edge = snap(width - left_edge)

    def centred(rail):
        return snap((rail[0] + rail[1] - mcon) / 2)

    # draw the diffusion row and its implants
    canvas.rect("diff", 0, 0, width, w)
    implant = "nsdm" if polarity == "n" else "psdm"
    enclosure = rule("implant_enclosure")
    canvas.rect(implant, -enclosure, -enclosure, width + enclosure, w + enclosure)
    lvtn = rule("lvtn_enclosure")
    canvas.rect("lvtn", -lvtn, -lvtn, width + lvtn, w + lvtn)

    # contact the source, drain and outer columns
    for role, _, x in columns:
        licon_column(canvas, x, 0, w)
        left, right = snap(x - half), snap(x + half)
        top = w - rule("licon_diff_enclosure_end") + rule("li_licon_enclosure_end")
        bottom = rule("licon_diff_enclosure_end") - rule("li_licon_enclosure_end")
        if role in ("S", "outer"):
            low = centred(source_rail)
            high = link[1] if role == "outer" else top
            canvas.rect("li", left, low, right, high)
            canvas.rect("mcon", left, low, right, low + mcon)
        else:
            rail = in_rail if role == "DA" else out_rail
            high = centred(rail) + mcon
            canvas.rect("li", left, bottom, right, high)
            canvas.rect("mcon", left, high - mcon, right, high)

    # join the active gates by a poly bar under the source rail
    licon = rule("licon_size")
    bar_licon = (centred(gate_rail), centred(gate_rail) + licon)
    bar = (bar_licon[0] - rule("licon_poly_enclosure"), bar_licon[1] + rule("licon_poly_enclosure"))
    active = [x for role, _, x in gates if role != "dummy"]
    canvas.rect("poly", active[0], bar[0], active[-1] + l, bar[1])
    for x in active:
        canvas.rect("poly", x, bar[1], x + l, w + rule("gate_endcap"))

    # contact the gates under each drain and strap them to the gate rail
    drains = [x for role, _, x in columns if role.startswith("D")]
    # widen each pad by 0.01 um, since 0.33 by 0.17 um sits exactly on the li.6 area limit
    pad = licon / 2 + rule("li_licon_enclosure_end") + 0.01
    for x in drains:
        canvas.rect("licon", snap(x - licon / 2), bar_licon[0], snap(x + licon / 2), bar_licon[1])
        canvas.rect("li", snap(x - pad), bar_licon[0], snap(x + pad), bar_licon[1])
        canvas.rect("mcon", snap(x - mcon / 2), bar_licon[0], snap(x + mcon / 2), bar_licon[1])
    npc = rule("npc_enclosure")
    canvas.rect("npc", snap(drains[0] - licon / 2 - npc), bar_licon[0] - npc,
                snap(drains[-1] + licon / 2 + npc), bar_licon[1] + npc)

    # tie each dummy to its outer source column above the row
    # Widen a short stripe's head by whole grid steps on both sides, so that it
    # stays symmetric about the stripe when l is an odd multiple of the grid.
    widen = max(0.0, snap_up((licon + 2 * rule("licon_poly_enclosure") - l) / 2))
    for (_, _, x), (_, _, outer) in ((gates[0], columns[0]), (gates[-1], columns[-1])):
        centre = snap(x + l / 2)
        neck = w + rule("poly_diff_space") if widen > 0 else w
        canvas.rect("poly", x, -rule("gate_endcap"), x + l, neck)
        top = link[1] + rule("licon_poly_enclosure_end")
        canvas.rect("poly", snap(x - widen), neck, snap(x + l + widen), top)
        canvas.rect("licon", snap(centre - licon / 2), link[0], snap(centre + licon / 2), link[1])
        reach = licon / 2 + rule("li_licon_enclosure_end")
        canvas.rect("li", snap(min(outer - half, centre - reach)), link[0],
                    snap(max(outer + half, centre + reach)), link[1])
        canvas.rect("npc", snap(centre - licon / 2 - npc), link[0] - npc,
                    snap(centre + licon / 2 + npc), link[1] + npc)

    # draw the metal rails
    sources = [x for role, _, x in columns if role in ("S", "outer")]
    canvas.rect("met1", snap(sources[0] - half - m1_end), source_rail[0],
                snap(sources[-1] + half + m1_end), source_rail[1])
    canvas.rect("met1", left_edge, gate_rail[0], right_edge, gate_rail[1])
    canvas.rect("met1", left_edge, in_rail[0], right_edge, in_rail[1])
    canvas.rect("met1", left_edge, out_rail[0], right_edge, out_rail[1])
    canvas.rect("met1", left_edge, gate_rail[0], side, in_rail[1])
    canvas.rect("met1", snap(width - side), gate_rail[0], right_edge, in_rail[1])

    # draw the body tap strip
    tap_type = "psdm" if polarity == "n" else "nsdm"
    canvas.rect("tap", left_edge, body_rail[0], right_edge, body_rail[1])
    canvas.rect(tap_type, left_edge - enclosure, body_rail[0] - enclosure,
                right_edge + enclosure, body_rail[1] + enclosure)
    tap_licon = centred(body_rail)
    contact_row(canvas, "licon", left_edge, right_edge, tap_licon, licon, rule("licon_space"),
                rule("licon_tap_enclosure_end"))
    canvas.rect("li", left_edge, tap_licon, right_edge, tap_licon + licon)
    mcon_row(canvas, left_edge + m1_end, right_edge - m1_end, tap_licon)
    canvas.rect("met1", left_edge, body_rail[0], right_edge, body_rail[1])
    if polarity == "p":
        well = rule("pdiff_nwell_enclosure")
        canvas.rect("nwell", left_edge - well, body_rail[0] - well, right_edge + well, w + well)

    # label the ports
    canvas.port("IN", left_edge, in_rail[0], right_edge, in_rail[1])
    canvas.port("OUT", left_edge, out_rail[0], right_edge, out_rail[1])
    canvas.port("S", snap(sources[0] - half - m1_end), source_rail[0],
                snap(sources[-1] + half + m1_end), source_rail[1])
    canvas.port("B", left_edge, body_rail[0], right_edge, body_rail[1])
    if polarity == "n":
        return canvas.finish(substrate="B")
    return canvas.finish(well="B")
