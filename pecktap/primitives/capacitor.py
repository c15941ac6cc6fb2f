"""Gate capacitor unit and the tiled capacitor bank."""

from dataclasses import dataclass

import klayout.db as db

from pecktap import tech
from pecktap.layout import Canvas, contact_row, new_layout
from pecktap.primitives.params import MAX_STRIPE, _cell, _length, _whole
from pecktap.primitives.schematic import _device, subckt
from pecktap.primitives.tiler import MAX_TILES, tiler
from pecktap.tech import rule, snap, snap_up

DEVICE = "nfet_01v8_lvt"


def _gate_contact_offset(l):
    """Distance from the gate's left edge to its poly contact, in um.

    An odd grid multiple of l cannot centre the contact, so it sits half a
    step to the left.
    """
    steps = round((l - rule("licon_size")) / tech.GRID)
    return snap((steps // 2) * tech.GRID)


def _gate_span(l):
    """Left and right offsets from the gate's left edge between which a row of gate contacts and its li
    pad keep li spacing from the source and drain columns, in um."""
    inset = snap(max(rule("licon_poly_enclosure"), rule("li_space") - rule("licon_gate_space")))
    return inset, snap(l - inset)


def most_gate_contacts(l):
    """Most poly contacts that a row across a gate of length l holds, and at least one."""
    low, high = _gate_span(l)
    licon, space = rule("licon_size"), rule("licon_space")
    return max(1, int((high - low + space + 1e-9) // (licon + space)))


def _shortest_gate():
    """Shortest l on the grid whose poly contact fits in the stripe and whose li pad keeps li.3 spacing."""
    steps = round(tech.device(DEVICE).min_l / tech.GRID)
    while True:
        l = snap(steps * tech.GRID)
        offset = _gate_contact_offset(l)
        # the source and drain li columns sit exactly over their contacts, licon.11 from the gate
        if (offset >= rule("licon_poly_enclosure") - 1e-9
                and offset + rule("licon_gate_space") >= rule("li_space") - 1e-9):
            return l
        steps += 1


SHORTEST_GATE = _shortest_gate()

# the densest contact pitch, centre to centre
DENSEST = snap(rule("licon_size") + rule("licon_space"))


@dataclass(frozen=True)
class CapParams:
    """A bank of rows x columns nfet gate capacitors, each unit one w by l gate, in a ring of dummy units.

    contact_pitch spaces the diffusion and tap contacts, centre to centre; the
    default places them as densely as the rules allow. tap_pitch spaces the
    tap contacts alone (default: contact_pitch). A sparser tap pitch keeps a
    large bank's extracted wiring small, because each tap contact is a node of
    the extracted body mesh, while the diffusion contacts set the bank's
    series resistance and add no nodes. every_row gives each row of the bank
    its own G port, so that the block above feeds the gates row by row rather
    than through the units' met1 from one corner. gate_contacts places that
    many poly contacts in a row across each gate, for a fast large unit.
    """

    name: str
    w: float = 2.0
    l: float = 1.0
    rows: int = 4
    columns: int = 4
    contact_pitch: float = None
    tap_pitch: float = None
    every_row: bool = False
    gate_contacts: int = 1
    device: str = DEVICE
    kit: str = tech.KIT

    def __post_init__(self):
        if self.device != DEVICE:
            raise ValueError(f"capacitors are drawn as {DEVICE} gates only, not {self.device!r}")
        model = _cell(self.name, self.kit, self.device)
        _whole("rows", self.rows, most=MAX_TILES)
        _whole("columns", self.columns, most=MAX_TILES)
        _length("w", self.w, model.min_w, self.device, MAX_STRIPE)
        _length("l", self.l, model.min_l, self.device, MAX_STRIPE)
        if self.l < SHORTEST_GATE - 1e-9:
            raise ValueError(f"l = {self.l} um is below {SHORTEST_GATE} um, the shortest gate whose "
                             f"poly contact pad keeps li spacing from the source and drain columns")
        for what in ("contact_pitch", "tap_pitch"):
            if getattr(self, what) is not None:
                _length(what, getattr(self, what), DENSEST, "licon", MAX_STRIPE)
        if not isinstance(self.every_row, bool):
            raise ValueError(f"every_row must be True or False, not {self.every_row!r}")
        _whole("gate_contacts", self.gate_contacts, most=most_gate_contacts(self.l))

    @property
    def contact_space(self):
        """Space between neighbouring diffusion and tap contacts."""
        if self.contact_pitch is None:
            return rule("licon_space")
        return snap(self.contact_pitch - rule("licon_size"))

    @property
    def tap_space(self):
        """Space between neighbouring tap contacts."""
        if self.tap_pitch is None:
            return self.contact_space
        return snap(self.tap_pitch - rule("licon_size"))

    @property
    def model(self):
        return tech.device(self.device)

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def dummies(self):
        return (self.rows + 2) * (self.columns + 2) - self.units


def _tap_half():
    """Half the height of a contacted tap strip, in um."""
    return snap(rule("licon_size") / 2 + rule("licon_tap_enclosure_end"))


def _unit_width(params):
    """Width of a unit's boundary, and the diffusion's inset from its sides, in um."""
    margin = snap_up(max(rule("diff_space") / 2, rule("implant_enclosure")))
    end = snap(rule("licon_diff_enclosure") + rule("licon_size") + rule("licon_gate_space"))
    return snap(2 * (margin + end) + params.l), margin


def tap_strip(params, layout):
    """Draws the body tap strip of one unit's width, centred on y = 0, that each unit places on both edges."""
    if not isinstance(params, CapParams):
        raise TypeError("tap_strip() takes CapParams")
    canvas = Canvas(layout, f"{params.name}_tap")
    width, _ = _unit_width(params)
    licon = rule("licon_size")
    tap_half = _tap_half()
    enclosure = rule("implant_enclosure")
    canvas.rect("tap", 0, -tap_half, width, tap_half)
    canvas.rect("psdm", -enclosure, snap(-tap_half - enclosure), snap(width + enclosure),
                snap(tap_half + enclosure))
    contact_row(canvas, "licon", 0, width, snap(-licon / 2), licon, params.tap_space,
                rule("licon_tap_enclosure_end"))
    canvas.rect("li", 0, snap(-licon / 2), width, snap(licon / 2))
    return canvas.cell


def cap_unit(params, layout=None, dummy=False, strip=None):
    """Draws one unit of the bank: the active capacitor, or the dummy with its gate on the body.

    The unit abuts its neighbours at its boundary. Its body tap strips
    straddle the bottom and top edges, its source and drain li run from
    strip to strip, and the active unit's gate met1 reaches all four edges.
    strip is the tap strip cell to place, drawn by tap_strip() in the same
    layout (default: a new one).
    """
    if not isinstance(params, CapParams):
        raise TypeError("cap_unit() takes CapParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, f"{params.name}_{'dummy' if dummy else 'unit'}")
    w, l = params.w, params.l
    licon = rule("licon_size")
    mcon = rule("mcon_size")
    half = rule("li_width") / 2

    # lay out the row along x, diffusion centred between the side boundaries
    width, margin = _unit_width(params)
    end = snap(rule("licon_diff_enclosure") + licon + rule("licon_gate_space"))
    gate = snap(margin + end)
    columns = (snap(margin + rule("licon_diff_enclosure") + licon / 2),
               snap(gate + l + rule("licon_gate_space") + licon / 2))
    contact = snap(gate + _gate_contact_offset(l))

    # stack tap, diffusion, gate contact and tap along y
    tap_half = _tap_half()
    diff = (snap(tap_half + rule("diff_space")), snap(tap_half + rule("diff_space") + w))
    cut_bottom = snap(diff[1] + rule("poly_licon_diff_space"))
    cut = (cut_bottom, snap(cut_bottom + licon))
    reach = rule("li_licon_enclosure_end")
    pad = [snap(cut[0] - reach), snap(cut[1] + reach)]
    # lengthen the pad downwards past the li.6 area limit, which 0.17 by 0.33 um only meets
    if licon * (pad[1] - pad[0]) <= rule("li_area") + 1e-9:
        pad[0] = snap(cut[1] + reach - snap_up(rule("li_area") / licon + tech.GRID / 2))
    height = snap(max(cut[1] + rule("poly_licon_pdiff_space") + tap_half,
                      pad[1] + rule("li_space") + half))

    # draw the device and its implants
    canvas.rect("diff", margin, diff[0], snap(width - margin), diff[1])
    canvas.rect("poly", gate, snap(diff[0] - rule("gate_endcap")), snap(gate + l),
                snap(cut[1] + rule("licon_poly_enclosure_end")))
    enclosure = rule("implant_enclosure")
    canvas.rect("nsdm", 0, snap(tap_half + enclosure), width, snap(height - tap_half - enclosure))
    canvas.rect("lvtn", 0, 0, width, height)

    # contact source and drain, and run their li from tap strip to tap strip
    for x in columns:
        contact_row(canvas, "licon", diff[0], diff[1], snap(x - licon / 2), licon, params.contact_space,
                    rule("licon_diff_enclosure_end"), vertical=True)
        canvas.rect("li", snap(x - half), 0, snap(x + half), height)

    # contact the gate above the diffusion, once or in a row across the gate
    if params.gate_contacts > 1:
        pitch = snap(licon + rule("licon_space"))
        span = snap(params.gate_contacts * pitch - rule("licon_space"))
        low, high = _gate_span(l)
        steps = int(round((high - low - span) / tech.GRID)) // 2
        contact = snap(gate + low + steps * tech.GRID)
    else:
        pitch, span = 0.0, licon
    last = snap(contact + span)
    for index in range(params.gate_contacts):
        x = snap(contact + index * pitch)
        canvas.rect("licon", x, cut[0], snap(x + licon), cut[1])
    canvas.rect("li", contact, pad[0], last, pad[1])
    npc = rule("npc_enclosure")
    canvas.rect("npc", snap(contact - npc), snap(cut[0] - npc), snap(last + npc), snap(cut[1] + npc))

    # place the body tap strips straddling the bottom and top edges
    strip = strip or tap_strip(params, layout)
    for y in (0.0, height):
        canvas.cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(0, round(y / canvas.dbu))))

    if dummy:
        # tie the dummy gate to the source column by li
        canvas.rect("li", snap(columns[0] - half), pad[0], last, pad[1])
        return canvas.finish(substrate="B", boundary=(0.0, 0.0, width, height))

    # strap the gate to a met1 rail and a met1 strip that reach every edge
    side = rule("met1_mcon_enclosure")
    left = snap(contact + (licon - mcon) / 2)
    bottom = snap(cut[0] + (licon - mcon) / 2)
    if params.gate_contacts > 1:
        contact_row(canvas, "mcon", contact, last, bottom, mcon, rule("mcon_space"), 0.0)
    else:
        canvas.rect("mcon", left, bottom, snap(left + mcon), snap(bottom + mcon))
    rail = (snap(bottom - side), snap(bottom + mcon + side))
    canvas.rect("met1", 0, rail[0], width, rail[1])
    canvas.rect("met1", snap(left - side), 0, snap(left + mcon + side), height)
    canvas.port("G", 0, rail[0], width, rail[1])
    return canvas.finish(substrate="B", boundary=(0.0, 0.0, width, height))


def capbank(params, layout=None):
    """Draws the bank in a new cell of the layout (default: a layout of its own), with ports G and B."""
    if not isinstance(params, CapParams):
        raise TypeError("capbank() takes CapParams")
    layout = layout or new_layout()
    strip = tap_strip(params, layout)
    unit = cap_unit(params, layout, strip=strip)
    dummy = cap_unit(params, layout, dummy=True, strip=strip)
    return tiler(unit, params.rows, params.columns, dummy, params.name, every_row=params.every_row)


def capbank_devices(params):
    """Device lines of the bank, active units first, in the tiler's order from the lower left."""
    if not isinstance(params, CapParams):
        raise TypeError("capbank_devices() takes CapParams")
    active, dummies = [], []
    for row in range(params.rows + 2):
        for column in range(params.columns + 2):
            if 1 <= row <= params.rows and 1 <= column <= params.columns:
                active.append(_device(f"C{row}_{column}", "B", "G", "B", "B", params))
            else:
                dummies.append(_device(f"DUMMY{row}_{column}", "B", "B", "B", "B", params))
    return active + dummies


def capbank_subckt(params):
    """The bank as a subcircuit with ports G B."""
    if not isinstance(params, CapParams):
        raise TypeError("capbank_subckt() takes CapParams")
    about = (f"{params.rows} x {params.columns} {params.device} gate capacitor bank, "
             f"w={params.w:g} l={params.l:g} a unit, in a ring of {params.dummies} dummy units")
    return subckt(params.name, ["G", "B"], about, capbank_devices(params), "pecktap/primitives/capacitor.py")


# 4 x 4 bank at an odd grid multiple of l, about 270 fF of gate oxide
CAPBANK_4X4 = CapParams(name="capbank_4x4", w=2.0, l=1.005, rows=4, columns=4)
