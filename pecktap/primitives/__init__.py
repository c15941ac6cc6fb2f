"""Layout primitives: mirror and guard ring, with their schematic writers."""

from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.mirror import mirror
from pecktap.primitives.params import MirrorParams, RingParams
from pecktap.primitives.schematic import mirror_devices, mirror_subckt

__all__ = ["MirrorParams", "RingParams", "guard_ring", "mirror", "mirror_devices", "mirror_subckt"]
