"""TDC cells, and the test cells that signoff/tdc.toml signs off."""

from pecktap.tdc.latch import LatchParams, Sizes, latch, latch_devices, latch_subckt

# the latch at the line's slice pitch
TAP_LATCH = LatchParams(name="tap_latch", pitch=8.0)

TDC_CELLS = {
    "tap_latch": (lambda: latch(TAP_LATCH), lambda: latch_subckt(TAP_LATCH)),
}

__all__ = ["LatchParams", "Sizes", "TAP_LATCH", "TDC_CELLS", "latch", "latch_devices", "latch_subckt"]
