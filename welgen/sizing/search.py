"""Slow-corner sizing search of both class-E networks with the kit's switch."""

import argparse
import dataclasses
import functools
import json
import math
import multiprocessing
import os
import sys
import tempfile
import warnings
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import bench
from .bench import Amplifier, Inductor
from .. import tech
from ..benches import spec
from ..cell import SizeError
from ..measure import gate as levels
from ..measure.rf import F0, BenchError
from ..study import spiral
from ..study.equations import design
from ..study.waveform import NetworkError

SEARCH_CORNER = "slow_hot"
DRAIN_CAPACITANCE = 0.43e-15  # F/um, sg13_hv_nmos off at 0.5 V (test_sizing_bench re-simulates it)
GAP = 40.0                    # um, between the spirals and to other metal
MAX_TURNS = 12
EXPLORE = 8                   # uniform draws ahead of our own strategy, in populations
SIGMA = 0.25                  # first step of cma in the unit cube
FAIL = -1000.0                # score of a point that cannot be drawn or simulated
VOID = -950.0                 # score of an unsettled run, above FAIL
FLOOR = -900.0                # least score of a settled run, above VOID
STRATEGIES = ("cma", "own")

# PENALTIES (points of PAE)
PER_DB = 10.0                 # Pout under its row
PER_AREA = 100.0              # for each 100% of area over its row
PER_VOLT = 50.0               # peak over its row
PER_TURN_ON = 100.0           # for each vdd of turn-on voltage over the asked share
PER_BOUND = 100.0             # for each unit of distance outside [0, 1]
PER_GATE = 100.0              # for each volt of the gate's low level over the threshold less GATE_MARGIN
# The gate's low level is held this far under the switch's threshold, the replica's mismatch at 3 sigma
GATE_MARGIN = 0.022           # V
GATE_RUNS = 2                 # corners beside the search corner where the gate's low level is simulated

# DESIGN STARTS (q, designed Pout in dBm, alpha, beta) of the design equations
STARTS = ((1.4, 3.0, 0.5, 0.475), (1.3, 0.0, 0.3, 0.3), (1.6, 0.0, 0.3, 0.5), (1.2, 3.0, 0.4, 0.4))
START_SWITCH = 630.0          # um
START_TRAP = 2.0              # trap resonance over 400 MHz, bypass network


class SearchError(RuntimeError):
    """A search that cannot start, or an archive that cannot be read."""


# VARIABLES
# Each is mapped from [0, 1], on a log scale where the bound ratio is large.

@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    log: bool = False
    step: int = 0             # a whole multiple of step, where given

    def value(self, unit):
        unit = min(max(float(unit), 0.0), 1.0)
        if self.log:
            value = self.low * (self.high / self.low) ** unit
        else:
            value = self.low + (self.high - self.low) * unit
        return self.step * round(value / self.step) if self.step else value

    def unit(self, value):
        """The coordinate of value, outside [0, 1] when value is outside the bounds."""
        if self.log:
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)


# SPIRAL AND MIM BOUNDS
# SpiralInductor draws the PCell's leads and the substrate tie outside the outer diameter. The
# margins were taken from draws of 1 to 12 turns of 2 to 30 um (test_sizing_search holds them).
SPIRAL_MARGIN = (60.02, 67.05)  # um, drawn box over the outer diameter, across and along the leads


def spiral_box(coil):
    """Drawn width and height of the SpiralInductor of a spiral, um."""
    return coil.outer_diameter + SPIRAL_MARGIN[0], coil.outer_diameter + SPIRAL_MARGIN[1]


def space_for(width):
    return spiral.WIDE_SPACE if width > spiral.WIDE_WIDTH + spiral.TOL else spiral.SPACE_MIN


@functools.lru_cache(maxsize=None)
def inductance_bounds(area_um2):
    """Least and greatest model inductance of a spiral that the kit draws and the area row holds, H.

    The least is one turn of the least width at the kit's least diameter. The greatest is the
    most inductance of least width, 1 to MAX_TURNS turns, whose drawn box alone fills the area row.
    """
    width, space = spiral.WIDTH_MIN, spiral.SPACE_MIN
    least = spiral.Spiral(width, space, spiral.minimum_diameter(width, space, 1), 1).inductance()
    across, along = SPIRAL_MARGIN
    outer = (-(across + along) + math.sqrt((across - along) ** 2 + 4 * area_um2)) / 2
    greatest = 0.0
    for turns in range(1, MAX_TURNS + 1):
        pitch = space + width + spiral.TURN_GRID
        diameter = math.floor((outer - 2 * (turns - 1) * pitch - 2 * width) / spiral.DIAMETER_GRID) * spiral.DIAMETER_GRID
        diameter = min(round(diameter, 2), spiral.DIAMETER_MAX)
        if diameter < spiral.minimum_diameter(width, space, turns):
            continue
        greatest = max(greatest, spiral.Spiral(width, space, diameter, turns).inductance())
    return least, greatest


