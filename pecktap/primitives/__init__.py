"""Layout primitives: mirror, pair and guard ring, with their schematic writers."""

from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.mirror import mirror
from pecktap.primitives.pair import pair
from pecktap.primitives.params import MirrorParams, PairParams, RingParams
from pecktap.primitives.schematic import mirror_devices, mirror_subckt, pair_devices, pair_subckt

__all__ = ["MirrorParams", "PairParams", "RingParams", "guard_ring", "mirror", "mirror_devices", "mirror_subckt",
           "pair", "pair_devices", "pair_subckt"]
