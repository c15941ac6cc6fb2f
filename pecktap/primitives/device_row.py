"""A row of two-stripe fingers on one gate and one source, with a drain rail for each net."""

from dataclasses import dataclass

from pecktap import tech
from pecktap.layout import Canvas, new_layout
from pecktap.primitives import row
from pecktap.primitives.params import MAX_FINGERS, MAX_STRIPE, _cell, _length
from pecktap.primitives.row import DRAIN_GAP, RAIL, ROW_GAP, TRACK
from pecktap.primitives.schematic import subckt
from pecktap.tech import rule, snap

# drain letters in pattern order, one drain net and rail each
LETTERS = "ABCDEFGHI"
MAX_DRAINS = len(LETTERS)


def _net(what, value):
    if not isinstance(value, str) or not value.isidentifier():
        raise ValueError(f"{what} net {value!r} must be a plain identifier")


@dataclass(frozen=True)
class RowParams:
    """Fingers on one gate net and one source net, whose drains go to one net per letter.

    pattern gives each finger's drain as a letter, 'A' for drains[0], 'B' for
    drains[1] and so on. A gate net equal to drains[0] makes those fingers a
    diode. Each finger is two gate stripes w wide around its own drain, and an
    end dummy on the source net closes each end of the row. short_gate draws
    the gate rail over the gate contacts only, for a gate net whose wiring
    must stay small; that rail does not reach the left edge. short_drains
    draws each drain rail over its own drain contacts only, in the same way.
    """

    name: str
    pattern: str
    drains: tuple
    gate: str
    source: str
    body: str
    w: float = 2.0
    l: float = 1.0
    device: str = "nfet_01v8_lvt"
    kit: str = tech.KIT
    short_gate: bool = False
    short_drains: bool = False

    def __post_init__(self):
        model = _cell(self.name, self.kit, self.device)
        _length("w", self.w, model.min_w, self.device, MAX_STRIPE)
        _length("l", self.l, model.min_l, self.device, MAX_STRIPE)
        if not isinstance(self.drains, tuple) or not 1 <= len(self.drains) <= MAX_DRAINS:
            raise ValueError(f"drains must be a tuple of 1 to {MAX_DRAINS} net names, not {self.drains!r}")
        for net in self.drains:
            _net("drain", net)
        for what in ("gate", "source", "body"):
            _net(what, getattr(self, what))
        if len(set(self.drains)) != len(self.drains):
            raise ValueError(f"drain nets {self.drains} repeat a net")
        if self.source in self.drains:
            raise ValueError(f"source net {self.source} is also a drain net, which would short its fingers")
        if self.gate in self.drains[1:]:
            raise ValueError(f"gate net {self.gate} may only be the first drain net, whose rail joins the gate")
        if not isinstance(self.pattern, str) or not 1 <= len(self.pattern) <= MAX_FINGERS:
            raise ValueError(f"pattern must give 1 to {MAX_FINGERS} fingers, not {self.pattern!r}")
        letters = LETTERS[:len(self.drains)]
        unknown = set(self.pattern) - set(letters)
        if unknown:
            raise ValueError(f"pattern {self.pattern!r} uses {''.join(sorted(unknown))}, "
                             f"but only {letters} name drain nets")
        unused = [net for letter, net in zip(letters, self.drains) if letter not in self.pattern]
        if unused:
            raise ValueError(f"drain net {unused[0]} has no finger in pattern {self.pattern!r}")
        if not isinstance(self.short_gate, bool):
            raise ValueError(f"short_gate must be True or False, not {self.short_gate!r}")
        if not isinstance(self.short_drains, bool):
            raise ValueError(f"short_drains must be True or False, not {self.short_drains!r}")
        if (self.short_gate or self.short_drains) and self.diode:
            raise ValueError("a diode row's gate rail turns up to its drain rail at the right end, so those "
                             "rails cannot be short")

    @property
    def model(self):
        return tech.device(self.device)

    @property
    def diode(self):
        return self.gate == self.drains[0]

    def fingers(self, net):
        """Fingers whose drain is on the net."""
        return self.pattern.count(LETTERS[self.drains.index(net)])


