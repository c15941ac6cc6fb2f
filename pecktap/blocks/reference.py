"""Constant-gm reference with res_xhigh_po, cascoded mirrors and start-up."""

from dataclasses import dataclass, field

from pecktap.blocks.stack import stack
from pecktap.layout import Canvas, new_layout, relabel
from pecktap.primitives.capacitor import CapParams, capbank, capbank_devices
from pecktap.primitives.device_row import RowParams, device_row, row_devices
from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.params import ResistorParams, RingParams, _name
from pecktap.primitives.resistor import resistor
from pecktap.primitives.schematic import part_lines, resistor_devices, subckt
from pecktap.tech import snap

PORTS = ("VDD", "VSS", "IBIAS_TEST", "VBN", "VBP", "VCN", "VCP")

# nets in the order of their tracks, outermost first
NETS = ("VDD", "VSS", "VBP", "VBN", "VCP", "VCN", "X4", "X2", "S2", "SU", "IBIAS_TEST")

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
        RowParams(f"{name}_nb", "A", ("VCN",), "VCN", "VSS", "VSS", w=0.84, l=8.0, device=NFET),
        # start-up injectors on the pfet gates and the cascode bias, sized for the quickest settling
        RowParams(f"{name}_inj", "AB", ("VBP", "VCP"), "SU", "VSS", "VSS", w=0.6, l=1.0, device=NFET),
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


def reference(params, layout=None):
    """Draws the reference: rows, resistor and bank stacked, their ports joined in a channel on the left."""
    if not isinstance(params, ReferenceParams):
        raise TypeError("reference() takes ReferenceParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, f"{params.name}_core")
    parts = [device_row(row, layout) for row in params.rows()]
    parts.append(relabel(resistor(params.resistor, layout), RESISTOR_NETS))
    parts.append(relabel(capbank(params.decap, layout), DECAP_NETS))

    tracks, _ = stack(canvas, parts, NETS)

    # label the block's ports at the tops of their tracks
    for net in PORTS:
        x0, x1, bottom, top = tracks[net]
        canvas.port(net, x0, max(bottom, snap(top - 1.0)), x1, top, layer="met2")
    core = canvas.finish(substrate="VSS")
    return guard_ring(core, params.ring, name=params.name)


def reference_devices(params):
    """Device lines of every part, written from the parameters."""
    lines = []
    for row in params.rows():
        prefix = row.name[len(params.name) + 1:].upper() + "_"
        lines += row_devices(row, prefix=prefix)
    lines += part_lines(resistor_devices(params.resistor), "R_", RESISTOR_NETS, 3)
    lines += part_lines(capbank_devices(params.decap), "C_", DECAP_NETS, 4)
    return lines


def reference_subckt(params):
    about = ("constant-gm reference, res_xhigh_po, pfet mirror with a low-voltage cascode on its output side, "
             "cascoded resistor-side nfet, start-up, VBN decoupling and an IBIAS_TEST copy, in a p guard ring on VSS")
    return subckt(params.name, list(PORTS), about, reference_devices(params),
                  source="pecktap/blocks/reference.py")
