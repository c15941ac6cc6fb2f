"""Drawing helpers on klayout.db cells, in um."""

import dataclasses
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


def relabel(drawn, names):
    """Renames port labels ({old: new}) in a Drawn cell and every cell under it, and returns it with its
    ports renamed, so that a part placed in a block carries the block's net names."""
    layout = drawn.layout
    layers = [layout.layer(*tech.LAYERS[layer]) for pair in PIN_LAYERS.values() for layer in pair]
    for index in [drawn.cell.cell_index(), *drawn.cell.called_cells()]:
        cell = layout.cell(index)
        for layer in layers:
            for shape in cell.shapes(layer).each():
                if shape.is_text() and shape.text_string in names:
                    shape.text_string = names[shape.text_string]
    ports = tuple(dataclasses.replace(port, name=names.get(port.name, port.name)) for port in drawn.ports)
    return dataclasses.replace(drawn, ports=ports, substrate=names.get(drawn.substrate, drawn.substrate),
                               well=names.get(drawn.well, drawn.well))


def unlabel(drawn):
    """Deletes every port label in a Drawn cell and the cells under it, for a part placed more than once
    whose nets the block above names itself. The Drawn object keeps its ports."""
    layout = drawn.layout
    layers = [layout.layer(*tech.LAYERS[layer]) for pair in PIN_LAYERS.values() for layer in pair]
    for index in [drawn.cell.cell_index(), *drawn.cell.called_cells()]:
        cell = layout.cell(index)
        for layer in layers:
            texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(layer).erase(shape)
    return drawn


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
        self._shapes = {}
        self._step = round(tech.GRID / self.dbu)

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def _units(self, value):
        """A coordinate in database units, refused off the grid."""
        steps = round(value / tech.GRID)
        if abs(value / tech.GRID - steps) >= 1e-6:
            raise ValueError(f"coordinate {value} um is off the {tech.GRID} um grid")
        return steps * self._step

    def box(self, x0, y0, x1, y1):
        # db.Box orders its corners itself
        return db.Box(self._units(x0), self._units(y0), self._units(x1), self._units(y1))

    def rect(self, layer, x0, y0, x1, y1):
        box = self.box(x0, y0, x1, y1)
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle {x0, y0, x1, y1}")
        shapes = self._shapes.get(layer)
        if shapes is None:
            shapes = self._shapes[layer] = self.cell.shapes(self.layer(layer))
        shapes.insert(box)
        return box

    def insert(self, layer, boxes):
        """Inserts boxes already in database units, in one call."""
        self.cell.shapes(self.layer(layer)).insert(db.Region(boxes))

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
    across, first = canvas._units(y0), canvas._units(start)
    cut, pitch = canvas._units(size), canvas._units(tech.snap(size + space))
    lows = range(first, first + count * pitch, pitch)
    if vertical:
        cuts = [db.Box(across, low, across + cut, low + cut) for low in lows]
    else:
        cuts = [db.Box(low, across, low + cut, across + cut) for low in lows]
    canvas.insert(layer, cuts)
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
