from .cmim_array import CmimArray
from .guard_ring import GuardRing
from .mos_array import MosArray

__all__ = ["CmimArray", "GuardRing", "MosArray"]
