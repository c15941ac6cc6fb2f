"""Bias block: the reference and the mirror tree, with the branch ends at the pitch of eight line slices."""

import dataclasses
from dataclasses import dataclass, field

import klayout.db as db

from pecktap.blocks.reference import ReferenceParams, reference, reference_subckt
from pecktap.blocks.tree import (LOCAL_PORTS, LocalParams, TreeParams, branch_nets, line_nets, local,
                                 local_subckt, tree, tree_subckt)
from pecktap import tech
from pecktap.layout import PIN_LAYERS, Canvas, Port, new_layout, unlabel
from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.params import MAX_RING_PITCH, RingParams, _length, _name
from pecktap.primitives.schematic import subckt
from pecktap.tech import rule, snap

# slices that one branch biases
GROUP = 8

# the bus between the branch ends and the parts above: lines bottom to top, their widths and spacing. The
# supply lines are wide because the block's VSS and VDD labels sit at their middles: with 4 um lines the
# extracted branch currents read up to 0.6% apart at ff_hot from the lines' drops alone.
VSS_LINE = 12.0
VDD_LINE = 8.0
SIGNAL_LINE = 0.5
LINE_SPACE = 0.3
BUS_GAP = 1.5

# length of each end piece of the VSS line that is strapped to the ring
END_PORT = 10.0

# room kept between the met2 drops of the parts above and the branch ends' tracks
DROP_SPACE = 1.0


def bias_nets(branches):
    """Each branch's VBN and VBP, in port order."""
    return branch_nets(branches) + tuple(f"VBP{index}" for index in range(1, branches + 1))


@dataclass(frozen=True)
class BiasParams:
    """The block: the reference, the tree, and one branch end placed under every group of eight slices."""

    name: str = "bias"
    reference: ReferenceParams = None
    tree: TreeParams = None
    local: LocalParams = None
    slice_pitch: float = 8.0
    ring: RingParams = field(default_factory=lambda: RingParams(kind="p", net="VSS", clearance=1.0,
                                                                          contact_pitch=MAX_RING_PITCH))

    def __post_init__(self):
        _name(self.name)
        defaults = {"reference": ReferenceParams(f"{self.name}_ref"), "tree": TreeParams(f"{self.name}_tree"),
                    "local": LocalParams(f"{self.name}_local")}
        for what, kind in (("reference", ReferenceParams), ("tree", TreeParams), ("local", LocalParams)):
            if getattr(self, what) is None:
                object.__setattr__(self, what, defaults[what])
            if not isinstance(getattr(self, what), kind):
                raise ValueError(f"{what} must be {kind.__name__}")
        names = [self.reference.name, self.tree.name, self.local.name]
        if len(set(names + [self.name])) != 4:
            raise ValueError(f"the block and its parts need four names, not {[self.name] + names}")
        _length("slice_pitch", self.slice_pitch, 0.005, "a line slice", 100.0)
        if not isinstance(self.ring, RingParams):
            raise ValueError("ring must be RingParams")
        if self.ring.net != "VSS" or self.ring.kind != "p":
            raise ValueError("the block's guard ring is a p ring on VSS")

    @property
    def branches(self):
        return self.tree.branches

    @property
    def pitch(self):
        """The branch ends' pitch, eight line slices."""
        return snap(GROUP * self.slice_pitch)

    @property
    def ports(self):
        return ("VDD", "VSS", "IBIAS_TEST") + bias_nets(self.branches)


def _bus(branches):
    """The bus lines bottom to top, each with its width."""
    lines = [("VSS", VSS_LINE), ("VDD", VDD_LINE)]
    lines += [(net, SIGNAL_LINE) for net in line_nets(branches)]
    lines += [("VBN", SIGNAL_LINE), ("VCN", SIGNAL_LINE), ("VCP", SIGNAL_LINE), ("VCNB", SIGNAL_LINE)]
    centres, y = {}, BUS_GAP
    for net, width in lines:
        centres[net] = (snap(y + width / 2), width)
        y = snap(y + width + LINE_SPACE)
    return centres, snap(y - LINE_SPACE)


def _clear(x, spans, busy):
    """The least x from x up at which every span of (left, right) offsets keeps DROP_SPACE from busy
    ranges."""
    while True:
        hits = []
        for offset_left, offset_right in spans:
            left, right = snap(x + offset_left - DROP_SPACE), snap(x + offset_right + DROP_SPACE)
            hits += [high + DROP_SPACE - offset_left for low, high in busy if low < right and high > left]
        if not hits:
            return x
        x = snap(max(hits))


