"""Closed tap ring around a cell."""

import klayout.db as db

from pecktap.layout import Canvas, contact_row
from pecktap.params import RingParams
from pecktap.tech import rule, snap


def _frame(canvas, layer, inner, width):
    """Draws four sides of a closed frame outside the inner box."""
    x0, y0, x1, y1 = inner
    canvas.rect(layer, x0 - width, y0 - width, x1 + width, y0)
    canvas.rect(layer, x0 - width, y1, x1 + width, y1 + width)
    canvas.rect(layer, x0 - width, y0, x0, y1)
    canvas.rect(layer, x1, y0, x1 + width, y1)


def _cuts(canvas, layer, inner, width, size, space, end):
    """Places cuts along the middle of each side, corners on the horizontal sides."""
    x0, y0, x1, y1 = inner
    offset = snap((width - size) / 2)
    for y in (y0 - width + offset, y1 + offset):
        contact_row(canvas, layer, x0 - width, x1 + width, snap(y), size, space, end)
    for x in (x0 - width + offset, x1 + offset):
        contact_row(canvas, layer, y0, y1, snap(x), size, space, end, vertical=True)


def guard_ring(inner_cell, params, name=None):
    """Returns a new cell holding inner_cell, flattened, inside a closed tap ring.

    The inner cell's port labels are kept, and the ring's met1 is labelled
    with params.net. An n ring around a cell that has its own n-well shares
    that well, so params.net must then be the cell's body net.
    """
    if not isinstance(params, RingParams):
        raise TypeError("guard_ring() takes RingParams")
    layout = inner_cell.layout()
    if inner_cell.bbox().empty():
        raise ValueError(f"cell {inner_cell.name} is empty, so there is nothing to enclose")
    canvas = Canvas(layout, name or f"{inner_cell.name}_ring")
    canvas.cell.insert(db.CellInstArray(inner_cell.cell_index(), db.Trans()))
    canvas.cell.flatten(False)

    x0, y0, x1, y1 = (snap(value) for value in canvas.bbox_um())
    clearance, width = params.clearance, params.width
    inner = (snap(x0 - clearance), snap(y0 - clearance), snap(x1 + clearance), snap(y1 + clearance))

    # draw tap, implant and well
    _frame(canvas, "tap", inner, width)
    enclosure = rule("implant_enclosure")
    implant_inner = tuple(snap(v) for v in (inner[0] + enclosure, inner[1] + enclosure,
                                            inner[2] - enclosure, inner[3] - enclosure))
    implant = "psdm" if params.kind == "p" else "nsdm"
    _frame(canvas, implant, implant_inner, snap(width + 2 * enclosure))
    if params.kind == "n":
        well = rule("tap_nwell_enclosure")
        own_well = canvas.cell.shapes(canvas.layer("nwell")).size() > 0
        if own_well:
            # fill the ring with well, because two wells closer than nwell.2a would break the rule
            reach = snap(width + well)
            canvas.rect("nwell", inner[0] - reach, inner[1] - reach, inner[2] + reach, inner[3] + reach)
        else:
            outside = max(well, snap(rule("nwell_width") - well - width))
            well_inner = tuple(snap(v) for v in (inner[0] + well, inner[1] + well,
                                                 inner[2] - well, inner[3] - well))
            _frame(canvas, "nwell", well_inner, snap(width + well + outside))

    # add contacts, local interconnect and metal
    _cuts(canvas, "licon", inner, width, rule("licon_size"), rule("licon_space"),
          rule("licon_tap_enclosure_end"))
    _frame(canvas, "li", inner, width)
    _cuts(canvas, "mcon", inner, width, rule("mcon_size"), rule("mcon_space"),
          rule("met1_mcon_enclosure_end"))
    _frame(canvas, "met1", inner, width)

    # label the port on the bottom side
    canvas.port(params.net, inner[0], inner[1] - width, inner[2], inner[1])
    return canvas.cell
