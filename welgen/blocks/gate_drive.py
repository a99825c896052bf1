"""Gate drive of the class-E switch: bias cell, bias resistor and gate clamp."""

import dataclasses
import math

import klayout.db as db

from .. import tech
from ..cell import Primitive, SizeError, box, need_count, need_length, place, record
from ..primitives import CmimArray, GuardRing, MosArray
from ..primitives.rppd_resistor import HEAD, SUBCIRCUIT_GAIN, CARD_GAIN, RppdResistor, sheet
from .bias_layout import CLEAR, STUB, WIRE, edges, vias

RING_CLEARANCE = 1000         # device extent to the ring, dbu

# Clamp width per pF of coupling MIM, from the 60 um that held the 4.38 pF point to about 15 nA
# with en low (doc/cells/gate_drive.md)
CLAMP_UM_PER_PF = 60.0 / 4.38
# The LO's 50 ohm source bounds the edge current through any coupling MIM, so the gate's peak with
# en low follows the clamp's on-resistance and a small MIM still needs a wide clamp (runs B4 to B6
# of doc/cells/blocks.md).
CLAMP_LEAST_UM = 40.0


def renamed(lines, nets):
    """Instance lines with their nodes renamed by nets; the model and parameters stay."""
    out = []
    for line in lines:
        words = line.split()
        parameters = [index for index, word in enumerate(words) if "=" in word]
        model = (parameters[0] if parameters else len(words)) - 1
        missing = [node for node in words[1:model] if node not in nets]
        if missing:
            raise SizeError(f"nodes {', '.join(missing)} of '{line}' have no net in the parent")
        out.append(" ".join([words[0], *(nets[node] for node in words[1:model]), *words[model:]]))
    return out


def rppd_length(ohm, width, segments, corner="typ"):
    """Segment length in um on the 5 nm grid that brings segments of rppd nearest to ohm."""
    weff = width + SUBCIRCUIT_GAIN + CARD_GAIN
    body = ohm / segments - 2 * HEAD / (width * 1e-6)
    if not body > 0:
        raise SizeError(f"{ohm} ohm in {segments} segments of {width} um is less than their heads")
    grid = tech.GRID * tech.DBU
    return round(body * weff / sheet(corner) / grid) * grid


def bias_resistor(ohm, width=1.0, segments=3, name="classe_rb"):
    return RppdResistor(name=name, width=width, length=round(rppd_length(ohm, width, segments), 3),
                        segments=segments)


# RINGED ARRAY

def whole_fingers(owner, width, finger_width):
    """The finger count of a device width, refused unless it is whole."""
    need_length(owner, "width", width)
    need_length(owner, "finger_width", finger_width)
    fingers = width / finger_width
    if abs(fingers - round(fingers)) > 1e-9:
        raise SizeError(f"{owner}: width {width} um is no whole number of {finger_width} um fingers")
    return round(fingers)