def _channel(tracks, nets):
    """Left and right ends of the tracks of the nets."""
    return min(tracks[net][0] for net in nets), max(tracks[net][1] for net in nets)


def bias(params, layout=None):
    """Draws the block in a p ring on VSS: branch ends along the bottom edge, the bus over them, and the
    reference and the tree over the bus."""
    if not isinstance(params, BiasParams):
        raise TypeError("bias() takes BiasParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, f"{params.name}_core")
    dbu = layout.dbu
    ref = reference(params.reference, layout)
    tree_drawn, tree_tracks, feed = tree(params.tree, layout)
    end, end_tracks = local(params.local, layout)

    # name every net from the block's own labels only, one for each port, because the parts' labels
    # would give a port many places and the eight branch ends' labels would name eight nets alike
    for part in (ref, tree_drawn, end):
        unlabel(part)
    end_box = end.cell.bbox()
    end_width = snap((end_box.right - end_box.left) * dbu)
    if end_width + DROP_SPACE > params.pitch:
        raise ValueError(f"a branch end is {end_width} um wide, too wide for the pitch of eight slices, "
                         f"{params.pitch} um")

    # place the branch ends with their tops at y = 0
    top_of_ends = snap(end_box.top * dbu)
    busy = []
    ends = []
    for index in range(params.branches):
        x = snap(index * params.pitch)
        canvas.cell.insert(db.CellInstArray(end.cell.cell_index(), db.Trans(round(x / dbu),
                                                                            round(-top_of_ends / dbu))))
        shifted = {net: (snap(x0 + x), snap(x1 + x), snap(b - top_of_ends), snap(t - top_of_ends))
                   for net, (x0, x1, b, t) in end_tracks.items()}
        ends.append(shifted)
        busy.append(_channel(shifted, LOCAL_PORTS))

    # place the reference, then the tree, right of it, over the bus, their channels clear of the ends'
    centres, bus_top = _bus(params.branches)
    floor = snap(bus_top + BUS_GAP)
    ref_box = ref.cell.bbox()
    ref_ports = {port.name: port.box for port in ref.ports if port.layer == "met2"}
    ref_channel = (min(box[0] for box in ref_ports.values()), max(box[2] for box in ref_ports.values()))
    ref_x = _clear(snap(busy[0][1] - ref_channel[0]), [ref_channel], busy)
    ref_y = snap(floor - ref_box.bottom * dbu)
    canvas.cell.insert(db.CellInstArray(ref.cell.cell_index(), db.Trans(round(ref_x / dbu), round(ref_y / dbu))))
    tree_box = tree_drawn.cell.bbox()
    tree_channel = _channel(tree_tracks, params.tree.nets)
    tree_x = _clear(snap(ref_x + ref_box.right * dbu + DROP_SPACE - tree_box.left * dbu),
                    [tree_channel, (feed[0], feed[1])], busy)
    tree_y = snap(floor - tree_box.bottom * dbu)
    canvas.cell.insert(db.CellInstArray(tree_drawn.cell.cell_index(),
                                        db.Trans(round(tree_x / dbu), round(tree_y / dbu))))

    # drop the parts' tracks onto their bus lines, and raise the ends' tracks onto theirs
    via, m2_end = rule("via_size"), rule("met2_via_enclosure_end")
    drops = []
    for net in ("VDD", "VSS", "VBN", "VCN", "VCP"):
        x0, y0, x1, _ = ref_ports[net]
        drops.append((net, snap(x0 + ref_x), snap(x1 + ref_x), snap(y0 + ref_y)))
    for net, (x0, x1, bottom, _) in [(net, tree_tracks[net]) for net in params.tree.ports] + [("VDD", feed)]:
        drops.append((net, snap(x0 + tree_x), snap(x1 + tree_x), snap(bottom + tree_y)))
    for net, x0, x1, start in drops:
        centre = centres[net][0]
        canvas.rect("met2", x0, snap(centre - via / 2 - m2_end), x1, start)
        _via(canvas, snap((x0 + x1) / 2), centre)
    for index, shifted in enumerate(ends, start=1):
        for net, bus_net in (("VDD", "VDD"), ("VSS", "VSS"), ("IN", f"BR{index}"), ("VCP", "VCP"), ("VCN", "VCNB")):
            x0, x1, _, top = shifted[net]
            centre = centres[bus_net][0]
            canvas.rect("met2", x0, top, x1, snap(centre + via / 2 + m2_end))
            _via(canvas, snap((x0 + x1) / 2), centre)

    # draw the bus across the whole block
    content = canvas.cell.bbox()
    left, right = snap(content.left * dbu), snap(content.right * dbu)
    for net, (centre, width) in centres.items():
        canvas.rect("met1", left, snap(centre - width / 2), right, snap(centre + width / 2))
    centre, width = centres["VDD"]
    canvas.port("VDD", left, snap(centre - width / 2), right, snap(centre + width / 2))

    # give the VSS line a port at each end, so that the ring is strapped to it at both
    centre, width = centres["VSS"]
    for x0, x1 in ((left, snap(left + END_PORT)), (snap(right - END_PORT), right)):
        canvas.port("VSS", x0, snap(centre - width / 2), x1, snap(centre + width / 2))

    # label the reference's test output and each branch's VBN and VBP at the bottom of their tracks
    x0, y0, x1, y1 = [port.box for port in ref.ports if port.name == "IBIAS_TEST"][0]
    canvas.port("IBIAS_TEST", snap(x0 + ref_x), snap(y0 + ref_y), snap(x1 + ref_x), snap(y1 + ref_y), layer="met2")
    for index, shifted in enumerate(ends, start=1):
        for net in ("VBN", "VBP"):
            x0, x1, bottom, _ = shifted[net]
            canvas.port(f"{net}{index}", x0, bottom, x1, snap(bottom + 1.0), layer="met2")
    core = canvas.finish(substrate="VSS")
    drawn = guard_ring(core, params.ring, name=params.name, flatten=False)

    # keep one VSS label, at the middle of the VSS line, once the ring is strapped to the line's ends
    centre, width = centres["VSS"]
    middle = snap((left + right) / 2)
    return _only_label(drawn, "VSS", (snap(middle - END_PORT / 2), snap(centre - width / 2),
                                      snap(middle + END_PORT / 2), snap(centre + width / 2)))


def _only_label(drawn, net, box):
    """Replaces every label and pin of a net in the top cell by one on met1 over box, and returns the
    Drawn cell with that one port for the net."""
    layout, cell = drawn.layout, drawn.cell
    for layer in [name for pair in PIN_LAYERS.values() for name in pair]:
        shapes = cell.shapes(layout.layer(*tech.LAYERS[layer]))
        found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]
        pins = [shape for shape in shapes.each() if shape.is_box() and any(
            shape.box.contains(text.text_pos) for text in found)]
        for shape in found + pins:
            shapes.erase(shape)
    dbu = layout.dbu
    area = db.Box(*(round(value / dbu) for value in box))
    pin, label = PIN_LAYERS["met1"]
    for layer in ("met1", pin):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(area)
    for layer in (pin, label):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Text(net, db.Trans(area.center())))
    ports = [port for port in drawn.ports if port.name != net] + [Port(net, "met1", box)]
    return dataclasses.replace(drawn, ports=tuple(ports))


def _via(canvas, x, y):
    half = rule("via_size") / 2
    canvas.rect("via", snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def bias_subckt(params):
    """The block's netlist: the reference, the tree and the branch ends as subcircuits, and the block."""
    branches = params.branches
    lines = [f"XREF VDD VSS IBIAS_TEST VBN VBP VCN VCP {params.reference.name}",
             f"XTREE VDD VSS VBN VCN VCNB {' '.join(line_nets(branches))} {params.tree.name}"]
    lines += [f"XEND{index} VDD VSS VBN{index} VBP{index} BR{index} VCP VCNB {params.local.name}"
              for index in range(1, branches + 1)]
    about = (f"bias block: reference, mirror tree of {branches} branches and their cascoded VBN and VBP ends at a "
             f"{params.pitch:g} um pitch, in a p guard ring on VSS")
    block = subckt(params.name, list(params.ports), about, lines, source="pecktap/blocks/bias.py")
    return "\n".join([reference_subckt(params.reference), tree_subckt(params.tree), local_subckt(params.local),
                      block])
