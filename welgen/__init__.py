"""Typed layout primitives for IHP SG13G2 and the blocks built from them."""
