"""Constant-gm reference with res_xhigh_po, cascoded mirrors and start-up."""

from dataclasses import dataclass, field

import klayout.db as db

from pecktap import tech
from pecktap.layout import Canvas, new_layout, relabel
from pecktap.primitives.capacitor import CapParams, capbank, capbank_devices
from pecktap.primitives.device_row import RowParams, device_row, row_devices
from pecktap.primitives.row import RAIL
from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.params import ResistorParams, RingParams, _name
from pecktap.primitives.resistor import resistor
from pecktap.primitives.schematic import resistor_devices, subckt
from pecktap.tech import rule, snap

PORTS = ("VDD", "VSS", "IBIAS_TEST", "VBN", "VBP")

# nets in the order of their tracks, outermost first
NETS = ("VDD", "VSS", "VBP", "VBN", "VCP", "VCN", "X4", "X2", "S2", "SU", "IBIAS_TEST")

# gap between stacked parts, and the met2 tracks of the channel left of them
PART_GAP = 1.4
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
CHANNEL_GAP = 1.0

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# the block nets of the resistor's and the bank's ports
RESISTOR_NETS = {"R0": "S2", "R1": "VSS", "B": "VSS"}
DECAP_NETS = {"G": "VBN", "B": "VSS"}


def _rows(name):
    """The reference's rows, top to bottom: pfets in their wells, then nfets."""
    return (
        # start-up pull-up, always on and weak
        RowParams(f"{name}_pu", "A", ("SU",), "VSS", "VDD", "VDD", w=0.42, l=8.0, device=PFET),
        # cascode bias: pfet diode fed by the nfet row's C fingers
        RowParams(f"{name}_pb", "A", ("VCP",), "VCP", "VDD", "VDD", w=7.0, l=2.0, device=PFET),
        # pfet mirror: the VBP diode on the resistor side, X4 for the nfet diode, C for the nfet cascode bias
        RowParams(f"{name}_p", "CABBAABBA", ("VBP", "X4", "VCN"), "VBP", "VDD", "VDD", w=20.0, l=2.0,
                  device=PFET),
        # low-voltage cascode of the X4 side
        RowParams(f"{name}_p4c", "AAAAAAAA", ("VBN",), "VCP", "X4", "VDD", w=7.0, l=1.0, device=PFET),
        # cascode of the resistor-side nfet
        RowParams(f"{name}_n2c", "AAAAAAAA", ("VBP",), "VCN", "X2", "VSS", w=7.0, l=1.0, device=NFET),
        # resistor-side nfet, k = 4 times the diode
        RowParams(f"{name}_m2", "AAAA", ("X2",), "VBN", "S2", "VSS", w=14.0, l=4.0, device=NFET),
        # nfet diode with the IBIAS_TEST copy, the pfet cascode bias and the start-up sense
        RowParams(f"{name}_n", "CABD", ("VBN", "IBIAS_TEST", "VCP", "SU"), "VBN", "VSS", "VSS", w=14.0,
                  l=4.0, device=NFET),
        # nfet cascode bias diode
        RowParams(f"{name}_nb", "A", ("VCN",), "VCN", "VSS", "VSS", w=1.2, l=8.0, device=NFET),
        # start-up injectors on the pfet gates and the cascode bias
        RowParams(f"{name}_inj", "AB", ("VBP", "VCP"), "SU", "VSS", "VSS", w=0.42, l=2.0, device=NFET),
    )


@dataclass(frozen=True)
class ReferenceParams:
    """The reference: its rows, the resistor from S2 to VSS, and the VBN decoupling bank."""

    name: str = "bias_ref"
    resistor: ResistorParams = None
    decap: CapParams = None
    ring: RingParams = field(default_factory=lambda: RingParams(kind="p", net="VSS", clearance=1.0))

    def __post_init__(self):
        _name(self.name)
        if self.resistor is None:
            object.__setattr__(self, "resistor", ResistorParams(f"{self.name}_r", w=1.41, l=3.6))
        if self.decap is None:
            object.__setattr__(self, "decap", CapParams(f"{self.name}_decap", w=2.0, l=1.005, rows=4, columns=4))
        if not isinstance(self.resistor, ResistorParams):
            raise ValueError("resistor must be ResistorParams")
        if not isinstance(self.decap, CapParams):
            raise ValueError("decap must be CapParams")
        if not isinstance(self.ring, RingParams):
            raise ValueError("ring must be RingParams")
        if self.ring.net != "VSS" or self.ring.kind != "p":
            raise ValueError("the reference's guard ring is a p ring on VSS")

    def rows(self):
        return _rows(self.name)


def _track_x(left, net):
    """Centre of a net's track, counted leftwards from the channel's right side."""
    return snap(left - CHANNEL_GAP - TRACK_WIDTH / 2 - NETS.index(net) * TRACK_PITCH)