def ringed(cell, array, ring_width, drain, gate, clearance=RING_CLEARANCE, kind="substrate", net="vss",
           stub=None):
    """Place a MosArray in a closed ring, sources to the ring, and record drain, gate and the ring's net.

    The ring is a GuardRing of kind, tied to net, and its lower side is the
    port of that net. Without a stub the gate and drain are recorded on the
    array's buses. With a stub (dbu) both leave the ring on Metal2, the gate
    from a pad beside the drain bus across the lower side and the drain
    across the upper side, and each is recorded on the stub that far beyond
    the ring.
    """
    layout = cell.layout()
    device = array.draw(layout)
    shapes = {shape.net: shape for shape in place(cell, device)}
    contents = device.bbox()

    # GATE PAD beside the drain bus
    if stub is not None:
        gate_bus, drain_bus = shapes["g"].box, shapes["d"].box
        pad = db.Box(drain_bus.right + CLEAR, gate_bus.bottom, drain_bus.right + CLEAR + WIRE, gate_bus.top)
        box(cell, tech.METAL1, gate_bus.left, gate_bus.bottom, pad.right, gate_bus.top)
        box(cell, tech.METAL2, *edges(pad))
        vias(cell, tech.VIA1, pad)
        contents += pad

    ring, opening = GuardRing.around(f"guard_ring_{cell.name}", contents, ring_width, clearance, kind=kind, net=net)
    sides = place(cell, ring.draw(layout), db.Trans(opening.left, opening.bottom))

    # SOURCES TO THE RING
    source = shapes["s"].box
    box(cell, tech.METAL1, source.left, opening.bottom, source.right, source.bottom)

    # PORTS (the ring's net on its lower side)
    if stub is None:
        record(cell, gate, "Metal1", shapes["g"].box)
        record(cell, drain, "Metal2", shapes["d"].box)
    else:
        width = tech.to_dbu(ring_width)
        below = opening.bottom - width
        above = opening.top + width
        box(cell, tech.METAL2, pad.left, below - stub, pad.right, pad.bottom)
        record(cell, gate, "Metal2", db.Box(pad.left, below - stub, pad.right, below))
        half = min(WIRE, drain_bus.width()) // 2
        middle = drain_bus.center().x
        middle -= middle % tech.GRID
        box(cell, tech.METAL2, middle - half, drain_bus.top, middle + half, above + stub)
        record(cell, drain, "Metal2", db.Box(middle - half, above, middle + half, above + stub))
    lower = min(sides, key=lambda shape: shape.box.top)
    record(cell, net, "Metal1", lower.box)


@dataclasses.dataclass(frozen=True)
class RingedArray(Primitive):
    """A MosArray alone in a closed ring, with gate and drain brought out across the ring on Metal2.

    The sources and the bulk go to the ring's net, through a substrate ring
    for an nmos and through an nwell ring for a pmos.
    """

    name: str = "ringed_array"
    array: MosArray = None
    drain: str = "d"
    gate: str = "g"
    kind: str = "substrate"
    net: str = "vss"
    ring_width: float = 0.8

    def check(self):
        if not isinstance(self.array, MosArray):
            raise SizeError(f"{self.name}: array must be a MosArray")
        nets = (self.drain, self.gate, self.net)
        if not all(isinstance(net, str) and net.isidentifier() for net in nets) or len(set(nets)) != 3:
            raise SizeError(f"{self.name}: drain, gate and net {nets} must be three different identifiers")
        GuardRing(name=f"guard_ring_{self.name}", width=self.ring_width, kind=self.kind, net=self.net)

    @property
    def ports(self):
        return (self.drain, self.gate, self.net)

    def devices(self):
        return [self.array.device_line(self.drain, self.gate, self.net, self.net)]

    def draw_into(self, cell):
        ringed(cell, self.array, self.ring_width, self.drain, self.gate, kind=self.kind, net=self.net, stub=STUB)


# CLAMP

@dataclasses.dataclass(frozen=True)
class ClasseClamp(Primitive):
    """The sg13_lv_nmos from the switch's gate to vss, driven by pd, in a substrate ring.

    With en low pd is at vlo and the clamp holds the gate while the LO runs
    through the coupling MIM. With en high pd is low, and the clamp's drain
    swings with the gate to about 1.5 V, under the 1.6 V VDS_MAX and VGD_MAX
    that the kit's sg13_lv_nmos model cards give.
    """

    name: str = "classe_clamp"
    width: float = 60.0
    finger_width: float = 5.0
    length: float = 0.13
    ring_width: float = 0.8

    def check(self):
        self.array()

    def array(self):
        return MosArray(name=f"{self.name}_mos", model="sg13_lv_nmos", finger_width=self.finger_width,
                        fingers=whole_fingers(self.name, self.width, self.finger_width), length=self.length,
                        source_bus=2.0, drain_bus=2.0)

    @property
    def ports(self):
        return ("g", "pd", "vss")

    def devices(self):
        return [self.array().device_line("g", "pd", "vss", "vss")]

    def draw_into(self, cell):
        ringed(cell, self.array(), self.ring_width, drain="g", gate="pd")


