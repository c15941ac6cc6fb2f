"""Rows of two-stripe fingers with end dummies, shared by the mirror and the pair."""

from pecktap.layout import contact_row, licon_column, mcon_row
from pecktap.tech import rule, snap, snap_up

# met1 rail height, and the pitch of rails one met1 spacing apart
RAIL = 0.41
TRACK = snap(RAIL + rule("met1_space"))

# gaps from the row to the first rail under it and to the first drain rail
ROW_GAP = 0.10
DRAIN_GAP = 0.65

# bottom of the li link that ties each end dummy to its outer source column
LINK = 0.30

# distance kept inside the latch-up limit from the diffusion's far edge to a body strip, in um
LATCHUP_MARGIN = 1.0


def columns(pattern, l):
    """Diffusion columns and gate stripes along a row of fingers, left to right, in um.

    Each finger is two stripes around its own drain column, with source
    columns between the fingers and a dummy stripe at each end.
    """
    end = snap(rule("licon_gate_space") + rule("licon_size") + rule("licon_diff_enclosure"))
    sd = snap(2 * rule("licon_gate_space") + rule("licon_size"))
    cols = [("outer", None, snap(end - rule("licon_gate_space") - rule("licon_size") / 2))]
    gates = [("dummy", None, end)]
    x = end + l
    cols.append(("S", None, snap(x + sd / 2)))
    x += sd
    for index, role in enumerate(pattern):
        gates.append((role, index, snap(x)))
        x += l
        cols.append(("D" + role, index, snap(x + sd / 2)))
        x += sd
        gates.append((role, index, snap(x)))
        x += l
        cols.append(("S", None, snap(x + sd / 2)))
        x += sd
    gates.append(("dummy", None, snap(x)))
    x += l
    cols.append(("outer", None, snap(x + end - cols[0][2])))
    return cols, gates, snap(x + end)


def rail_edges(cols, width):
    """Left and right ends of the rails, one met1 spacing outside the outer columns' metal."""
    side = snap(cols[0][2] - rule("li_width") / 2 - rule("met1_mcon_enclosure_end") - rule("met1_space"))
    left = snap(side - RAIL)
    return left, snap(width - left), side


def centred(rail, size):
    """Bottom of a cut of the given size centred on a rail."""
    return snap((rail[0] + rail[1] - size) / 2)


def draw_diffusion(canvas, width, w, polarity):
    """The diffusion row with its select implant and lvtn."""
    canvas.rect("diff", 0, 0, width, w)
    implant = "nsdm" if polarity == "n" else "psdm"
    enclosure = rule("implant_enclosure")
    canvas.rect(implant, -enclosure, -enclosure, width + enclosure, w + enclosure)
    lvtn = rule("lvtn_enclosure")
    canvas.rect("lvtn", -lvtn, -lvtn, width + lvtn, w + lvtn)


def column_li(w):
    """Bottom and top of the li that covers a column's contacts."""
    bottom = rule("licon_diff_enclosure_end") - rule("li_licon_enclosure_end")
    top = w - rule("licon_diff_enclosure_end") + rule("li_licon_enclosure_end")
    return snap(bottom), snap(top)


def strap(canvas, x, w, rail, up):
    """Contacts one column and straps it in li to an mcon on a rail above or below the row."""
    licon_column(canvas, x, 0, w)
    half = rule("li_width") / 2
    left, right = snap(x - half), snap(x + half)
    bottom, top = column_li(w)
    mcon = rule("mcon_size")
    low = centred(rail, mcon)
    if up:
        canvas.rect("li", left, bottom, right, low + mcon)
    else:
        canvas.rect("li", left, low, right, top)
    canvas.rect("mcon", left, low, right, low + mcon)


def source_strap(canvas, x, w, rail, top):
    """Contacts a source column and straps it in met1, over an mcon at every contact, down to the rail;
    the column's li reaches up to top.

    An li strap would drop the most across the columns that two fingers share,
    and the end fingers' outer columns carry half as much. That gave 174 uV of
    offset in one row of the pair, and 2.3% of ratio error in a 1:4 mirror of
    20 um stripes at 100 uA a finger.
    """
    licon_column(canvas, x, 0, w)
    half, mcon = rule("li_width") / 2, rule("mcon_size")
    bottom, covered = column_li(w)
    canvas.rect("li", snap(x - half), bottom, snap(x + half), top)
    contact_row(canvas, "mcon", bottom, covered, snap(x - mcon / 2), mcon, rule("mcon_space"), 0.0, vertical=True)
    side = rule("met1_mcon_enclosure")
    canvas.rect("met1", snap(x - mcon / 2 - side), rail[1], snap(x + mcon / 2 + side),
                snap(covered + rule("met1_mcon_enclosure_end")))