@functools.lru_cache(maxsize=None)
def capacitance_bound(area_um2):
    """Greatest MIM whose drawn array alone fits the area row, F (to 0.1%)."""
    def fits(farad):
        width, height = mim_box(farad)
        return width * height <= area_um2

    low, high = bench.MIM_MIN, bench.MIM_AREA * area_um2   # the plates alone cover the row at high
    while high / low > 1.001:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


COMMON = (
    Variable("switch_width", 100.0, 4000.0, log=True),   # our range, the report names a point on it
    Variable("l0_width", spiral.WIDTH_MIN, 30.0),        # TM2.a at least, our range above
    Variable("l1_width", spiral.WIDTH_MIN, 30.0),
)
def least_bias_resistor():
    """The bias resistor of least length, ohm (classe_rb's 3 segments of 1 um)."""
    from ..blocks.gate_drive import bias_resistor
    from ..primitives.rppd_resistor import LEAST_LENGTH, RppdResistor

    cell = bias_resistor(1e3)
    return RppdResistor(width=cell.width, length=LEAST_LENGTH, segments=cell.segments).ohm()


AC = (
    Variable("coupling", 1e-12, 30e-12, log=True),       # our range
    Variable("bias_resistor", math.ceil(least_bias_resistor()), 100e3, log=True),  # the bias time limit caps it
    Variable("feed_length", 2.0, 20.0, log=True),        # feeds of 1.1 to 41 kOhm around the three tried
    Variable("feed_segments", 2, 8, step=1),
    Variable("replica_fingers", 2, 16, step=2),          # even, so that both ends are sources
)


def network_variables(network, area_um2):
    least, greatest = inductance_bounds(area_um2)
    most = capacitance_bound(area_um2)
    # Under MIM_MIN a MIM is left out, and the switch's own drain capacitance tops C0 up
    found = [Variable("c0", bench.MIM_MIN, most, log=True)]
    found += [Variable(name, bench.MIM_MIN, most, log=True) for name in ("c1", "c2", "c3")]
    found += [Variable("l0", least, greatest, log=True), Variable("l1", least, greatest, log=True)]
    if network == "bypass":
        found.append(Variable("trap_ratio", 1.6, 2.6))    # trap resonance over 400 MHz, our range
    return tuple(found)


def variables(network, drive, limits=None):
    if network not in ("base", "bypass") or drive not in ("ac", "dc"):
        raise SearchError(f"no search for the {network} network with {drive} drive")
    limits = limits or bench.limits()
    return COMMON + network_variables(network, limits.area_um2) + (AC if drive == "ac" else ())


def near_bounds(values, names, share=0.02):
    """Variables whose value lies within share of the range from an end, with that end.

    The range is taken on the variable's own scale, log or linear.
    """
    found = []
    for variable in names:
        if variable.name not in values:
            raise SearchError(f"the entry holds no value of {variable.name}")
        unit = variable.unit(values[variable.name])
        if unit <= share:
            found.append(f"{variable.name} at its least ({variable.low:.4g})")
        elif unit >= 1 - share:
            found.append(f"{variable.name} at its most ({variable.high:.4g})")
    return found


def starts(network, drive, corners, limits):
    """Unit vectors of the design equations' points, clipped into the unit cube; the first is the strategy's start."""
    names = variables(network, drive, limits)
    vdd = corners[SEARCH_CORNER].vdd
    found = []
    for q, pout_dbm, alpha, beta in STARTS:
        try:
            sized = design(q, alpha, beta, 1e-3 * 10 ** (pout_dbm / 10), vdd=vdd).network
        except NetworkError as error:
            raise SearchError(f"design start {q, pout_dbm, alpha, beta}: {error}") from None
        values = {"switch_width": START_SWITCH, "l0_width": 10.0, "l1_width": 10.0,
                  "c0": sized.c0, "c1": sized.c1, "c2": sized.c2, "c3": sized.c3, "l0": sized.l0, "l1": sized.l1,
                  "trap_ratio": START_TRAP, "coupling": 5e-12, "bias_resistor": 10e3,
                  "feed_length": 9.25, "feed_segments": 4, "replica_fingers": 4}
        found.append(np.clip([variable.unit(values[variable.name]) for variable in names], 0.0, 1.0))
    return found


def bias_time_limit(limits):
    """Longest bias time constant: the gate's mean must reach 90% within the enable row's time."""
    return limits.enable_ns * 1e-9 / math.log(10)


def bias_time(resistor, outputs, load, corners):
    """Longest time constant of the gate bias over corners, s: the bias resistor at the corner's rppd and
    the bias cell's output resistance there, times the gate's load."""
    return max((resistor.ohm(corner.res) + outputs[corner.name]) * load for corner in corners)


