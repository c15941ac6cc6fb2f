"""The test cells that signoff/primitives.toml signs off."""

import klayout.db as db

from pecktap.guard_ring import guard_ring
from pecktap.mirror import mirror
from pecktap.params import MirrorParams, RingParams
from pecktap.schematic import mirror_subckt

# 1:4 nfet mirror at about 10 uA a finger (two 2 um stripes, L = 1 um)
MIRROR_1X4 = MirrorParams(name="mirror_1x4", n_in=1, n_out=4, w=2.0, l=1.0)
MIRROR_RING = RingParams(kind="p", net="B")

# the same mirror in pfets, as the bias tree's branches will use it
MIRROR_P1X4 = MirrorParams(name="mirror_p1x4", n_in=1, n_out=4, w=2.0, l=1.0, device="pfet_01v8_lvt")
MIRROR_P_RING = RingParams(kind="n", net="B")


def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def build_mirror_1x4():
    layout = _layout()
    mirror(MIRROR_1X4, layout)
    return layout


def build_mirror_p1x4():
    layout = _layout()
    mirror(MIRROR_P1X4, layout)
    return layout


def build_mirror_1x4_ring():
    layout = _layout()
    inner = mirror(MIRROR_1X4, layout)
    guard_ring(inner, MIRROR_RING, name="mirror_1x4_ring")
    return layout


def build_mirror_p1x4_ring():
    layout = _layout()
    inner = mirror(MIRROR_P1X4, layout)
    guard_ring(inner, MIRROR_P_RING, name="mirror_p1x4_ring")
    return layout


def netlist_mirror_1x4_ring():
    return mirror_subckt(MIRROR_1X4, name="mirror_1x4_ring", note=", inside a p+ guard ring on B")


TEST_CELLS = {
    "mirror_1x4": (build_mirror_1x4, lambda: mirror_subckt(MIRROR_1X4)),
    "mirror_1x4_ring": (build_mirror_1x4_ring, netlist_mirror_1x4_ring),
    "mirror_p1x4": (build_mirror_p1x4, lambda: mirror_subckt(MIRROR_P1X4)),
    "mirror_p1x4_ring": (build_mirror_p1x4_ring, lambda: mirror_subckt(
        MIRROR_P1X4, name="mirror_p1x4_ring", note=", inside an n+ guard ring on B")),
}