def gate_pads(canvas, xs, rail):
    """Poly contacts on a gate bar under each x, each with li and an mcon to the rail, in one npc."""
    licon, mcon = rule("licon_size"), rule("mcon_size")
    low = centred(rail, licon)
    # widen each pad by 0.01 um, since 0.33 by 0.17 um sits exactly on the li.6 area limit
    pad = licon / 2 + rule("li_licon_enclosure_end") + 0.01
    for x in xs:
        canvas.rect("licon", snap(x - licon / 2), low, snap(x + licon / 2), low + licon)
        canvas.rect("li", snap(x - pad), low, snap(x + pad), low + licon)
        canvas.rect("mcon", snap(x - mcon / 2), low, snap(x + mcon / 2), low + licon)
    npc = rule("npc_enclosure")
    canvas.rect("npc", snap(min(xs) - licon / 2 - npc), low - npc, snap(max(xs) + licon / 2 + npc), low + licon + npc)


def bar(rail):
    """Bottom and top of a poly bar that encloses the gate contacts on a rail."""
    low = centred(rail, rule("licon_size"))
    enclosure = rule("licon_poly_enclosure")
    return snap(low - enclosure), snap(low + rule("licon_size") + enclosure)


def tie_dummies(canvas, gates, cols, l, w):
    """Ties each end dummy to its outer source column through a poly head above the row.

    The outer columns' li must reach up to the link, which strap() leaves to
    the caller.
    """
    licon, half, npc = rule("licon_size"), rule("li_width") / 2, rule("npc_enclosure")
    link = (w + LINK, w + LINK + licon)
    # Widen a short stripe's head by whole grid steps on both sides, so that it
    # stays symmetric about the stripe when l is an odd multiple of the grid.
    widen = max(0.0, snap_up((licon + 2 * rule("licon_poly_enclosure") - l) / 2))
    for (_, _, x), (_, _, outer) in ((gates[0], cols[0]), (gates[-1], cols[-1])):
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
    return link


def body_strip(canvas, left, right, rail, polarity, w):
    """A contacted tap strip on a rail under or over a row w tall: p+ substrate taps for nfets, or for
    pfets n+ well taps in one n-well with the row."""
    enclosure, licon = rule("implant_enclosure"), rule("licon_size")
    m1_end = rule("met1_mcon_enclosure_end")
    tap_type = "psdm" if polarity == "n" else "nsdm"
    canvas.rect("tap", left, rail[0], right, rail[1])
    canvas.rect(tap_type, left - enclosure, rail[0] - enclosure, right + enclosure, rail[1] + enclosure)
    low = centred(rail, licon)
    contact_row(canvas, "licon", left, right, low, licon, rule("licon_space"), rule("licon_tap_enclosure_end"))
    canvas.rect("li", left, low, right, low + licon)
    mcon_row(canvas, left + m1_end, right - m1_end, low)
    canvas.rect("met1", left, rail[0], right, rail[1])
    if polarity == "p":
        well = rule("pdiff_nwell_enclosure")
        canvas.rect("nwell", left - well, min(rail[0], 0.0) - well, right + well, max(rail[1], w) + well)


def second_strip(canvas, left, right, body_rail, above, polarity, w):
    """A second body strip one met1 spacing above y = above, where the row's far edge lies beyond the
    latch-up distance of the strip on body_rail under it; returns its rail, or None where none is needed."""
    if w - body_rail[1] <= rule("latchup_tap_distance") - LATCHUP_MARGIN:
        return None
    bottom = snap(above + rule("met1_space"))
    rail = (bottom, snap(bottom + RAIL))
    body_strip(canvas, left, right, rail, polarity, w)
    return rail


def strap_columns(canvas, cols, gates, l, w, source_rail, drain_rail):
    """Straps every source column down to the source rail in met1 and each drain up to drain_rail(role)
    in li, and ties the end dummies to their outer columns."""
    link = tie_dummies(canvas, gates, cols, l, w)
    for role, _, x in cols:
        if role in ("S", "outer"):
            source_strap(canvas, x, w, source_rail, link[1] if role == "outer" else column_li(w)[1])
        else:
            strap(canvas, x, w, drain_rail(role), up=True)


def gate_bar(canvas, cols, gates, l, w, gate_rail):
    """Joins the active gates by a poly bar on the gate rail, contacted under each drain."""
    low, high = bar(gate_rail)
    active = [x for role, _, x in gates if role != "dummy"]
    canvas.rect("poly", active[0], low, active[-1] + l, high)
    for x in active:
        canvas.rect("poly", x, high, x + l, w + rule("gate_endcap"))
    gate_pads(canvas, [x for role, _, x in cols if role.startswith("D")], gate_rail)