def capped_resistor(ohm, outputs, load, corners, limit):
    """The bias resistor nearest ohm whose bias time stays within limit, as the cell that draws it."""
    from ..blocks.gate_drive import bias_resistor

    for _ in range(20):
        try:
            resistor = bias_resistor(ohm)
        except SizeError as error:
            raise Undrawable(f"bias resistor: {error}") from None
        if bias_time(resistor, outputs, load, corners) <= limit:
            return ohm, resistor
        scale = min((limit / load - outputs[corner.name]) / resistor.ohm(corner.res) for corner in corners)
        if not scale > 0:
            raise Undrawable(f"the bias cell's output resistance alone takes the bias time over {limit * 1e9:.1f} ns")
        ohm *= min(scale, 1 - 1e-4)
    raise Undrawable(f"no bias resistor near {ohm:.4g} ohm within the bias time limit")


# POINT

class Undrawable(ValueError):
    """A point whose network or spirals cannot be built."""


@dataclasses.dataclass(frozen=True)
class Point:
    network: str
    drive: str
    values: dict              # variable name to value
    amplifier: Amplifier
    l0: spiral.Spiral
    l1: spiral.Spiral
    area: dict                # um2, by part, and the block's bounding estimate as "block"


def drain_mim(total, switch_width):
    """MIM that tops the switch's own drain capacitance up to total, or none when it is too small."""
    value = total - DRAIN_CAPACITANCE * switch_width
    return value if value >= bench.MIM_MIN else 0.0


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def draw_spiral(henry, width):
    """The spiral of that inductance and width with the smallest outer size, over every turn count."""
    width = snap(width, spiral.WIDTH_GRID)
    found = []
    for turns in range(1, MAX_TURNS + 1):
        try:
            coil = spiral.for_inductance(henry, width, turns)
        except spiral.SpiralError:
            continue
        found.append((coil.outer_diameter, turns, coil))
    if not found:
        raise Undrawable(f"no spiral of {henry * 1e9:.3g} nH at w = {width} um with 1 to {MAX_TURNS} turns")
    return min(found, key=lambda item: item[:2])[2]


def mim(value, name):
    if value < bench.MIM_MIN:
        raise Undrawable(f"{name} = {value * 1e15:.3g} fF is under the smallest MIM")
    return value


def decode(network, drive, unit, corners, limits):
    """The point that a vector in [0, 1] stands for.

    The bias resistor is the one asked for here. The search caps it with the bias cell's output
    resistance (gate_drive) before the point is simulated.
    """
    names = variables(network, drive, limits)
    if len(unit) != len(names):
        raise SearchError(f"{len(unit)} coordinates for {len(names)} variables")
    values = {variable.name: variable.value(x) for variable, x in zip(names, unit)}
    values["switch_width"] = max(bench.FINGER_WIDTH, snap(values["switch_width"], bench.FINGER_WIDTH))

    c1, c2, c3 = mim(values["c1"], "c1"), mim(values["c2"], "c2"), mim(values["c3"], "c3")
    c0 = drain_mim(values["c0"], values["switch_width"])
    c4 = 0.0
    if network == "bypass":
        c4 = mim(1 / ((2 * math.pi * F0 * values["trap_ratio"]) ** 2 * values["l1"]), "c4")
    l0 = draw_spiral(values["l0"], values["l0_width"])
    l1 = draw_spiral(values["l1"], values["l1_width"])

    extra = {}
    if drive == "ac":
        values["coupling"] = mim(values["coupling"], "coupling")
        values["feed_length"] = snap(values["feed_length"], tech.GRID * tech.DBU)
        extra = {name: values[name] for name in ("coupling", "bias_resistor", "feed_length", "feed_segments",
                                                 "replica_fingers")}
    try:
        amplifier = Amplifier(network, drive, values["switch_width"], 0.0, c0, c1, c2, c3,
                              inductor(l0, corners), inductor(l1, corners), c4=c4, **extra)
        return Point(network, drive, values, amplifier, l0, l1, area(amplifier, l0, l1))
    except (BenchError, SizeError) as error:
        raise Undrawable(str(error)) from None


def inductor(coil, corners):
    return Inductor(coil.inductance(), {name: coil.series_resistance(corner.inductor_q, corner.temp)
                                        for name, corner in corners.items()})


# GATE DRIVE

_bias_points = {}
_thresholds = {}


def bias_points(cells, corners, folder):
    """The bias cell's BiasPoint at each corner, each found once in a process."""
    from ..benches import drive as gate_drive_bench

    found = {}
    for corner in corners:
        key = (cells["classe_bias"], corner)
        if key not in _bias_points:
            _bias_points[key] = gate_drive_bench.bias_point(cells, corner, Path(folder) / "bias")
        found[corner.name] = _bias_points[key]
    return found


