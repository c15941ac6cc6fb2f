"""Arrayed tiler with a dummy ring."""

import klayout.db as db

from pecktap import tech
from pecktap.layout import Canvas, Drawn, mcon_row
from pecktap.primitives.params import _name, _whole
from pecktap.tech import rule, snap, snap_up

# most rows or columns of active units in one array
MAX_TILES = 64


def _size(drawn, role):
    """Width and height of a unit's boundary, in um."""
    if drawn.boundary is None:
        raise ValueError(f"{role} {drawn.cell.name} has no boundary, so it cannot be arrayed")
    x0, y0, x1, y1 = drawn.boundary
    if not (x0 < x1 and y0 < y1):
        raise ValueError(f"{role} {drawn.cell.name} has an empty boundary {drawn.boundary}")
    return snap(x1 - x0), snap(y1 - y0)


def _check_taps(drawn, role):
    """Refuses a unit whose tap does not cross its bottom and top boundary edges along their whole length."""
    layout = drawn.layout
    dbu = layout.dbu
    tap = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["tap"])))
    tap.merge()
    x0, y0, x1, y1 = (round(value / dbu) for value in drawn.boundary)
    for side, y in (("bottom", y0), ("top", y1)):
        # require tap one database unit either side of the edge, from end to end
        edge = db.Region(db.Box(x0, y - 1, x1, y + 1))
        if not (edge - tap).is_empty():
            raise ValueError(f"{role} {drawn.cell.name} has no tap across the whole of its {side} "
                             f"boundary edge at y = {y * dbu:.3f} um, so its body would not join its "
                             f"neighbours'")

    # compare the two strips, which must overlap exactly when units are stacked
    height = y1 - y0
    reach = db.Region(db.Box(x0, y0 - height // 2, x1, y0 + height // 2))
    below = (tap & reach).interacting(db.Region(db.Box(x0, y0 - 1, x1, y0 + 1)))
    above = (tap & reach.moved(0, height)).interacting(db.Region(db.Box(x0, y1 - 1, x1, y1 + 1)))
    if not (below.moved(0, height) ^ above).is_empty():
        raise ValueError(f"{role} {drawn.cell.name} has different tap strips on its bottom and top "
                         f"edges, so they would not overlap exactly when stacked")


def _check_outer_strips(dummy):
    """Refuses a dummy that cannot carry the array's mcon and met1 centred on its bottom and top edges."""
    layout = dummy.layout
    dbu = layout.dbu
    half = rule("mcon_size") / 2
    reach = half + rule("met1_mcon_enclosure") + rule("met1_space")
    x0, y0, x1, y1 = dummy.boundary

    def shapes(name):
        region = db.Region(dummy.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
        region.merge()
        return region

    # find li and tap under the cuts, and no met1 of the dummy's own near the strip
    li, tap, met1 = shapes("li"), shapes("tap"), shapes("met1")
    for side, y in (("bottom", y0), ("top", y1)):
        band = db.Region(db.DBox(x0, y - half, x1, y + half).to_itype(dbu))
        for name, region in (("li", li), ("tap", tap)):
            if not (band - region).is_empty():
                raise ValueError(f"dummy {dummy.cell.name} has no {name} under a row of mcon centred "
                                 f"on its {side} boundary edge, where the array's {name} strip is tapped")
        near = db.Region(db.DBox(x0, y - reach, x1, y + reach).to_itype(dbu))
        if not (near & met1).is_empty():
            raise ValueError(f"dummy {dummy.cell.name} has met1 within met1.2 of the array's met1 "
                             f"strip on its {side} boundary edge")


def _contact_cell(layout, name, width):
    """A row of mcon one unit wide, centred on y = 0, placed along each outer tap strip.

    The row stops half an mcon spacing short of both ends, so rows placed
    side by side keep mcon.2 across their joints.
    """
    canvas = Canvas(layout, name)
    inset = snap_up(max(rule("mcon_space") / 2, rule("met1_mcon_enclosure_end")))
    mcon_row(canvas, inset, snap(width - inset), snap(-rule("mcon_size") / 2))
    return canvas.cell


def _outer_strip(canvas, contacts, y, width, count, net):
    """Places the mcon rows and draws a met1 strip along one outer edge of the array, and returns its port."""
    dbu = canvas.dbu
    for column in range(count):
        canvas.cell.insert(db.CellInstArray(contacts.cell_index(),
                                            db.Trans(round(column * width / dbu), round(y / dbu))))
    half = snap(rule("mcon_size") / 2 + rule("met1_mcon_enclosure"))
    x_end = snap(count * width)
    canvas.rect("met1", 0, snap(y - half), x_end, snap(y + half))
    return canvas.port(net, 0, snap(y - half), x_end, snap(y + half))


def tiler(unit, rows, columns, dummy, name, every_row=False):
    """Arrays the unit in rows x columns inside a ring of dummy units, each cell placed by instances.

    Neighbours abut at their boundaries, where their tap strips overlap and
    their port shapes touch. The unit's ports are labelled on the active unit
    at the lower left, or with every_row on the first active unit of each row,
    and met1 on the two outermost tap strips carries the unit's substrate net.
    """
    for role, drawn in (("unit", unit), ("dummy", dummy)):
        if not isinstance(drawn, Drawn):
            raise TypeError(f"tiler() takes the Drawn result of a generator as its {role}")
    _whole("rows", rows, most=MAX_TILES)
    _whole("columns", columns, most=MAX_TILES)
    _name(name)
    if unit.substrate is None:
        raise ValueError(f"unit {unit.cell.name} names no substrate net, which the array's taps would carry")
    if dummy.layout is not unit.layout:
        raise ValueError(f"dummy {dummy.cell.name} must be drawn in the unit's layout")
    width, height = _size(unit, "unit")
    dummy_width, dummy_height = _size(dummy, "dummy")
    if (dummy_width, dummy_height) != (width, height):
        raise ValueError(f"dummy {dummy.cell.name} boundary is {dummy_width} x {dummy_height} um, "
                         f"not the unit's {width} x {height} um")
    _check_taps(unit, "unit")
    _check_taps(dummy, "dummy")
    _check_outer_strips(dummy)

    canvas = Canvas(unit.layout, name)
    dbu = canvas.dbu
    x_end = snap((columns + 2) * width)
    y_end = snap((rows + 2) * height)

    # place the units row by row from the bottom, dummies on the ring
    for row in range(rows + 2):
        for column in range(columns + 2):
            active = 1 <= row <= rows and 1 <= column <= columns
            drawn = unit if active else dummy
            x = snap(column * width - drawn.boundary[0])
            y = snap(row * height - drawn.boundary[1])
            canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(),
                                                db.Trans(round(x / dbu), round(y / dbu))))

    # label the unit's ports on the first active unit, of the first row or of every row
    x = snap(width - unit.boundary[0])
    for row in range(1, (rows if every_row else 1) + 1):
        y = snap(row * height - unit.boundary[1])
        for port in unit.ports:
            x0, y0, x1, y1 = port.box
            canvas.port(port.name, snap(x0 + x), snap(y0 + y), snap(x1 + x), snap(y1 + y), layer=port.layer)

    # tap the outermost strips with met1
    contacts = _contact_cell(unit.layout, f"{name}_tap_contacts", width)
    for y in (0.0, y_end):
        _outer_strip(canvas, contacts, y, width, columns + 2, unit.substrate)
    return canvas.finish(substrate=unit.substrate, boundary=(0.0, 0.0, x_end, y_end))
