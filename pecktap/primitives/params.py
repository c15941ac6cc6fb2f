"""Checked parameters of the primitives."""

from dataclasses import dataclass

from pecktap import tech


def _whole(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")


def _length(name, value, least, device_name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if value < least - 1e-9:
        raise ValueError(f"{name} = {value} um is below the kit's minimum of {least} um for {device_name}")
    if not tech.on_grid(value):
        raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")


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
        tech.check_kit(self.kit)
        model = tech.device(self.device)
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"cell name {self.name!r} must be a plain identifier")
        _whole("n_in", self.n_in)
        _whole("n_out", self.n_out)
        _length("w", self.w, model.min_w, self.device)
        _length("l", self.l, model.min_l, self.device)

    @property
    def model(self):
        return tech.device(self.device)

    @property
    def fingers(self):
        return self.n_in + self.n_out

    def pattern(self):
        """Finger order along the row, 'A' for the diode and 'B' for the output."""
        total = self.fingers
        diode = {round((k + 0.5) * total / self.n_in - 0.5) for k in range(self.n_in)}
        if len(diode) != self.n_in:
            raise ValueError(f"cannot spread {self.n_in} diode fingers over {total}")
        return "".join("A" if index in diode else "B" for index in range(total))


@dataclass(frozen=True)
class RingParams:
    """A closed tap ring around a cell: 'p' for substrate taps, 'n' for well taps."""

    kind: str = "p"
    net: str = "B"
    clearance: float = 0.6
    width: float = 0.41
    kit: str = tech.KIT

    def __post_init__(self):
        tech.check_kit(self.kit)
        if self.kind not in ("p", "n"):
            raise ValueError(f"ring kind must be 'p' (substrate) or 'n' (well), not {self.kind!r}")
        if not isinstance(self.net, str) or not self.net:
            raise ValueError("the ring needs a net name for its port")
        least_width = tech.rule("licon_size") + 2 * tech.rule("licon_tap_enclosure_end")
        _length("ring width", self.width, least_width, "a contacted tap")
        least_clearance = tech.rule("implant_enclosure") + tech.rule("implant_space")
        _length("clearance", self.clearance, least_clearance, "the ring's implant spacing to the cell")
