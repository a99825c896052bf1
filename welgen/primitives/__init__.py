from .cmim_array import CmimArray
from .current_mirror import CurrentMirror
from .guard_ring import GuardRing
from .mos_array import MosArray
from .rppd_resistor import RppdResistor
from .spiral_inductor import SpiralInductor

__all__ = ["CmimArray", "CurrentMirror", "GuardRing", "MosArray", "RppdResistor", "SpiralInductor"]
