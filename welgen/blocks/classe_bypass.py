"""Cells of the bypass class-E amplifier, classe_bypass, with the trap L1 and C4 from rfout to ground."""

import dataclasses

from .classe_base import block_of, by_name, need, point_drive, point_mims, point_spirals, switch
from .sizing import POINTS

POINT = POINTS["classe_bypass"]
CAPACITORS = {
    "bypass_c0": ("c0", "top", "vss"),        # on the drain, the switch's own capacitance comes on top
    "bypass_c1": ("c1", "top", "bottom"),     # drain to tap
    "bypass_c2": ("c2", "top", "vss"),        # tap to ground
    "bypass_c3": ("c3", "top", "bottom"),     # tap to output, in series
    "bypass_c4": ("c4", "top", "vss"),        # trap to ground, below L1
    "bypass_cc": ("coupling", "top", "bottom"),  # LO to gate
}
# The point kept 0.35 dB of Pout over the row at slow_hot, and slow_bcs, the LO's duty of 0.38 and the
# cells' extraction take more than that, so the switch is drawn with four fingers more than the point's.
ADDED_FINGERS = 4
POINT_SWITCH = switch(need(POINT, "switch_width"), name="bypass_switch")
SWITCH = dataclasses.replace(POINT_SWITCH, width=POINT_SWITCH.width + ADDED_FINGERS * POINT_SWITCH.finger_width)
MIMS = point_mims(POINT, CAPACITORS)
SPIRALS = point_spirals(POINT, "bypass")
DRIVE = point_drive(POINT, "bypass")

CELLS = by_name([SWITCH] + MIMS + SPIRALS + DRIVE)

BLOCK = block_of("classe_bypass", CELLS, "bypass", "bypass")
