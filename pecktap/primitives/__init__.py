"""Layout primitives: mirror, pair, device row, tiler, resistor and guard ring, with their schematic writers."""

from pecktap.primitives.capacitor import CapParams, capbank, capbank_subckt
from pecktap.primitives.device_row import RowParams, device_row, row_devices, row_subckt
from pecktap.primitives.guard_ring import guard_ring
from pecktap.primitives.mirror import mirror
from pecktap.primitives.pair import pair
from pecktap.primitives.params import MirrorParams, PairParams, ResistorParams, RingParams
from pecktap.primitives.resistor import resistor
from pecktap.primitives.schematic import (mirror_devices, mirror_subckt, pair_devices, pair_subckt, resistor_devices,
                                          resistor_subckt)
from pecktap.primitives.tiler import tiler

__all__ = ["CapParams", "MirrorParams", "PairParams", "ResistorParams", "RingParams", "RowParams", "capbank",
           "capbank_subckt", "device_row", "guard_ring", "row_devices", "row_subckt", "mirror", "mirror_devices", "mirror_subckt", "pair", "pair_devices", "pair_subckt", "resistor",
           "resistor_devices", "resistor_subckt", "tiler"]
