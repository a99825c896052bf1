"""Cells of the shunt-capacitor class-E amplifier, classe_base."""

import dataclasses

import klayout.db as db

from .. import tech
from ..cell import Primitive, SizeError, box, need_length, port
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
        array = self.array()
        device = array.draw(layout)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        ring, opening = self.ring(device.bbox())
        ring_cell = ring.draw(layout)
        cell.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans(opening.left, opening.bottom)))

        # SOURCES TO THE RING
        geometry = array.geometry(layout.cell("nmosHV") or _first_pcell(device))
        source = geometry["source_bus"]
        box(cell, tech.METAL1, source.left, opening.bottom, source.right, source.bottom)

    def label(self, cell):
        layout = cell.layout()
        device = layout.cell(f"{self.name}_mos")
        geometry = self.array().geometry(_first_pcell(device))
        ring, opening = self.ring(device.bbox())
        width = tech.to_dbu(ring.width)
        port(cell, "Metal1", "g", geometry["gate_bus"])
        port(cell, "Metal2", "d", geometry["drain_bus"])
        port(cell, "Metal1", "vss", db.Box(opening.left, opening.bottom - width, opening.right, opening.bottom))


def _first_pcell(cell):
    layout = cell.layout()
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        if child.is_pcell_variant() or child.is_library_cell() or child.library():
            return child
    raise RuntimeError(f"{cell.name} holds no kit PCell")


# CELLS

SWITCH = ClasseSwitch()
C0 = CmimArray(name="classe_c0", unit_width=25.8, unit_length=25.8, columns=2, rows=2,
               top_net="top", bottom_net="vss")

CELLS = {cell.name: cell for cell in (SWITCH, C0)}
