"""Tap latch: a static master-slave flip-flop."""

import dataclasses
import functools
import math
from dataclasses import dataclass, field

import klayout.db as db

from pecktap import tech
from pecktap.layout import Canvas, new_layout
from pecktap.primitives.device_row import LETTERS, RowParams, device_row, row_devices
from pecktap.primitives.row import columns
from pecktap.primitives.params import _length, _name
from pecktap.primitives.schematic import subckt
from pecktap.tech import rule, snap, snap_up

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

PORTS = ("D", "CLK", "Q", "VDD", "VSS")
GROUPS = ("data", "clock", "passgate", "forward", "keeper", "output")

# largest stripe the latch draws, and widest pitch, in um
MAX_W = 6.0
MAX_L = 1.5
MAX_PITCH = 100.0

# Stages top to bottom: name, size group, nfet gate, pfet gate, source (None for the supply) and drain.
# A pass gate's source and drain are its two sides.
STAGES = (
    ("data", "data", "D", "D", None, "DB"),
    ("clock_a", "clock", "CLK", "CLK", None, "CKB"),
    ("clock_b", "clock", "CKB", "CKB", None, "CK"),
    ("pass_m", "passgate", "CKB", "CK", "DB", "M1"),
    ("forward_m", "forward", "M1", "M1", None, "M2"),
    ("hold_m", "passgate", "CK", "CKB", "M1", "M3"),
    ("keeper_m", "keeper", "M2", "M2", None, "M3"),
    ("pass_s", "passgate", "CK", "CKB", "M2", "S1"),
    ("hold_s", "passgate", "CKB", "CK", "S1", "S3"),
    ("forward_s", "forward", "S1", "S1", None, "S2"),
    ("keeper_s", "keeper", "S2", "S2", None, "S3"),
    ("output", "output", "S2", "S2", None, "Q"),
)

# the layers of a body strip filled between two strips of one polarity that face each other but differ
FILLED = {"p": ("nwell", "nsdm"), "n": ("psdm",)}

# met2 tracks over the rows: a via with m2.4 at both sides, and the supplies wider
TRACK_WIDTH = snap(rule("via_size") + 2 * rule("met2_via_enclosure"))
SUPPLY_WIDTH = 0.5
TRACK_SPACE = rule("met2_space")
WIDTHS = {"VDD": SUPPLY_WIDTH, "VSS": SUPPLY_WIDTH}

# gap between the rows' boxes, which leaves met1.2 between their outer rails
ROW_SPACE = rule("met1_space")

# length of the D, CLK and Q pins at the cell's top and bottom edges
PIN = 0.5

# room kept from each side of the cell: half of nwell.2a for the well, half of the implant and lvtn
# spacing for the rest, so that latches abutted at the pitch are clean
WELL_EDGE = snap_up(rule("nwell_space") / 2)
EDGE = snap_up(max(rule("implant_space"), rule("lvtn_space")) / 2)

# how far a via reaches along its rail and along its track, in um
VIA_RAIL = snap(rule("via_size") / 2 + rule("met1_via_enclosure"))
VIA_TRACK = snap(rule("via_size") / 2 + rule("met2_via_enclosure_end"))


@dataclass(frozen=True)
class Sizes:
    """A group's stripe sizes in um: nfet w and l, pfet w and l."""

    n_w: float = 0.42
    n_l: float = 0.15
    p_w: float = 0.42
    p_l: float = 0.35


