"""Gate drive testbench: the switch, coupling MIM, bias cell, bias resistor and clamp, driven by the LO."""

import argparse
import dataclasses
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench
from .bench import EDGE, STEP, BenchError, Corner, number
from .networks import DUTY, F0, RLOAD
from ..measure import gate as measure

RUNS = Path("build", "drive")
COUNTER = 1e-12               # F, charge counters of the pin currents
ENABLE_AT = 5e-9              # s, en rises and pd falls
POWERDOWN_PERIODS = 60
SETTLE_TAUS = 5               # bias time constants from en to the early window
# The bias cell's own output resistance adds to the bias resistor, so the run is set from twice
# the estimate and the windows from the time constant fitted on the run itself.
TAU_MARGIN = 2.0
SWEEP_STEP = 2e-3             # V, threshold sweep
OPTIONS = ".options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8 klu"

# CROSSINGS of the corners, run outside CI (name, MOS, supply, temperature, res, cap, family)
CROSSINGS = (
    ("slow_cold", "ss", 0.45, -40, "wcs", "wcs", "slow_hot"),
    ("fast_hot_low", "ff", 0.45, 85, "typ", "typ", "slow_hot"),
    ("fast_hot_high", "ff", 0.55, 85, "bcs", "bcs", "fast_cold"),
    ("slow_bcs", "ss", 0.45, 85, "bcs", "bcs", "slow_hot"),
    ("fast_wcs", "ff", 0.55, -40, "wcs", "wcs", "fast_cold"),
)
PINS = {"vdd": "qdd", "rfin": "qgen", "en": "qen", "pd": "qpd"}
EXTRACTED = Path("build", "extracted")
EXTRACTED_CELLS = ("classe_bias", "classe_rb", "classe_clamp", "classe_cc")


def conditions(path=bench.LIMITS):
    """The specification's three corners and the five crossings, by name.

    A crossing takes vlo and inductor_q from the corner whose supply it shares.
    """
    found = bench.corners(path)
    for name, process, vdd, temp, res, cap, family in CROSSINGS:
        base = found[family]
        found[name] = Corner(name, process, vdd, temp, res, cap, base.vlo, base.inductor_q)
    return found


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
        return ["Xrb g bias 0 classe_rb", "Xbias en pd bias 0 classe_bias", "Xclamp g pd 0 classe_clamp"]

    def subcircuits(self, names=None):
        return [self.netlists.get(name) or self[name].spice() for name in (names or self.cells)]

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


def lo_source(corner, running):
    period = 1 / F0
    if not running:
        return "Vgen gen 0 0"
    on = DUTY * period - EDGE
    return (f"Vgen gen 0 pulse(0 {number(corner.vlo)} 0 {number(EDGE)} {number(EDGE)} "
            f"{number(on)} {number(period)})")


COLUMNS = ("v(g)", "v(d)", "v(en)", "v(bias)", "v(qdd)", "v(qgen)", "v(qen)", "v(qpd)")


