"""Gate drive testbench: the switch and network of classe_base with its coupling MIM, bias cell, bias resistor,
clamp and enable inverter, driven by the LO."""

import argparse
import dataclasses
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice, spec
from .ngspice import number
from .spec import Corner
from ..blocks.gate_drive import ClasseBias, bias_resistor, clamp
from ..blocks.inverter import ClasseInverter
from ..cell import SizeError
from ..measure import devices as soa
from ..measure import gate as measure
from ..measure import rf
from ..measure.rf import F0, MEASURED, STEP, BenchError
from ..sizing import bench
from ..sizing.bench import EDGE
from ..study.networks import DUTY, RLOAD

RUNS = Path("build", "drive")
PERIOD = 1 / F0
COUNTER = 1e-12               # F, charge counters of the pin currents
LO_START = 2 * PERIOD         # s, the LO starts with en low
ENABLE_AT = 8 * PERIOD        # s, en rises with the LO running
DISABLE_PERIODS = 16          # en falling to the LO stopping
TAIL_PERIODS = 8              # after the LO stops
POWERDOWN_PERIODS = 60
SETTLE_TAUS = 5               # bias time constants from en to the early window
# The bias cell's own output resistance adds to the bias resistor, so the run is set from twice
# the estimate and the windows from the time constant fitted on the run itself.
TAU_MARGIN = 2.0
DUTIES = (0.38, DUTY, 0.42)   # the LO's duty at rfin, as the interface allows
SWEEP_STEP = 2e-3             # V, threshold sweep
OPTIONS = ".options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8 klu"

# STATES OUTSIDE THE INTERFACE, from a preset bias with en high
OUTSIDE_SETTLE = 60           # periods ahead of the stop or hold
STOP = 400e-9                 # s, LO stopped low
HOLDS = (1.25e-9, 2.5e-9, 3.75e-9, 5e-9, 7.5e-9)   # s, LO held high
RESTART_PERIODS = 40
STOPPED_WINDOW = 100e-9       # s, end of the stop over which the vdd current is read

INSIDE = ("LO start, en low", "en rising", "steady", "en falling", "LO stop, en low", "power-down")
OUTSIDE = ("LO stopped 400 ns", "LO held high")
SWITCH = "classe_switch XM1"
# The switch's card gives VDB_MAX 1.6 V against VDS_MAX 3.0 V with the source on the bulk, so its
# drain to bulk is printed and listed as an open question, not gated.
OPEN_QUESTION = {(SWITCH, "VDB"): "open question, printed against the card"}

# CROSSINGS of the corners, run outside CI (name, MOS, supply, temperature, res, cap, family)
CROSSINGS = (
    ("slow_cold", "ss", 0.45, -40, "wcs", "wcs", "slow_hot"),
    ("fast_hot_low", "ff", 0.45, 85, "typ", "typ", "slow_hot"),
    ("fast_hot_high", "ff", 0.55, 85, "bcs", "bcs", "fast_cold"),
    ("slow_bcs", "ss", 0.45, 85, "bcs", "bcs", "slow_hot"),
    ("fast_wcs", "ff", 0.55, -40, "wcs", "wcs", "fast_cold"),
)
PINS = {"vdd": "qdd", "vlo": "qlo", "rfin": "qgen", "en": "qen"}
SOURCES = {"vdd": "Vdd", "vlo": "Vlo", "rfin": "Vgen", "en": "Ven"}
EXTRACTED = Path("build", "extracted")
EXTRACTED_CELLS = ("classe_bias", "classe_rb", "classe_clamp", "classe_inv", "classe_cc")


def conditions(path=spec.LIMITS):
    """The specification's three corners and the five crossings, by name.

    A crossing takes vlo and inductor_q from the corner whose supply it shares.
    """
    return crossed(spec.corners(path))


def crossed(corners):
    """The corners and the five crossings made from them, by name."""
    found = dict(corners)
    for name, process, vdd, temp, res, cap, family in CROSSINGS:
        base = found[family]
        found[name] = Corner(name, process, vdd, temp, res, cap, base.vlo, base.inductor_q)
    return found


@dataclasses.dataclass(frozen=True)
class Bounds:
    drain: float              # V, most of the switch's drain, the vswitch_peak rows
    powerdown: float          # A, most with en low