@dataclass(frozen=True)
class LatchParams:
    """The tap latch: a static flip-flop that takes D on the rising edge of CLK, at a slice pitch.

    Every transistor is one finger of two stripes of its group's size. The
    master is transparent while CLK is low and the slave while it is high. A
    stage whose fingers share gate, source and size with the stage above
    shares its row.
    """

    name: str = "tap_latch"
    pitch: float = 8.0
    data: Sizes = field(default_factory=lambda: Sizes(n_w=0.84))
    clock: Sizes = field(default_factory=Sizes)
    passgate: Sizes = field(default_factory=Sizes)
    forward: Sizes = field(default_factory=Sizes)
    keeper: Sizes = field(default_factory=Sizes)
    output: Sizes = field(default_factory=Sizes)
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        _name(self.name)
        for group in GROUPS:
            sizes = getattr(self, group)
            if not isinstance(sizes, Sizes):
                raise ValueError(f"{group} must be Sizes, not {sizes!r}")
            for polarity, device in (("n", NFET), ("p", PFET)):
                model = tech.device(device)
                _length(f"{group} {polarity}_w", getattr(sizes, f"{polarity}_w"), model.min_w, device, MAX_W)
                _length(f"{group} {polarity}_l", getattr(sizes, f"{polarity}_l"), model.min_l, device, MAX_L)
        if isinstance(self.pitch, bool) or not isinstance(self.pitch, (int, float)):
            raise ValueError(f"pitch must be a length in um, not {self.pitch!r}")
        if not tech.on_grid(self.pitch):
            raise ValueError(f"pitch = {self.pitch} um is off the {tech.GRID} um grid")
        if self.pitch > MAX_PITCH + 1e-9:
            raise ValueError(f"pitch = {self.pitch} um is above the largest of {MAX_PITCH} um")
        least = self.least_pitch
        if self.pitch < least - 1e-9:
            raise ValueError(f"pitch = {self.pitch} um is too small for the latch at these sizes, "
                             f"whose smallest pitch is {least} um")

    def rows(self):
        """The rows top to bottom as (stage, RowParams), a pfet and an nfet row for each stage, the first of
        each pair of rows on the polarity of the row above."""
        rows, last = [], {}
        for stage, group, gate_n, gate_p, source, drain in STAGES:
            sizes = getattr(self, group)
            order = (("p", PFET, gate_p, "VDD"), ("n", NFET, gate_n, "VSS"))
            # begin each pair of rows with the polarity of the row above, whose body strip it can share
            if rows and len(rows) % 2 == 0 and rows[-1][1].device == NFET:
                order = order[::-1]
            for polarity, device, gate, supply in order:
                w, l = getattr(sizes, f"{polarity}_w"), getattr(sizes, f"{polarity}_l")
                previous = last.get(polarity)
                if previous is not None and (previous[1].gate, previous[1].source, previous[1].w,
                                             previous[1].l) == (gate, source or supply, w, l):
                    # join the row of the stage above on a further drain
                    index, row = previous
                    row = dataclasses.replace(row, pattern=row.pattern + LETTERS[len(row.drains)],
                                              drains=row.drains + (drain,))
                    rows[index] = (rows[index][0], row)
                    last[polarity] = (index, row)
                    continue
                row = RowParams(f"{self.name}_{stage}_{polarity}", "A", (drain,), gate, source or supply, supply,
                                w=w, l=l, device=device, kit=self.kit, short_gate=True, short_drains=True)
                rows.append((stage, row))
                last[polarity] = (len(rows) - 1, row)
        return tuple(rows)

    @property
    def least_pitch(self):
        """The smallest pitch at these sizes, in um."""
        return _plan(self.rows()).least


@dataclass(frozen=True)
class _Measured:
    """A drawn row in its own um: its extent, the x spans of its n-well and of everything else, its rails,
    the boxes of the layers that FILLED names for it, and the x of each column on its last drain."""

    box: tuple
    well: tuple
    other: tuple
    rails: tuple
    layers: dict
    last: tuple


@functools.lru_cache(maxsize=512)
def _measure(row):
    layout = new_layout()
    drawn = device_row(row, layout)
    dbu = layout.dbu
    cell = drawn.cell
    box = cell.bbox()
    well = cell.bbox_per_layer(layout.layer(*tech.LAYERS["nwell"]))
    other = db.Box()
    for name in tech.LAYERS:
        if name != "nwell":
            other += cell.bbox_per_layer(layout.layer(*tech.LAYERS[name]))
    span = lambda found: None if found.empty() else (found.left * dbu, found.right * dbu)
    layers = {}
    for name in FILLED[row.model.polarity]:
        found = cell.bbox_per_layer(layout.layer(*tech.LAYERS[name]))
        layers[name] = (found.left * dbu, found.bottom * dbu, found.right * dbu, found.top * dbu)
    cols, _, _ = columns(row.pattern, row.l)
    last = tuple(x for role, _, x in cols if role == "D" + LETTERS[len(row.drains) - 1])
    return _Measured((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu), span(well), span(other),
                     tuple((port.name,) + port.box for port in drawn.ports), layers, last)


