"""ngspice benches of the class-E amplifier with the kit's switch, as the sizing search runs them."""

import dataclasses
import math
import os
from pathlib import Path

from ..benches import ngspice, spec
from ..benches.ngspice import number
from ..measure import gate as levels
from ..measure import rf
from ..measure.rf import F0, MEASURED, STEP, BenchError, Span
from ..study.networks import DUTY, RLOAD

RUNS = Path("build", "search")

EDGE = 50e-12                 # s, LO rise and fall
FINGER_WIDTH = 10.0           # um, as drawn in classe_switch
SWITCH_LENGTH = 0.45          # um
GATE_SWITCH_LENGTH = 0.13     # um, series switch of the LO
MIM_ESR = 0.055               # ohm, the kit's series resistor in each cap_cmim
MIM_MAX = 8e-12               # F, one cap_cmim
# Our floor, not the kit's (its least cap_cmim, 1.14 um square, is about 2 fF). A smaller MIM is
# within the extracted capacitance of the node it sits on, so the search leaves it out.
MIM_MIN = 80e-15              # F, a square of about 7 um
MIM_AREA = 1.5e-15            # F/um2, cap_carea of the typical corner
MIM_LARGEST = 1.1             # cap_carea of the kit's cap_wcs corner over cap_typ, which slow_hot takes
MIM_PERIMETER = 40e-18        # F/um, CJSW of cmim_core
SETTLE = 30                   # periods ahead of the early window
TAP_LEAK = 1e9                # ohm, gives the tap between capacitors a DC path
# The switch on at the fast corner (ff, -40 C, gate at 1.32 V, drain at 0.05 V) loads the gate
# most, so the bias time constant taken with it is never short of the true one.
GATE_CAPACITANCE = 2.38e-15   # F/um of switch, test_sizing_bench re-simulates it


def gate_load(coupling, switch_width):
    """Largest capacitance that the bias resistor charges over the corners, F: the coupling MIM at its
    largest corner and the switch's gate."""
    return MIM_LARGEST * coupling + GATE_CAPACITANCE * switch_width


# LIMITS

@dataclasses.dataclass(frozen=True)
class Limits:
    pout_dbm: float           # least
    pae_pct: float            # least
    peak_v: float             # most
    area_um2: float           # most
    enable_ns: float          # most
    de_pct: float             # least, stretch
    transient_v: float        # most, drain while enabling


def limits(path=spec.LIMITS):
    """The binding rows that the sizing can judge, as the specification gives them."""
    rows = {entry.get("name"): entry for entry in spec.read_limits(path).get("spec", [])}
    try:
        return Limits(float(rows["pout"]["min"]), float(rows["pae"]["min"]),
                      float(rows["vswitch_peak"]["max"]), float(rows["area"]["max"]),
                      float(rows["enable_time"]["max"]), float(rows["drain_efficiency"]["min"]),
                      float(rows["vswitch_peak_transient"]["max"]))
    except KeyError as error:
        raise BenchError(f"{path}: no row or bound {error}") from None


# AMPLIFIER

@dataclasses.dataclass(frozen=True)
class Inductor:
    """A spiral as the model of the plan: an inductance with the series resistance of its corner."""

    henry: float
    resistance: dict          # corner name to ohm


