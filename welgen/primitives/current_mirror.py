import dataclasses
from fractions import Fraction

import klayout.db as db

from .. import tech
from ..cell import Primitive, SizeError, box, cuts, need_count, record
from .mos_array import BUS_GAP, DRAIN_RISE, PCELLS, STRIP_HALF, VIA_END, check_device, spice_um

UNIT_GAP = 400                # diffusion of one unit to the next, dbu
BUS = 1000                    # width of the gate, drain and source buses
METAL1_AREA = 90000           # the kit's M1.d, 0.09 um2 in dbu2
STRAP = 300                   # Metal2 over each output drain, kept narrow so that M2.e never applies

UNDRAWN = ("sg13_lv_pmos", "sg13_hv_pmos")

REFERENCE, OUTPUT, DUMMY = "reference", "output", "dummy"


def _rule(name):
    return tech.to_dbu(tech.RULES[name])


def _edges(b):
    return b.left, b.bottom, b.right, b.top


def _shapes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    return sorted((s.bbox() for s in cell.shapes(index).each() if s.is_box() or s.is_polygon()),
                  key=lambda b: (b.left, b.bottom))


def interleave(reference, output):
    """Unit kinds in row order, with the reference units spread evenly and symmetrically among the outputs."""
    total = reference + output
    centre = Fraction(total - 1, 2)
    places = set()
    for index in range(reference):
        ideal = Fraction((2 * index + 1) * total, 2 * reference) - Fraction(1, 2)
        below = ideal.numerator // ideal.denominator
        if ideal == below:
            places.add(below)
        elif ideal - below == Fraction(1, 2):
            # a half step goes towards the centre, so the pattern stays mirror symmetric
            places.add(below + 1 if ideal < centre else below)
        else:
            places.add(round(ideal))
    return [REFERENCE if place in places else OUTPUT for place in range(total)]