def _exits(drawn):
    """Each port to route: (net, port box)."""
    return [(port.name, port.box) for port in drawn.ports if port.layer == "met1"]


def _met1(cell):
    """A cell's met1, flat and merged."""
    met1 = db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS["met1"])))
    met1.merge()
    return met1


def _blockers(met1, box, band):
    """met1 in the band that is not the port's own shape."""
    own = met1.interacting(db.Region(box))
    return (met1 - own) & db.Region(band)


def reference(params, layout=None):
    """Draws the reference: rows, resistor and bank stacked, their ports joined in a channel on the left."""
    if not isinstance(params, ReferenceParams):
        raise TypeError("reference() takes ReferenceParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, f"{params.name}_core")
    dbu = layout.dbu
    parts = [device_row(row, layout) for row in params.rows()]
    parts.append(relabel(resistor(params.resistor, layout), RESISTOR_NETS))
    parts.append(relabel(capbank(params.decap, layout), DECAP_NETS))

    # stack the parts downwards, left-aligned on x = 0
    top = 0.0
    placed = []
    left = 0.0
    for drawn in parts:
        box = drawn.cell.bbox()
        x0, y0, y1 = box.left * dbu, box.bottom * dbu, box.top * dbu
        dy = snap(top - y1)
        canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(0, round(dy / dbu))))
        placed.append((drawn, dy))
        left = min(left, x0)
        top = snap(dy + y0 - PART_GAP)

    # run each port left to its net's track and drop a via there
    via, m1_end = rule("via_size"), rule("met1_via_enclosure_end")
    reach = {}
    for drawn, dy in placed:
        met1 = _met1(drawn.cell)
        for net, (x0, y0, x1, y1) in _exits(drawn):
            if net not in NETS:
                raise ValueError(f"port net {net} of {drawn.cell.name} has no track")
            centre = snap((y0 + y1) / 2 + dy)
            low, high = snap(centre - RAIL / 2), snap(centre + RAIL / 2)
            x = _track_x(left, net)
            into = snap(x0 + min(0.3, (x1 - x0) / 2))
            band = db.Box(round((left - 1.0) / dbu), round((low - dy - rule("met1_space")) / dbu),
                          round(into / dbu), round((high - dy + rule("met1_space")) / dbu))
            port_box = db.Box(*(round(v / dbu) for v in (x0, y0, x1, y1)))
            if not _blockers(met1, port_box, band).is_empty():
                raise ValueError(f"port {net} of {drawn.cell.name} at y = {centre} um cannot run left "
                                 f"to the channel past the cell's other metal")
            canvas.rect("met1", snap(x - TRACK_WIDTH / 2 - m1_end), low, into, high)
            canvas.rect("via", snap(x - via / 2), snap(centre - via / 2), snap(x + via / 2),
                        snap(centre + via / 2))
            reach.setdefault(net, []).append(centre)

    # draw the tracks and label the block's ports at their tops
    m2_end = rule("met2_via_enclosure_end")
    for net, centres in reach.items():
        x = _track_x(left, net)
        bottom, top_y = snap(min(centres) - via / 2 - m2_end - 0.05), snap(max(centres) + via / 2 + m2_end + 0.05)
        x0, x1 = snap(x - TRACK_WIDTH / 2), snap(x + TRACK_WIDTH / 2)
        canvas.rect("met2", x0, bottom, x1, top_y)
        if net in PORTS:
            canvas.port(net, x0, max(bottom, snap(top_y - 1.0)), x1, top_y, layer="met2")
    missing = [net for net in NETS if net not in reach]
    if missing:
        raise ValueError(f"nets {', '.join(missing)} reach no part of the reference")
    core = canvas.finish(substrate="VSS")
    return guard_ring(core, params.ring, name=params.name)


def _part_lines(lines, prefix, nets, terminals):
    """A part's device lines under a prefix, its ports on the block's nets and its inner nets prefixed."""
    for line in lines:
        name, *words = line.split()
        mapped = [nets.get(word, prefix + word) for word in words[:terminals]]
        yield " ".join([f"X{prefix}{name[1:]}"] + mapped + words[terminals:])


def reference_devices(params):
    """Device lines of every part, written from the parameters."""
    lines = []
    for row in params.rows():
        prefix = row.name[len(params.name) + 1:].upper() + "_"
        lines += row_devices(row, prefix=prefix)
    lines += _part_lines(resistor_devices(params.resistor), "R_", RESISTOR_NETS, 3)
    lines += _part_lines(capbank_devices(params.decap), "C_", DECAP_NETS, 4)
    return lines


def reference_subckt(params):
    about = ("constant-gm reference, res_xhigh_po, pfet mirror with a low-voltage cascode on its output side, "
             "cascoded resistor-side nfet, start-up, VBN decoupling and an IBIAS_TEST copy, in a p guard ring on VSS")
    return subckt(params.name, list(PORTS), about, reference_devices(params),
                  source="pecktap/blocks/reference.py")
