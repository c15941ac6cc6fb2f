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


def _bare(params):
    """Builders of a mirror's layout and netlist."""
    def build():
        layout = _layout()
        mirror(params, layout)
        return layout
    return build, lambda: mirror_subckt(params)


def _ringed(params, ring, name, note):
    """Builders of a mirror inside a guard ring."""
    def build():
        layout = _layout()
        guard_ring(mirror(params, layout), ring, name=name)
        return layout
    return build, lambda: mirror_subckt(params, name=name, note=note)


TEST_CELLS = {
    "mirror_1x4": _bare(MIRROR_1X4),
    "mirror_1x4_ring": _ringed(MIRROR_1X4, MIRROR_RING, "mirror_1x4_ring",
                               ", inside a p+ guard ring on B"),
    "mirror_p1x4": _bare(MIRROR_P1X4),
    "mirror_p1x4_ring": _ringed(MIRROR_P1X4, MIRROR_P_RING, "mirror_p1x4_ring",
                                ", inside an n+ guard ring on B"),
}
