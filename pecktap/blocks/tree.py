"""Mirror tree: IREF copied into branch currents, each ending in a local VBN and VBP diode pair."""

from dataclasses import dataclass

from pecktap.blocks.stack import stack
from pecktap.layout import Canvas, new_layout, relabel
from pecktap.primitives.capacitor import CapParams, capbank, capbank_devices
from pecktap.primitives.device_row import LETTERS, MAX_DRAINS, RowParams, device_row, row_devices
from pecktap.primitives.params import MAX_FINGERS, _name, _whole
from pecktap.primitives.row import ROW_GAP
from pecktap.primitives.schematic import part_lines, subckt
from pecktap.tech import rule, snap

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# the diode takes the first drain letter, so one row carries at most this many branches
MAX_BRANCHES = MAX_DRAINS - 1

# the tree's nets in the order of their tracks, outermost first, then the branch lines
TREE_NETS = ("VDD", "VSS", "VBN", "VCN", "VCNB", "XI", "VT")
LOCAL_PORTS = ("VDD", "VSS", "VBN", "VBP", "IN", "VCP", "VCN")
LOCAL_NETS = LOCAL_PORTS + ("XC",)
DECAP_NETS = ("VSS", "VBN", "VBP")

# wide tracks in the branch end and its decoupling, so that a switching cell sees its bank through a few ohms
LOCAL_WIDTHS = {"VDD": 1.5, "VSS": 2.0, "VBN": 2.0, "VBP": 2.0}

# the met2 that lines the tree's pfet source rail, and the spacing of its vias
STRIP = 1.0
VIA_STEP = 2.0


def branch_nets(branches):
    """Each branch end's VBN, in port order."""
    return tuple(f"VBN{index}" for index in range(1, branches + 1))


def line_nets(branches):
    """The lines that carry each branch current from the tree to its branch end."""
    return tuple(f"BR{index}" for index in range(1, branches + 1))