def gate_drive(point, corners, limits, folder):
    """The point with its bias resistor capped, and the drawn gate cells that its bench takes.

    The cap holds the bias time, with the bias cell's output resistance, under the limit at every
    corner of the specification. The preset is the bias cell's output at the search corner.
    """
    from ..benches import drive as gate_drive_bench

    amplifier = point.amplifier
    if amplifier.drive != "ac":
        return point, None
    cells = gate_drive_bench.point_drive(amplifier)
    outputs = bias_points(cells, corners.values(), folder)
    load = bench.gate_load(cells["classe_cc"].capacitance_pf() * 1e-12, amplifier.switch_width)
    ohm, _ = capped_resistor(amplifier.bias_resistor, {name: found.resistance for name, found in outputs.items()},
                             load, corners.values(), bias_time_limit(limits))
    amplifier = dataclasses.replace(amplifier, bias_resistor=ohm)
    cells = gate_drive_bench.point_drive(amplifier)
    search_corner = corners[SEARCH_CORNER]
    gate = gate_drive_bench.gate_cells(cells, [search_corner], folder, points=outputs)
    values = dict(point.values, bias_resistor=ohm)
    point = dataclasses.replace(point, values=values, amplifier=amplifier, area=area(amplifier, point.l0, point.l1))
    return point, gate


def threshold(width, corner, folder):
    """The switch's constant-current threshold at a corner, V, found once in a process for each width."""
    from ..benches import drive as gate_drive_bench
    from ..benches import ngspice
    from ..blocks.classe_base import switch

    key = (width, corner)
    if key not in _thresholds:
        cell = switch(width)
        folder = Path(folder) / "threshold"
        ngspice.run_deck(folder, "threshold.cir", gate_drive_bench.threshold_deck(cell, corner), columns=None)
        try:
            vgs, waves = levels.read(folder / "sweep.txt", ["id"], scale="v-sweep")
            _thresholds[key] = levels.threshold(vgs, waves["id"], cell.width, cell.length)
        except levels.MeasureError as error:
            raise BenchError(f"threshold: {error}") from None
    return _thresholds[key]


# AREA
# The spirals stand side by side, GAP apart, and the other cells are packed edge to edge in a strip
# as wide as the spirals, GAP below them. The wiring between the cells is not counted.

def mim_box(farad, name="classe_mim"):
    """Drawn width and height of mim_array's array for farad, um."""
    from ..blocks.classe_base import mim_array

    array = mim_array(name, farad)
    margin = tech.RULES["MIM.c"]
    width = array.columns * array.unit_width + (array.columns - 1) * array.spacing + 2 * margin
    height = array.rows * array.unit_length + (array.rows - 1) * array.spacing + 2 * margin
    return width, height


@functools.lru_cache(maxsize=None)
def drawn_box(cell):
    """Width and height of a primitive as drawn, um; a draw of each cell takes under 0.2 s."""
    layout = tech.new_layout()
    box = cell.draw(layout, top=True).bbox()
    return box.width() * tech.DBU, box.height() * tech.DBU


def area(amplifier, l0, l1):
    """Area by part, um2, and the block's bounding rectangle as "block"."""
    from ..blocks.classe_base import switch
    from ..blocks.gate_drive import ClasseBias, bias_resistor, clamp
    from ..blocks.inverter import ClasseInverter

    first, second = spiral_box(l0), spiral_box(l1)
    mims = [mim_box(getattr(amplifier, name)) for name in ("c0", "c1", "c2", "c3", "c4", "coupling")
            if getattr(amplifier, name)]
    drive = []
    if amplifier.drive == "ac":
        bias = (ClasseBias(feed_length=round(amplifier.feed_length, 3), feed_segments=amplifier.feed_segments,
                           replica_fingers=amplifier.replica_fingers) if amplifier.drawn_bias else ClasseBias())
        drive = [drawn_box(cell) for cell in (bias, bias_resistor(amplifier.bias_resistor),
                                              clamp(amplifier.coupling * 1e12), ClasseInverter())]
    switch_box = drawn_box(switch(amplifier.switch_width))
    parts = {
        "l0": first[0] * first[1],
        "l1": second[0] * second[1],
        "capacitors": sum(w * h for w, h in mims),
        "switch": switch_box[0] * switch_box[1],
        "drive": sum(w * h for w, h in drive),
    }
    strip = mims + drive + [switch_box]
    width = max(first[0] + GAP + second[0], max(w for w, _ in strip))
    height = max(max(h for _, h in strip), (parts["capacitors"] + parts["switch"] + parts["drive"]) / width)
    parts["block"] = width * (max(first[1], second[1]) + GAP + height)
    return parts


# SCORE

