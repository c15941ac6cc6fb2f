"""Common-centroid pair in one row (ABBA) or two rows (ABBA over BAAB)."""

import klayout.db as db

from pecktap.layout import Canvas, new_layout
from pecktap.primitives import row
from pecktap.primitives.params import PairParams
from pecktap.primitives.row import DRAIN_GAP, RAIL, ROW_GAP, TRACK
from pecktap.tech import rule, snap


def _rails(w):
    """The rails of one row by role, as (bottom, top) in um.

    A-letter fingers take their drains down and their gates up, and B-letter
    fingers the other way, so both drain straps are one length. The source
    rail sits in the gap under the row.
    """
    source = (-ROW_GAP - RAIL, -ROW_GAP)
    drain_down = (-DRAIN_GAP - RAIL, -DRAIN_GAP)
    drain_up = (snap(w + DRAIN_GAP), snap(w + DRAIN_GAP + RAIL))
    return {
        "S": source,
        "DA": drain_down,
        "DB": drain_up,
        "GA": (drain_up[0] + TRACK, drain_up[1] + TRACK),
        "GB": (drain_down[0] - TRACK, drain_down[1] - TRACK),
        "body": (drain_down[0] - 2 * TRACK, drain_down[1] - 2 * TRACK),
    }


def _row(layout, name, pattern, params):
    """Draws one row of fingers in letter roles, with no labels; returns its rails and extent."""
    canvas = Canvas(layout, name)
    polarity = params.model.polarity
    cols, gates, width = row.columns(pattern, params.l)
    w, l = params.w, params.l
    rails = _rails(w)
    left_edge, right_edge, _ = row.rail_edges(cols, width)
    row.draw_diffusion(canvas, width, w, polarity)

    # strap the sources down in met1, A drains down and B drains up in li
    link = row.tie_dummies(canvas, gates, cols, l, w)
    for role, _, x in cols:
        if role in ("S", "outer"):
            row.source_strap(canvas, x, w, rails["S"], link[1] if role == "outer" else row.column_li(w)[1])
        else:
            row.strap(canvas, x, w, rails[role], up=role == "DB")

    # bar each finger's two stripes beyond the end that its drain leaves free
    endcap = rule("gate_endcap")
    for letter, up in (("A", True), ("B", False)):
        rail = rails["G" + letter]
        low, high = row.bar(rail)
        stripes = [x for role, _, x in gates if role == letter]
        for first, second in zip(stripes[::2], stripes[1::2]):
            canvas.rect("poly", first, low, second + l, high)
            for x in (first, second):
                if up:
                    canvas.rect("poly", x, -endcap, x + l, low)
                else:
                    canvas.rect("poly", x, high, x + l, w + endcap)
        row.gate_pads(canvas, [x for role, _, x in cols if role == "D" + letter], rail)

    # draw the rails, and the far body strip of a tall row; the pair draws the strip that rows share
    for role in ("S", "DA", "DB", "GA", "GB"):
        canvas.rect("met1", left_edge, rails[role][0], right_edge, rails[role][1])
    top = row.second_strip(canvas, left_edge, right_edge, rails["body"], rails["GA"][1], polarity, w)
    if top:
        rails["top_body"] = top
    return canvas.cell, rails, (left_edge, right_edge), width


def _join(canvas, x, low_rail, high_rail, left, right):
    """Joins two rails by a met2 strap at x, running each rail's met1 out to the via."""
    via, side, end = rule("via_size"), rule("met2_via_enclosure"), rule("met2_via_enclosure_end")
    m1_end = rule("met1_via_enclosure_end")
    vias = []
    for rail in (low_rail, high_rail):
        bottom = row.centred(rail, via)
        canvas.rect("via", snap(x - via / 2), bottom, snap(x + via / 2), bottom + via)
        if x < left:
            canvas.rect("met1", snap(x - via / 2 - m1_end), rail[0], left, rail[1])
        else:
            canvas.rect("met1", right, rail[0], snap(x + via / 2 + m1_end), rail[1])
        vias.append(bottom)
    canvas.rect("met2", snap(x - via / 2 - side), vias[0] - end, snap(x + via / 2 + side), vias[1] + via + end)


def pair(params, layout=None):
    """Draws the pair in a new cell of the layout (default: a layout of its own).

    Ports D1 and G1 are the drain and gate of side A, D2 and G2 of side B, S
    the common source and B the body strip.
    """
    if not isinstance(params, PairParams):
        raise TypeError("pair() takes PairParams")
    layout = layout or new_layout()
    rows = params.rows()
    row_cell, rails, (left, right), width = _row(layout, f"{params.name}_row", rows[0], params)
    canvas = Canvas(layout, params.name)
    canvas.cell.insert(db.CellInstArray(row_cell.cell_index(), db.Trans()))
    nets = {"GA": "G1", "DB": "D2", "S": "S", "DA": "D1", "GB": "G2"}
    ports = {net: rails[role] for role, net in nets.items()}
    bodies = [rails[role] for role in ("body", "top_body") if role in rails]
    polarity = params.model.polarity
    row.body_strip(canvas, left, right, rails["body"], polarity, params.w)

    if len(rows) == 2:
        # turn the same row about the body strip's centre for the second row, whose sides swap
        centre = rails["body"][0] + rails["body"][1]
        turn = db.Trans(db.Trans.R180, db.Vector(round(width / layout.dbu), round(centre / layout.dbu)))
        canvas.cell.insert(db.CellInstArray(row_cell.cell_index(), turn))
        turned = {role: (snap(centre - top), snap(centre - bottom)) for role, (bottom, top) in rails.items()}
        if polarity == "p":
            well = rule("pdiff_nwell_enclosure")
            canvas.rect("nwell", left - well, snap(centre - params.w - well), right + well,
                        snap(rails["body"][1] + well))
        swapped = {"GA": "G2", "DB": "D1", "S": "S", "DA": "D2", "GB": "G1"}
        lower = {net: turned[role] for role, net in swapped.items()}

        # join the rows at both ends, each join the other's image through the centre
        pitch = snap(rule("via_size") + 2 * rule("met2_via_enclosure") + rule("met2_space"))
        for index, net in enumerate(("S", "D2", "G1"), start=1):
            x = snap(left - index * pitch)
            _join(canvas, x, lower[net], ports[net], left, right)
        for index, net in enumerate(("S", "D1", "G2"), start=1):
            x = snap(right + index * pitch)
            _join(canvas, x, lower[net], ports[net], left, right)
        ports["D2"], ports["G2"] = lower["D2"], lower["G2"]
        if "top_body" in turned:
            bodies.append(turned["top_body"])
    canvas.cell.flatten(False)
    row_cell.delete()

    # label the ports
    for net in ("D1", "D2", "G1", "G2", "S"):
        canvas.port(net, left, ports[net][0], right, ports[net][1])
    for bottom, top in bodies:
        canvas.port("B", left, bottom, right, top)
    return canvas.finish(substrate="B" if polarity == "n" else None, well="B" if polarity == "p" else None)