@dataclasses.dataclass(frozen=True)
class Amplifier:
    """Every value that a bench of one sizing point needs."""

    network: str              # "base" or "bypass"
    drive: str                # "ac" or "dc"
    switch_width: float       # um
    gate_switch_width: float  # um, nmos of the LO series switch, its pmos twice that; 0 with the LO straight
    c0: float                 # F, MIM on the drain, the switch's own capacitance comes on top
    c1: float
    c2: float
    c3: float
    l0: Inductor
    l1: Inductor
    c4: float = 0.0           # F, trap capacitor of the bypass network
    coupling: float = 0.0     # F, ac drive only
    bias_ratio: float = 0.0   # gate bias over vlo, ac drive with the ideal bias only
    bias_resistor: float = 0.0  # ohm, ac drive only
    feed_length: float = 0.0  # um, of each rppd segment of the bias cell's feed, drawn bias only
    feed_segments: int = 0
    replica_fingers: int = 0

    def __post_init__(self):
        if self.network not in ("base", "bypass"):
            raise BenchError(f"network {self.network!r}")
        if self.drive not in ("ac", "dc"):
            raise BenchError(f"drive {self.drive!r}")
        fingers = self.switch_width / FINGER_WIDTH
        if not self.switch_width > 0 or abs(fingers - round(fingers)) > 1e-9:
            raise BenchError(f"switch width {self.switch_width} um is no whole number of {FINGER_WIDTH} um fingers")
        if not self.gate_switch_width >= 0:
            raise BenchError(f"gate switch width {self.gate_switch_width} um")
        for name in ("c0", "c1", "c2", "c3", "c4"):
            value = getattr(self, name)
            if not (value == 0 or value >= MIM_MIN):
                raise BenchError(f"{name} = {value} F is neither left out nor a drawable MIM")
        for name in ("c1", "c2", "c3"):
            if getattr(self, name) == 0:
                raise BenchError(f"{name} is missing")
        if (self.network == "bypass") != (self.c4 > 0):
            raise BenchError(f"c4 = {self.c4} F in the {self.network} network")
        cell = (self.feed_length, self.feed_segments, self.replica_fingers)
        if any(cell) and not (self.feed_length > 0 and self.feed_segments >= 1 and self.replica_fingers >= 2):
            raise BenchError(f"bias cell of feed {self.feed_length} um x {self.feed_segments} and"
                             f" {self.replica_fingers} replica fingers")
        if self.drive == "ac":
            bias = 0 < self.bias_ratio < 1 if not self.drawn_bias else self.bias_ratio == 0
            if not (self.coupling >= MIM_MIN and self.bias_resistor > 0 and bias):
                raise BenchError("ac drive needs a coupling MIM, a bias resistor and either a bias under vlo"
                                 " or a bias cell")
        elif self.coupling or self.bias_resistor or self.bias_ratio or any(cell):
            raise BenchError("dc drive has no coupling capacitor or bias")

    @property
    def drawn_bias(self):
        """The point carries a bias cell of its own, which the drawn gate drive takes."""
        return self.feed_segments > 0

    @property
    def gate_load(self):
        """Largest capacitance that the bias resistor charges over the corners, F."""
        return gate_load(self.coupling, self.switch_width)

    @property
    def bias_time(self):
        """Time constant of the gate bias at its slowest corner, an estimate never short of an enable run, s."""
        return self.bias_resistor * self.gate_load


# DECK

def mim_side(farad):
    """Side in um of a square cap_cmim of the typical corner."""
    # area term 1.5 fF/um2 times a^2 and edge term 40 aF/um times 4 a
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return (-b + math.sqrt(b * b + 4 * a * farad)) / (2 * a)


def mim_lines(name, plus, minus, farad):
    """A MIM as equal cap_cmim instances of at most 8 pF, each behind a sense source."""
    if farad == 0:
        return []
    count = math.ceil(farad / MIM_MAX - 1e-9)
    side = mim_side(farad / count)
    lines = [f"V{name} {plus} {name}_s 0"]
    for index in range(count):
        lines.append(f"X{name}_{index} {name}_s {minus} cap_cmim w={side:.3f}u l={side:.3f}u")
    return lines


@dataclasses.dataclass(frozen=True)
class Timing:
    gap: int                  # periods between the windows
    periods: int

    @property
    def early(self):
        return self.periods - self.gap - MEASURED

    @property
    def late(self):
        return self.periods - MEASURED


def timing(amplifier, cells=None):
    """Windows at least one bias time constant apart, after the network has settled."""
    tau = max(amplifier.bias_time, cells.time_constant if cells else 0.0)
    gap = max(MEASURED, math.ceil(tau * F0 - 1e-9))
    return Timing(gap, SETTLE + gap + 2 * MEASURED)


COLUMNS = ("v(d)", "v(g)", "v(out)", "v(gen)", "v(rfin)", "i(vdd)", "i(vgen)", "i(ven)", "i(vbias)", "i(vlo)",
           "i(vsw)", "i(vl0)", "i(vl1)", "i(vc0)", "i(vc1)", "i(vc2)", "i(vc3)", "i(vc4)", "i(vcc)")


