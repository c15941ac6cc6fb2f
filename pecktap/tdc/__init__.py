"""TDC cells, and the test cells that signoff/tdc.toml signs off."""

from pecktap.tdc.latch import LatchParams, Sizes, latch, latch_devices, latch_subckt

# the latch at the line's slice pitch
TAP_LATCH = LatchParams(name="tap_latch", pitch=8.0,
                        data=Sizes(n_w=0.42, n_l=0.15, p_w=0.63, p_l=0.35),
                        clock=Sizes(), passgate=Sizes(),
                        forward=Sizes(n_w=1.26, n_l=0.15, p_w=0.42, p_l=0.35),
                        keeper=Sizes(), output=Sizes())

TDC_CELLS = {
    "tap_latch": (lambda: latch(TAP_LATCH), lambda: latch_subckt(TAP_LATCH)),
}

__all__ = ["LatchParams", "Sizes", "TAP_LATCH", "TDC_CELLS", "latch", "latch_devices", "latch_subckt"]
