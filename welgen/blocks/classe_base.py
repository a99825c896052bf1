"""Cells of the shunt-capacitor class-E amplifier, classe_base."""

import dataclasses
import math

from .. import tech
from ..cell import Primitive, SizeError
from ..study.spiral import for_point
from ..primitives import CmimArray, GuardRing, MosArray, SpiralInductor
from .block import Block, Instance
from .gate_drive import ClasseBias, bias_resistor, clamp, ringed, whole_fingers
from .inverter import ClasseInverter
from .sizing import POINTS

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
        self.array()

    def array(self):
        return MosArray(name=f"{self.name}_mos", model="sg13_hv_nmos", finger_width=self.finger_width,
                        fingers=whole_fingers(self.name, self.width, self.finger_width), length=self.length,
                        source_bus=10.0, drain_bus=10.0, drain_metals=3)

    @property
    def ports(self):
        return ("d", "g", "vss")

    def devices(self):
        return [self.array().device_line("d", "g", "vss", "vss")]

    def ring(self, contents):
        return GuardRing.around(f"guard_ring_{self.name}", contents, self.ring_width, RING_CLEARANCE)

    def draw_into(self, cell):
        ringed(cell, self.array(), self.ring_width, drain="d", gate="g", clearance=RING_CLEARANCE)


# CELLS

UNIT_PF = 1.0                 # largest unit of a MIM array
GRID_UM = tech.GRID * tech.DBU


def mim_array(name, farad, top_net="top", bottom_net="bottom"):
    """A near-square array of equal units of at most UNIT_PF, as close to farad as the grid allows."""
    if not farad > 0:
        raise SizeError(f"{name}: {farad} F is no capacitor")
    count = math.ceil(farad * 1e12 / UNIT_PF - 1e-9)
    columns = math.ceil(math.sqrt(count))
    rows = math.ceil(count / columns)
    unit_ff = farad * 1e15 / (columns * rows)

    # area a^2 and edge 4 a of the kit's model
    a, b = tech.CMIM_FF_PER_UM2, 4 * tech.CMIM_FF_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * unit_ff)) / (2 * a)
    side = round(side / GRID_UM) * GRID_UM
    return CmimArray(name=name, unit_width=side, unit_length=side, columns=columns, rows=rows,
                     top_net=top_net, bottom_net=bottom_net)


def switch(width, finger=10.0, name="classe_switch"):
    """The switch of that width with an even finger count next to width / finger, each finger on the grid.

    The array needs an even count so that both ends are sources, so 330 um is drawn as 30 fingers of 11 um.
    """
    middle = round(width / finger / 2) * 2
    for step in range(0, middle):
        for count in (middle + 2 * step, middle - 2 * step):
            if count < 2:
                continue
            finger_width = width / count
            if tech.on_grid(finger_width) and abs(finger_width * count - width) < 1e-9:
                return ClasseSwitch(name=name, width=width, finger_width=round(finger_width, 3))
    raise SizeError(f"{width} um has no even count of on-grid fingers near {finger} um")


# CELLS OF A SIZING POINT

def need(point, field):
    if field not in point:
        raise SizeError(f"the sizing point has no {field}")
    return point[field]


def point_mims(point, capacitors):
    """The MIM arrays of capacitors, a cell name to (field, top net, bottom net) each.

    A c0 of 0 means no drain MIM, so the switch's own capacitance is all there is on the drain.
    """
    mims = []
    for name, (field, top, bottom) in capacitors.items():
        farad = need(point, field)
        if field == "c0" and farad == 0:
            continue
        mims.append(mim_array(name, farad, top, bottom))
    return mims


def point_spirals(point, prefix):
    """L0 and L1 at the point's inductance.

    The search simulated that inductance, so a single turn is drawn larger than the diameter
    the search drew with the Wheeler expression.
    """
    spirals = []
    for field in ("l0", "l1"):
        coil = for_point(need(point, field))
        spirals.append(SpiralInductor(name=f"{prefix}_{field}", width=coil.width, space=coil.space,
                                      diameter=coil.diameter, turns=coil.turns))
    return spirals


def point_drive(point, prefix):
    """Bias cell, bias resistor, clamp and inverter.

    A point of the search with the drawn drive carries its own bias cell, and an older point takes
    the default one.
    """
    if point.get("feed_segments"):
        bias = ClasseBias(name=f"{prefix}_bias", feed_length=round(point["feed_length"], 3),
                          feed_segments=point["feed_segments"], replica_fingers=point["replica_fingers"])
    else:
        bias = ClasseBias(name=f"{prefix}_bias")
    coupling_pf = need(point, "coupling") * 1e12
    return [bias, bias_resistor(need(point, "bias_resistor"), name=f"{prefix}_rb"),
            clamp(coupling_pf, name=f"{prefix}_clamp"), ClasseInverter(name=f"{prefix}_inv")]


def by_name(cells):
    named = {cell.name: cell for cell in cells}
    if len(named) != len(cells):
        raise SizeError(f"cells of one name in {', '.join(cell.name for cell in cells)}")
    return named


POINT = POINTS["classe_base"]
CAPACITORS = {
    "classe_c0": ("c0", "top", "vss"),        # on the drain, the switch's own capacitance comes on top
    "classe_c1": ("c1", "top", "bottom"),     # drain to tap
    "classe_c2": ("c2", "top", "vss"),        # tap to ground
    "classe_c3": ("c3", "top", "vss"),        # output to ground
    "classe_cc": ("coupling", "top", "bottom"),  # LO to gate
}
SWITCH = switch(need(POINT, "switch_width"))
MIMS = point_mims(POINT, CAPACITORS)
SPIRALS = point_spirals(POINT, "classe")
DRIVE = point_drive(POINT, "classe")

CELLS = by_name([SWITCH] + MIMS + SPIRALS + DRIVE)


def block_of(name, cells, prefix, network):
    """The block's netlist: the switch, its feed and network, the coupling MIM and the gate drive.

    The coupling MIM's bottom plate takes the LO, and its top plate the gate.
    """
    def cell(part):
        return cells[f"{prefix}_{part}"]

    instances = [Instance("Xsw", cell("switch"), ("d", "g", "vss")),
                 Instance("Xl0", cell("l0"), ("vdd", "d", "vss"))]
    if f"{prefix}_c0" in cells:
        instances.append(Instance("Xc0", cell("c0"), ("d", "vss")))
    instances += [Instance("Xc1", cell("c1"), ("d", "x")), Instance("Xc2", cell("c2"), ("x", "vss"))]
    if network == "base":
        instances += [Instance("Xl1", cell("l1"), ("x", "rfout", "vss")),
                      Instance("Xc3", cell("c3"), ("rfout", "vss"))]
    else:
        instances += [Instance("Xc3", cell("c3"), ("x", "rfout")),
                      Instance("Xl1", cell("l1"), ("rfout", "trap", "vss")),
                      Instance("Xc4", cell("c4"), ("trap", "vss"))]
    instances += [Instance("Xcc", cell("cc"), ("g", "rfin")),
                  Instance("Xrb", cell("rb"), ("g", "bias", "vss")),
                  Instance("Xbias", cell("bias"), ("en", "pd", "bias", "vss")),
                  Instance("Xclamp", cell("clamp"), ("g", "pd", "vss")),
                  Instance("Xinv", cell("inv"), ("en", "pd", "vlo", "vss"))]
    return Block(name, tuple(instances))


BLOCK = block_of("classe_base", CELLS, "classe", "base")