@dataclasses.dataclass(frozen=True)
class GateCells:
    """A drawn bias cell, bias resistor and clamp in place of the ideal bias, and the gate's preset, V."""

    subcircuits: tuple        # texts of .subckt definitions
    instances: tuple          # lines on the nets g, bias, en, vlo and 0
    presets: dict             # corner name to the bias cell's output with en high, V
    time_constant: float = 0.0  # s, of the bias with the cell's own output resistance, where longer


def deck(amplifier, corner, title=None, straight=False, cells=None):
    """The amplifier at one corner, from a preset gate bias, as an ngspice deck.

    With straight the LO drives the coupling MIM with no series switch. With
    cells the drawn gate drive replaces the ideal bias, and its inverter takes vlo.
    """
    if cells is not None and (amplifier.drive != "ac" or corner.name not in cells.presets):
        raise BenchError(f"drawn gate cells need the ac drive and a preset at {corner.name}")
    if not straight and amplifier.gate_switch_width == 0:
        raise BenchError("the LO series switch has no width, so the LO must drive the gate straight")
    if cells is None and amplifier.drive == "ac" and amplifier.bias_ratio == 0:
        raise BenchError("the ideal bias needs a bias ratio, and this point has a bias cell instead")
    if corner.spiral not in amplifier.l0.resistance or corner.spiral not in amplifier.l1.resistance:
        raise BenchError(f"no spiral resistance at corner {corner.spiral}")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    period = 1 / F0
    windows = timing(amplifier, cells)
    fingers = round(amplifier.switch_width / FINGER_WIDTH)
    gate_fingers = max(1, round(amplifier.gate_switch_width / 5)) if not straight else 0
    vbias = amplifier.bias_ratio * corner.vlo
    on = DUTY * period - EDGE

    lines = [f"* {title or 'classe_' + amplifier.network} sizing bench at {corner.name}", "",
             f".lib {models}/cornerMOShv.lib mos_{corner.process}",
             f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}",
             *([f".lib {models}/cornerRES.lib res_{corner.res}"] if cells else []),
             f".temp {number(corner.temp)}", "",
             *(cells.subcircuits if cells else ()),
             "* SUPPLIES",
             f"Vdd vdd 0 {number(corner.vdd)}",
             f"Ven en 0 {number(corner.vlo)}", "",
             "* LO" if straight else "* LO THROUGH ITS SERIES SWITCH",
             f"Vgen gen 0 pulse(0 {number(corner.vlo)} 0 {number(EDGE)} {number(EDGE)} {number(on)} {number(period)})",
             f"Rgen gen rfin {number(RLOAD)}"]
    lo = "rfin" if straight else "lo"
    if not straight:
        lines += [f"Xlon rfin en lo 0 sg13_lv_nmos w={number(amplifier.gate_switch_width)}u"
                  f" l={GATE_SWITCH_LENGTH}u ng={gate_fingers}",
                  f"Xlop rfin 0 lo en sg13_lv_pmos w={number(2 * amplifier.gate_switch_width)}u"
                  f" l={GATE_SWITCH_LENGTH}u ng={2 * gate_fingers}"]

    # GATE
    if cells is not None:
        vbias = cells.presets[corner.name]
        lines += mim_lines("cc", lo, "g", amplifier.coupling)
        lines += list(cells.instances) + [f"Vlo vlo 0 {number(corner.vlo)}"]
    elif amplifier.drive == "ac":
        lines += mim_lines("cc", lo, "g", amplifier.coupling)
        lines += [f"Rbias g bias {number(amplifier.bias_resistor)}",
                  f"Vbias bias 0 {number(vbias)}"]
    else:
        lines += [f"Vcc {lo} g 0", "Vbias bias 0 0"]
    lines += ["", "* SWITCH",
              f"Vsw d dsw 0",
              f"Xsw dsw g 0 0 sg13_hv_nmos w={number(amplifier.switch_width)}u l={SWITCH_LENGTH}u ng={fingers}", "",
              "* FEED AND NETWORK",
              f"Rl0 vdd l0r {number(amplifier.l0.resistance[corner.spiral])}",
              f"L0 l0r l0s {number(amplifier.l0.henry)}",
              "Vl0 l0s d 0"]
    lines += mim_lines("c0", "d", "0", amplifier.c0)
    lines += mim_lines("c1", "d", "x", amplifier.c1)
    lines += mim_lines("c2", "x", "0", amplifier.c2)
    if amplifier.network == "base":
        lines += [f"Rl1 x l1r {number(amplifier.l1.resistance[corner.spiral])}",
                  f"L1 l1r l1s {number(amplifier.l1.henry)}",
                  "Vl1 l1s out 0"]
        lines += mim_lines("c3", "out", "0", amplifier.c3)
    else:
        lines += mim_lines("c3", "x", "out", amplifier.c3)
        lines += [f"Rtap x 0 {number(TAP_LEAK)}"]
        lines += [f"Rl1 out l1r {number(amplifier.l1.resistance[corner.spiral])}",
                  f"L1 l1r l1s {number(amplifier.l1.henry)}",
                  "Vl1 l1s trap 0"]
        lines += mim_lines("c4", "trap", "0", amplifier.c4)
    lines += [f"Rload out 0 {number(RLOAD)}"]

    # UNUSED SENSES
    present = {line.split()[0].lower() for line in lines if line and line[0] in "VX"}
    for column in COLUMNS:
        if column.startswith("i(") and column[2:-1] not in present:
            lines.append(f"{column[2:-1].capitalize()} unused_{column[2:-1]} 0 0")

    # ANALYSIS
    # The coupling MIM starts at its steady charge: the gate's mean is the bias, because the
    # bias resistor carries no DC, and the LO side's mean is that of the generator.
    mean_lo = corner.vlo * (on + EDGE) / period
    preset = f".ic v({lo})={number(mean_lo)} v(g)={number(vbias)}" if amplifier.drive == "ac" else ""
    if cells is not None:
        preset += f" v(bias)={number(vbias)}"
    lines += ["", preset,
              ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu",
              f".tran {number(STEP)} {number(windows.periods * period)} {number(windows.early * period)} {number(STEP)}",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              "run", "linearize " + " ".join(COLUMNS), "wrdata wave.txt " + " ".join(COLUMNS),
              f"echo {ngspice.DONE}", ".endc", "", ".end"]
    return "\n".join(line for line in lines) + "\n"