def tree_pattern(n_in, n_out, branches):
    """Finger order of the tree's pfet row: 'A' for the diode, 'B' onwards for the branches in turn.

    Each half of the row holds half of every branch's fingers and half of the
    diode's, and the right half mirrors the left, so every centroid sits on
    the row's centre. An odd finger of each branch and of the diode goes to a
    middle group, which moves the centroids by less than one finger pitch.
    """
    letters = LETTERS[1:branches + 1]
    half = ""
    for turn in range(n_out // 2):
        half += letters if turn % 2 == 0 else letters[::-1]
    diode = n_in // 2
    for index in range(diode):
        # spread the diode's fingers evenly through the half, last cut first so earlier cuts stay put
        cut = round((diode - index - 0.5) * len(half) / diode)
        half = half[:cut] + "A" + half[cut:]
    middle = letters if n_out % 2 else ""
    if n_in % 2:
        middle = middle[:len(middle) // 2] + "A" + middle[len(middle) // 2:]
    return half + middle + half[::-1]


@dataclass(frozen=True)
class TreeParams:
    """The tree: an nfet copy of IREF into a pfet diode, and branches pfet outputs of that diode.

    The copy is copy_fingers fingers of the reference's nfet diode size on VBN,
    cascoded on VCN. The pfet row holds n_in diode fingers and n_out fingers
    for each branch, so its ratio n_in / n_out is input to output, and each
    branch carries copy_fingers x n_out / n_in times IREF. Each output's
    cascode sits in its branch end. bias_fingers more fingers on VT feed the
    nfet diode VCNB, the gate of the branch ends' copy cascodes, so that those
    gates do not load the reference's VCN.
    """

    name: str = "bias_tree"
    branches: int = 8
    n_in: int = 3
    n_out: int = 3
    w: float = 20.0
    l: float = 2.0
    copy_fingers: int = 1
    copy_w: float = 14.0
    copy_l: float = 4.0
    cascode_fingers: int = 4
    cascode_w: float = 7.0
    cascode_l: float = 1.0
    bias_fingers: int = 3
    bias_w: float = 2.4
    bias_l: float = 5.5

    def __post_init__(self):
        _name(self.name)
        _whole("branches", self.branches, most=MAX_BRANCHES)
        _whole("n_in", self.n_in, most=MAX_FINGERS)
        _whole("n_out", self.n_out, most=MAX_FINGERS)
        fingers = self.n_in + self.branches * self.n_out
        if fingers > MAX_FINGERS:
            raise ValueError(f"the tree's row would hold {fingers} fingers ({self.n_in} for the diode and "
                             f"{self.n_out} for each of {self.branches} branches), more than {MAX_FINGERS}")
        _whole("copy_fingers", self.copy_fingers, most=MAX_FINGERS)
        _whole("cascode_fingers", self.cascode_fingers, most=MAX_FINGERS)
        _whole("bias_fingers", self.bias_fingers, most=MAX_FINGERS)
        # the rows check the sizes
        self.rows()

    @property
    def ratio(self):
        """Input to output: the diode's fingers over each branch's."""
        return self.n_in / self.n_out

    def rows(self):
        """The tree's rows, top to bottom: the pfet row, the VCNB feed and diode, the copy's cascode and the
        copy."""
        drains = ("VT",) + line_nets(self.branches)
        return (
            RowParams(f"{self.name}_p", tree_pattern(self.n_in, self.n_out, self.branches), drains, "VT", "VDD",
                      "VDD", w=self.w, l=self.l, device=PFET),
            RowParams(f"{self.name}_pb", "A" * self.bias_fingers, ("VCNB",), "VT", "VDD", "VDD", w=self.w,
                      l=self.l, device=PFET),
            RowParams(f"{self.name}_nb", "A", ("VCNB",), "VCNB", "VSS", "VSS", w=self.bias_w, l=self.bias_l,
                      device=NFET),
            RowParams(f"{self.name}_nc", "A" * self.cascode_fingers, ("VT",), "VCN", "XI", "VSS",
                      w=self.cascode_w, l=self.cascode_l, device=NFET),
            RowParams(f"{self.name}_n", "A" * self.copy_fingers, ("XI",), "VBN", "VSS", "VSS", w=self.copy_w,
                      l=self.copy_l, device=NFET),
        )

    @property
    def nets(self):
        return TREE_NETS + line_nets(self.branches)

    @property
    def ports(self):
        return ("VDD", "VSS", "VBN", "VCN", "VCNB") + line_nets(self.branches)


def _pairs(fingers):
    """The local nfet row's order: diode 'A' and copy 'B' fingers in ABBA units."""
    return "".join("AB" if index % 2 == 0 else "BA" for index in range(fingers))


@dataclass(frozen=True)
class LocalParams:
    """One branch's end: the cascode of the tree's output into an nfet diode making VBN, and an equal,
    cascoded nfet copy feeding a pfet diode making VBP.

    The pfet cascode (gate VCP, the reference's) holds the tree output's drain
    a fixed voltage under VDD, and the copy's cascode (gate VCN, which the
    tree's VCNB drives) holds the copy's drain a fixed voltage over VSS, so
    neither current follows the supply. The diode sizes set the starvers'
    current against the branch current.
    """

    name: str = "bias_local"
    c_fingers: int = 3
    c_w: float = 14.0
    c_l: float = 1.0
    n_fingers: int = 2
    n_w: float = 3.0
    n_l: float = 4.0
    k_fingers: int = 8
    k_w: float = 6.0
    k_l: float = 0.5
    p_fingers: int = 4
    p_w: float = 10.0
    p_l: float = 2.0

    def __post_init__(self):
        _name(self.name)
        _whole("c_fingers", self.c_fingers, most=MAX_FINGERS)
        _whole("n_fingers", self.n_fingers, most=MAX_FINGERS // 2)
        _whole("k_fingers", self.k_fingers, most=MAX_FINGERS)
        _whole("p_fingers", self.p_fingers, most=MAX_FINGERS)
        self.rows()

    def rows(self):
        """Top to bottom: the pfet cascode, the pfet diode, the copy's cascode, and the nfet diode and copy."""
        return (
            RowParams(f"{self.name}_c", "A" * self.c_fingers, ("VBN",), "VCP", "IN", "VDD", w=self.c_w,
                      l=self.c_l, device=PFET),
            RowParams(f"{self.name}_p", "A" * self.p_fingers, ("VBP",), "VBP", "VDD", "VDD", w=self.p_w,
                      l=self.p_l, device=PFET),
            RowParams(f"{self.name}_k", "A" * self.k_fingers, ("VBP",), "VCN", "XC", "VSS", w=self.k_w,
                      l=self.k_l, device=NFET),
            RowParams(f"{self.name}_n", _pairs(self.n_fingers), ("VBN", "XC"), "VBN", "VSS", "VSS",
                      w=self.n_w, l=self.n_l, device=NFET),
        )


@dataclass(frozen=True)
class DecapParams:
    """The decoupling of one branch end: a gate-capacitor bank on VBN and one on VBP, both to VSS."""

    name: str = "bias_decap"
    decap_n: CapParams = None
    decap_p: CapParams = None

    def __post_init__(self):
        _name(self.name)
        if self.decap_n is None:
            object.__setattr__(self, "decap_n", CapParams(f"{self.name}_n", w=4.0, l=4.0, rows=3, columns=8,
                                                          every_row=True, gate_contacts=11))
        if self.decap_p is None:
            object.__setattr__(self, "decap_p", CapParams(f"{self.name}_p", w=4.0, l=4.0, rows=12, columns=8,
                                                          every_row=True, gate_contacts=11))
        for what in ("decap_n", "decap_p"):
            if not isinstance(getattr(self, what), CapParams):
                raise ValueError(f"{what} must be CapParams")
        if self.decap_n.name == self.decap_p.name:
            raise ValueError(f"the two banks need their own names, not both {self.decap_n.name}")

    def banks(self):
        """Each bank with the block nets of its ports."""
        return ((self.decap_n, {"G": "VBN", "B": "VSS"}), (self.decap_p, {"G": "VBP", "B": "VSS"}))


def tree(params, layout=None):
    """Draws the tree's rows stacked, every net on a met2 track over the whole height."""
    if not isinstance(params, TreeParams):
        raise TypeError("tree() takes TreeParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, params.name)
    parts = [device_row(row, layout) for row in params.rows()]
    tracks, shifts = stack(canvas, parts, params.nets, full=True)
    feed = _feed(canvas, parts[0], shifts[0], tracks["VDD"][2])
    for net in params.ports:
        canvas.port(net, *_box(tracks[net]), layer="met2")
    return canvas.finish(), tracks, feed


def _feed(canvas, row, dy, bottom):
    """Lines the pfet row's source rail with met2 and runs it down from the rail's right end, so that the
    block can feed VDD at both ends of the row; returns the drop as a track (x0, x1, bottom, top).

    With the rail fed from its left end only, the extracted branch currents of
    a row of 20 um by 4 um stripes fell by 2.4% from the row's ends to its
    middle at tt_27.
    """
    source = [port.box for port in row.ports if port.name == "VDD" and abs(port.box[3] + ROW_GAP) < 1e-6]
    if len(source) != 1:
        raise ValueError(f"row {row.cell.name} has no single source rail on VDD")
    x0, y0, x1, y1 = source[0]
    y0, y1 = snap(y0 + dy), snap(y1 + dy)
    centre = snap((y0 + y1) / 2)
    half = STRIP / 2
    canvas.rect("met2", x0, snap(centre - half), x1, snap(centre + half))
    via = rule("via_size")
    x = snap(x0 + VIA_STEP / 2)
    while x + via / 2 < x1 - VIA_STEP / 4:
        canvas.rect("via", snap(x - via / 2), snap(centre - via / 2), snap(x + via / 2), snap(centre + via / 2))
        x = snap(x + VIA_STEP)
    drop = (snap(x1 - STRIP), x1, bottom, snap(centre + half))
    canvas.rect("met2", drop[0], drop[2], drop[1], drop[3])
    return drop


def local(params, layout=None):
    """Draws one branch's end: its two rows stacked, every net on a track over the whole height."""
    if not isinstance(params, LocalParams):
        raise TypeError("local() takes LocalParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, params.name)
    parts = [device_row(row, layout) for row in params.rows()]
    tracks, _ = stack(canvas, parts, LOCAL_NETS, full=True, widths=LOCAL_WIDTHS)
    for net in LOCAL_PORTS:
        canvas.port(net, *_box(tracks[net]), layer="met2")
    return canvas.finish(substrate="VSS"), tracks


def decap(params, layout=None):
    """Draws one branch end's two banks stacked, their nets on wide tracks labelled at the top."""
    if not isinstance(params, DecapParams):
        raise TypeError("decap() takes DecapParams")
    layout = layout or new_layout()
    canvas = Canvas(layout, params.name)
    parts = [relabel(capbank(bank, layout), nets) for bank, nets in params.banks()]
    tracks, _ = stack(canvas, parts, DECAP_NETS, full=True, widths=LOCAL_WIDTHS)
    for net in DECAP_NETS:
        x0, x1, bottom, top = tracks[net]
        canvas.port(net, x0, snap(top - 1.0), x1, top, layer="met2")
    return canvas.finish(substrate="VSS")


def _box(track):
    x0, x1, bottom, top = track
    return x0, bottom, x1, top


def _prefixed(rows, name):
    lines = []
    for row in rows:
        lines += row_devices(row, prefix=row.name[len(name) + 1:].upper() + "_")
    return lines


def tree_subckt(params):
    about = (f"mirror tree, {params.branches} branches at input-to-output ratio {params.n_in}:{params.n_out}, "
             f"pfet w={params.w:g} l={params.l:g}, fed by a cascoded nfet copy of IREF")
    return subckt(params.name, list(params.ports), about, _prefixed(params.rows(), params.name),
                  source="pecktap/blocks/tree.py")


def local_subckt(params):
    about = (f"branch end: pfet cascode w={params.c_w:g} l={params.c_l:g} into a VBN diode, nfet diode and copy "
             f"w={params.n_w:g} l={params.n_l:g}, copy cascode w={params.k_w:g} l={params.k_l:g}, VBP pfet diode "
             f"w={params.p_w:g} l={params.p_l:g}")
    return subckt(params.name, list(LOCAL_PORTS), about, _prefixed(params.rows(), params.name),
                  source="pecktap/blocks/tree.py")


def decap_subckt(params):
    lines = []
    for bank, nets in params.banks():
        prefix = bank.name[len(params.name) + 1:].upper() if bank.name.startswith(params.name + "_") else "C"
        lines += part_lines(capbank_devices(bank), f"{prefix}_", nets, 4)
    about = (f"VBN decoupling of {params.decap_n.units} and VBP decoupling of {params.decap_p.units} "
             f"nfet gates, w={params.decap_n.w:g} l={params.decap_n.l:g} and w={params.decap_p.w:g} "
             f"l={params.decap_p.l:g}, each bank in a ring of dummies")
    return subckt(params.name, list(DECAP_NETS), about, lines, source="pecktap/blocks/tree.py")
