import dataclasses

import klayout.db as db

from .. import tech
from ..cell import CellError, Primitive, SizeError, box, cuts, need_length, pins, place, record
from ..primitives.guard_ring import GuardRing
from ..primitives.mos_array import BUS_VIA_SPACE, MosArray

# Offsets in dbu that are choices of ours
RING_CLEARANCE = 1000         # device extent to the ring
PAIR_GAP = 2000               # replica's thick oxide to the keeper, over TGO.b
CLEAR = 1000                  # between blocks, and between wires of different nets
WIRE = 1000                   # bias, ground and pin wires
STUB = 1000                   # pins hang this far below the ring
PAD = 2600                    # via stacks, room for 2 x 2 TopVia1 inside TV1.d

LEVELS = (tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5)
VIAS = (tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4)


def rule(name):
    return tech.to_dbu(tech.RULES[name])


def edges(shape):
    return shape.left, shape.bottom, shape.right, shape.top


def by_net(shapes):
    found = {}
    for shape in shapes:
        found.setdefault(shape.net, []).append(shape)
    return found


def vias(cell, layer, area, size=None, space=BUS_VIA_SPACE, enclosure=None):
    """A via array over area; refuses an area too small for one cut."""
    size = rule("V1.a") if size is None else size
    enclosure = rule("M2.c1") if enclosure is None else enclosure
    if not cuts(cell, layer, area, size, space, enclosure):
        raise CellError(f"{cell.name}: no room for a via on layer {layer} in {area}")


def stack(cell, area, lowest, highest):
    """Pads on Metal<lowest> to Metal<highest>, each pair joined by a via array."""
    for level in range(lowest, highest + 1):
        box(cell, LEVELS[level - 1], *edges(area))
    for level in range(lowest, highest):
        vias(cell, VIAS[level - 1], area)


# MOS PAIR IN ITS RING

@dataclasses.dataclass(frozen=True)
class BiasPair(Primitive):
    """The replica and the keeper side by side in one substrate ring, drains joined on Metal2.

    Both arrays are flipped, so that the drain buses face down and the
    sources rise to the ring's upper side.
    """

    name: str = "classe_bias_mos"
    replica: MosArray = None
    keeper: MosArray = None
    ring_width: float = 0.8

    def check(self):
        for field in ("replica", "keeper"):
            if not isinstance(getattr(self, field), MosArray):
                raise SizeError(f"{self.name}: {field} must be a MosArray")
        need_length(self.name, "ring_width", self.ring_width, least=GuardRing.min_width())

    @property
    def ports(self):
        return ("bias", "pd", "vss")

    def devices(self):
        return [self.replica.device_line("bias", "bias", "vss", "vss", index=1),
                self.keeper.device_line("bias", "pd", "vss", "vss", index=2)]

    def draw_into(self, cell):
        layout = cell.layout()
        replica_cell = self.replica.draw(layout)
        keeper_cell = self.keeper.draw(layout)

        # ARRAYS (drain buses level)
        flip = db.Trans(0, True, 0, 0)
        replica = {shape.net: shape.box for shape in place(cell, replica_cell, flip)}
        keeper_drain = pins(keeper_cell, "d")[0].box
        shift = db.Trans(0, True, replica_cell.bbox().transformed(flip).right + PAIR_GAP,
                         replica["d"].bottom - keeper_drain.transformed(flip).bottom)
        keeper = {shape.net: shape.box for shape in place(cell, keeper_cell, shift)}
        if (keeper["d"].bottom, keeper["d"].top) != (replica["d"].bottom, replica["d"].top):
            raise CellError(f"{self.name}: the drain buses of the replica and the keeper differ in height")

        # REPLICA GATE TO ITS DRAIN STRAPS
        straps = db.Region(replica_cell.shapes(layout.layer(*tech.METAL2))).transformed(flip)
        joins = straps & db.Region(replica["g"])
        if joins.is_empty():
            raise CellError(f"{self.name}: no drain strap of {self.replica.name} crosses its gate bus")
        for join in joins.each():
            vias(cell, tech.VIA1, join.bbox())

        # DRAINS JOINED
        bus = db.Box(replica["d"].left, replica["d"].bottom, keeper["d"].right, replica["d"].top)
        box(cell, tech.METAL2, *edges(bus))

        # KEEPER GATE OUT TO THE SIDE
        gate = keeper["g"]
        pad = db.Box(keeper["d"].right + CLEAR, gate.bottom, keeper["d"].right + CLEAR + WIRE, gate.top)
        box(cell, tech.METAL1, gate.left, gate.bottom, pad.right, gate.top)
        box(cell, tech.METAL2, *edges(pad))
        vias(cell, tech.VIA1, pad)

        # RING
        contents = replica_cell.bbox().transformed(flip) + keeper_cell.bbox().transformed(shift) + pad
        ring, opening = GuardRing.around(f"guard_ring_{self.name}", contents, self.ring_width, RING_CLEARANCE)
        sides = place(cell, ring.draw(layout), db.Trans(opening.left, opening.bottom))

        # SOURCES TO THE RING
        for source in (replica["s"], keeper["s"]):
            box(cell, tech.METAL1, source.left, source.top, source.right, opening.top)

        # PIN STUBS BELOW THE RING (pd crosses the ring on Metal2)
        outside = opening.bottom - tech.to_dbu(self.ring_width)
        edge = outside - STUB
        box(cell, tech.METAL2, pad.left, edge, pad.right, pad.bottom)
        ground = db.Box(opening.left, edge, opening.left + WIRE, opening.bottom)
        box(cell, tech.METAL1, *edges(ground))

        # PORTS
        record(cell, "bias", "Metal2", bus)
        record(cell, "pd", "Metal2", db.Box(pad.left, edge, pad.right, outside))
        record(cell, "vss", "Metal1", db.Box(ground.left, edge, ground.right, outside))
        for side in sides:
            record(cell, "vss", side.metal, side.box)