def deck(drive, corner, mode, periods):
    """One run of the gate drive: mode is enable, powerdown or powerdown_low (rfin held low)."""
    if mode not in ("enable", "powerdown", "powerdown_low"):
        raise BenchError(f"gate drive mode {mode!r}")
    vlo = number(corner.vlo)
    if mode == "enable":
        enable = f"Ven en 0 pulse(0 {vlo} {number(ENABLE_AT)} {number(EDGE)} {number(EDGE)} 1 2)"
        down = f"Vpd pd 0 pulse({vlo} 0 {number(ENABLE_AT)} {number(EDGE)} {number(EDGE)} 1 2)"
    else:
        enable, down = "Ven en 0 0", f"Vpd pd 0 {vlo}"
    lines = [f"* classe_base gate drive at {corner.name}, {mode}", ""]
    lines += models(corner) + [""]
    lines += drive.subcircuits()
    lines += ["* SUPPLIES AND CONTROLS",
              f"Vdd vdd 0 {number(corner.vdd)}", enable, down, "",
              "* LO FROM 50 OHM", lo_source(corner, mode != "powerdown_low"), f"Rgen gen rfin {number(RLOAD)}", "",
              "* GATE DRIVE AND SWITCH"]
    lines += drive.instances()
    lines += ["", "* CHARGE COUNTERS"]
    for source, node in (("Vdd", "qdd"), ("Vgen", "qgen"), ("Ven", "qen"), ("Vpd", "qpd")):
        lines += [f"F{node} 0 {node} {source} 1", f"C{node} {node} 0 {number(COUNTER)}"]
    stop = periods / F0
    lines += ["", ".ic v(qdd)=0 v(qgen)=0 v(qen)=0 v(qpd)=0", OPTIONS,
              f".tran {number(STEP)} {number(stop)} 0 {number(STEP)}",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "run", "linearize " + " ".join(COLUMNS), "wrdata wave.txt " + " ".join(COLUMNS),
              f"echo {bench.DONE}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def operating_deck(drive, corner):
    """The power-down circuit with rfin held low at its operating point, pin currents written out."""
    lines = deck(drive, corner, "powerdown_low", 1).splitlines()
    cut = lines.index("* CHARGE COUNTERS")
    lines = lines[:cut] + [".control", "set num_threads=1", "set numdgt=12", "op",
                           *(f"let {pin} = i({source})" for pin, source in OPERATING_SOURCES.items()),
                           "wrdata operating.txt " + " ".join(OPERATING_SOURCES), f"echo {bench.DONE}",
                           ".endc", ".end"]
    return "\n".join(lines) + "\n"


OPERATING_SOURCES = {"vdd": "Vdd", "rfin": "Vgen", "en": "Ven", "pd": "Vpd"}


def operating_currents(drive, corner, folder):
    """Pin currents of the power-down circuit with rfin low at its operating point, A, sign as ngspice gives it."""
    folder = Path(folder)
    bench.run_deck(folder, "operating.cir", operating_deck(drive, corner), columns=None)
    return dict(zip(OPERATING_SOURCES, operating_values(folder / "operating.txt", len(OPERATING_SOURCES))))


def enable_periods(drive, corner):
    tau = TAU_MARGIN * drive.time_constant(corner)
    gap = max(bench.MEASURED, math.ceil(tau * F0 - 1e-9))
    return math.ceil((ENABLE_AT + SETTLE_TAUS * tau) * F0) + gap + 2 * bench.MEASURED


def threshold_deck(switch, corner):
    """The switch alone with its drain at vdd and its gate swept, for the constant-current threshold."""
    lines = [f"* threshold of {switch.name} at {corner.name}", ""] + models(corner) + [""]
    lines += [switch.spice(), f"Vd d 0 {number(corner.vdd)}", "Vg g 0 0", f"Xsw d g 0 {switch.name}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              f"dc Vg 0 1.2 {number(SWEEP_STEP)}", "let id = -i(Vd)", "wrdata sweep.txt id",
              f"echo {bench.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

@dataclasses.dataclass(frozen=True)
class BiasPoint:
    voltage: float            # V, unloaded output
    resistance: float         # ohm, output resistance
    current: float            # A, drawn from en


@dataclasses.dataclass(frozen=True)
class Result:
    corner: str
    threshold: float          # V
    bias: float               # V, gate's mean with en high
    drift: float
    low: float                # V, least gate voltage over the measured periods
    high: float
    settling: float           # s, en at half vlo to the gate's mean within 10 %
    edge: float               # V, greatest drain voltage after en rises
    tau: float                # s, bias time constant fitted on the enable run
    cell: BiasPoint           # the bias cell alone at en high
    powerdown_gate: float     # V
    powerdown: object         # measure.PowerDown
    floors: dict              # run name to the rfin current, which has no DC path, A


def run_corner(drive, corner, folder):
    folder = Path(folder)
    runs = {}

    # THRESHOLD
    switch = drive["classe_switch"]
    bench.run_deck(folder / "threshold", "threshold.cir", threshold_deck(switch, corner),
                   columns=None)
    vgs, current = _sweep(folder / "threshold" / "sweep.txt")
    threshold = measure.threshold(vgs, current, switch.width, switch.length)

    # BIAS CELL ALONE
    cell = bias_point(drive, corner, folder / "bias")

    # ENABLE
    periods = enable_periods(drive, corner)
    times, waves = _run(folder / "enable", deck(drive, corner, "enable", periods))
    tau = max(drive.time_constant(corner), bench.gate_time_constant(times, waves["v(g)"]))
    bias, drift = measure.gate_bias(times, waves["v(g)"], tau)
    low, high = measure.gate_levels(times, waves["v(g)"])
    settling = measure.bias_settling(times, waves["v(en)"], waves["v(g)"], corner.vlo)
    edge, _ = measure.enable_edge(times, waves["v(en)"], waves["v(d)"], corner.vlo)

    # POWER-DOWN
    floors = {}
    for mode, name in (("powerdown", "lo_running"), ("powerdown_low", "rfin_low")):
        times, waves = _run(folder / mode, deck(drive, corner, mode, POWERDOWN_PERIODS))
        runs[name] = {pin: measure.charge_current(times, waves[f"v({node})"], COUNTER)
                      for pin, node in PINS.items()}
        floors[name] = runs[name]["rfin"]
        if name == "lo_running":
            pd_gate = measure.powerdown_gate(times, waves["v(g)"])
    powerdown = measure.powerdown_current(runs)
    return Result(corner.name, threshold, bias, drift, low, high, settling, edge, tau, cell, pd_gate, powerdown, floors)


def _run(folder, text):
    bench.run_deck(folder, "bench.cir", text, columns=None)
    times, waves = measure.read(folder / "wave.txt", COLUMNS)
    (folder / "wave.txt").unlink()
    return times, waves


def _sweep(path):
    scale, waves = measure.read(path, ["id"], scale="v-sweep")
    return scale, waves["id"]


def job(task):
    drive, corner, folder = task
    try:
        return run_corner(drive, corner, folder)
    except (BenchError, measure.MeasureError) as error:
        return f"{corner.name}: {error}"


# BIAS CELL ALONE

PROBE_CURRENT = 1e-6          # A, drawn from the bias node for its output resistance


def bias_deck(drive, corner):
    """Two bias cells at en high, one of them loaded by PROBE_CURRENT, at their operating point."""
    lines = [f"* classe_bias output at {corner.name}", ""] + models(corner) + [""]
    lines += drive.subcircuits(["classe_bias"])
    lines += [f"Ven en 0 {number(corner.vlo)}", f"Venload enload 0 {number(corner.vlo)}", "Vpd pd 0 0",
              "Xfree en pd free 0 classe_bias", "Xload enload pd load 0 classe_bias",
              f"Iload load 0 {number(PROBE_CURRENT)}",
              ".control", "set num_threads=1", "set numdgt=12", "op", "let out = v(free)", "let loaded = v(load)",
              "let current = -i(Ven)", "wrdata bias.txt out loaded current", f"echo {bench.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    bench.run_deck(folder, "bias.cir", bias_deck(drive, corner), columns=None)
    free, loaded, current = operating_values(folder / "bias.txt", 3)
    resistance = (free - loaded) / PROBE_CURRENT
    if not (free > 0 and resistance > 0 and current > 0):
        raise BenchError(f"{folder}: bias {free} V with output resistance {resistance} ohm and {current} A from en")
    return BiasPoint(free, resistance, current)


def gate_cells(drive, corners, folder):
    """The drawn gate drive for the sizing bench, preset at each corner's bias cell output."""
    presets, tau = {}, 0.0
    for corner in corners:
        point = bias_point(drive, corner, Path(folder) / corner.name)
        presets[corner.name] = point.voltage
        load = bench.gate_load(drive["classe_cc"].capacitance_pf() * 1e-12, drive["classe_switch"].width)
        tau = max(tau, (drive["classe_rb"].ohm(corner.res) + point.resistance) * load)
    return bench.GateCells(tuple(drive.subcircuits(["classe_rb", "classe_bias", "classe_clamp"])),
                           tuple(drive.gate_instances()), presets, tau)


# COST AGAINST THE IDEAL DRIVE

COST_CORNERS = ("slow_hot", "fast_cold")
COST_WAYS = (("series LO, ideal bias", False, False),
             ("straight LO, ideal bias", True, False),
             ("straight LO, drawn cells", True, True))


def cost_job(task):
    amplifier, corner, way, straight, drawn_cells, cells, folder = task
    try:
        figures = bench.simulate(amplifier, corner, folder, straight=straight, cells=cells if drawn_cells else None)
    except BenchError as error:
        return f"{way} at {corner.name}: {error}"
    return corner.name, way, figures


# NOTE

def result_tables(results):
    lines = ["| Condition | Threshold | Gate bias | Low, to threshold | High | Bias settling | Time constant"
             " | Enable edge |",
             "|---|---|---|---|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.corner} | {r.threshold:.3f} V | {r.bias:.3f} V ({100 * r.drift:.2f} %) "
                     f"| {r.low:.3f} V ({r.low - r.threshold:+.3f}) | {r.high:.3f} V | {r.settling * 1e9:.1f} ns "
                     f"| {r.tau * 1e9:.1f} ns | {r.edge:.3f} V |")
    lines += ["", "| Condition | Bias cell output | Output resistance | Current from en |", "|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r.corner} | {r.cell.voltage:.3f} V | {r.cell.resistance / 1e3:.2f} kOhm "
                     f"| {r.cell.current * 1e6:.2f} uA |")
    lines += ["", "| Condition | Power-down gate, to threshold | Current | Run | vdd | rfin | en | pd |",
              "|---|---|---|---|---|---|---|---|"]
    for r in results:
        pins = r.powerdown.pins
        lines.append(f"| {r.corner} | {r.powerdown_gate:.3f} V ({r.powerdown_gate - r.threshold:+.3f}) "
                     f"| {r.powerdown.current * 1e9:.2f} nA | {r.powerdown.run} "
                     + " ".join(f"| {pins[pin] * 1e9:+.2f}" for pin in PINS) + " |")
    return lines


def cost_table(costs):
    lines = ["| Corner | Drive | PAE | Pout | Pin | Pdc | Settled |", "|---|---|---|---|---|---|---|"]
    for corner, way, figures in costs:
        lines.append(f"| {corner} | {way} | {figures.pae:.2f} % | {figures.pout_dbm:.2f} dBm | {figures.pin * 1e3:.3f} mW "
                     f"| {figures.pdc * 1e3:.3f} mW | {'yes' if figures.settled else 'no'} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.classe.drive",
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
    cells_drawn = drawn()
    if options.extracted:
        try:
            cells_drawn = cells_drawn.extracted()
        except BenchError as error:
            print(f"FAIL: {error}")
            return 1

    from . import sizing
    from ..blocks.sizing import POINTS
    amplifier = sizing.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    costs = [found[name] for name in COST_CORNERS]
    cells = gate_cells(cells_drawn, costs, options.folder / "bias")
    tasks = [(cells_drawn, found[name], options.folder / name) for name in names]
    cost_tasks = [(amplifier, corner, way, straight, drawn_cells, cells,
                   options.folder / "cost" / f"{corner.name}-{index}")
                  for corner in costs for index, (way, straight, drawn_cells) in enumerate(COST_WAYS)
                  if not options.extracted]
    with ProcessPoolExecutor(options.workers) as pool:
        results = list(pool.map(job, tasks))
        priced = list(pool.map(cost_job, cost_tasks))

    failures = [item for item in results + priced if isinstance(item, str)]
    for failure in failures:
        print(f"FAIL: {failure}")
    if failures:
        return 1
    lines = result_tables(results) + ([""] + cost_table(priced) if priced else [])
    print("\n".join(lines))
    if options.output:
        command = "make drive-extracted" if options.extracted else "make drive"
        header = [f"<!-- Generated by `{command}` (python -m welgen.classe.drive). Do not edit by hand. -->", ""]
        options.output.write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
