"""The test cells that signoff/primitives.toml signs off."""

from pecktap.layout import new_layout
from pecktap.primitives import MirrorParams, RingParams, guard_ring, mirror, mirror_subckt

# 1:4 nfet mirror at about 10 uA a finger (two 2 um stripes, L = 1 um)
MIRROR_1X4 = MirrorParams(name="mirror_1x4", n_in=1, n_out=4, w=2.0, l=1.0)
MIRROR_RING = RingParams(kind="p", net="B")

# the same mirror in pfets, as the bias tree's branches will use it
MIRROR_P1X4 = MirrorParams(name="mirror_p1x4", n_in=1, n_out=4, w=2.0, l=1.0, device="pfet_01v8_lvt")
MIRROR_P_RING = RingParams(kind="n", net="B")


def _bare(params):
    """Builders of a mirror's layout and netlist."""
    def build():
        return mirror(params, new_layout())
    return build, lambda: mirror_subckt(params)


def _ringed(params, ring, name, note):
    """Builders of a mirror inside a guard ring."""
    def build():
        return guard_ring(mirror(params, new_layout()), ring, name=name)
    return build, lambda: mirror_subckt(params, name=name, note=note)


TEST_CELLS = {
    "mirror_1x4": _bare(MIRROR_1X4),
    "mirror_1x4_ring": _ringed(MIRROR_1X4, MIRROR_RING, "mirror_1x4_ring",
                               ", inside a p+ guard ring on B"),
    "mirror_p1x4": _bare(MIRROR_P1X4),
    "mirror_p1x4_ring": _ringed(MIRROR_P1X4, MIRROR_P_RING, "mirror_p1x4_ring",
                                ", inside an n+ guard ring on B"),
}