def clamp(coupling_pf, finger_width=5.0, name="classe_clamp"):
    """The clamp for a coupling MIM, at least CLAMP_LEAST_UM, at the next even count of fingers up.

    Rounding to the nearest count drew 20 um for the 1.81 pF of classe_bypass, which let its
    gate reach 0.54 V with en low and the LO running at slow_hot and drew 597 nA (run B0 of
    doc/cells/blocks.md).
    """
    need_length(name, "finger_width", finger_width)
    if not coupling_pf > 0:
        raise SizeError(f"{name}: a coupling MIM of {coupling_pf} pF needs no clamp")
    asked = max(CLAMP_UM_PER_PF * coupling_pf, CLAMP_LEAST_UM)
    fingers = 2 * math.ceil(asked / finger_width / 2 - 1e-9)
    return ClasseClamp(name=name, width=round(fingers * finger_width, 3), finger_width=finger_width)


# BIAS CELL

@dataclasses.dataclass(frozen=True)
class ClasseBias(Primitive):
    """The gate bias: a diode-connected sg13_hv_nmos replica of the switch fed from en through rppd.

    The replica has the switch's length, so the bias follows the switch's
    threshold over corners. A MIM holds the bias node against the LO current
    that the bias resistor carries, and an sg13_lv_nmos keeper driven by pd
    holds it at vss with en low, so that the gate's rectified current returns
    to vss and not through en.
    """

    name: str = "classe_bias"
    feed_width: float = 1.0
    feed_length: float = 9.25
    feed_segments: int = 4
    replica_finger: float = 0.5
    replica_fingers: int = 4
    replica_length: float = 0.45
    keeper_finger: float = 1.0
    keeper_fingers: int = 2
    keeper_length: float = 0.13
    hold_side: float = 25.0   # side of the square MIM on the bias node, um
    ring_width: float = 0.8

    def check(self):
        need_count(self.name, "replica_fingers", self.replica_fingers, least=2)
        need_count(self.name, "keeper_fingers", self.keeper_fingers, least=2)
        need_length(self.name, "hold_side", self.hold_side, least=tech.CMIM_MIN_SIDE_UM)
        self.feed()
        self.replica()
        self.keeper()

    def feed(self):
        return RppdResistor(name=f"{self.name}_feed", width=self.feed_width, length=self.feed_length,
                            segments=self.feed_segments)

    def replica(self):
        return MosArray(name=f"{self.name}_replica", model="sg13_hv_nmos", finger_width=self.replica_finger,
                        fingers=self.replica_fingers, length=self.replica_length)

    def keeper(self):
        return MosArray(name=f"{self.name}_keeper", model="sg13_lv_nmos", finger_width=self.keeper_finger,
                        fingers=self.keeper_fingers, length=self.keeper_length)

    def hold(self):
        return CmimArray(name=f"{self.name}_hold", unit_width=self.hold_side, unit_length=self.hold_side,
                         top_net="bias", bottom_net="vss")

    @property
    def ports(self):
        return ("en", "pd", "bias", "vss")

    def devices(self):
        feed = self.feed()
        inner = {f"n{index}": f"feed{index}" for index in range(1, feed.segments)}
        lines = renamed(feed.devices(), {"a": "en", "b": "bias", "vss": "vss", **inner})
        lines.append(self.replica().device_line("bias", "bias", "vss", "vss", index=1))
        lines.append(self.keeper().device_line("bias", "pd", "vss", "vss", index=2))
        lines += self.hold().devices()
        return lines

    def draw_into(self, cell):
        from .bias_layout import draw_bias
        draw_bias(self, cell)
