"""Cells of the shunt-capacitor class-E amplifier, classe_base."""

import dataclasses

import klayout.db as db

from .. import tech
from ..cell import Primitive, SizeError, box, need_length, place, record
from ..primitives import CmimArray, GuardRing, MosArray

RING_CLEARANCE = 1000         # device extent to the ring, dbu


@dataclasses.dataclass(frozen=True)
class ClasseSwitch(Primitive):
    """The sg13_hv_nmos switch as one multi-finger array in a substrate ring."""

    name: str = "classe_switch"
    width: float = 600.0
    finger_width: float = 10.0
    length: float = 0.45
    ring_width: float = 0.8

    def check(self):
        need_length(self.name, "width", self.width)
        need_length(self.name, "finger_width", self.finger_width)
        fingers = self.width / self.finger_width
        if abs(fingers - round(fingers)) > 1e-9:
            raise SizeError(f"{self.name}: width {self.width} um is no whole number of {self.finger_width} um fingers")
        self.array()

    def array(self):
        return MosArray(name=f"{self.name}_mos", model="sg13_hv_nmos", finger_width=self.finger_width,
                        fingers=round(self.width / self.finger_width), length=self.length,
                        source_bus=2.0, drain_bus=2.0)

    @property
    def ports(self):
        return ("d", "g", "vss")

    def devices(self):
        return [self.array().device_line("d", "g", "vss", "vss")]

    def ring(self, contents):
        opening = contents.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        ring = GuardRing(name=f"guard_ring_{self.name}", inner_width=opening.width() * tech.DBU,
                         inner_height=opening.height() * tech.DBU, width=self.ring_width)
        ring.must_hold(contents.width() * tech.DBU, contents.height() * tech.DBU, RING_CLEARANCE * tech.DBU)
        return ring, opening

    def draw_into(self, cell):
        layout = cell.layout()
        device = self.array().draw(layout)
        array = {shape.net: shape for shape in place(cell, device)}
        ring, opening = self.ring(device.bbox())
        ring_cell = ring.draw(layout)
        sides = place(cell, ring_cell, db.Trans(opening.left, opening.bottom))

        # SOURCES TO THE RING
        source = array["s"].box
        box(cell, tech.METAL1, source.left, opening.bottom, source.right, source.bottom)

        # PORTS (vss on the ring's lower side)
        record(cell, "g", "Metal1", array["g"].box)
        record(cell, "d", "Metal2", array["d"].box)
        lower = min(sides, key=lambda shape: shape.box.top)
        record(cell, "vss", "Metal1", lower.box)


# CELLS

SWITCH = ClasseSwitch()
C0 = CmimArray(name="classe_c0", unit_width=25.8, unit_length=25.8, columns=2, rows=2,
               top_net="top", bottom_net="vss")

CELLS = {cell.name: cell for cell in (SWITCH, C0)}