# RUNNER

def simulate(amplifier, corner, folder, keep=False, straight=False, cells=None):
    """Run one bench in folder and return its figures."""
    text = deck(amplifier, corner, straight=straight, cells=cells)
    times, vectors, wall = ngspice.run_deck(folder, "bench.cir", text, keep, columns=COLUMNS)
    result = figures(times, vectors, amplifier, corner, cells)
    return dataclasses.replace(result, wall=wall)


# FIGURES

@dataclasses.dataclass(frozen=True)
class Figures:
    pout: float               # W, 400 MHz component into the load
    harmonics: tuple          # W, second and third
    pdc: float                # W, from vdd, en, vlo and the ideal bias source
    pin: float                # W, delivered by the LO generator
    pin_rfin: float           # W, into rfin, less the loss in the generator's own 50 ohm
    peak: float               # V, drain over the measured periods
    turn_on: float            # drain at turn-on over vdd, largest of the measured periods
    losses: dict              # W
    switch_rms: float         # A
    settled: bool
    drift: tuple              # relative change of Pout and of the mean gate between the windows
    vdd: float
    gate_low: float = 0.0     # V, least gate voltage over the late window
    wall: float = 0.0         # s

    @property
    def pout_dbm(self):
        return rf.dbm(self.pout)

    @property
    def pae(self):
        return rf.power_added_efficiency(self.pout, self.pin, self.pdc)

    @property
    def de(self):
        return rf.drain_efficiency(self.pout, self.pdc)