def bounds(path=spec.LIMITS):
    rows = {entry.get("name"): entry for entry in spec.read_limits(path).get("spec", [])}
    try:
        drain = float(rows["vswitch_peak"]["max"])
        powerdown = float(rows["powerdown_current"]["max"]) * 1e-9
        transient = float(rows["vswitch_peak_transient"]["max"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no row or bound {error}") from None
    return Bounds(min(drain, transient), powerdown)


# CELLS

@dataclasses.dataclass(frozen=True)
class Drive:
    """The cells of classe_base: the gate drive and the network that loads the switch."""

    cells: dict               # cell name to primitive
    netlists: dict = dataclasses.field(default_factory=dict)  # cell name to an extracted subcircuit's text

    def __getitem__(self, name):
        return self.cells[name]

    def time_constant(self, corner):
        """Bias resistor times the gate's capacitance at the MIM's largest corner, s."""
        return self["classe_rb"].ohm(corner.res) * bench.gate_load(self["classe_cc"].capacitance_pf() * 1e-12,
                                                                   self["classe_switch"].width)

    def instances(self):
        # The coupling MIM's bottom plate takes the LO, which the 50 ohm source drives
        return ["Xsw d g 0 classe_switch",
                "Xl0 vdd d 0 classe_l0",
                "Xc0 d 0 classe_c0",
                "Xc1 d x classe_c1",
                "Xc2 x 0 classe_c2",
                "Xl1 x out 0 classe_l1",
                "Xc3 out 0 classe_c3",
                f"Rload out 0 {number(RLOAD)}",
                *self.gate_instances(),
                "Xcc g rfin classe_cc"]

    @staticmethod
    def gate_instances():
        return ["Xrb g bias 0 classe_rb", "Xbias en pd bias 0 classe_bias", "Xclamp g pd 0 classe_clamp",
                "Xinv en pd vlo 0 classe_inv"]

    def subcircuits(self, names=None):
        return [self.netlists.get(name) or self[name].spice() for name in (names or self.cells)]

    def devices(self):
        """Every MOS device of the instances, on the top-level nets, from the cells' own subcircuits."""
        found = []
        for line in self.instances():
            words = line.split()
            if not words[0].startswith("X"):
                continue
            cell = self[words[-1]]
            nets = dict(zip(cell.ports, words[1:-1]))
            for device in cell.spice().splitlines():
                parts = device.split()
                if len(parts) < 6 or not parts[0].startswith("XM") or parts[5] not in soa.CARDS:
                    continue
                terminals = [nets.get(node) for node in parts[1:5]]
                if None in terminals:
                    raise BenchError(f"{cell.name} {parts[0]}: a terminal is on an inner net, which the bench"
                                     " does not write out")
                found.append(soa.Device(f"{cell.name} {parts[0]}", parts[5], *terminals))
        return found

    def extracted(self, folder=EXTRACTED):
        """The same drive with the gate drive cells and the coupling MIM as signoff extract wrote them."""
        netlists = {}
        for name in EXTRACTED_CELLS:
            path = Path(folder, f"{name}.spice")
            if not path.is_file():
                raise BenchError(f"{path}: no extracted netlist (signoff extract signoff/classe_base.toml {name})")
            text = path.read_text()
            if f".subckt {name} " not in text:
                raise BenchError(f"{path}: holds no subcircuit {name}")
            netlists[name] = text
        return dataclasses.replace(self, netlists=netlists)


def drawn():
    """The cells of classe_base as drawn now."""
    from ..blocks import classe_base
    return Drive(dict(classe_base.CELLS))


# SCHEDULES

@dataclasses.dataclass(frozen=True)
class Schedule:
    """The LO's pulses, en and the windows of one run."""

    name: str
    stop: float               # s
    pulses: tuple = ()        # (rise, width at half height) of each LO pulse, s
    enable: tuple = ()        # (time, share of vlo) corners of en, s
    preset: bool = False      # gate and bias start at the bias cell's output
    states: tuple = ()        # (state, start, stop) windows, s
    marks: tuple = ()         # (name, time) pairs, s


def periodic(first, last, duty):
    return tuple((index * PERIOD, duty * PERIOD) for index in range(first, last))


def sequence(periods, duty):
    """LO starting with en low, en rising, periods to settle, en falling and the LO stopping.

    en falls after periods whole periods, and the steady window is the last
    MEASURED periods before that.
    """
    fall = periods * PERIOD
    lo_stop = fall + DISABLE_PERIODS * PERIOD
    stop = lo_stop + TAIL_PERIODS * PERIOD
    steady = fall - MEASURED * PERIOD
    if not steady > ENABLE_AT:
        raise BenchError(f"{periods} periods leave no steady window after en rises")
    return Schedule(
        f"sequence_{round(100 * duty)}", stop,
        pulses=periodic(round(LO_START / PERIOD), round(lo_stop / PERIOD), duty),
        enable=((ENABLE_AT, 0.0), (ENABLE_AT + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)),
        states=(("LO start, en low", 0.0, ENABLE_AT), ("en rising", ENABLE_AT, steady), ("steady", steady, fall),
                ("en falling", fall, lo_stop), ("LO stop, en low", lo_stop, stop)),
        marks=(("fall", fall), ("duty", duty)))


def powerdown(running):
    stop = POWERDOWN_PERIODS * PERIOD
    return Schedule("powerdown" if running else "powerdown_low", stop,
                    pulses=periodic(0, POWERDOWN_PERIODS, DUTY) if running else (),
                    states=(("power-down", 0.0, stop),))


def stopped():
    """en high, the LO stopped low for STOP and restarted."""
    stop_at = OUTSIDE_SETTLE * PERIOD
    restart = round((stop_at + STOP) / PERIOD)
    end = (restart + RESTART_PERIODS) * PERIOD
    return Schedule("stop", end, pulses=periodic(0, OUTSIDE_SETTLE, DUTY) + periodic(restart, restart + RESTART_PERIODS, DUTY),
                    enable=((0.0, 1.0),), preset=True, states=(("LO stopped 400 ns", stop_at, end),),
                    marks=(("event", stop_at), ("held", restart * PERIOD - STOPPED_WINDOW),
                           ("released", restart * PERIOD)))


def held(hold):
    """en high, the LO held high for hold from a rising edge, then running again from the next whole period
    that leaves it low for at least its usual low time."""
    rise = OUTSIDE_SETTLE * PERIOD
    restart = math.ceil((rise + hold + (1 - DUTY) * PERIOD) / PERIOD - 1e-9)
    end = (restart + RESTART_PERIODS) * PERIOD
    pulses = periodic(0, OUTSIDE_SETTLE, DUTY) + ((rise, hold),) + periodic(restart, restart + RESTART_PERIODS, DUTY)
    return Schedule(f"held_{hold * 1e12:.0f}ps", end, pulses=pulses, enable=((0.0, 1.0),), preset=True,
                    states=(("LO held high", rise, end),),
                    marks=(("event", rise), ("held", rise), ("released", rise + hold), ("hold", hold)))


def mark(schedule, name):
    return dict(schedule.marks)[name]


# DECKS

def models(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return [f".lib {root}/cornerMOShv.lib mos_{corner.process}",
            f".lib {root}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {root}/cornerCAP.lib cap_{corner.cap}",
            f".lib {root}/cornerRES.lib res_{corner.res}",
            f".include {Path('models', 'inductor2.lib').resolve()}",
            f".param inductor_q={number(corner.inductor_q)}",
            f".temp {number(corner.temp)}"]


def lo_corners(pulses, high):
    """Corners of a piecewise-linear LO from its pulses, each edge EDGE long."""
    points = [(0.0, 0.0)]
    for rise, width in pulses:
        if not width > EDGE or rise < points[-1][0]:
            raise BenchError(f"LO pulse of {width} s at {rise} s overlaps the one before or is too short")
        points += [(rise, 0.0), (rise + EDGE, high), (rise + width, high), (rise + width + EDGE, 0.0)]
    return [point for index, point in enumerate(points) if index == 0 or point[0] > points[index - 1][0]]


def pwl(name, plus, corners):
    """A voltage source from (time, volt) corners, written eight pairs a line; a volt given as text, such as
    {vlo}, is written as it stands."""
    pairs = [f"{number(time)} {value if isinstance(value, str) else number(value)}" for time, value in corners]
    lines = [f"{name} {plus} 0 pwl("]
    lines += ["+ " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]
    lines.append("+ )")
    return lines


def enable_corners(enable, high):
    if not enable:
        return [(0.0, 0.0)]
    return [(time, share * high) for time, share in enable]


def columns(drive):
    nets = sorted({net for device in drive.devices() for net in (device.d, device.g, device.s, device.b)} - {"0"})
    return tuple(f"v({net})" for net in nets) + tuple(f"v({node})" for node in PINS.values())


def deck(drive, corner, schedule, preset=None):
    """One run of the gate drive on a schedule; preset is the bias cell's output where the schedule asks."""
    if schedule.preset and preset is None:
        raise BenchError(f"{schedule.name} starts from a preset bias, and none was given")
    vlo = corner.vlo
    lines = [f"* classe_base gate drive at {corner.name}, {schedule.name}", ""]
    lines += models(corner) + [""]
    lines += drive.subcircuits()
    lines += ["* SUPPLIES AND CONTROLS", f"Vdd vdd 0 {number(corner.vdd)}", f"Vlo vlo 0 {number(vlo)}"]
    lines += pwl("Ven", "en", enable_corners(schedule.enable, vlo))
    lines += ["", "* LO FROM 50 OHM"]
    lines += pwl("Vgen", "gen", lo_corners(schedule.pulses, vlo)) if schedule.pulses else ["Vgen gen 0 0"]
    lines += [f"Rgen gen rfin {number(RLOAD)}", "", "* GATE DRIVE AND SWITCH"]
    lines += drive.instances()
    lines += ["", "* CHARGE COUNTERS"]
    for pin, node in PINS.items():
        lines += [f"F{node} 0 {node} {SOURCES[pin]} 1", f"C{node} {node} 0 {number(COUNTER)}"]
    initial = [f"v({node})=0" for node in PINS.values()]
    if schedule.preset:
        initial += [f"v(g)={number(preset)}", f"v(bias)={number(preset)}"]
    waves = columns(drive)
    lines += ["", ".ic " + " ".join(initial), OPTIONS,
              f".tran {number(STEP)} {number(schedule.stop)} 0 {number(STEP)}",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "run", "linearize " + " ".join(waves), "wrdata wave.txt " + " ".join(waves),
              f"echo {ngspice.DONE}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def operating_deck(drive, corner, enabled=False):
    """The circuit with rfin held low at its operating point, en low or high, pin currents written out."""
    schedule = Schedule("enabled", PERIOD, enable=((0.0, 1.0),)) if enabled else powerdown(False)
    lines = deck(drive, corner, schedule).splitlines()
    cut = lines.index("* CHARGE COUNTERS")
    lines = lines[:cut] + [".control", "set num_threads=1", "set numdgt=12", "op",
                           *(f"let {pin} = i({source})" for pin, source in SOURCES.items()),
                           "wrdata operating.txt " + " ".join(SOURCES), f"echo {ngspice.DONE}",
                           ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_currents(drive, corner, folder, enabled=False):
    """Pin currents with rfin low at the operating point, A, sign as ngspice gives it."""
    folder = Path(folder)
    ngspice.run_deck(folder, "operating.cir", operating_deck(drive, corner, enabled), columns=None)
    return dict(zip(SOURCES, operating_values(folder / "operating.txt", len(SOURCES))))


def enable_periods(drive, corner):
    """Whole periods from the start to en falling: settling, the early window and the late one."""
    tau = TAU_MARGIN * drive.time_constant(corner)
    gap = max(MEASURED, math.ceil(tau * F0 - 1e-9))
    return math.ceil((ENABLE_AT + SETTLE_TAUS * tau) * F0) + gap + 2 * MEASURED


def threshold_deck(switch, corner):
    """The switch alone with its drain at vdd and its gate swept, for the constant-current threshold."""
    lines = [f"* threshold of {switch.name} at {corner.name}", ""] + models(corner) + [""]
    lines += [switch.spice(), f"Vd d 0 {number(corner.vdd)}", "Vg g 0 0", f"Xsw d g 0 {switch.name}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              f"dc Vg 0 1.2 {number(SWEEP_STEP)}", "let id = -i(Vd)", "wrdata sweep.txt id",
              f"echo {ngspice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

@dataclasses.dataclass(frozen=True)
class BiasPoint:
    voltage: float            # V, unloaded output
    resistance: float         # ohm, output resistance
    current: float            # A, drawn from en


@dataclasses.dataclass(frozen=True)
class Steady:
    duty: float
    bias: float               # V, gate's mean with en high
    drift: float
    low: float                # V, least gate voltage over the measured periods
    high: float


@dataclasses.dataclass(frozen=True)
class Outside:
    case: str
    drain: float              # V, greatest drain voltage from the stop or hold on
    gate: float               # V, greatest gate voltage from the stop or hold on
    supply: float             # A, mean current drawn from vdd at the end of the stop or over the hold
    stresses: tuple


@dataclasses.dataclass(frozen=True)
class Result:
    corner: str
    threshold: float          # V
    cell: BiasPoint           # the bias cell alone at en high
    steady: tuple             # Steady at each duty
    settling: float           # s, en at half vlo to the gate's mean within 10 %, duty 0.4
    edge: float               # V, greatest drain voltage from en rising to en falling, duty 0.4
    tau: float                # s, bias time constant fitted on the duty 0.4 run
    peaks: dict               # state to its greatest (drain, gate) voltages over the duties, V
    stresses: tuple           # every device's worst voltages in each state within the interface
    powerdown_gate: float     # V
    powerdown: object         # measure.PowerDown
    floors: dict              # run name to the rfin current, which has no DC path, A
    outside: tuple            # Outside of each state outside the interface


def _run(folder, text, names):
    ngspice.run_deck(folder, "bench.cir", text, columns=None)
    times, waves = measure.read(folder / "wave.txt", names)
    (folder / "wave.txt").unlink()
    return times, waves


def nodes(waves):
    """Node voltages by net, from the wave's v() columns."""
    return {name[2:-1]: values for name, values in waves.items() if name.startswith("v(")}


def window_peak(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise BenchError(f"no sample from {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return float(values[inside].max())


def state_stresses(times, waves, devices, schedule):
    found = []
    for state, start, stop in schedule.states:
        for row in soa.stresses(times, nodes(waves), devices, start, stop):
            found.append((state, row))
    return found


def state_peaks(times, waves, schedule):
    return {state: (window_peak(times, waves["v(d)"], start, stop), window_peak(times, waves["v(g)"], start, stop))
            for state, start, stop in schedule.states}


def run_sequence(drive, corner, schedule, folder):
    times, waves = _run(folder, deck(drive, corner, schedule), columns(drive))
    devices = drive.devices()
    found = {"stresses": state_stresses(times, waves, devices, schedule),
             "peaks": state_peaks(times, waves, schedule)}

    # STEADY FIGURES, up to en falling
    fall = mark(schedule, "fall")
    until = times <= fall + 1e-15
    early, gate, en, drain = times[until], waves["v(g)"][until], waves["v(en)"][until], waves["v(d)"][until]
    tau = max(drive.time_constant(corner), rf.gate_time_constant(early, gate))
    bias, drift = measure.gate_bias(early, gate, tau)
    low, high = measure.gate_levels(early, gate)
    found["steady"] = Steady(mark(schedule, "duty"), bias, drift, low, high)
    found["tau"] = tau
    found["settling"] = measure.bias_settling(early, en, gate, corner.vlo, tau)
    found["edge"] = measure.enable_edge(early, en, drain, corner.vlo)[0]
    return found


def run_powerdown(drive, corner, schedule, folder):
    times, waves = _run(folder, deck(drive, corner, schedule), columns(drive))
    currents = {pin: measure.charge_current(times, waves[f"v({node})"], COUNTER) for pin, node in PINS.items()}
    return {"currents": currents, "gate": measure.powerdown_gate(times, waves["v(g)"]),
            "stresses": state_stresses(times, waves, drive.devices(), schedule)}


def run_outside(drive, corner, schedule, folder, preset):
    times, waves = _run(folder, deck(drive, corner, schedule, preset), columns(drive))
    event = mark(schedule, "event")
    # the counter follows ngspice's sense, which is negative for a source that delivers current
    supply = -measure.charge_between(times, waves[f"v({PINS['vdd']})"], COUNTER, mark(schedule, "held"),
                                     mark(schedule, "released"))
    stresses = tuple(row for _, row in state_stresses(times, waves, drive.devices(), schedule))
    case = schedule.states[0][0]
    if "hold" in dict(schedule.marks):
        case = f"{case} {mark(schedule, 'hold') * 1e9:g} ns"
    return Outside(case, window_peak(times, waves["v(d)"], event, schedule.stop),
                   window_peak(times, waves["v(g)"], event, schedule.stop), supply, stresses)


def schedules(drive, corner):
    periods = enable_periods(drive, corner)
    inside = [sequence(periods, duty) for duty in DUTIES] + [powerdown(True), powerdown(False)]
    return inside, [stopped()] + [held(hold) for hold in HOLDS]


def _sweep(path):
    scale, waves = measure.read(path, ["id"], scale="v-sweep")
    return scale, waves["id"]


def first_job(task):
    """The threshold and the bias cell alone at one condition."""
    drive, corner, folder = task
    try:
        ngspice.run_deck(folder / "threshold", "threshold.cir", threshold_deck(drive["classe_switch"], corner),
                       columns=None)
        vgs, current = _sweep(folder / "threshold" / "sweep.txt")
        switch = drive["classe_switch"]
        return (measure.threshold(vgs, current, switch.width, switch.length),
                bias_point(drive, corner, folder / "bias"))
    except (BenchError, measure.MeasureError) as error:
        return f"{corner.name}: {error}"


def run_job(task):
    drive, corner, schedule, folder, preset = task
    try:
        if schedule.name.startswith("sequence"):
            return run_sequence(drive, corner, schedule, folder)
        if schedule.name.startswith("powerdown"):
            return run_powerdown(drive, corner, schedule, folder)
        return run_outside(drive, corner, schedule, folder, preset)
    except (BenchError, measure.MeasureError) as error:
        return f"{corner.name} {schedule.name}: {error}"


def assemble(name, first, runs):
    """One condition's Result from its first job and its runs by schedule name."""
    threshold, cell = first
    sequences = [runs[key] for key in sorted(runs) if key.startswith("sequence")]
    middle = runs[f"sequence_{round(100 * DUTY)}"]
    peaks = {}
    for found in sequences:
        for state, (drain, gate) in found["peaks"].items():
            known = peaks.get(state, (-math.inf, -math.inf))
            peaks[state] = (max(known[0], drain), max(known[1], gate))
    stresses = [row for found in sequences for row in found["stresses"]]
    power = {"lo_running": runs["powerdown"], "rfin_low": runs["powerdown_low"]}
    stresses += [row for found in power.values() for row in found["stresses"]]
    floors = {run: found["currents"]["rfin"] for run, found in power.items()}
    outside = tuple(found for key, found in sorted(runs.items(), key=lambda item: item[0]) if isinstance(found, Outside))
    return Result(name, threshold, cell, tuple(found["steady"] for found in sequences), middle["settling"],
                  middle["edge"], middle["tau"], peaks, tuple(stresses), power["lo_running"]["gate"],
                  measure.powerdown_current({run: found["currents"] for run, found in power.items()}), floors,
                  outside)


def run_conditions(drive, corners, folder, workers):
    """Every run at every condition; results by condition and the failures as text."""
    with ProcessPoolExecutor(workers) as pool:
        firsts = dict(zip((corner.name for corner in corners),
                          pool.map(first_job, [(drive, corner, Path(folder, corner.name)) for corner in corners])))
        failures = [item for item in firsts.values() if isinstance(item, str)]
        tasks = []
        for corner in corners:
            if isinstance(firsts[corner.name], str):
                continue
            preset = firsts[corner.name][1].voltage
            inside, outside = schedules(drive, corner)
            tasks += [(drive, corner, schedule, Path(folder, corner.name, schedule.name), preset)
                      for schedule in inside + outside]
        found = {}
        for task, result in zip(tasks, pool.map(run_job, tasks)):
            if isinstance(result, str):
                failures.append(result)
            found.setdefault(task[1].name, {})[task[2].name] = result
    results = []
    for corner in corners:
        runs = found.get(corner.name, {})
        if isinstance(firsts[corner.name], str) or any(isinstance(result, str) for result in runs.values()):
            continue
        try:
            results.append(assemble(corner.name, firsts[corner.name], runs))
        except (BenchError, measure.MeasureError) as error:
            failures.append(f"{corner.name}: {error}")
    return results, failures


# JUDGEMENT

def worst_inside(results):
    """Every device's worst voltage within the interface over every condition, with where it happened."""
    labelled = [(f"{r.corner}, {state}", row) for r in results for state, row in r.stresses]
    rows = soa.worst([row for _, row in labelled])
    where = {}
    for place, row in labelled:
        key = (row.device, row.quantity)
        if key not in where or row.magnitude > where[key][1].magnitude:
            where[key] = (place, row)
    return rows, {key: place for key, (place, _) in where.items()}


def misses(results, limits):
    """What fails the run: a device over its card within the interface, a drain over the peak rows or
    power-down over its row. The switch's drain to bulk is left to its open question."""
    found = []
    rows, where = worst_inside(results)
    for row in rows:
        if (row.device, row.quantity) in OPEN_QUESTION:
            continue
        if not row.passed:
            found.append(f"{row.device} {row.quantity} {row.value:+.3f} V over its card's {row.limit:g} V "
                         f"({where[(row.device, row.quantity)]})")
    for r in results:
        drain = max(peak[0] for peak in r.peaks.values())
        if drain > limits.drain:
            found.append(f"{r.corner}: drain peak {drain:.3f} V over {limits.drain:g} V within the interface")
        if r.powerdown.current > limits.powerdown:
            found.append(f"{r.corner}: power-down {r.powerdown.current * 1e9:.2f} nA over "
                         f"{limits.powerdown * 1e9:g} nA ({r.powerdown.run})")
    return found


# NOTE

def margin_table(results):
    """Every device and quantity against its card: the worst within the interface, and outside it."""
    inside, where = worst_inside(results)
    outside = {}
    for r in results:
        for case in r.outside:
            for row in case.stresses:
                key = (row.device, row.quantity)
                if key not in outside or row.magnitude > outside[key][1].magnitude:
                    outside[key] = (f"{r.corner}, {case.case}", row)
    lines = ["| Device | Model | Quantity | Limit | Worst within | Margin | Where | Worst outside | Margin | Where |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in inside:
        key = (row.device, row.quantity)
        # A margin under half a millivolt prints as zero, so a failure is named in words
        note = f" ({OPEN_QUESTION[key]})" if key in OPEN_QUESTION else "" if row.passed else " (over its card)"
        out_place, out = outside.get(key, ("", None))
        out_note = "" if out is None or out.passed else " (over its card)"
        out_cells = f"{out.value:+.3f} V | {out.margin:+.3f} V{out_note} | {out_place}" if out else "| |"
        lines.append(f"| {row.device} | {row.model} | {row.quantity} | {row.limit:g} V | {row.value:+.3f} V "
                     f"| {row.margin:+.3f} V{note} | {where[key]} | {out_cells} |")
    return lines


def result_tables(results):
    lines = ["| Condition | Threshold | Duty | Gate bias | Low, to threshold | High |", "|---|---|---|---|---|---|"]
    for r in results:
        for steady in r.steady:
            lines.append(f"| {r.corner} | {r.threshold:.3f} V | {steady.duty:.2f} | {steady.bias:.3f} V "
                         f"({100 * steady.drift:.2f} %) | {steady.low:.3f} V ({steady.low - r.threshold:+.3f}) "
                         f"| {steady.high:.3f} V |")
    states = [state for state in INSIDE if state != "power-down"]
    lines += ["", "| Condition | Bias settling | Time constant | Enable edge | "
              + " | ".join(f"{state}, drain / gate" for state in states) + " |",
              "|---|---|---|---|" + "---|" * len(states)]
    for r in results:
        lines.append(f"| {r.corner} | {r.settling * 1e9:.1f} ns | {r.tau * 1e9:.1f} ns | {r.edge:.3f} V | "
                     + " | ".join(f"{r.peaks[state][0]:.3f} / {r.peaks[state][1]:.3f} V" for state in states) + " |")
    lines += ["", "| Condition | Bias cell output | Output resistance | Current from en |", "|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.corner} | {r.cell.voltage:.3f} V | {r.cell.resistance / 1e3:.2f} kOhm "
                     f"| {r.cell.current * 1e6:.2f} uA |")
    lines += ["", "| Condition | Power-down gate, to threshold | Current | Run | "
              + " | ".join(PINS) + " | rfin floor, rfin low |",
              "|---|---|---|---|" + "---|" * len(PINS) + "---|"]
    for r in results:
        pins = r.powerdown.pins
        lines.append(f"| {r.corner} | {r.powerdown_gate:.3f} V ({r.powerdown_gate - r.threshold:+.3f}) "
                     f"| {r.powerdown.current * 1e9:.2f} nA | {r.powerdown.run} | "
                     + " | ".join(f"{pins[pin] * 1e9:+.2f}" for pin in PINS)
                     + f" | {r.floors['rfin_low'] * 1e9:+.2f} |")
    lines += ["", "Outside the interface:", "",
              "| Condition | Case | Drain peak | Gate peak | Current from vdd | Least margin |", "|---|---|---|---|---|---|"]
    for r in results:
        for case in r.outside:
            least = min(case.stresses, key=lambda row: row.margin)
            lines.append(f"| {r.corner} | {case.case} | {case.drain:.3f} V | {case.gate:.3f} V "
                         f"| {case.supply * 1e3:.2f} mA | {least.margin:+.3f} V ({least.device} {least.quantity}) |")
    lines += ["", "Every device against its card:", ""] + margin_table(results)
    return lines


def bias_deck(drive, corner):
    """Two bias cells at en high, one of them loaded by PROBE_CURRENT, at their operating point."""
    lines = [f"* classe_bias output at {corner.name}", ""] + models(corner) + [""]
    lines += drive.subcircuits(["classe_bias"])
    lines += [f"Ven en 0 {number(corner.vlo)}", f"Venload enload 0 {number(corner.vlo)}", "Vpd pd 0 0",
              "Xfree en pd free 0 classe_bias", "Xload enload pd load 0 classe_bias",
              f"Iload load 0 {number(PROBE_CURRENT)}",
              ".control", "set num_threads=1", "set numdgt=12", "op", "let out = v(free)", "let loaded = v(load)",
              "let current = -i(Ven)", "wrdata bias.txt out loaded current", f"echo {ngspice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# BIAS CELL ALONE

PROBE_CURRENT = 1e-6          # A, drawn from the bias node for its output resistance


def operating_values(path, count):
    """The count values that ngspice's wrdata writes after an operating point, each behind its index."""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise BenchError(f"{path}: operating point unreadable, {error.strerror or error}") from None
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise BenchError(f"{path}: operating point unreadable, {error}") from None
    if len(values) != 2 * count:
        raise BenchError(f"{path}: operating point holds {len(values)} numbers, not {2 * count}")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: operating point holds a value that is not finite")
    return values[1::2]


def bias_point(drive, corner, folder):
    """The bias cell's output, output resistance and current from en at en high."""
    folder = Path(folder)
    ngspice.run_deck(folder, "bias.cir", bias_deck(drive, corner), columns=None)
    free, loaded, current = operating_values(folder / "bias.txt", 3)
    resistance = (free - loaded) / PROBE_CURRENT
    if not (free > 0 and resistance > 0 and current > 0):
        raise BenchError(f"{folder}: bias {free} V with output resistance {resistance} ohm and {current} A from en")
    return BiasPoint(free, resistance, current)


def gate_cells(drive, corners, folder, points=None):
    """The drawn gate drive for the sizing bench, preset at each corner's bias cell output.

    points holds the bias cell's BiasPoint by corner name where it is known already.
    """
    presets, tau = {}, 0.0
    for corner in corners:
        point = (points or {}).get(corner.name) or bias_point(drive, corner, Path(folder) / corner.name)
        presets[corner.name] = point.voltage
        load = bench.gate_load(drive["classe_cc"].capacitance_pf() * 1e-12, drive["classe_switch"].width)
        tau = max(tau, (drive["classe_rb"].ohm(corner.res) + point.resistance) * load)
    names = ["classe_rb", "classe_bias", "classe_clamp", "classe_inv"]
    return bench.GateCells(tuple(drive.subcircuits(names)), tuple(drive.gate_instances()), presets, tau)


# GATE DRIVE OF A SIZING POINT

def bias_cell(feed_length, feed_segments, replica_fingers):
    return ClasseBias(feed_length=round(feed_length, 3), feed_segments=feed_segments, replica_fingers=replica_fingers)


def point_drive(amplifier):
    """The gate drive cells drawn for one sizing point with a bias cell, with its switch and coupling MIM."""
    from ..blocks import classe_base

    if not amplifier.drawn_bias:
        raise BenchError("the point has no bias cell")
    try:
        cells = [classe_base.switch(amplifier.switch_width),
                 classe_base.mim_array("classe_cc", amplifier.coupling, "top", "bottom"),
                 bias_cell(amplifier.feed_length, amplifier.feed_segments, amplifier.replica_fingers),
                 bias_resistor(amplifier.bias_resistor), clamp(amplifier.coupling * 1e12), ClasseInverter()]
    except SizeError as error:
        raise BenchError(f"gate drive cells: {error}") from None
    return Drive({cell.name: cell for cell in cells})


# COST AGAINST THE IDEAL DRIVE

COST_CORNERS = ("slow_hot", "fast_cold")
# the ideal bias of a point with a bias cell is a source at the cell's output at the corner
COST_WAYS = (("series LO, ideal bias", False, False),
             ("straight LO, ideal bias", True, False),
             ("straight LO, drawn cells", True, True))


def cost_ways(amplifier):
    """The drives that the cost compares. A point with a bias cell has no LO series switch, so its series way
    is left out."""
    return COST_WAYS[1:] if amplifier.drawn_bias else COST_WAYS


def ideal_of(amplifier, corner, cells):
    """The point with an ideal bias in place of its bias cell, at the cell's output at the corner."""
    if not amplifier.drawn_bias:
        return amplifier
    return dataclasses.replace(amplifier, bias_ratio=cells.presets[corner.name] / corner.vlo, feed_length=0.0,
                               feed_segments=0, replica_fingers=0)


def cost_job(task):
    amplifier, corner, way, straight, drawn_cells, cells, folder = task
    try:
        figures = bench.simulate(amplifier, corner, folder, straight=straight, cells=cells if drawn_cells else None)
    except BenchError as error:
        return f"{way} at {corner.name}: {error}"
    return corner.name, way, figures


def cost_table(costs):
    lines = ["| Corner | Drive | PAE | Pout | Pin | Pdc | Settled |", "|---|---|---|---|---|---|---|"]
    for corner, way, figures in costs:
        lines.append(f"| {corner} | {way} | {figures.pae:.2f} % | {figures.pout_dbm:.2f} dBm | {figures.pin * 1e3:.3f} mW "
                     f"| {figures.pdc * 1e3:.3f} mW | {'yes' if figures.settled else 'no'} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.benches.drive",
                                     description="Run the gate drive testbench and its cost against the ideal drive.")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, help="markdown file for the tables")
    parser.add_argument("--only", nargs="*", help="conditions to run (default: corners and crossings)")
    parser.add_argument("--extracted", action="store_true",
                        help=f"take {', '.join(EXTRACTED_CELLS)} from {EXTRACTED} and run no cost comparison")
    options = parser.parse_args(arguments)

    found = conditions()
    names = options.only or list(found)
    unknown = [name for name in names if name not in found]
    if unknown:
        parser.error(f"no condition {', '.join(unknown)}")
    limits = bounds()
    cells_drawn = drawn()
    if options.extracted:
        try:
            cells_drawn = cells_drawn.extracted()
        except BenchError as error:
            print(f"FAIL: {error}")
            return 1

    results, failures = run_conditions(cells_drawn, [found[name] for name in names], options.folder,
                                       options.workers)
    priced = []
    if not options.extracted:
        from ..blocks.sizing import POINTS
        from ..sizing import report
        amplifier = report.chosen_amplifier("classe_base", POINTS["classe_base"], found)
        costs = [found[name] for name in COST_CORNERS]
        cells = gate_cells(cells_drawn, costs, options.folder / "bias")
        cost_tasks = [(amplifier if drawn_cells else ideal_of(amplifier, corner, cells), corner, way, straight,
                       drawn_cells, cells, options.folder / "cost" / f"{corner.name}-{index}")
                      for corner in costs for index, (way, straight, drawn_cells) in enumerate(cost_ways(amplifier))]
        with ProcessPoolExecutor(options.workers) as pool:
            priced = list(pool.map(cost_job, cost_tasks))
        failures += [item for item in priced if isinstance(item, str)]

    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    lines = result_tables(results) + ([""] + cost_table(priced) if priced else [])
    print("\n".join(lines))
    if options.output:
        command = "make drive-extracted" if options.extracted else "make drive"
        header = [f"<!-- Generated by `{command}` (python -m welgen.benches.drive). Do not edit by hand. -->", ""]
        options.output.write_text("\n".join(header + lines) + "\n")
    found_misses = misses(results, limits)
    for miss in found_misses:
        print(f"MISS: {miss}")
    return 1 if found_misses else 0


if __name__ == "__main__":
    sys.exit(main())
