import dataclasses

import klayout.db as db

from .. import tech
from ..cell import Primitive, SizeError, box, need_count, need_length, port, record
from .mos_array import spice_um

BRIDGE = 5000                 # width of the plate bridges between units, dbu


def middle(extent):
    """Half of an extent in dbu, on the manufacturing grid, since a unit can be an odd number of grid steps."""
    return extent // 2 // tech.GRID * tech.GRID


@dataclasses.dataclass(frozen=True)
class CmimArray(Primitive):
    """Columns by rows of equal cap_cmim units in parallel.

    The Metal5 bottom plates are joined by bridges, and so are the TopMetal1
    top plates, so each plate is one net with a labelled pin.
    """

    name: str = "cmim_array"
    unit_width: float = 20.0
    unit_length: float = 20.0
    columns: int = 1
    rows: int = 1
    spacing: float = 3.0
    top_net: str = "top"
    bottom_net: str = "bottom"

    def check(self):
        for field in ("unit_width", "unit_length"):
            need_length(self.name, field, getattr(self, field), least=tech.CMIM_MIN_SIDE_UM)
        need_count(self.name, "columns", self.columns)
        need_count(self.name, "rows", self.rows)
        need_length(self.name, "spacing", self.spacing, least=3.0)
        if self.unit_pf() > tech.CMIM_MAX_PF:
            raise SizeError(f"{self.name}: a unit of {self.unit_pf():.2f} pF is over the kit's "
                            f"{tech.CMIM_MAX_PF} pF for one cap_cmim")
        if self.top_net == self.bottom_net:
            raise SizeError(f"{self.name}: both plates are on {self.top_net}")
        if min(self.unit_width, self.unit_length) < 2 * BRIDGE * tech.DBU and max(self.columns, self.rows) > 1:
            raise SizeError(f"{self.name}: units under {2 * BRIDGE * tech.DBU} um cannot take the plate bridges")

    def unit_pf(self):
        area = self.unit_width * self.unit_length
        perimeter = 2 * (self.unit_width + self.unit_length)
        return (tech.CMIM_FF_PER_UM2 * area + tech.CMIM_FF_PER_UM * perimeter) / 1000

    def capacitance_pf(self):
        return self.unit_pf() * self.columns * self.rows

    @property
    def ports(self):
        return (self.top_net, self.bottom_net)

    def devices(self):
        return [f"XC{index + 1} {self.top_net} {self.bottom_net} cap_cmim "
                f"w={spice_um(self.unit_width)} l={spice_um(self.unit_length)}"
                for index in range(self.columns * self.rows)]

    def pitch(self):
        return (tech.to_dbu(self.unit_width + self.spacing), tech.to_dbu(self.unit_length + self.spacing))

    def draw_into(self, cell):
        layout = cell.layout()
        unit = layout.create_cell("cmim", "SG13_dev", {
            "model": "cap_cmim", "w": spice_um(self.unit_width), "l": spice_um(self.unit_length)})
        step_x, step_y = self.pitch()
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(),
                                     db.Vector(step_x, 0), db.Vector(0, step_y), self.columns, self.rows))
        width = tech.to_dbu(self.unit_width)
        length = tech.to_dbu(self.unit_length)
        # Bridges stay inside each plate's own metal, clear of the neighbour's MIM edge
        for column in range(self.columns):
            for row in range(self.rows):
                x = column * step_x
                y = row * step_y
                cy = y + middle(length)
                cx = x + middle(width)
                if column + 1 < self.columns:
                    box(cell, tech.METAL5, x + width, cy - BRIDGE // 2, x + step_x, cy + BRIDGE // 2)
                    box(cell, tech.TOPMETAL1, x + width - 1000, cy - BRIDGE // 2,
                        x + step_x + 1000, cy + BRIDGE // 2)
                if row + 1 < self.rows:
                    box(cell, tech.METAL5, cx - BRIDGE // 2, y + length, cx + BRIDGE // 2, y + step_y)
                    box(cell, tech.TOPMETAL1, cx - BRIDGE // 2, y + length - 1000,
                        cx + BRIDGE // 2, y + step_y + 1000)

        # PORTS (the top plate's pin sits on the first unit's TopMetal1)
        top, bottom = self.plates()
        record(cell, self.top_net, "TopMetal1", top)
        port(cell, "Metal5", self.bottom_net, bottom)

    def plates(self):
        """Pin boxes of the first unit's plates, in database units.

        The bottom pin is a Metal5 strip along the plate's lower edge, which
        the PCell draws MIM.c outside the MIM.
        """
        width = tech.to_dbu(self.unit_width)
        length = tech.to_dbu(self.unit_length)
        side = min(BRIDGE, width - 1100, length - 1100)
        side = side // (2 * tech.GRID) * 2 * tech.GRID
        top = db.Box(middle(width) - side // 2, middle(length) - side // 2,
                     middle(width) + side // 2, middle(length) + side // 2)
        margin = tech.to_dbu(tech.RULES["MIM.c"])
        bottom = db.Box(-margin, -margin, width + margin, 0)
        return top, bottom