def score(point, figures, limits, turn_on=None, threshold=None, gates=None):
    """PAE at the search corner, less a penalty for each binding row that the point misses.

    With turn_on, the drain voltage at turn-on over vdd is held under it as well, and with the
    switch's threshold, the gate's low level under it by GATE_MARGIN. With the gate's levels at
    every corner (gate_levels), each of them is held so, the search corner's among them.
    """
    if not figures.settled:
        return VOID - min(10 * max(figures.drift), VOID - FAIL)
    value = figures.pae
    if turn_on is not None:
        value -= PER_TURN_ON * max(0.0, figures.turn_on - turn_on)
    value -= PER_DB * max(0.0, limits.pout_dbm - figures.pout_dbm)
    value -= PER_AREA * max(0.0, point.area["block"] / limits.area_um2 - 1)
    value -= PER_VOLT * max(0.0, figures.peak - limits.peak_v)
    if gates is not None:
        value -= PER_GATE * gate_over(gates)
    elif threshold is not None:
        value -= PER_GATE * max(0.0, figures.gate_low - (threshold - GATE_MARGIN))
    return max(value, FLOOR)


def meets(point, figures, limits):
    """Every row that one run can judge, at its own limit."""
    return (figures.settled and figures.pout_dbm >= limits.pout_dbm and figures.pae >= limits.pae_pct
            and figures.peak <= limits.peak_v and point.area["block"] <= limits.area_um2)


# RECORD

def record(point, figures, gate=None, low=None):
    """An archive entry of a point, with its figures and, with the drawn drive, its bias time and the gate's
    low level against the switch's threshold at the search corner."""
    amplifier = point.amplifier
    entry = {
        "values": point.values,
        "amplifier": {field.name: getattr(amplifier, field.name) for field in dataclasses.fields(amplifier)
                      if field.name not in ("l0", "l1")},
        "l0": dataclasses.asdict(point.l0) | {"henry": amplifier.l0.henry, "ohm": amplifier.l0.resistance},
        "l1": dataclasses.asdict(point.l1) | {"henry": amplifier.l1.henry, "ohm": amplifier.l1.resistance},
        "area": point.area,
        "figures": None if figures is None else {
            "pout_dbm": figures.pout_dbm, "pout": figures.pout, "pin": figures.pin,
            "pin_rfin": figures.pin_rfin, "pdc": figures.pdc,
            "pae": figures.pae, "de": figures.de, "peak": figures.peak, "turn_on": figures.turn_on,
            "harmonics": list(figures.harmonics), "losses": figures.losses, "switch_rms": figures.switch_rms,
            "settled": figures.settled, "drift": list(figures.drift), "vdd": figures.vdd,
            "gate_low": figures.gate_low, "wall": figures.wall},
    }
    if gate is not None:
        entry["bias"] = {"time_constant": gate.time_constant, "presets": gate.presets}
    if figures is not None and low is not None:
        entry["figures"]["threshold"] = low
    return entry


def gate_levels(point, gate, figures, corners, folder):
    """The gate's low level and the switch's threshold at the three corners and the five crossings.

    The search corner's level is the bench's. Elsewhere the level is estimated from the bias
    cell's output there and the bench's swing under it, scaled with vlo, and at the GATE_RUNS
    corners of the worst estimate it is simulated in a short run (bench.gate_low).
    """
    from ..benches import drive as gate_drive_bench

    amplifier = point.amplifier
    search_corner = corners[SEARCH_CORNER]
    conditions = gate_drive_bench.crossed(corners)
    cells = gate_drive_bench.point_drive(amplifier)
    outputs = bias_points(cells, conditions.values(), folder)
    swing = gate.presets[SEARCH_CORNER] - figures.gate_low
    found = {}
    for name, corner in conditions.items():
        low = figures.gate_low if name == SEARCH_CORNER else outputs[name].voltage - swing * corner.vlo / search_corner.vlo
        found[name] = {"low": low, "threshold": threshold(amplifier.switch_width, corner, folder),
                       "way": "bench" if name == SEARCH_CORNER else "estimate"}
    worst = sorted((name for name in found if name != SEARCH_CORNER),
                   key=lambda name: (found[name]["threshold"] - found[name]["low"], name))[:GATE_RUNS]
    for name in worst:
        corner = conditions[name]
        cells_there = gate_drive_bench.gate_cells(cells, [corner], folder, points=outputs)
        found[name] |= {"low": bench.gate_low(amplifier, corner, Path(folder) / "gate" / name, cells_there),
                        "way": "run"}
    return found


def gate_over(levels_found):
    """Sum over the corners of the gate's low level over the threshold less GATE_MARGIN, V."""
    return sum(max(0.0, found["low"] - (found["threshold"] - GATE_MARGIN)) for found in levels_found.values())


