"""Blocks built from the primitives, and the cells that signoff/bias.toml signs off."""

from pecktap.blocks.bias import BiasParams, bias, bias_subckt
from pecktap.blocks.reference import ReferenceParams, reference, reference_subckt
from pecktap.blocks.tree import (DecapParams, LocalParams, TreeParams, decap, decap_subckt, local, local_subckt,
                                 tree, tree_subckt)

# an odd grid multiple of slice pitch until the line sets it
BIAS = BiasParams(name="bias", slice_pitch=8.005)
BIAS_REF = BIAS.reference
BIAS_DECAP = DecapParams(name="bias_decap")

BLOCK_CELLS = {
    "bias_ref": (lambda: reference(BIAS_REF), lambda: reference_subckt(BIAS_REF)),
    "bias": (lambda: bias(BIAS), lambda: bias_subckt(BIAS)),
    "bias_local": (lambda: local(BIAS.local)[0], lambda: local_subckt(BIAS.local)),
    "bias_decap": (lambda: decap(BIAS_DECAP), lambda: decap_subckt(BIAS_DECAP)),
}

__all__ = ["BIAS", "BIAS_DECAP", "BIAS_REF", "BLOCK_CELLS", "BiasParams", "DecapParams", "LocalParams",
           "ReferenceParams", "TreeParams", "bias", "bias_subckt", "decap", "decap_subckt", "local", "local_subckt",
           "reference", "reference_subckt", "tree", "tree_subckt"]
