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
TREE_NETS = ("VDD", "VSS", "VBN", "VCN", "VCNB", "XI", "VT", "H2", "G2")
LOCAL_PORTS = ("VDD", "VSS", "VBN", "VBP", "IN", "VCP", "VCN")
LOCAL_NETS = LOCAL_PORTS + ("XC", "H", "G")
DECAP_NETS = ("VSS", "VBN")

# wide tracks in the branch end and its decoupling, so that a switching cell sees its bank through a few ohms
LOCAL_WIDTHS = {"VDD": 1.5, "VSS": 2.0, "VBN": 2.0, "VBP": 2.0}

# most VBP capacitor fingers in one row, which keeps the default bank inside the branch end's pitch
CAP_ROW = 5

# RowParams refuses a drain on its source net, so the capacitor rows are drawn with their drains on this
# stand-in net and renamed to VDD afterwards
CAP_DRAIN = "QVDD"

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
    for each branch, so its ratio n_in / n_out is input to output, and the
    drawn ratio of each branch current to IREF is copy_fingers x n_out / n_in.
    The branches carry less, because their outputs work at a much smaller
    source-drain voltage than the diode. Each output's
    cascode sits in its branch end. bias_fingers more fingers on VT feed the
    nfet diode VCNB, the gate of the branch ends' copy cascodes, so that those
    gates do not load the reference's VCN.

    A booster starts the tree. While the pfet diode carries no current, MD
    holds H2 low and the inverter IP2 and IN2 turns MB on, which pulls VT down.
    Once the diode conducts, MSP outweighs MD and turns MB off, and MSP's
    current flows from VDD to VSS through MD only, so the settled branch
    currents are left alone.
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
    md_w: float = 2.0
    md_l: float = 4.0
    ip_w: float = 0.42
    ip_l: float = 1.0
    in_w: float = 0.42
    in_l: float = 1.0
    mb_w: float = 2.0
    mb_l: float = 1.0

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
        # the VCNB feed's row also holds the booster's MSP
        _whole("bias_fingers", self.bias_fingers, most=MAX_FINGERS - 1)
        # the rows check the sizes
        self.rows()

    @property
    def ratio(self):
        """Input to output: the diode's fingers over each branch's."""
        return self.n_in / self.n_out

    def rows(self):
        """The tree's rows, top to bottom: the pfet row, the VCNB feed with the booster's MSP at its right
        end, the booster's IP2, the VCNB diode, the copy's cascode and the copy, and the booster's MD, IN2
        and MB."""
        drains = ("VT",) + line_nets(self.branches)
        return (
            RowParams(f"{self.name}_p", tree_pattern(self.n_in, self.n_out, self.branches), drains, "VT", "VDD",
                      "VDD", w=self.w, l=self.l, device=PFET),
            RowParams(f"{self.name}_pb", "A" * self.bias_fingers + "B", ("VCNB", "H2"), "VT", "VDD", "VDD",
                      w=self.w, l=self.l, device=PFET),
            RowParams(f"{self.name}_ip", "A", ("G2",), "H2", "VDD", "VDD", w=self.ip_w, l=self.ip_l,
                      device=PFET),
            RowParams(f"{self.name}_nb", "A", ("VCNB",), "VCNB", "VSS", "VSS", w=self.bias_w, l=self.bias_l,
                      device=NFET),
            RowParams(f"{self.name}_nc", "A" * self.cascode_fingers, ("VT",), "VCN", "XI", "VSS",
                      w=self.cascode_w, l=self.cascode_l, device=NFET),
            RowParams(f"{self.name}_n", "A" * self.copy_fingers, ("XI",), "VBN", "VSS", "VSS", w=self.copy_w,
                      l=self.copy_l, device=NFET),
            RowParams(f"{self.name}_md", "A", ("H2",), "VBN", "VSS", "VSS", w=self.md_w, l=self.md_l,
                      device=NFET),
            RowParams(f"{self.name}_in", "A", ("G2",), "H2", "VSS", "VSS", w=self.in_w, l=self.in_l,
                      device=NFET),
            RowParams(f"{self.name}_mb", "A", ("VT",), "G2", "VSS", "VSS", w=self.mb_w, l=self.mb_l,
                      device=NFET),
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

    A booster starts the branch end. MU's copy of the reference current
    pulls H up against MS, a copy of the VBN diode's stripes, so while VBN is
    low H is high and the inverter IP and IN turns MI on to charge VBN. Near
    the operating point MS outweighs MU, H falls and MI turns off, and the
    booster's current flows from VDD to VSS through MU and MS only, so the
    settled VBN and VBP are left alone. q_fingers fingers of the VBP diode's
    size, with drain and source on VDD, decouple VBP to VDD, because the
    starvers' pfet gates on VBP must follow VDD.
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
    q_fingers: int = 10
    mu_w: float = 1.5
    mu_l: float = 2.0
    ip_w: float = 0.42
    ip_l: float = 1.0
    in_w: float = 0.42
    in_l: float = 1.0
    mi_w: float = 4.0
    mi_l: float = 1.0

    def __post_init__(self):
        _name(self.name)
        _whole("c_fingers", self.c_fingers, most=MAX_FINGERS)
        _whole("n_fingers", self.n_fingers, most=MAX_FINGERS // 2)
        _whole("k_fingers", self.k_fingers, most=MAX_FINGERS)
        _whole("p_fingers", self.p_fingers, most=MAX_FINGERS)
        _whole("q_fingers", self.q_fingers, least=0, most=MAX_FINGERS)
        self.rows()

    def cap_rows(self):
        """The VBP capacitor rows, at most CAP_ROW fingers each, their drains on CAP_DRAIN."""
        count = -(-self.q_fingers // CAP_ROW)
        sizes = [self.q_fingers // count + (index < self.q_fingers % count) for index in range(count)]
        return tuple(RowParams(f"{self.name}_q{index}", "A" * size, (CAP_DRAIN,), "VBP", "VDD", "VDD",
                               w=self.p_w, l=self.p_l, device=PFET)
                     for index, size in enumerate(sizes, start=1))

    def rows(self):
        """Top to bottom: the pfet cascode, the pfet diode, the VBP capacitors, the booster's MU, MI, IP, IN
        and MS, the copy's cascode, and the nfet diode and copy."""
        return (
            RowParams(f"{self.name}_c", "A" * self.c_fingers, ("VBN",), "VCP", "IN", "VDD", w=self.c_w,
                      l=self.c_l, device=PFET),
            RowParams(f"{self.name}_p", "A" * self.p_fingers, ("VBP",), "VBP", "VDD", "VDD", w=self.p_w,
                      l=self.p_l, device=PFET),
            *self.cap_rows(),
            RowParams(f"{self.name}_mu", "A", ("H",), "VCP", "VDD", "VDD", w=self.mu_w, l=self.mu_l,
                      device=PFET),
            RowParams(f"{self.name}_mi", "A", ("VBN",), "G", "VDD", "VDD", w=self.mi_w, l=self.mi_l,
                      device=PFET),
            RowParams(f"{self.name}_ip", "A", ("G",), "H", "VDD", "VDD", w=self.ip_w, l=self.ip_l,
                      device=PFET),
            RowParams(f"{self.name}_in", "A", ("G",), "H", "VSS", "VSS", w=self.in_w, l=self.in_l,
                      device=NFET),
            RowParams(f"{self.name}_ms", "A", ("H",), "VBN", "VSS", "VSS", w=self.n_w, l=self.n_l,
                      device=NFET),
            RowParams(f"{self.name}_k", "A" * self.k_fingers, ("VBP",), "VCN", "XC", "VSS", w=self.k_w,
                      l=self.k_l, device=NFET),
            RowParams(f"{self.name}_n", _pairs(self.n_fingers), ("VBN", "XC"), "VBN", "VSS", "VSS",
                      w=self.n_w, l=self.n_l, device=NFET),
        )


@dataclass(frozen=True)
class DecapParams:
    """The decoupling of one branch end's VBN: a bank of nfet gate capacitors to VSS.

    VBP is decoupled to VDD inside the branch end, by pfet gates, so that a
    supply step does not land on the rising cells' gate drive. The bank's tap
    contacts sit at a 2 um pitch, which keeps its extracted body mesh small.
    """

    name: str = "bias_decap"
    decap_n: CapParams = None

    def __post_init__(self):
        _name(self.name)
        if self.decap_n is None:
            object.__setattr__(self, "decap_n", CapParams(f"{self.name}_n", w=4.0, l=4.0, rows=22, columns=8,
                                                          every_row=True, gate_contacts=11, tap_pitch=2.0))
        if not isinstance(self.decap_n, CapParams):
            raise ValueError("decap_n must be CapParams")

    def banks(self):
        """Each bank with the block nets of its ports."""
        return ((self.decap_n, {"G": "VBN", "B": "VSS"}),)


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
    parts = [relabel(device_row(row, layout), {CAP_DRAIN: "VDD"}) for row in params.rows()]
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
        lines += [line.replace(CAP_DRAIN, "VDD")
                  for line in row_devices(row, prefix=row.name[len(name) + 1:].upper() + "_")]
    return lines


def tree_subckt(params):
    about = (f"mirror tree, {params.branches} branches at input-to-output ratio {params.n_in}:{params.n_out}, "
             f"pfet w={params.w:g} l={params.l:g}, fed by a cascoded nfet copy of IREF, "
             "with a start-up booster on VT")
    return subckt(params.name, list(params.ports), about, _prefixed(params.rows(), params.name),
                  source="pecktap/blocks/tree.py")


def local_subckt(params):
    about = (f"branch end: pfet cascode w={params.c_w:g} l={params.c_l:g} into a VBN diode, nfet diode and copy "
             f"w={params.n_w:g} l={params.n_l:g}, copy cascode w={params.k_w:g} l={params.k_l:g}, VBP pfet diode "
             f"w={params.p_w:g} l={params.p_l:g} with {params.q_fingers} capacitor fingers to VDD, and a start-up "
             "booster on VBN")
    return subckt(params.name, list(LOCAL_PORTS), about, _prefixed(params.rows(), params.name),
                  source="pecktap/blocks/tree.py")


def decap_subckt(params):
    bank = params.decap_n
    prefix = bank.name[len(params.name) + 1:].upper() if bank.name.startswith(params.name + "_") else "C"
    lines = list(part_lines(capbank_devices(bank), f"{prefix}_", params.banks()[0][1], 4))
    about = (f"VBN decoupling of {bank.units} nfet gates, w={bank.w:g} l={bank.l:g}, in a ring of dummies")
    return subckt(params.name, list(DECAP_NETS), about, lines, source="pecktap/blocks/tree.py")