@dataclasses.dataclass(frozen=True)
class CurrentMirror(Primitive):
    """An nmos mirror of equal unit devices in one row, with dummy units at both ends.

    The reference has `reference` units and the output `ratio` times as many.
    Their units are interleaved, each reference unit placed evenly among the
    output units so that the pattern is mirror symmetric (O O R O O for a
    ratio of 4). Every unit is its own PCell instance with even strips as
    sources and odd strips as drains.

    The gates join on a poly bar above the row under the Metal1 `ref` bus,
    and the reference drains rise on Metal1 into that bus. The output drains
    rise on Metal2 over it to the `out` bus. Sources join a Metal1 bus below,
    where the dummy gates are also contacted. The bulk is the parent's
    substrate tie and has no shape here.
    """

    name: str = "current_mirror"
    model: str = "sg13_hv_nmos"
    finger_width: float = 2.0
    length: float = 0.45
    unit_fingers: int = 1
    reference: int = 1
    ratio: int = 1
    dummies: int = 1

    def check(self):
        if self.model in UNDRAWN:
            raise SizeError(f"{self.name}: a {self.model} mirror is not drawn yet, "
                            "since it needs an NWell and an n-tap for its bulk")
        check_device(self.name, self.model, self.length, self.finger_width)
        need_count(self.name, "unit_fingers", self.unit_fingers)
        need_count(self.name, "reference", self.reference)
        need_count(self.name, "ratio", self.ratio)
        need_count(self.name, "dummies", self.dummies)

    @property
    def ports(self):
        return ("ref", "out", "s", "b")

    @property
    def unit_width(self):
        return round(self.finger_width * self.unit_fingers, 6)

    def row(self):
        edge = [DUMMY] * self.dummies
        return edge + interleave(self.reference, self.reference * self.ratio) + edge

    # NETLIST

    def unit_line(self, label, drain, gate, source, bulk):
        return (f"X{label} {drain} {gate} {source} {bulk} {self.model} "
                f"w={spice_um(self.unit_width)} l={spice_um(self.length)} ng={self.unit_fingers}")

    def devices(self):
        nets = {REFERENCE: ("REF", "ref", "ref"), OUTPUT: ("OUT", "out", "ref"), DUMMY: ("DUM", "s", "s")}
        lines = {kind: [] for kind in nets}
        for kind in (REFERENCE, OUTPUT, DUMMY):
            prefix, drain, gate = nets[kind]
            for index in range(self.row().count(kind)):
                lines[kind].append(self.unit_line(f"{prefix}{index + 1}", drain, gate, "s", "b"))
        return lines[REFERENCE] + lines[OUTPUT] + lines[DUMMY]

    # GEOMETRY

    def pcell(self, layout):
        return layout.create_cell(PCELLS[self.model][0], "SG13_dev", {
            "model": self.model,
            "w": spice_um(self.unit_width),
            "l": spice_um(self.length),
            "ng": str(self.unit_fingers),
        })

    def unit_geometry(self, device):
        """Diffusion, gates and source and drain strips of one unit, in its own dbu."""
        layout = device.layout()
        active = db.Region(device.begin_shapes_rec(layout.find_layer(*tech.ACTIV))).bbox()
        gates = _shapes(device, tech.GATPOLY)
        strips = _shapes(device, tech.METAL1)
        if len(gates) != self.unit_fingers or len(strips) != self.unit_fingers + 1:
            raise RuntimeError(f"{self.name}: the PCell drew {len(gates)} gates and {len(strips)} strips")
        strips = [db.Box(s.center().x - STRIP_HALF, s.bottom, s.center().x + STRIP_HALF, s.top) for s in strips]
        return active, gates, strips

    def draw_into(self, cell):
        layout = cell.layout()
        device = self.pcell(layout)
        active, gates, strips = self.unit_geometry(device)
        pitch = active.width() + UNIT_GAP
        kinds = self.row()
        for place in range(len(kinds)):
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(place * pitch, 0)))

        def moved(shape, place):
            return shape.moved(db.Vector(place * pitch, 0))

        # HEIGHTS
        via = _rule("V1.a")
        top = active.top
        # An output drain strip of a short finger is lengthened to hold a Via1 and to meet M1.d
        strip_width = strips[0].width()
        least_run = max(via + 2 * VIA_END, -(-METAL1_AREA // strip_width))
        landing = max(top, strips[0].bottom + least_run)
        landing += -landing % tech.GRID
        gate_top = max(g.top for g in gates)
        gate_bottom = min(g.bottom for g in gates)
        gate_bus_bottom = landing + BUS_GAP
        drain_bus_bottom = gate_bus_bottom + BUS + DRAIN_RISE
        source_bus_top = active.bottom - BUS_GAP

        working = [place for place, kind in enumerate(kinds) if kind != DUMMY]
        first, last = working[0], working[-1]
        every = [moved(s, place) for place in range(len(kinds)) for s in strips]
        working_strips = [moved(s, place) for place in working for s in strips]

        # GATES
        poly_bar = db.Box(moved(gates[0], first).left, gate_top,
                          moved(gates[-1], last).right, gate_bus_bottom + BUS)
        gate_bus = db.Box(min(poly_bar.left, working_strips[0].left), gate_bus_bottom,
                          max(poly_bar.right, working_strips[-1].right), gate_bus_bottom + BUS)
        box(cell, tech.GATPOLY, *_edges(poly_bar))
        box(cell, tech.METAL1, *_edges(gate_bus))
        contact, space, enclosure = _rule("Cnt.a"), _rule("Cnt.b"), _rule("Cnt.d")
        self.contact_row(cell, poly_bar, gate_bus.center().y, contact, space, enclosure)

        # SOURCE BUS
        source_bus = db.Box(every[0].left, source_bus_top - BUS, every[-1].right, source_bus_top)
        box(cell, tech.METAL1, *_edges(source_bus))

        # DUMMY GATES
        # The bar is widened to hold a contact, because one short finger is narrower than a contact and its enclosure
        least = contact + 2 * enclosure
        for place, kind in enumerate(kinds):
            if kind != DUMMY:
                continue
            left, right = moved(gates[0], place).left, moved(gates[-1], place).right
            step = 2 * tech.GRID
            grow = -(-max(0, least - (right - left)) // step) * step
            bar = db.Box(left - grow // 2, source_bus.bottom, right + grow // 2, gate_bottom)
            box(cell, tech.GATPOLY, *_edges(bar))
            self.contact_row(cell, bar, source_bus.center().y, contact, space, enclosure)

        # STRIPS
        via_space = _rule("V1.b")
        drains = []
        for place, kind in enumerate(kinds):
            for index, strip in enumerate(strips):
                strip = moved(strip, place)
                if kind == DUMMY or index % 2 == 0:
                    box(cell, tech.METAL1, strip.left, source_bus.top, strip.right, strip.top)
                elif kind == REFERENCE:
                    box(cell, tech.METAL1, strip.left, strip.bottom, strip.right, gate_bus.bottom)
                else:
                    box(cell, tech.METAL1, strip.left, strip.bottom, strip.right, landing)
                    middle = strip.center().x
                    column = db.Box(middle - via // 2, strip.bottom + VIA_END, middle + via // 2, landing - VIA_END)
                    cuts(cell, tech.VIA1, column, via, via_space, 0)
                    drains.append(db.Box(middle - STRAP // 2, strip.bottom, middle + STRAP // 2, drain_bus_bottom))
        for strap in drains:
            box(cell, tech.METAL2, *_edges(strap))
        drain_bus = db.Box(drains[0].left, drain_bus_bottom, drains[-1].right, drain_bus_bottom + BUS)
        box(cell, tech.METAL2, *_edges(drain_bus))

        # THICK OXIDE
        if self.model == "sg13_hv_nmos":
            row_active = db.Box(active.left, active.bottom, moved(active, len(kinds) - 1).right, active.top)
            side, end = _rule("TGO.a"), _rule("TGO.c")
            box(cell, tech.THICKGATEOX, row_active.left - side, source_bus.bottom - end,
                row_active.right + side, poly_bar.top + end)

        # PORTS (the bulk has no shape here, it is the parent's tie)
        record(cell, "ref", "Metal1", gate_bus)
        record(cell, "out", "Metal2", drain_bus)
        record(cell, "s", "Metal1", source_bus)

    @staticmethod
    def contact_row(cell, bar, middle, contact, space, enclosure):
        half = contact // 2 + enclosure
        row = db.Box(bar.left, middle - half, bar.right, middle + half)
        cuts(cell, tech.CONT, row, contact, space, enclosure)