def evaluate(network, drive, unit, corners, limits, folder, turn_on=None):
    """Score and record of one vector.

    A point that cannot be built or run scores FAIL or less, under every run that was simulated, so
    the strategy never prefers a point that it cannot measure.
    """
    from ..benches import drive as gate_drive_bench

    clipped = np.clip(unit, 0.0, 1.0)
    outside = float(np.sum(np.abs(np.asarray(unit) - clipped)))
    try:
        # the spirals' resistance at the crossings too, where the gate's low level is run
        point = decode(network, drive, clipped, gate_drive_bench.crossed(corners), limits)
    except Undrawable as error:
        return FAIL - PER_BOUND * outside, {"error": f"undrawable: {error}"}
    corner = corners[SEARCH_CORNER]
    gate = None
    try:
        point, gate = gate_drive(point, corners, limits, folder)
        figures = bench.simulate(point.amplifier, corner, folder, straight=True, cells=gate)
        low = threshold(point.amplifier.switch_width, corner, folder)
        found = gate_levels(point, gate, figures, corners, folder) if gate is not None else None
    except Undrawable as error:
        return FAIL - PER_BOUND * outside, record(point, None) | {"error": f"undrawable: {error}"}
    except BenchError as error:
        return FAIL, record(point, None, gate) | {"error": f"bench: {error}"}
    value = score(point, figures, limits, turn_on, low, found)
    entry = record(point, figures, gate, low)
    if found is not None:
        entry["gate"] = found
    return (value if value <= VOID else max(value - PER_BOUND * outside, FLOOR)), entry


# OWN STRATEGY
# The evolution strategy of "The CMA Evolution Strategy: A Tutorial" (Hansen), with its default
# weights and rates, maximising the score.

class Strategy:
    def __init__(self, dimension, seed, sigma=0.25):
        self.random = np.random.default_rng(seed)
        self.n = dimension
        self.mean = self.random.uniform(0.25, 0.75, dimension)
        self.sigma = sigma
        self.population = 4 + int(3 * math.log(dimension))
        self.mu = self.population // 2
        weights = math.log(self.mu + 0.5) - np.log(np.arange(1, self.mu + 1))
        self.weights = weights / weights.sum()
        self.mueff = 1 / np.sum(self.weights ** 2)
        n, mueff = self.n, self.mueff
        self.cc = (4 + mueff / n) / (n + 4 + 2 * mueff / n)
        self.cs = (mueff + 2) / (n + mueff + 5)
        self.c1 = 2 / ((n + 1.3) ** 2 + mueff)
        self.cmu = min(1 - self.c1, 2 * (mueff - 2 + 1 / mueff) / ((n + 2) ** 2 + mueff))
        self.damps = 1 + 2 * max(0, math.sqrt((mueff - 1) / (n + 1)) - 1) + self.cs
        self.chin = math.sqrt(n) * (1 - 1 / (4 * n) + 1 / (21 * n * n))
        self.pc = np.zeros(n)
        self.ps = np.zeros(n)
        self.covariance = np.eye(n)
        self.generation = 0

    def ask(self):
        values, vectors = np.linalg.eigh(self.covariance)
        self.scale = np.sqrt(np.maximum(values, 1e-20))
        self.vectors = vectors
        steps = self.random.standard_normal((self.population, self.n))
        return [self.mean + self.sigma * (vectors @ (self.scale * step)) for step in steps]

    def tell(self, candidates, scores):
        order = np.argsort(-np.asarray(scores), kind="stable")
        chosen = np.array([candidates[index] for index in order[:self.mu]])
        previous = self.mean
        self.mean = self.weights @ chosen
        shift = (self.mean - previous) / self.sigma
        inverse_root = self.vectors @ np.diag(1 / self.scale) @ self.vectors.T
        self.ps = (1 - self.cs) * self.ps + math.sqrt(self.cs * (2 - self.cs) * self.mueff) * (inverse_root @ shift)
        self.generation += 1
        norm = np.linalg.norm(self.ps) / math.sqrt(1 - (1 - self.cs) ** (2 * self.generation))
        stalled = norm / self.chin < 1.4 + 2 / (self.n + 1)
        self.pc = (1 - self.cc) * self.pc + stalled * math.sqrt(self.cc * (2 - self.cc) * self.mueff) * shift
        steps = (chosen - previous) / self.sigma
        self.covariance = ((1 - self.c1 - self.cmu) * self.covariance
                           + self.c1 * (np.outer(self.pc, self.pc)
                                        + (not stalled) * self.cc * (2 - self.cc) * self.covariance)
                           + self.cmu * (steps.T * self.weights) @ steps)
        self.sigma *= math.exp((self.cs / self.damps) * (norm / self.chin - 1))
        self.sigma = min(self.sigma, 1.0)