@dataclass(frozen=True)
class _Plan:
    """Where the rows, rail ends, vias, fills and tracks go, with x = 0 at the rails' left end.

    places holds each row's (x shift, y shift, flipped); vias, stubs and
    fills are boxes in um, fills with their layer first, and tracks hold
    each net's (x0, x1, bottom, top). The cell's left side lies offset to
    the left of x = 0.
    """

    places: tuple
    stubs: tuple
    vias: tuple
    fills: tuple
    tracks: dict
    least: float
    offset: float
    bottom: float
    top: float


def _unnamed(row):
    return dataclasses.replace(row, name="r")


def _placed(interval, dy, flipped):
    """A row's y interval after the row is moved by dy, and mirrored first where flipped."""
    low, high = interval
    return (snap(dy - high), snap(dy - low)) if flipped else (snap(dy + low), snap(dy + high))


def _body(row, found):
    """The rail of the row's body strip, under its gate rail."""
    return min((rail for rail in found.rails if rail[0] == row.body), key=lambda rail: rail[2])


def _outer(row, found):
    """The rail of the row's last drain, the farthest from its diffusion."""
    return next(rail for rail in found.rails if rail[0] == row.drains[-1])


def _stack(rows, measured):
    """Places the rows downwards from y = 0, as (x shift, y shift, flipped), and returns them with the fills.

    The rows alternate between flipped and upright, so that a flipped row
    meets the upright row below it drain side to drain side and an upright
    row meets the flipped row below it body side to body side. Two rows
    that end on the same drain net share that rail, with the columns on it
    lined up, and two rows with alike body strips share one strip. Any
    other pair is kept ROW_SPACE apart, with the implant and n-well filled
    between two strips of one polarity.
    """
    places, fills = [], []
    for index, ((_, row), found) in enumerate(zip(rows, measured)):
        flipped = index % 2 == 0
        home = snap(-min(rail[1] for rail in found.rails))
        if index == 0:
            places.append((home, snap(found.box[1]), flipped))
            continue
        above, found_above = rows[index - 1][1], measured[index - 1]
        shift, lift, _ = places[-1]
        bottom = _placed(found_above.box[1::2], lift, not flipped)[0]

        # share the body strip of the upright row above
        strip = _body(above, found_above)
        if flipped and above.body == row.body and strip[1:] == _body(row, found)[1:]:
            places.append((shift, snap(lift + strip[2] + _body(row, found)[4]), flipped))
            continue

        # share the outer drain rail of the flipped row above, its columns over ours
        theirs, ours = found_above.last, found.last
        if (not flipped and above.drains[-1] == row.drains[-1] and len(theirs) == len(ours)
                and all(abs(a - theirs[0] - b + ours[0]) < 1e-9 for a, b in zip(theirs, ours))):
            rail = _placed(_outer(above, found_above)[2::2], lift, True)
            places.append((snap(shift + theirs[0] - ours[0]), snap(rail[0] - _outer(row, found)[2]), flipped))
            continue

        # keep the rows apart
        dy = snap(bottom - ROW_SPACE + found.box[1]) if flipped else snap(bottom - ROW_SPACE - found.box[3])
        places.append((home, dy, flipped))
        if not flipped or above.body != row.body:
            continue

        # fill the body strips' implant, and a pfet's n-well, across the gap
        for name in FILLED[row.model.polarity]:
            upper, lower = found_above.layers[name], found.layers[name]
            x0, x1 = max(upper[0] + shift, lower[0] + home), min(upper[2] + shift, lower[2] + home)
            top, low = _placed(upper[1::2], lift, False)[0], _placed(lower[1::2], dy, True)[1]
            if x1 > x0 and top > low:
                fills.append((name, snap(x0), low, snap(x1), top))
    return places, fills