def figures(times, vectors, amplifier, corner, cells=None):
    windows = timing(amplifier, cells)
    late = Span(times, windows.late, MEASURED)
    early = Span(times, windows.early, MEASURED)
    vbias = amplifier.bias_ratio * corner.vlo if cells is None else cells.presets[corner.name]

    power = rf.output_power(late, vectors["v(out)"], RLOAD)
    harmonics = tuple(rf.output_power(late, vectors["v(out)"], RLOAD, order) for order in (2, 3))
    pdc = rf.dc_power(late, ((corner.vdd, vectors["i(vdd)"]), (corner.vlo, vectors["i(ven)"]),
                             (corner.vlo, vectors["i(vlo)"]), (vbias, vectors["i(vbias)"])))
    pin = rf.delivered_power(late, vectors["v(gen)"], vectors["i(vgen)"])
    pin_rfin = rf.delivered_power(late, vectors["v(rfin)"], vectors["i(vgen)"])

    drain = late.values(vectors["v(d)"])
    gate = late.values(vectors["v(g)"])
    try:
        gate_low, _ = levels.gate_levels(times, vectors["v(g)"])
    except levels.MeasureError as error:
        raise BenchError(f"gate levels: {error}") from None
    turn_on, edges = rf.turn_on_voltage(late.time, drain, gate)
    if edges < MEASURED - 1:
        raise BenchError(f"{edges} turn-on edges in {MEASURED} periods")

    losses = {
        "l0": late.mean(vectors["i(vl0)"] ** 2) * amplifier.l0.resistance[corner.spiral],
        "l1": late.mean(vectors["i(vl1)"] ** 2) * amplifier.l1.resistance[corner.spiral],
        "switch": late.mean(vectors["v(d)"] * vectors["i(vsw)"]),
    }
    for name in ("c0", "c1", "c2", "c3", "c4"):
        farad = getattr(amplifier, name)
        if farad:
            count = math.ceil(farad / MIM_MAX - 1e-9)
            losses[name] = late.mean(vectors[f"i(v{name})"] ** 2) * MIM_ESR / count
    if amplifier.drive == "ac" and cells is None:
        losses["bias"] = late.mean((vectors["v(g)"] - vbias) ** 2) / amplifier.bias_resistor

    drift = (rf.drift(power, rf.output_power(early, vectors["v(out)"], RLOAD)),
             rf.drift(late.mean(vectors["v(g)"]), early.mean(vectors["v(g)"])))
    return Figures(power, harmonics, pdc, pin, pin_rfin, rf.peak(late, vectors["v(d)"]), turn_on / corner.vdd,
                   losses, math.sqrt(late.mean(vectors["i(vsw)"] ** 2)), rf.settled(drift), drift, corner.vdd,
                   gate_low)


# ENABLE RUN
# En steps up with the LO running and the coupling MIM uncharged. The run gives the output
# envelope's time to 90% from en at half vlo, the greatest drain voltage of the whole run, and
# the time constant of the gate's mean, which checks the one that the windows are set from.

ENABLE_STOP = 800e-9          # s
ENABLE_AT = 4 / F0            # s, en starts to rise; the LO runs from t = 0
ENABLE_COLUMNS = COLUMNS + ("v(en)",)


@dataclasses.dataclass(frozen=True)
class Enable:
    t90: float                # s, from en at half vlo to 90% of the settled output peak
    peak: float               # V, greatest drain voltage of the run
    time_constant: float      # s, fitted to the gate's mean per period


def enable_deck(amplifier, corner, stop=ENABLE_STOP, cells=None):
    """The sizing deck with en stepping up at ENABLE_AT, from no preset.

    With the ideal bias its source steps with en; with the drawn cells the bias cell takes en.
    """
    if amplifier.drive != "ac":
        raise BenchError("an enable run needs the ac drive")
    pulse = f"pulse(0 {{}} {number(ENABLE_AT)} {number(EDGE)} {number(EDGE)} 1 2)"
    changes = {
        "Ven ": f"Ven en 0 {pulse.format(number(corner.vlo))}",
        ".tran ": f".tran {number(STEP)} {number(stop)} 0 {number(STEP)}",
        ".ic ": None,
        "linearize ": "linearize " + " ".join(ENABLE_COLUMNS),
        "wrdata ": "wrdata wave.txt " + " ".join(ENABLE_COLUMNS),
    }
    if cells is None:
        changes["Vbias "] = f"Vbias bias 0 {pulse.format(number(amplifier.bias_ratio * corner.vlo))}"
    return edited(deck(amplifier, corner, title=f"classe_{amplifier.network} enable run",
                       straight=amplifier.gate_switch_width == 0, cells=cells), changes)