def device_row(params, layout=None):
    """Draws the row in a new cell; every rail but a short one reaches the cell's left edge for the block
    above it."""
    if not isinstance(params, RowParams):
        raise TypeError("device_row() takes RowParams")
    canvas = Canvas(layout or new_layout(), params.name)
    polarity = params.model.polarity
    cols, gates, width = row.columns(params.pattern, params.l)
    w, l = params.w, params.l

    # place the rails: source, gate and body under the row, one drain rail each above it
    space = rule("met1_space")
    source_rail = (-ROW_GAP - RAIL, -ROW_GAP)
    gate_rail = (source_rail[0] - space - RAIL, source_rail[0] - space)
    body_rail = (gate_rail[0] - space - RAIL, gate_rail[0] - space)
    drain_rails = [(snap(w + DRAIN_GAP + index * TRACK), snap(w + DRAIN_GAP + index * TRACK + RAIL))
                   for index in range(len(params.drains))]
    left_edge, right_edge, side = row.rail_edges(cols, width)
    row.draw_diffusion(canvas, width, w, polarity)

    # strap the sources down and each drain up to its own rail
    row.strap_columns(canvas, cols, gates, l, w, source_rail,
                      lambda role: drain_rails[LETTERS.index(role[1])])

    # join the gates by a poly bar and contact it under each drain
    row.gate_bar(canvas, cols, gates, l, w, gate_rail)

    # run the rails from the left edge; a diode's gate rail turns up to its drain rail on the right
    half, m1_end = rule("li_width") / 2, rule("met1_mcon_enclosure_end")
    sources = [x for role, _, x in cols if role in ("S", "outer")]
    source_right = snap(sources[-1] + half + m1_end)
    canvas.rect("met1", left_edge, source_rail[0], source_right, source_rail[1])
    gate_ends = (left_edge, right_edge)
    if params.short_gate:
        pads = [x for role, _, x in cols if role.startswith("D")]
        reach = rule("mcon_size") / 2 + m1_end
        gate_ends = (snap(min(pads) - reach), snap(max(pads) + reach))
    canvas.rect("met1", gate_ends[0], gate_rail[0], gate_ends[1], gate_rail[1])
    drain_ends = [(left_edge, right_edge)] * len(drain_rails)
    if params.short_drains:
        reach = rule("mcon_size") / 2 + m1_end
        drain_ends = []
        for letter in LETTERS[:len(drain_rails)]:
            pads = [x for role, _, x in cols if role == "D" + letter]
            drain_ends.append((snap(min(pads) - reach), snap(max(pads) + reach)))
    for rail, (start, end) in zip(drain_rails, drain_ends):
        canvas.rect("met1", start, rail[0], end, rail[1])
    if params.diode:
        canvas.rect("met1", snap(width - side), gate_rail[0], right_edge, drain_rails[0][1])
    row.body_strip(canvas, left_edge, right_edge, body_rail, polarity, w)

    # a tall row takes a second body strip above its drain rails, for the latch-up tap distance
    top_rail = row.second_strip(canvas, left_edge, right_edge, body_rail, drain_rails[-1][1], polarity, w)

    # label the rails
    for net, rail, (start, end) in zip(params.drains, drain_rails, drain_ends):
        canvas.port(net, start, rail[0], end, rail[1])
    if not params.diode:
        canvas.port(params.gate, gate_ends[0], gate_rail[0], gate_ends[1], gate_rail[1])
    canvas.port(params.source, left_edge, source_rail[0], source_right, source_rail[1])
    canvas.port(params.body, left_edge, body_rail[0], right_edge, body_rail[1])
    if top_rail:
        canvas.port(params.body, left_edge, top_rail[0], right_edge, top_rail[1])
    if polarity == "n":
        return canvas.finish(substrate=params.body)
    return canvas.finish(well=params.body)


def rails(drawn):
    """The row's rails as (net, bottom, top, left end) in um, bottom to top."""
    found = [(port.name, port.box[1], port.box[3], port.box[0]) for port in drawn.ports]
    return sorted(found, key=lambda item: item[1])


def row_devices(params, prefix=""):
    """Device lines of the row, two gate stripes for each finger, with the end dummies."""
    if not isinstance(params, RowParams):
        raise TypeError("row_devices() takes RowParams")
    model = params.model.name
    size = f"w={params.w:g} l={params.l:g}"
    source, body = params.source, params.body
    lines = [f"X{prefix}DUMMY_L {source} {source} {source} {body} {model} {size}"]
    counts = {}
    for letter in params.pattern:
        net = params.drains[LETTERS.index(letter)]
        counts[net] = counts.get(net, 0) + 1
        for stripe in "ab":
            lines.append(f"X{prefix}{net}_{counts[net]}{stripe} {net} {params.gate} {source} {body} {model} {size}")
    lines.append(f"X{prefix}DUMMY_R {source} {source} {source} {body} {model} {size}")
    return lines


def row_subckt(params):
    """The row on its own, with its nets as ports."""
    ports = list(dict.fromkeys(params.drains + (params.gate, params.source, params.body)))
    about = (f"{len(params.pattern)} fingers of {params.device} in order {params.pattern}, "
             f"w={params.w:g} l={params.l:g} for each of two stripes a finger")
    return subckt(params.name, ports, about, row_devices(params), source="pecktap/primitives/device_row.py")