@functools.lru_cache(maxsize=256)
def _plan(rows, pitch=None):
    """The plan at the pitch, or with the tracks packed at met2.2 where pitch is None."""
    measured = [_measure(_unnamed(row)) for _, row in rows]
    places, fills = _stack(rows, measured)

    # gather the rails where they were placed, a shared rail once at its full length
    found_rails = {}
    for found, (dx, dy, flipped) in zip(measured, places):
        for net, rx0, ry0, rx1, ry1 in found.rails:
            low, high = _placed((ry0, ry1), dy, flipped)
            x0, x1 = snap(rx0 + dx), snap(rx1 + dx)
            if (net, low, high) in found_rails:
                x0, x1 = min(x0, found_rails[net, low, high][0]), max(x1, found_rails[net, low, high][1])
            found_rails[net, low, high] = (x0, x1)
    rails = [(net, x0, low, x1, high) for (net, low, high), (x0, x1) in found_rails.items()]
    _, dy, flipped = places[-1]
    bottom, stack_top = _placed(measured[-1].box[1::2], dy, flipped)[0], 0.0

    # give every net a span from its highest via to its lowest, the pins and supplies out to the edges
    spans = {}
    for net, _, y0, _, y1 in rails:
        centre = snap((y0 + y1) / 2)
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))
    spans = {net: (snap(low - VIA_TRACK), snap(high + VIA_TRACK)) for net, (low, high) in spans.items()}
    for net in ("D", "CLK", "VDD", "VSS"):
        spans[net] = (spans[net][0], stack_top)
    for net in ("Q", "VDD", "VSS"):
        spans[net] = (bottom, spans[net][1])

    # share columns between nets whose spans leave met2.2 between them, the supplies alone
    columns = []
    for net in sorted(spans, key=lambda name: (-spans[name][1], name)):
        high = spans[net][1]
        for column in columns:
            last = column[-1]
            if last not in WIDTHS and net not in WIDTHS and spans[last][0] >= high + TRACK_SPACE - 1e-9:
                column.append(net)
                break
        else:
            columns.append([net])

    # Order the columns CLK, VDD, VSS and D from the left, which keeps the supplies between D and CLK and
    # left of the rows' contacts, then the rest, the one that starts lowest first.
    first = lambda net: next(column for column in columns if net in column)
    ordered = [first("CLK"), first("VDD"), first("VSS"), first("D")]
    ordered += sorted((column for column in columns if column not in ordered), key=lambda column: spans[column[0]][1])
    widths = [max(WIDTHS.get(net, TRACK_WIDTH) for net in column) for column in ordered]

    # find the edge rooms that the rows need on each side
    wells = [(found.well[0] + shift, found.well[1] + shift)
             for found, (shift, _, _) in zip(measured, places) if found.well]
    others = [(found.other[0] + shift, found.other[1] + shift) for found, (shift, _, _) in zip(measured, places)]
    well_left, well_right = min(x0 for x0, _ in wells), max(x1 for _, x1 in wells)
    other_left, other_right = min(x0 for x0, _ in others), max(x1 for _, x1 in others)
    offset = snap_up(max(WELL_EDGE - well_left, EDGE - other_left))

    # Spread the columns evenly from the left edge room to the rows' right end, or to the right edge room
    # where the pitch is narrower, but never closer than met2.2. The two supplies keep met2.2 between
    # them, which leaves the switching tracks more room from each other and from the supplies.
    left = snap(EDGE - offset)
    gaps = len(ordered) - 2
    packed = sum(widths) + (gaps + 1) * TRACK_SPACE
    right = snap(left + packed)
    if pitch is not None:
        reach = max(rail[3] for rail in rails)
        right = max(right, min(snap(pitch - offset - EDGE), reach))
    space = max(TRACK_SPACE, math.floor((right - left - sum(widths) - TRACK_SPACE) / gaps / tech.GRID + 1e-6)
                * tech.GRID)
    tracks, x = {}, left
    for index, (column, width) in enumerate(zip(ordered, widths)):
        centre = snap(x + width / 2)
        for net in column:
            half = WIDTHS.get(net, TRACK_WIDTH) / 2
            tracks[net] = (snap(centre - half), snap(centre + half)) + spans[net]
        x = snap(x + width + (TRACK_SPACE if index == 1 else space))

    # drop a via onto every rail where its net's track crosses it, running a short rail on to the via
    vias, stubs = [], []
    half = rule("via_size") / 2
    for net, x0, y0, x1, y1 in rails:
        centre = snap((tracks[net][0] + tracks[net][1]) / 2)
        middle = snap((y0 + y1) / 2)
        vias.append((snap(centre - half), snap(middle - half), snap(centre + half), snap(middle + half)))
        if centre - VIA_RAIL < x0:
            stubs.append((snap(centre - VIA_RAIL), y0, x0, y1))
        if centre + VIA_RAIL > x1:
            stubs.append((x1, y0, snap(centre + VIA_RAIL), y1))

    # find the smallest pitch that keeps the edge rooms on both sides
    other_right = max([other_right] + [x1 for _, x1, _, _ in tracks.values()] + [x1 for _, _, x1, _ in stubs])
    least = snap_up(offset + max(well_right + WELL_EDGE, other_right + EDGE))
    return _Plan(tuple(places), tuple(stubs), tuple(vias), tuple(fills), tracks, least, offset, bottom, stack_top)


