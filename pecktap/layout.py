"""Drawing helpers on klayout.db cells, in um."""

import math

import klayout.db as db

from pecktap import tech
from pecktap.tech import rule


class Canvas:
    """A cell with its layout, drawn in um on the kit's grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.dbu = layout.dbu

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        for value in (left, right, bottom, top):
            if not tech.on_grid(value):
                raise ValueError(f"coordinate {value} um is off the {tech.GRID} um grid")
        return db.Box(*(round(v / self.dbu) for v in (left, bottom, right, top)))

    def rect(self, layer, x0, y0, x1, y1):
        box = self.box(x0, y0, x1, y1)
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle {x0, y0, x1, y1}")
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        point = db.Trans(round(x / self.dbu), round(y / self.dbu))
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, point))

    def port(self, text, x0, y0, x1, y1):
        """Labels a met1 shape as a port, with a pin shape under the text."""
        self.rect("met1_pin", x0, y0, x1, y1)
        x = tech.snap((x0 + x1) / 2)
        y = tech.snap((y0 + y1) / 2)
        self.label("met1_label", text, x, y)
        self.label("met1_pin", text, x, y)

    def bbox_um(self):
        box = self.cell.bbox()
        return tuple(v * self.dbu for v in (box.left, box.bottom, box.right, box.top))


def contact_count(length, size, space, enclosure):
    """Contacts of one size that fit in a row of the given length."""
    usable = length - 2 * enclosure
    if usable < size - 1e-9:
        return 0
    return int(math.floor((usable - size) / (size + space) + 1e-9)) + 1


def contact_row(canvas, layer, x0, x1, y0, size, space, enclosure, vertical=False):
    """Centres a row of square cuts between x0 and x1 (or y0 and y1 when vertical)."""
    count = contact_count(x1 - x0, size, space, enclosure)
    if count == 0:
        raise ValueError(f"no {layer} fits in {x1 - x0:.3f} um")
    span = count * size + (count - 1) * space
    start = tech.snap(x0 + (x1 - x0 - span) / 2)
    for index in range(count):
        low = tech.snap(start + index * (size + space))
        if vertical:
            canvas.rect(layer, y0, low, y0 + size, low + size)
        else:
            canvas.rect(layer, low, y0, low + size, y0 + size)
    return count


def licon_column(canvas, x_center, y0, y1):
    """Diffusion contacts in a column between y0 and y1, inset by the end enclosure."""
    size = rule("licon_size")
    left = tech.snap(x_center - size / 2)
    return contact_row(canvas, "licon", y0, y1, left, size, rule("licon_space"),
                       rule("licon_diff_enclosure_end"), vertical=True)


def mcon_row(canvas, x0, x1, y_bottom):
    """Local-interconnect-to-metal cuts along a horizontal strip."""
    return contact_row(canvas, "mcon", x0, x1, y_bottom, rule("mcon_size"), rule("mcon_space"), 0.0)
