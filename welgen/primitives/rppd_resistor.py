import dataclasses

import klayout.db as db

from .. import tech
from ..cell import CellError, Primitive, SizeError, box, need_count, need_length, record, substrate_tie
from .mos_array import spice_um

PCELL = "rppd"
POLYRES = (128, 0)            # resistor body marker

# LEAST SIZES, in um
# rppd_minW and rppd_minL of the PCell library's sg13g2_tech.json, which the kit's deck
# holds as Rppd.a (poly width) and Rppd.e (SalBlock length).
LEAST_WIDTH = 0.5
LEAST_LENGTH = 0.5
# The PCell draws SalBlock and EXTBlock 0.2 um past the body. Two segments closer than
# 0.4 + 0.42 um (Sal.b) leave a SalBlock gap that the deck refuses.
LEAST_SPACE = 0.82

# SUBSTRATE TIE, dbu
# Over the 0.54 um that EXTB.c asks between the PCell's EXTBlock and the tie's pSD.
TIE_GAP = 1000                # resistor body to the tie's Activ
TIE_WIDTH = 600

# MODEL (subcircuit rppd of resistors_mod.lib, rsh_rppd of cornerRES.lib)
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}   # rsh_rppd, ohm/sq
HEAD = 35e-6                  # rzspec, ohm m
SUBCIRCUIT_GAIN = 0.006       # um, weff = w + 0.006e-6
CARD_GAIN = 0.006             # um, xw of the r3_cmc card res_rppd


def sheet(corner):
    if corner not in SHEET:
        raise ValueError(f"no rppd sheet resistance at corner {corner!r}, only {', '.join(SHEET)}")
    return SHEET[corner]


def hand_ohm(width, length, segments, corner="typ"):
    """Sheet resistance times squares, and two heads, for each segment (ohm).

    The squares are counted on the model's width, 12 nm over the drawn one.
    """
    squares = length / (width + SUBCIRCUIT_GAIN + CARD_GAIN)
    return segments * (sheet(corner) * squares + 2 * HEAD / (width * 1e-6))


@dataclasses.dataclass(frozen=True)
class RppdResistor(Primitive):
    """Straight rppd segments of SG13_dev side by side, in series through Metal1 at alternate ends.

    Width and length are the PCell's w and l of one segment, in um, and space
    is the gap between neighbouring bodies. The substrate under the resistors
    is the model's third terminal, which a p+ tie on the left names vss.
    """

    name: str = "rppd_resistor"
    width: float = 1.0
    length: float = 10.0
    segments: int = 1
    space: float = 1.0

    def check(self):
        if self.name.lower() == PCELL:
            raise SizeError(f"{self.name}: a cell named after the kit's own subcircuit {PCELL} would replace it")
        need_length(self.name, "width", self.width, least=LEAST_WIDTH)
        need_length(self.name, "length", self.length, least=LEAST_LENGTH)
        need_count(self.name, "segments", self.segments)
        need_length(self.name, "space", self.space, least=LEAST_SPACE)

    @property
    def ports(self):
        return ("a", "b", "vss")

    def nodes(self):
        inner = [f"n{index}" for index in range(1, self.segments)]
        return ["a", *inner, "b"]

    def devices(self):
        nodes = self.nodes()
        return [f"XR{index} {nodes[index - 1]} {nodes[index]} vss {PCELL} "
                f"w={spice_um(self.width)} l={spice_um(self.length)} b=0"
                for index in range(1, self.segments + 1)]

    def ohm(self, corner="typ"):
        """The kit model's value at 27 C and zero bias, with the Metal1 joins left out.

        r3_cmc divides its depletion factor back out of the body at zero bias, so the
        body is rsh leff / weff there, and each head adds rc = rzspec / w.
        """
        weff = self.width + SUBCIRCUIT_GAIN + CARD_GAIN
        body = sheet(corner) * self.length / weff        # leff is l with no bend
        head = HEAD / (self.width * 1e-6)
        return self.segments * (body + 2 * head)

    # GEOMETRY

    def pcell(self, layout):
        device = layout.create_cell(PCELL, "SG13_dev", {
            "w": spice_um(self.width), "l": spice_um(self.length), "b": 0})
        if device is None:
            raise CellError(f"{self.name}: the SG13_dev library has no {PCELL} PCell")
        return device

    def draw_into(self, cell):
        layout = cell.layout()
        device = self.pcell(layout)
        bottom, top = heads(device)
        pitch = tech.to_dbu(self.width) + tech.to_dbu(self.space)
        moves = [db.Trans(index * pitch, 0) for index in range(self.segments)]
        for move in moves:
            cell.insert(db.CellInstArray(device.cell_index(), move))

        # SERIES JOINS (tops after even segments, bottoms after odd ones)
        for index in range(self.segments - 1):
            head = top if index % 2 == 0 else bottom
            left = head.transformed(moves[index])
            right = head.transformed(moves[index + 1])
            box(cell, tech.METAL1, left.left, left.bottom, right.right, right.top)

        # PORTS
        last = top if self.segments % 2 else bottom
        record(cell, "a", "Metal1", bottom.transformed(moves[0]))
        record(cell, "b", "Metal1", last.transformed(moves[-1]))

        # SUBSTRATE TIE
        tie = db.Box(-TIE_GAP - TIE_WIDTH, bottom.bottom, -TIE_GAP, top.top)
        substrate_tie(cell, tie)


def heads(device):
    """The Metal1 of the PCell's lower and upper contact heads, in its own dbu."""
    layout = device.layout()
    index = layout.find_layer(*tech.METAL1)
    found = [] if index is None else [shape.bbox() for shape in device.shapes(index).each()]
    marker = layout.find_layer(*POLYRES)
    body = db.Box() if marker is None else db.Region(device.begin_shapes_rec(marker)).bbox()
    if body.empty():
        raise CellError(f"{device.name}: the PCell drew no PolyRes body")
    lower = [head for head in found if head.top <= body.bottom]
    upper = [head for head in found if head.bottom >= body.top]
    if len(found) != 2 or len(lower) != 1 or len(upper) != 1:
        raise CellError(f"{device.name}: expected one Metal1 head at each end of the body, found {found}")
    return lower[0], upper[0]
