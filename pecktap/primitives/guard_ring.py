"""Closed tap ring around a cell."""

import klayout.db as db

from pecktap import tech
from pecktap.layout import PIN_LAYERS, Canvas, Drawn, contact_count, contact_row
from pecktap.primitives.params import RingParams
from pecktap.tech import rule, snap

# widest metal strap from a port of the ring's net to the ring, in um
STRAP = 0.41


def _frame(canvas, layer, inner, width):
    """Draws four sides of a closed frame outside the inner box."""
    x0, y0, x1, y1 = inner
    canvas.rect(layer, x0 - width, y0 - width, x1 + width, y0)
    canvas.rect(layer, x0 - width, y1, x1 + width, y1 + width)
    canvas.rect(layer, x0 - width, y0, x0, y1)
    canvas.rect(layer, x1, y0, x1 + width, y1)


def _cuts(canvas, layer, inner, width, size, space, end, along=None):
    """Places as many rows of cuts as the ring's width holds, corners on the horizontal sides, with
    along as the space between cuts along the ring (default: space)."""
    along = space if along is None else max(space, along)
    x0, y0, x1, y1 = inner
    rows = contact_count(width, size, space, end)
    if rows == 0:
        raise ValueError(f"no {layer} fits across a ring {width} um wide")
    margin = snap((width - rows * size - (rows - 1) * space) / 2)
    offsets = [snap(margin + row * (size + space)) for row in range(rows)]
    for offset in offsets:
        for y in (y0 - width + offset, y1 + offset):
            contact_row(canvas, layer, x0 - width, x1 + width, snap(y), size, along, end)

    # keep the side columns a cut spacing clear of the corner rows
    low, high = snap(y0 - margin + space), snap(y1 + margin - space)
    for offset in offsets:
        for x in (x0 - width + offset, x1 + offset):
            contact_row(canvas, layer, low, high, snap(x), size, along, 0.0, vertical=True)


def _metal(canvas, layer):
    """One metal layer of the canvas, flat and merged, in database units."""
    found = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer)))
    found.merge()
    return found


def _strap_box(port, opening, width, side):
    """The strap from a port's box across the clearance and the ring's width on one side, in um."""
    x0, y0, x1, y1 = port.box
    cx, cy = port.centre
    half_x, half_y = snap(min(STRAP, x1 - x0) / 2), snap(min(STRAP, y1 - y0) / 2)
    if side == "bottom":
        return snap(cx - half_x), opening[1] - width, snap(cx + half_x), y0
    if side == "top":
        return snap(cx - half_x), y1, snap(cx + half_x), opening[3] + width
    if side == "left":
        return opening[0] - width, snap(cy - half_y), x0, snap(cy + half_y)
    return x1, snap(cy - half_y), opening[2] + width, snap(cy + half_y)


def _gap(port, opening, side):
    """Distance from a port's box to the ring's inner edge on one side, in um."""
    x0, y0, x1, y1 = port.box
    return {"bottom": y0 - opening[1], "top": opening[3] - y1, "left": x0 - opening[0],
            "right": opening[2] - x1}[side]


def _strap(canvas, port, metal, opening, width):
    """Joins one port to the ring by the shortest straight strap on the port's layer that crosses no other
    shape of that layer; a met2 strap drops a via onto the ring's met1."""
    dbu = canvas.dbu
    own = metal.interacting(db.Region(canvas.box(*port.box)))
    others = metal - own
    space = round(rule(f"{port.layer}_space") / dbu)
    least = rule(f"{port.layer}_width")
    if port.layer == "met2":
        least = rule("via_size") + 2 * rule("met2_via_enclosure")
    for side in sorted(("bottom", "top", "left", "right"), key=lambda side: _gap(port, opening, side)):
        box = _strap_box(port, opening, width, side)
        across = box[2] - box[0] if side in ("bottom", "top") else box[3] - box[1]
        if across < least - 1e-9:
            continue
        if not others.interacting(db.Region(canvas.box(*box)).sized(space - 1)).is_empty():
            continue
        canvas.rect(port.layer, *box)
        if port.layer == "met2":
            # drop a via in the middle of the ring's width, under the middle of the strap
            half = rule("via_size") / 2
            ring = {"bottom": opening[1] - width / 2, "top": opening[3] + width / 2,
                    "left": opening[0] - width / 2, "right": opening[2] + width / 2}[side]
            x, y = ((box[0] + box[2]) / 2, ring) if side in ("bottom", "top") else (ring, (box[1] + box[3]) / 2)
            canvas.rect("via", snap(x - half), snap(y - half), snap(x + half), snap(y + half))
        return side
    raise ValueError(f"port {port.name} on {port.layer} at {port.box} cannot be strapped to the ring: other "
                     f"{port.layer} lies between it and every side")


