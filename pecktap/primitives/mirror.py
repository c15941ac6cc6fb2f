"""Interdigitated current mirror with end dummies."""

from pecktap.layout import Canvas, new_layout
from pecktap.primitives import row
from pecktap.primitives.params import MirrorParams
from pecktap.primitives.row import DRAIN_GAP, RAIL, ROW_GAP
from pecktap.tech import rule, snap


def mirror(params, layout=None):
    """Draws the mirror in a new cell of the layout (default: a layout of its own)."""
    if not isinstance(params, MirrorParams):
        raise TypeError("mirror() takes MirrorParams")
    canvas = Canvas(layout or new_layout(), params.name)
    polarity = params.model.polarity
    cols, gates, width = row.columns(params.pattern(), params.l)
    w, l = params.w, params.l

    # place the rails, bottom to top
    space = rule("met1_space")
    source_rail = (-ROW_GAP - RAIL, -ROW_GAP)
    gate_rail = (source_rail[0] - space - RAIL, source_rail[0] - space)
    body_rail = (gate_rail[0] - space - RAIL, gate_rail[0] - space)
    in_rail = (w + DRAIN_GAP, w + DRAIN_GAP + RAIL)
    out_rail = (in_rail[1] + space, in_rail[1] + space + RAIL)
    left_edge, right_edge, side = row.rail_edges(cols, width)
    row.draw_diffusion(canvas, width, w, polarity)

    # strap the sources down and the drains up
    row.strap_columns(canvas, cols, gates, l, w, source_rail, lambda role: in_rail if role == "DA" else out_rail)

    # join the active gates by a poly bar and contact it under each drain
    row.gate_bar(canvas, cols, gates, l, w, gate_rail)

    # draw the metal rails and the body strip
    half, m1_end = rule("li_width") / 2, rule("met1_mcon_enclosure_end")
    sources = [x for role, _, x in cols if role in ("S", "outer")]
    canvas.rect("met1", snap(sources[0] - half - m1_end), source_rail[0],
                snap(sources[-1] + half + m1_end), source_rail[1])
    for rail in (gate_rail, in_rail, out_rail):
        canvas.rect("met1", left_edge, rail[0], right_edge, rail[1])
    canvas.rect("met1", left_edge, gate_rail[0], side, in_rail[1])
    canvas.rect("met1", snap(width - side), gate_rail[0], right_edge, in_rail[1])
    row.body_strip(canvas, left_edge, right_edge, body_rail, polarity, w)
    top_rail = row.second_strip(canvas, left_edge, right_edge, body_rail, out_rail[1], polarity, w)

    # label the ports
    canvas.port("IN", left_edge, in_rail[0], right_edge, in_rail[1])
    canvas.port("OUT", left_edge, out_rail[0], right_edge, out_rail[1])
    canvas.port("S", snap(sources[0] - half - m1_end), source_rail[0],
                snap(sources[-1] + half + m1_end), source_rail[1])
    canvas.port("B", left_edge, body_rail[0], right_edge, body_rail[1])
    if top_rail:
        canvas.port("B", left_edge, top_rail[0], right_edge, top_rail[1])
    if polarity == "n":
        return canvas.finish(substrate="B")
    return canvas.finish(well="B")
