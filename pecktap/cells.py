"""The test cells that signoff/primitives.toml signs off."""

from pecktap.layout import new_layout
from pecktap.primitives import (MirrorParams, PairParams, ResistorParams, RingParams, capbank, capbank_subckt,
                                guard_ring, mirror, mirror_subckt, pair, pair_subckt, resistor, resistor_subckt)
from pecktap.primitives.capacitor import CAPBANK_4X4
from pecktap.primitives.params import SHORTEST_RESISTOR

# 1:4 nfet mirror at about 10 uA a finger (two 2 um stripes, L = 1 um)
MIRROR_1X4 = MirrorParams(name="mirror_1x4", n_in=1, n_out=4, w=2.0, l=1.0)
MIRROR_RING = RingParams(kind="p", net="B")

# the same mirror in pfets, as the bias tree's branches will use it
MIRROR_P1X4 = MirrorParams(name="mirror_p1x4", n_in=1, n_out=4, w=2.0, l=1.0, device="pfet_01v8_lvt")
MIRROR_P_RING = RingParams(kind="n", net="B")

# a p ring on a net of its own around the pfet mirror, as VSS around a pfet block
MIRROR_P_SUBSTRATE_RING = RingParams(kind="p", net="VSUB")

# the widest stripe the mirror draws, with a second body strip above its rails for latch-up
MIRROR_1X4_W20 = MirrorParams(name="mirror_1x4_w20", n_in=1, n_out=4, w=20.0, l=1.0)

# odd grid multiples: the pfet minimum length plus one step, and w of 201 steps
MIRROR_P2X6 = MirrorParams(name="mirror_p2x6_l355", n_in=2, n_out=6, w=1.005, l=0.355,
                           device="pfet_01v8_lvt")

# nfet differential pair in one row, and in two rows at the minimum length plus one grid step
PAIR_ABBA = PairParams(name="pair_abba", fingers=2, w=2.0, l=0.5)
PAIR_ABBA_BAAB = PairParams(name="pair_abba_baab", fingers=4, w=1.005, l=0.155, pattern="ABBA/BAAB")

# res_xhigh_po of about 18 kOhm in three stripes with dummies, at an odd grid multiple of l
RES_1P41X3 = ResistorParams(name="res_1p41x3", w=1.41, l=4.005, stripes=3, dummies=True)

# the narrowest and shortest stripe, alone
RES_0P35_L051 = ResistorParams(name="res_0p35_l051", w=0.35, l=SHORTEST_RESISTOR, stripes=1, dummies=False)


def _bare(params):
    """Builders of a mirror's layout and netlist."""
    def build():
        return mirror(params, new_layout())
    return build, lambda: mirror_subckt(params)


def _ringed(params, ring, name):
    """Builders of a mirror inside a guard ring."""
    def build():
        return guard_ring(mirror(params, new_layout()), ring, name=name)
    return build, lambda: mirror_subckt(params, name=name, ring=ring)


TEST_CELLS = {
    "mirror_1x4": _bare(MIRROR_1X4),
    "mirror_1x4_ring": _ringed(MIRROR_1X4, MIRROR_RING, "mirror_1x4_ring"),
    "mirror_p1x4": _bare(MIRROR_P1X4),
    "mirror_p1x4_ring": _ringed(MIRROR_P1X4, MIRROR_P_RING, "mirror_p1x4_ring"),
    "mirror_p1x4_vsub": _ringed(MIRROR_P1X4, MIRROR_P_SUBSTRATE_RING, "mirror_p1x4_vsub"),
    "mirror_p2x6_l355": _bare(MIRROR_P2X6),
    "mirror_1x4_w20": _bare(MIRROR_1X4_W20),
    "pair_abba": (lambda: pair(PAIR_ABBA, new_layout()), lambda: pair_subckt(PAIR_ABBA)),
    "pair_abba_baab": (lambda: pair(PAIR_ABBA_BAAB, new_layout()), lambda: pair_subckt(PAIR_ABBA_BAAB)),
    "capbank_4x4": (lambda: capbank(CAPBANK_4X4, new_layout()), lambda: capbank_subckt(CAPBANK_4X4)),
    "res_1p41x3": (lambda: resistor(RES_1P41X3, new_layout()), lambda: resistor_subckt(RES_1P41X3)),
    "res_0p35_l051": (lambda: resistor(RES_0P35_L051, new_layout()), lambda: resistor_subckt(RES_0P35_L051)),
}
