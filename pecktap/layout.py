"""Drawing helpers on klayout.db cells, in um."""

import math
from dataclasses import dataclass

import klayout.db as db

from pecktap import tech
from pecktap.tech import rule


# pin and label layers of each layer that can carry a port
PIN_LAYERS = {"met1": ("met1_pin", "met1_label"), "met2": ("met2_pin", "met2_label")}


@dataclass(frozen=True)
class Port:
    """A labelled shape through which a cell connects: name, layer and box in um."""

    name: str
    layer: str
    box: tuple

    def __post_init__(self):
        if self.layer not in PIN_LAYERS:
            raise ValueError(f"port {self.name} is on {self.layer}, which carries no pins")
        x0, y0, x1, y1 = self.box
        if not (x0 < x1 and y0 < y1):
            raise ValueError(f"port {self.name} has an empty box {self.box}")

    @property
    def centre(self):
        x0, y0, x1, y1 = self.box
        return tech.snap((x0 + x1) / 2), tech.snap((y0 + y1) / 2)


@dataclass
class Drawn:
    """A generator's result: the cell, its ports, and the nets of its substrate and well taps.

    substrate names the net that the cell ties to the p substrate, and well the
    net of its n-well, or None where the cell has no such tap. boundary is the
    box in um at whose edges the cell abuts its neighbours in an array, or None
    for a cell that is not made to be arrayed. Keep the Drawn
    object while you use its cell: it holds the layout, and klayout.db frees a
    layout's cells with the layout.
    """

    cell: db.Cell
    ports: tuple
    layout: db.Layout
    substrate: str = None
    well: str = None
    boundary: tuple = None

    @property
    def names(self):
        return list(dict.fromkeys(port.name for port in self.ports))

    def write(self, path):
        """Writes this cell and the cells under it, and no other top cell of the layout."""
        options = db.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)

    def port(self, name):
        """The first port of that name; a net may have more than one labelled shape."""
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"cell {self.cell.name} has no port {name}; it has {', '.join(self.names)}")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


class Canvas:
    """A cell with its layout, drawn in um on the kit's grid."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.dbu = layout.dbu
        self.ports = []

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

    def port(self, name, x0, y0, x1, y1, layer="met1"):
        """Records a port on a drawn shape; its pin and label are drawn by finish()."""
        # check the box against the grid before keeping it
        self.box(x0, y0, x1, y1)
        port = Port(name, layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        self.ports.append(port)
        return port

    def finish(self, substrate=None, well=None, inherited=(), boundary=None):
        """Draws a pin and a label for every new port, and returns the Drawn cell."""
        for port in self.ports:
            pin, text = PIN_LAYERS[port.layer]
            self.rect(pin, *port.box)
            x, y = port.centre
            self.label(text, port.name, x, y)
            self.label(pin, port.name, x, y)
        ports = tuple(inherited) + tuple(self.ports)
        return Drawn(self.cell, ports, self.layout, substrate, well, boundary)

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
