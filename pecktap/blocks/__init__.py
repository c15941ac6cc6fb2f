"""Blocks built from the primitives, and the cells that signoff/bias.toml signs off."""

from pecktap.blocks.reference import ReferenceParams, reference, reference_subckt

BIAS_REF = ReferenceParams(name="bias_ref")

BLOCK_CELLS = {
    "bias_ref": (lambda: reference(BIAS_REF), lambda: reference_subckt(BIAS_REF)),
}

__all__ = ["BIAS_REF", "BLOCK_CELLS", "ReferenceParams", "reference", "reference_subckt"]