# TOP CELL

def draw_bias(bias, cell):
    """Feed on the left, the ringed pair on the right, the hold MIM over both, pins along the lower edge."""
    layout = cell.layout()
    pair = BiasPair(name=f"{bias.name}_mos", replica=bias.replica(), keeper=bias.keeper(),
                    ring_width=bias.ring_width)
    pair_cell = pair.draw(layout)
    devices = by_net(place(cell, pair_cell))
    bus = devices["bias"][0].box
    pd_pin = devices["pd"][0].box
    edge = pd_pin.bottom
    ground_pin = min(devices["vss"], key=lambda shape: shape.box.bottom).box
    ring_top = max(devices["vss"], key=lambda shape: (shape.box.top, shape.box.width())).box
    ring_left = pair_cell.bbox().left

    # FEED (its last head level with the drain bus)
    feed_cell = bias.feed().draw(layout)
    feed_box = feed_cell.bbox()
    head = pins(feed_cell, "b")[0].box
    column_left = ring_left - CLEAR - WIRE
    move_x = column_left - CLEAR - feed_box.right
    move_y = bus.center().y - head.center().y
    move = db.Trans(move_x - move_x % tech.GRID, move_y - move_y % tech.GRID)
    feed = {shape.net: shape.box for shape in place(cell, feed_cell, move)}
    row = feed_box.transformed(move) + pair_cell.bbox()

    # BIAS FROM THE FEED TO THE DRAINS
    vias(cell, tech.VIA1, feed["b"])
    box(cell, tech.METAL2, feed["b"].left, bus.bottom, bus.left, bus.top)

    # CHANNEL UNDER THE MIM
    channel = row.top + CLEAR
    middle = column_left + WIRE // 2
    bias_pad = db.Box(middle - PAD // 2, channel, middle + PAD // 2, channel + PAD)
    ground_pad = db.Box(ring_top.right - PAD, channel, ring_top.right, channel + PAD)
    column = db.Box(column_left, edge, column_left + WIRE, bias_pad.top)
    box(cell, tech.METAL2, *edges(column))

    # GROUND BAR (tie and ring joined over the feed)
    tie = feed["vss"]
    box(cell, tech.METAL1, tie.left, tie.top, tie.right, channel + WIRE)
    box(cell, tech.METAL1, tie.left, channel, ground_pad.right, channel + WIRE)
    box(cell, tech.METAL1, ground_pad.left, ring_top.bottom, ground_pad.right, channel)

    # HOLD MIM
    hold_cell = bias.hold().draw(layout)
    hold_box = hold_cell.bbox()
    lift = db.Trans(row.left - hold_box.left, channel + PAD + CLEAR - hold_box.bottom)
    hold = by_net(place(cell, hold_cell, lift))
    plate = db.Region(hold_cell.begin_shapes_rec(layout.layer(*tech.TOPMETAL1))).bbox().transformed(lift)
    bottom_plate = hold["vss"][0].box

    # BIAS UP TO THE TOP PLATE
    stack(cell, bias_pad, 2, 5)
    vias(cell, tech.TOPVIA1, bias_pad, rule("TV1.a"), rule("TV1.b"), rule("TV1.d"))
    box(cell, tech.TOPMETAL1, bias_pad.left, bias_pad.bottom, bias_pad.right, plate.bottom + WIRE)

    # GROUND UP TO THE BOTTOM PLATE
    stack(cell, ground_pad, 1, 5)
    box(cell, tech.METAL5, ground_pad.left, ground_pad.top, ground_pad.right, bottom_plate.top)

    # PINS
    box(cell, tech.METAL1, feed["a"].left, edge, feed["a"].right, feed["a"].top)
    record(cell, "en", "Metal1", db.Box(feed["a"].left, edge, feed["a"].right, edge + STUB))
    record(cell, "bias", "Metal2", db.Box(column.left, edge, column.right, edge + STUB))
    record(cell, "pd", "Metal2", pd_pin)
    record(cell, "vss", "Metal1", ground_pin)