def guard_ring(inner, params, name=None, flatten=True):
    """Draws a new cell holding the inner Drawn cell, flattened unless told not to, inside a closed tap ring.

    The inner cell's ports are kept, and the ring's met1 is a port named
    params.net. A p ring taps the substrate, and an n ring around a cell that
    has its own n-well shares that well, so params.net must be the net that
    the cell gives them, or a new port where the cell has none. Every port of
    the cell on that net is strapped to the ring in its own metal, so the ring
    and the cell's rail are one net without the substrate.
    """
    if not isinstance(inner, Drawn):
        raise TypeError("guard_ring() takes the Drawn result of a generator")
    if not isinstance(params, RingParams):
        raise TypeError("guard_ring() takes RingParams")
    inner_cell = inner.cell
    layout = inner_cell.layout()
    if inner_cell.bbox().empty():
        raise ValueError(f"cell {inner_cell.name} is empty, so there is nothing to enclose")
    params.new_port(inner_cell.name, inner.names, inner.substrate, inner.well)
    canvas = Canvas(layout, name or f"{inner_cell.name}_ring")
    canvas.cell.insert(db.CellInstArray(inner_cell.cell_index(), db.Trans()))
    if flatten:
        canvas.cell.flatten(False)

    x0, y0, x1, y1 = (snap(value) for value in canvas.bbox_um())
    clearance, width = params.clearance, params.width
    opening = (snap(x0 - clearance), snap(y0 - clearance), snap(x1 + clearance), snap(y1 + clearance))
    shared = [port for port in inner.ports if port.name == params.net]
    metal = {layer: _metal(canvas, layer) for layer in {port.layer for port in shared}}

    # draw tap, implant and well
    _frame(canvas, "tap", opening, width)
    enclosure = rule("implant_enclosure")
    implant_inner = tuple(snap(v) for v in (opening[0] + enclosure, opening[1] + enclosure,
                                            opening[2] - enclosure, opening[3] - enclosure))
    implant = "psdm" if params.kind == "p" else "nsdm"
    _frame(canvas, implant, implant_inner, snap(width + 2 * enclosure))
    if params.kind == "n":
        well = rule("tap_nwell_enclosure")
        own_well = not canvas.cell.begin_shapes_rec(canvas.layer("nwell")).at_end()
        if own_well:
            # fill the ring with well, because two wells closer than nwell.2a would break the rule
            reach = snap(width + well)
            canvas.rect("nwell", opening[0] - reach, opening[1] - reach, opening[2] + reach, opening[3] + reach)
        else:
            outside = max(well, snap(rule("nwell_width") - well - width))
            well_inner = tuple(snap(v) for v in (opening[0] + well, opening[1] + well,
                                                 opening[2] - well, opening[3] - well))
            _frame(canvas, "nwell", well_inner, snap(width + well + outside))

    # add contacts, local interconnect and metal
    pitch = params.contact_pitch
    _cuts(canvas, "licon", opening, width, rule("licon_size"), rule("licon_space"),
          rule("licon_tap_enclosure_end"), pitch and snap(pitch - rule("licon_size")))
    _frame(canvas, "li", opening, width)
    _cuts(canvas, "mcon", opening, width, rule("mcon_size"), rule("mcon_space"),
          rule("met1_mcon_enclosure_end"), pitch and snap(pitch - rule("mcon_size")))
    _frame(canvas, "met1", opening, width)

    # strap each of the cell's ports on the ring's net to the ring
    for port in shared:
        _strap(canvas, port, metal[port.layer], opening, width)

    # label the port on the bottom side
    canvas.port(params.net, opening[0], opening[1] - width, opening[2], opening[1])
    substrate = params.net if params.kind == "p" else inner.substrate
    well = params.net if params.kind == "n" else inner.well
    if flatten:
        return canvas.finish(substrate=substrate, well=well, inherited=inner.ports)

    # signoff reads ports from the top cell only, so move the inner cell's labels up onto metal drawn there
    for layer in {layer for pair in PIN_LAYERS.values() for layer in pair}:
        shapes = inner_cell.shapes(layout.layer(*tech.LAYERS[layer]))
        for text in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(text)
    for port in inner.ports:
        canvas.rect(port.layer, *port.box)
        canvas.ports.insert(0, port)
    return canvas.finish(substrate=substrate, well=well)