class Own:
    """Our strategy from the best of EXPLORE populations: the design starts first, then uniform draws."""

    name = "own"

    def __init__(self, dimension, seed, first):
        self.strategy = Strategy(dimension, seed)
        self.draws = [np.asarray(unit, dtype=float) for unit in first]
        self.draws += [self.strategy.random.uniform(0.0, 1.0, dimension)
                       for _ in range(EXPLORE * self.strategy.population - len(self.draws))]
        self.best = None

    @property
    def sigma(self):
        return self.strategy.sigma

    def ask(self):
        if self.draws:
            batch, self.draws = self.draws[:self.strategy.population], self.draws[self.strategy.population:]
            return batch, "draw"
        return self.strategy.ask(), "strategy"

    def tell(self, candidates, scores, phase):
        for candidate, value in zip(candidates, scores):
            if self.best is None or value > self.best[0]:
                self.best = (value, np.asarray(candidate))
        if phase == "draw":
            if not self.draws:
                self.strategy.mean = np.clip(self.best[1], 0.0, 1.0)
            return
        if len(candidates) == self.strategy.population:
            self.strategy.tell(candidates, scores)


def cma_module():
    # cma warns on import when matplotlib is missing, which the search does not need
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        import cma
    return cma


class Restarts:
    """cma's CMA-ES in the unit cube, minimising the negated score, with IPOP restarts.

    The first run is centred on the first design start, and every design start is injected into
    its first population. Each restart doubles the population and starts from a uniform draw. cma draws
    from our own generator, so a seed gives the same candidates whatever else the process does.
    """

    name = "cma"

    def __init__(self, dimension, seed, first):
        self.cma = cma_module()
        self.seed = seed
        self.n = dimension
        self.random = np.random.default_rng(seed)
        self.restarts = 0
        self.population = 4 + int(3 * math.log(dimension))
        self.begin(np.asarray(first[0], dtype=float))
        self.strategy.inject([np.asarray(unit, dtype=float) for unit in first], force=True)

    def begin(self, start):
        normal = np.random.default_rng([self.seed, self.restarts])
        options = {"bounds": [0, 1], "seed": 1000 * self.seed + self.restarts + 1, "popsize": self.population,
                   "verbose": -9, "verb_log": 0, "verb_disp": 0,
                   "randn": lambda *shape: normal.standard_normal(shape)}
        self.strategy = self.cma.CMAEvolutionStrategy(list(start), SIGMA, options)

    @property
    def sigma(self):
        return float(self.strategy.sigma)

    def ask(self):
        return [np.asarray(candidate, dtype=float) for candidate in self.strategy.ask()], f"cma{self.restarts}"

    def tell(self, candidates, scores, phase):
        if len(candidates) != self.population:
            return
        self.strategy.tell(candidates, [-value for value in scores])
        if self.strategy.stop():
            self.restarts += 1
            self.population *= 2
            self.begin(self.random.uniform(0.0, 1.0, self.n))


def worker_start():
    """Each worker takes a temporary folder of its own, because the kit's PCell loader writes fixed names."""
    os.environ["TMPDIR"] = tempfile.mkdtemp(prefix="search-worker-")
    tempfile.tempdir = None


def evaluate_task(task):
    return evaluate(*task)


