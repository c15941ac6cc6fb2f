"""Checked parameters of the primitives."""

import math
from dataclasses import dataclass
from fractions import Fraction

from pecktap import tech
from pecktap.ring_check import REACH

# largest gate stripe, in um, and most fingers of one kind in a mirror
MAX_STRIPE = 20.0
MAX_FINGERS = 32

# widest guard ring and largest clearance to its cell, in um
MAX_RING_WIDTH = 2.0
MAX_CLEARANCE = 2.0

# sparsest ring contacts, centre to centre, that still leave every point of the ring within the ring check's
# reach of a contact, a row's end included
MAX_RING_PITCH = tech.snap(2 * (REACH - tech.rule("licon_tap_enclosure_end")))

# longest resistor stripe, in um, and most stripes in series
MAX_RESISTOR_LENGTH = 40.0
MAX_STRIPES = 16

# Magic takes li.5 (0.08 um) off each end of the body for the contact, and what
# is left must still meet the 0.35 um resistor width
SHORTEST_RESISTOR = tech.snap(tech.rule("res_width") + 2 * tech.rule("li_licon_enclosure_end"))


def _whole(name, value, least=1, most=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    if most is not None and value > most:
        raise ValueError(f"{name} must be at most {most}, not {value}")


def _length(name, value, least, device_name, most=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{name} = {value} um is below the kit's minimum of {least} um for {device_name}")
    if most is not None and value > most + 1e-9:
        raise ValueError(f"{name} = {value} um is above the largest of {most} um that the generator draws")
    if not tech.on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")


def _name(name):
    if not isinstance(name, str) or not name.isidentifier():
        raise ValueError(f"cell name {name!r} must be a plain identifier")


def _cell(name, kit, device):
    """Checks a cell's name, kit and device, and returns the device."""
    tech.check_kit(kit)
    model = tech.device(device)
    _name(name)
    return model


@dataclass(frozen=True)
class MirrorParams:
    """An interdigitated mirror of n_in diode fingers and n_out output fingers.

    Each finger is two gate stripes of width w around its own drain, so every
    finger has source on both sides and the end dummies stay shorted.
    """

    name: str
    n_in: int = 1
    n_out: int = 4
    w: float = 2.0
    l: float = 1.0
    device: str = "nfet_01v8_lvt"
    kit: str = tech.KIT

    def __post_init__(self):
        model = _cell(self.name, self.kit, self.device)
        _whole("n_in", self.n_in, most=MAX_FINGERS)
        _whole("n_out", self.n_out, most=MAX_FINGERS)
        _length("w", self.w, model.min_w, self.device, MAX_STRIPE)
        _length("l", self.l, model.min_l, self.device, MAX_STRIPE)

    @property
    def model(self):
        return tech.device(self.device)

    @property
    def fingers(self):
        return self.n_in + self.n_out

    def pattern(self):
        """Finger order along the row, 'A' for the diode and 'B' for the output.

        The diode fingers are spread evenly over the left half of the row and
        mirrored onto the right half, so both centroids meet wherever n_in or
        n_out is even. Where both are odd, the middle diode finger sits next to
        the centre and the centroids are half a finger pitch apart in sum.
        """
        total, count = self.fingers, self.n_in
        diode = set()
        round_up = False
        for index in range(count // 2):
            # round exact halves down and up in turn, which gives ABBA units
            ideal = Fraction((2 * index + 1) * total - count, 2 * count)
            if ideal.denominator == 2:
                spot = math.floor(ideal) + int(round_up)
                round_up = not round_up
            else:
                spot = round(ideal)
            diode |= {spot, total - 1 - spot}
        if count % 2:
            diode.add((total - 1) // 2)
        if len(diode) != count:
            raise ValueError(f"cannot spread {count} diode fingers over {total}")
        return "".join("A" if index in diode else "B" for index in range(total))


# rows of each pair pattern, in side letters, for k units of the pattern
PAIR_PATTERNS = {
    "ABBA": lambda k: ["ABBA" * k],
    "ABBA/BAAB": lambda k: ["ABBA" * k, "BAAB" * k],
}


@dataclass(frozen=True)
class PairParams:
    """A common-centroid pair of two equal sides, A and B, of fingers fingers each.

    Each finger is two gate stripes of width w around its own drain. "ABBA"
    draws one row, and "ABBA/BAAB" two rows whose second row swaps the sides.
    """

    name: str
    fingers: int = 2
    w: float = 2.0
    l: float = 0.5
    pattern: str = "ABBA"
    device: str = "nfet_01v8_lvt"
    kit: str = tech.KIT

    def __post_init__(self):
        model = _cell(self.name, self.kit, self.device)
        if self.pattern not in PAIR_PATTERNS:
            known = ", ".join(repr(name) for name in PAIR_PATTERNS)
            raise ValueError(f"unknown pair pattern {self.pattern!r}: use one of {known}")
        _whole("fingers", self.fingers, most=MAX_FINGERS)
        if self.fingers % self.unit:
            need = "an even number" if self.unit == 2 else f"a multiple of {self.unit}"
            raise ValueError(f"the {self.pattern} pattern needs {need} of fingers on each side, not {self.fingers}")
        _length("w", self.w, model.min_w, self.device, MAX_STRIPE)
        _length("l", self.l, model.min_l, self.device, MAX_STRIPE)

    @property
    def model(self):
        return tech.device(self.device)

    def rows(self):
        """Finger order of each row, top row first, in side letters."""
        return PAIR_PATTERNS[self.pattern](self.fingers // self.unit)

    @property
    def unit(self):
        """Fingers of each side in one unit of the pattern: two in each row."""
        return 2 * len(PAIR_PATTERNS[self.pattern](1))


@dataclass(frozen=True)
class RingParams:
    """A closed tap ring around a cell: 'p' for substrate taps, 'n' for well taps."""

    kind: str = "p"
    net: str = "B"
    clearance: float = 0.6
    width: float = 0.41
    contact_pitch: float = None
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.kind not in ("p", "n"):
            raise ValueError(f"ring kind must be 'p' (substrate) or 'n' (well), not {self.kind!r}")
        if not isinstance(self.net, str) or not self.net:
            raise ValueError("the ring needs a net name for its port")
        least_width = tech.rule("licon_size") + 2 * tech.rule("licon_tap_enclosure_end")
        _length("ring width", self.width, least_width, "a contacted tap", MAX_RING_WIDTH)
        least_clearance = tech.rule("implant_enclosure") + tech.rule("implant_space")
        _length("clearance", self.clearance, least_clearance, "the ring's implant spacing to the cell",
                MAX_CLEARANCE)
        if self.contact_pitch is not None:
            densest = max(tech.rule("licon_size") + tech.rule("licon_space"),
                          tech.rule("mcon_size") + tech.rule("mcon_space"))
            _length("contact_pitch", self.contact_pitch, densest, "ring contacts", MAX_RING_PITCH)

    def new_port(self, cell, ports, substrate, well):
        """Whether the ring's net is a new port of the ringed cell.

        A p ring taps the substrate, and an n ring around a cell with its own
        n-well shares that well, so the ring must be on the net that the cell
        already gives them. A net that would short two of the cell's nets is
        refused.
        """
        article = "a" if self.kind == "p" else "an"
        tapped, other = (substrate, well) if self.kind == "p" else (well, substrate)
        own, shared = ("substrate", "n-well") if self.kind == "p" else ("n-well", "substrate")
        if tapped is not None:
            if self.net == tapped:
                return False
            if self.kind == "p":
                raise ValueError(f"a p ring taps the substrate, and {cell} already ties the substrate "
                                 f"to {tapped}: put the ring on {tapped}")
            raise ValueError(f"an n ring shares the n-well of {cell}, which is on {tapped}: "
                             f"put the ring on {tapped}")
        if self.net == other:
            raise ValueError(f"ring net {self.net} is the {shared}'s net of {cell}, "
                             f"but {article} {self.kind} ring taps the {own}")
        if self.net in ports:
            raise ValueError(f"ring net {self.net} is already a port of {cell}, which the ring would short")
        return True


@dataclass(frozen=True)
class ResistorParams:
    """stripes res_xhigh_po stripes of width w and body length l in series, with an optional dummy at each side."""

    name: str
    w: float = 1.41
    l: float = 4.0
    stripes: int = 1
    dummies: bool = True
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        _name(self.name)
        if isinstance(self.w, bool) or not isinstance(self.w, (int, float)):
            raise ValueError(f"w must be a width in um, not {self.w!r}")
        tech.xhigh_po_model(self.w)
        _length("l", self.l, SHORTEST_RESISTOR, "sky130_fd_pr__res_xhigh_po", MAX_RESISTOR_LENGTH)
        _whole("stripes", self.stripes, most=MAX_STRIPES)
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies must be True or False, not {self.dummies!r}")

    @property
    def model(self):
        return tech.xhigh_po_model(self.w)