def edited(text, changes):
    """A deck with each line that starts with a key of changes replaced by its value, or left out for None.

    Every key must start a line of the deck.
    """
    lines, seen = [], set()
    for line in text.splitlines():
        start = next((key for key in changes if line.startswith(key)), None)
        if start is not None:
            seen.add(start)
            if changes[start] is None:
                continue
            line = changes[start]
        lines.append(line)
    if seen != set(changes):
        raise BenchError(f"the sizing deck lacks {sorted(set(changes) - seen)}")
    return "\n".join(lines) + "\n"


def enable_figures(times, vectors, vlo):
    """The figures of one enable run from its waves."""
    missing = [name for name in ("v(en)", "v(out)", "v(d)", "v(g)") if name not in vectors]
    if missing:
        raise BenchError(f"the enable run's waves lack {', '.join(missing)}")
    try:
        _, start = levels.rising(times, vectors["v(en)"], vlo / 2, "en")
    except levels.MeasureError as error:
        raise BenchError(str(error)) from None
    return Enable(rf.envelope_time(times, vectors["v(out)"], start), float(max(vectors["v(d)"])),
                  rf.gate_time_constant(times, vectors["v(g)"]))


def enable_run(amplifier, corner, folder, cells=None):
    """Run the enable deck in folder and return its figures."""
    text = enable_deck(amplifier, corner, cells=cells)
    times, vectors, _ = ngspice.run_deck(folder, "enable.cir", text, columns=ENABLE_COLUMNS)
    return enable_figures(times, vectors, corner.vlo)


def enable_time_constant(amplifier, corner, folder, cells=None):
    """Run the enable deck in folder and return the fitted time constant of the gate's mean, s."""
    return enable_run(amplifier, corner, folder, cells).time_constant


# GATE LOW LEVEL AT ANOTHER CORNER
# A short run of the sizing deck from the preset gives the gate's least voltage over its last
# periods, the check that the switch is held off, without the windows of the figures.

GATE_PERIODS = 20             # periods of the run, the last MEASURED of them read


def gate_deck(amplifier, corner, cells, periods=GATE_PERIODS):
    """The sizing deck, straight LO and drawn cells, cut to periods and saving their last MEASURED."""
    if periods <= MEASURED:
        raise BenchError(f"{periods} periods leave nothing ahead of the {MEASURED} read")
    period = 1 / F0
    tran = f".tran {number(STEP)} {number(periods * period)} {number((periods - MEASURED) * period)} {number(STEP)}"
    return edited(deck(amplifier, corner, title=f"classe_{amplifier.network} gate run", straight=True, cells=cells),
                  {".tran ": tran})


def settled_low(times, gate, preset):
    """The gate's least voltage over the last MEASURED periods, moved by what its mean there still lacks of
    preset, V.

    The gate's mean relaxes to the bias cell's output with the bias time constant, and the wave's
    shape hardly changes over that last step, so the least voltage moves with the mean. On three
    points of the pilot (run P4-pilot of the design study) 20 periods so moved came within 2.3 mV of
    the full bench's late window.
    """
    try:
        least, _ = levels.gate_levels(times, gate)
        times, gate = levels.samples(times, gate)
        mean = levels.last_periods(times, MEASURED).mean(gate)
    except levels.MeasureError as error:
        raise BenchError(f"gate levels: {error}") from None
    return least + preset - mean


def gate_low(amplifier, corner, folder, cells, periods=GATE_PERIODS):
    """The settled least gate voltage of a short run of the sizing deck at a corner, V."""
    times, vectors, _ = ngspice.run_deck(folder, "gate.cir", gate_deck(amplifier, corner, cells, periods),
                                         columns=COLUMNS)
    return settled_low(times, vectors["v(g)"], cells.presets[corner.name])
