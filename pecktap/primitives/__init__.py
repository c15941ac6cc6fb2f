"""Layout primitives: mirror, pair, tiler and guard ring, with their schematic writers."""

from pecktap.primitives.capacitor import CapParams, capbank, capbank_subckt
from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.mirror import mirror
from pecktap.primitives.pair import pair
from pecktap.primitives.params import MirrorParams, PairParams, RingParams
from pecktap.primitives.schematic import mirror_devices, mirror_subckt, pair_devices, pair_subckt
from pecktap.primitives.tiler import tiler

__all__ = ["CapParams", "MirrorParams", "PairParams", "RingParams", "capbank", "capbank_subckt", "guard_ring",
           "mirror", "mirror_devices", "mirror_subckt", "pair", "pair_devices", "pair_subckt", "tiler"]