def latch(params, layout=None):
    """Draws the latch's rows in one column, the pitch wide, their nets on met2 tracks over them."""
    if not isinstance(params, LatchParams):
        raise TypeError("latch() takes LatchParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, params.name)
    dbu = layout.dbu
    rows = params.rows()
    plan = _plan(rows, params.pitch)

    # leave the left edge room
    shift = plan.offset
    move = lambda box: (snap(box[0] + shift), box[1], snap(box[2] + shift), box[3])

    # place the rows
    for (_, row), (dx, dy, flipped) in zip(rows, plan.places):
        drawn = device_row(row, layout)
        # a flipped row is mirrored about the x axis
        canvas.cell.insert(db.CellInstArray(drawn.cell.cell_index(),
                                            db.Trans(0, flipped, round((dx + shift) / dbu), round(dy / dbu))))

    # fill the implant and n-well between body strips kept apart
    for name, *box in plan.fills:
        canvas.rect(name, *move(box))

    # run the rails on to the tracks, and draw the vias and tracks
    for box in plan.stubs:
        canvas.rect("met1", *move(box))
    for box in plan.vias:
        canvas.rect("via", *move(box))
    tracks = {}
    for net, (x0, x1, low, high) in plan.tracks.items():
        tracks[net] = (snap(x0 + shift), snap(x1 + shift), low, high)
        canvas.rect("met2", tracks[net][0], low, tracks[net][1], high)

    # label the inputs at the top edge, the output at the bottom edge and the supplies over their length
    for net in ("D", "CLK"):
        x0, x1, low, high = tracks[net]
        canvas.port(net, x0, snap(high - PIN), x1, high, layer="met2")
    x0, x1, low, high = tracks["Q"]
    canvas.port("Q", x0, low, x1, snap(low + PIN), layer="met2")
    for net in ("VDD", "VSS"):
        x0, x1, low, high = tracks[net]
        canvas.port(net, x0, low, x1, high, layer="met2")
    return canvas.finish(substrate="VSS", well="VDD", boundary=(0.0, plan.bottom, params.pitch, plan.top))


def latch_devices(params):
    """Device lines of every row, top to bottom, each row's under its stage and polarity."""
    if not isinstance(params, LatchParams):
        raise TypeError("latch_devices() takes LatchParams")
    lines = []
    for stage, row in params.rows():
        lines += row_devices(row, prefix=f"{stage}_{row.name[-1]}_".upper())
    return lines


def latch_subckt(params):
    sizes = ", ".join(f"{group} n {getattr(params, group).n_w:g}/{getattr(params, group).n_l:g} "
                      f"p {getattr(params, group).p_w:g}/{getattr(params, group).p_l:g}" for group in GROUPS)
    about = (f"tap latch, static master-slave flip-flop on the rising edge of CLK, w/l per stripe: {sizes}")
    return subckt(params.name, list(PORTS), about, latch_devices(params), source="pecktap/tdc/latch.py")