def search(network, drive, seed, runs, folder, area_limit=None, turn_on=None, resume=False,
           limits_path=spec.LIMITS, log=None, strategy="cma", workers=0):
    """Run a fixed number of evaluations from a fixed seed and write every one to folder/archive.jsonl.

    With resume, the runs already in the archive are replayed instead of simulated, in order, and
    their scores are told to the strategy again. Each replayed candidate must be the one that the
    strategy asks for again, so a longer search from the same seed gives the same archive as one run
    straight through. With workers, each population is simulated in that many processes.
    """
    if runs < 1:
        raise SearchError(f"{runs} runs")
    if turn_on is not None and not 0 <= turn_on < 1:
        raise SearchError(f"turn-on share {turn_on}")
    if strategy not in STRATEGIES:
        raise SearchError(f"no strategy {strategy!r}, only {', '.join(STRATEGIES)}")
    corners = spec.corners(limits_path)
    limits = bench.limits(limits_path)
    if area_limit is not None:
        if area_limit > limits.area_um2:
            raise SearchError(f"area limit {area_limit} um2 is looser than the row's {limits.area_um2}")
        limits = dataclasses.replace(limits, area_um2=float(area_limit))
    names = variables(network, drive, bench.limits(limits_path))
    first = starts(network, drive, corners, bench.limits(limits_path))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    archive = folder / "archive.jsonl"
    done = {}
    if resume and archive.is_file():
        done = {entry["run"]: entry for entry in read_archive(archive)}
        if sorted(done) != list(range(1, len(done) + 1)):
            raise SearchError(f"{archive}: runs are not 1 to {len(done)}")
        for entry in done.values():
            if ((entry.get("seed"), entry.get("turn_on_limit"), entry.get("area_limit"), entry.get("strategy"))
                    != (seed, turn_on, area_limit, strategy)):
                raise SearchError(f"{archive}: run {entry['run']} is of another search")
    elif archive.is_file() and archive.stat().st_size:
        # a second start of the same search would empty the archive that the first is writing
        raise SearchError(f"{archive} holds runs already; --resume goes on from them, or remove the folder")
    else:
        archive.write_text("")
    chooser = (Restarts if strategy == "cma" else Own)(len(names), seed, first)
    best = None
    count = 0
    pool = None
    if workers > 1:
        pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"), initializer=worker_start)

    def run_batch(candidates, phase):
        nonlocal best, count
        numbers = list(range(count + 1, count + len(candidates) + 1))
        count += len(candidates)
        for number, candidate in zip(numbers, candidates):
            if number in done and not np.allclose(done[number]["unit"], candidate, rtol=0, atol=1e-12):
                raise SearchError(f"{archive}: run {number} is not the candidate that seed {seed} asks for")
        tasks = [(network, drive, candidate, corners, limits, folder / "run" / f"{index:03d}", turn_on)
                 for index, (number, candidate) in enumerate(zip(numbers, candidates)) if number not in done]
        if pool is not None and len(tasks) > 1:
            fresh = iter(pool.map(evaluate_task, tasks))
        else:
            fresh = (evaluate_task(task) for task in tasks)
        scores = []
        for number, candidate in zip(numbers, candidates):
            if number in done:
                entry = done[number]
                value = entry["score"]
            else:
                value, entry = next(fresh)
                entry |= {"run": number, "seed": seed, "strategy": strategy, "phase": phase, "score": value,
                          "unit": [float(x) for x in candidate]}
                if turn_on is not None:
                    entry["turn_on_limit"] = turn_on
                if area_limit is not None:
                    entry["area_limit"] = area_limit
                with open(archive, "a") as stream:
                    stream.write(json.dumps(entry) + "\n")
            if best is None or value > best[0]:
                best = (value, entry)
            scores.append(value)
        return scores

    try:
        while count < runs:
            candidates, phase = chooser.ask()
            candidates = candidates[:runs - count]
            chooser.tell(candidates, run_batch(candidates, phase), phase)
            if log:
                print(f"{network}/{drive} seed {seed} {strategy}: {count} runs, best {best[0]:.2f},"
                      f" sigma {chooser.sigma:.3f}", file=log, flush=True)
    finally:
        if pool is not None:
            pool.shutdown()
    return best


# ARCHIVES

def read_archive(path):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no archive")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise SearchError(f"{path}:{number}: unparsed line") from None
        if not isinstance(entry, dict) or "score" not in entry or "run" not in entry:
            raise SearchError(f"{path}:{number}: no score or run")
        entries.append(entry)
    if not entries:
        raise SearchError(f"{path}: empty")
    return entries


def amplifier_of(entry):
    """The amplifier of an archive entry."""
    try:
        fields = dict(entry["amplifier"])
        coils = {name: Inductor(entry[name]["henry"], dict(entry[name]["ohm"])) for name in ("l0", "l1")}
        return Amplifier(l0=coils["l0"], l1=coils["l1"], **fields)
    except (KeyError, TypeError) as error:
        raise SearchError(f"run {entry.get('run', '?')}: no amplifier in the entry ({error})") from None


def best_entry(entries):
    """The entry of highest score, the earlier run on a tie."""
    if not entries:
        raise SearchError("no entries")
    return max(entries, key=lambda entry: (entry["score"], -entry["run"]))


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.sizing.search")
    parser.add_argument("network", choices=("base", "bypass"))
    parser.add_argument("drive", choices=("ac", "dc"))
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--runs", type=int, required=True)
    parser.add_argument("--strategy", choices=STRATEGIES, default="cma")
    parser.add_argument("--workers", type=int, default=1, help="processes that simulate a population, one ngspice each")
    parser.add_argument("--area", type=float, help="area limit in um2, at most the row's")
    parser.add_argument("--turn-on", type=float, help="largest drain voltage at turn-on, as a share of vdd")
    parser.add_argument("--resume", action="store_true", help="replay the runs already in the archive")
    parser.add_argument("--folder", type=Path)
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("at least one worker")
    name = f"{options.network}-{options.drive}-{options.strategy}-seed{options.seed}"
    name += f"-area{int(options.area)}" if options.area else ""
    name += f"-zvs{options.turn_on:g}" if options.turn_on is not None else ""
    folder = options.folder or bench.RUNS / name
    value, entry = search(options.network, options.drive, options.seed, options.runs, folder,
                          area_limit=options.area, turn_on=options.turn_on, resume=options.resume, log=sys.stdout,
                          strategy=options.strategy, workers=options.workers)
    figures = entry.get("figures") or {}
    print(f"best score {value:.2f}, PAE {figures.get('pae', float('nan')):.2f}%, run {entry['run']}, in {folder}")


if __name__ == "__main__":
    main()
