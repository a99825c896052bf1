"""Figures of a block's rf, enable and powerdown benches, as signoff's post script:
python -m welgen.measure.block BENCH DESIGN [--folder F --vdd V --vlo V]"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import devices as soa
from . import gate as levels
from . import rf
from .gate import MeasureError
from .rf import F0, MEASURED, BenchError, Span

RLOAD = 50.0                  # ohm, the bench's load and the generator's own resistance
PINS = ("vdd", "vlo", "rfin", "en")
SOURCES = dict(zip(PINS, ("Vdd", "Vlo", "Vgen", "Ven")))   # the bench's source of each pin
COUNTER = 1e-12               # F, the powerdown deck's charge counters
SWITCH = "xsw.xm1"
# The switch's card gives VDB_MAX 1.6 V against VDS_MAX 3.0 V with its source on the bulk, so
# its drain to bulk is printed apart and left out of the margin.
OPEN_QUESTION = (SWITCH, "VDB")


class VoidRun(RuntimeError):
    """A run that fails the settling rule, whose figures do not count."""


# NETS

def probe(net):
    """The bench's name of a block net, as welgen.benches.decks writes it."""
    if net == "vss":
        return "0"
    if net in ("rfin", "en", "vlo", "rfout", "vdd"):
        return net
    return f"xdut.{net}"


def bench_devices(block):
    """The block's MOS devices on the bench's nets."""
    return [soa.Device(device.name, device.model, *(probe(net) for net in (device.d, device.g, device.s, device.b)))
            for device in block.devices()]


def node_waves(vectors):
    return {name[2:-1]: values for name, values in vectors.items() if name.startswith("v(")}


def device_columns(devices):
    nets = sorted({net for device in devices for net in (device.d, device.g, device.s, device.b)} - {soa.GROUND})
    return [f"v({net})" for net in nets]


# STRESSES

def stress_figures(rows):
    """Each device's least margin to its card, the least of them and the switch's drain to bulk, V."""
    figures, least = {}, {}
    for row in rows:
        if (row.device, row.quantity) == OPEN_QUESTION:
            figures["switch_vdb_v"] = row.magnitude
            continue
        least[row.device] = min(least.get(row.device, math.inf), row.margin)
    if not least:
        raise MeasureError("no device stress to report")
    for device, margin in least.items():
        figures[f"margin_{device.replace('.', '_')}_v"] = margin
    figures["soa_margin_v"] = min(least.values())
    return figures


def stress_lines(rows):
    return [f"{row.device} {row.quantity} {row.value:.4f} V at {row.time * 1e9:.3f} ns, rated {row.limit:g} V"
            for row in rows]


# RF

def rf_figures(times, vectors, vdd, vlo, devices):
    """Figures of the rf bench from its two windows: the first and the last MEASURED periods of the wave.

    Raises VoidRun when output power or the gate's mean moves more than rf.SETTLED between them.
    """
    times, *_ = levels.samples(times, *vectors.values())
    first = round(times[0] * F0)
    last = levels.whole_periods(times) - MEASURED
    if last - first < MEASURED:
        raise BenchError(f"the wave from period {first} to {last + MEASURED} holds no two windows")
    early, late = Span(times, first, MEASURED), Span(times, last, MEASURED)
    output, drain, gate = vectors["v(rfout)"], vectors["v(xdut.d)"], vectors["v(xdut.g)"]

    pout = rf.output_power(late, output, RLOAD)
    drift = (rf.drift(pout, rf.output_power(early, output, RLOAD)), rf.drift(late.mean(gate), early.mean(gate)))
    if not rf.settled(drift):
        raise VoidRun(f"not settled: output power moves {100 * drift[0]:.3f}% and the gate's mean"
                      f" {100 * drift[1]:.3f}% from period {first} to period {last}")

    harmonics = [rf.output_power(late, output, RLOAD, order) for order in (2, 3)]
    pdc = rf.dc_power(late, ((vdd, vectors["i(vdd)"]), (vlo, vectors["i(ven)"]), (vlo, vectors["i(vlo)"])))
    pin = rf.delivered_power(late, vectors["v(gen)"], vectors["i(vgen)"])
    pin_rfin = rf.delivered_power(late, vectors["v(rfin)"], vectors["i(vgen)"])
    turn_on, edges = rf.turn_on_voltage(late.time, late.values(drain), late.values(gate))
    if edges < MEASURED - 1:
        raise BenchError(f"{edges} turn-on edges in {MEASURED} periods")
    rows = soa.stresses(times, node_waves(vectors), devices)

    figures = {
        "pout_dbm": rf.dbm(pout),
        "h2_dbc": rf.dbm(harmonics[0]) - rf.dbm(pout),
        "h3_dbc": rf.dbm(harmonics[1]) - rf.dbm(pout),
        "pin_uw": 1e6 * pin,
        "pin_rfin_uw": 1e6 * pin_rfin,
        "pdc_uw": 1e6 * pdc,
        "pae_pct": rf.power_added_efficiency(pout, pin, pdc),
        "de_pct": rf.drain_efficiency(pout, pdc),
        "vswitch_peak_v": rf.peak(late, drain),
        "turn_on_v": turn_on,
        "gate_mean_v": late.mean(gate),
        "pout_drift_pct": 100 * drift[0],
        "gate_drift_pct": 100 * drift[1],
    }
    figures.update(stress_figures(rows))
    return figures, rows


# ENABLE

def falling(times, values, level, after, name):
    """Interpolated time of the first fall of values through level after the time after."""
    below = values < level
    found = np.nonzero(~below[:-1] & below[1:] & (times[1:] > after))[0]
    if len(found) == 0:
        raise MeasureError(f"{name} never falls through {level:.4g} V after {after * 1e9:.4g} ns")
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


def enable_figures(times, vectors, vlo, devices):
    """t90 from en rising through half vlo, the drain's greatest voltage and the devices' worst over the run.

    The settled output peak and the settling rule are taken before en falls; their windows are a
    fitted time constant of the gate's mean apart. Raises VoidRun when the rule fails.
    """
    times, *_ = levels.samples(times, *vectors.values())
    en, output, gate, drain = vectors["v(en)"], vectors["v(rfout)"], vectors["v(xdut.g)"], vectors["v(xdut.d)"]
    _, start = levels.rising(times, en, vlo / 2, "en")
    stop = falling(times, en, vlo / 2, start, "en")
    before = times <= stop
    tau = rf.gate_time_constant(times[before], gate[before])
    t90 = rf.envelope_time(times[before], output[before], start)

    late_first = math.floor(stop * F0 + 1e-6) - MEASURED
    early_first = late_first - max(MEASURED, math.ceil(tau * F0 - 1e-9))
    if early_first * (1 / F0) < start:
        raise VoidRun(f"en is high for {(stop - start) * 1e9:.4g} ns, too short for two windows"
                      f" {tau * 1e9:.4g} ns apart")
    early, late = Span(times, early_first, MEASURED), Span(times, late_first, MEASURED)
    drift = (rf.drift(rf.output_power(late, output, RLOAD), rf.output_power(early, output, RLOAD)),
             rf.drift(late.mean(gate), early.mean(gate)))
    if not rf.settled(drift):
        raise VoidRun(f"not settled before en falls: output power moves {100 * drift[0]:.3f}% and the gate's"
                      f" mean {100 * drift[1]:.3f}% over {late_first - early_first} periods")
    rows = soa.stresses(times, node_waves(vectors), devices)

    figures = {
        "t90_ns": 1e9 * t90,
        "vswitch_peak_v": float(np.max(drain)),
        "tau_ns": 1e9 * tau,
        "en_high_ns": 1e9 * (stop - start),
        "pout_drift_pct": 100 * drift[0],
        "gate_drift_pct": 100 * drift[1],
    }
    figures.update(stress_figures(rows))
    return figures, rows


# POWERDOWN

def operating_currents(times, vectors):
    """The pin currents at the run's operating point, where rfin is low, A, sign as ngspice gives it."""
    if times[0] != 0:
        raise MeasureError(f"the run starts at {times[0]} s, not at its operating point")
    return {pin: float(vectors[f"i({source.lower()})"][0]) for pin, source in SOURCES.items()}


def powerdown_figures(times, vectors, devices):
    """The larger of the two pin sums, with en low and rfin low or the LO running, nA."""
    times, *_ = levels.samples(times, *vectors.values())
    operating = operating_currents(times, vectors)
    running = {pin: levels.charge_current(times, vectors[f"v(q{pin})"], COUNTER) for pin in PINS}
    worst = levels.powerdown_current({"rfin_low": operating, "lo_running": running})
    rows = soa.stresses(times, node_waves(vectors), devices)
    figures = {"idd_na": 1e9 * worst.current,
               "rfin_low_na": 1e9 * levels.total(operating),
               "lo_running_na": 1e9 * levels.total(running)}
    for run, currents in (("rfin_low", operating), ("lo_running", running)):
        for pin, value in currents.items():
            figures[f"{run}_{pin}_na"] = 1e9 * value
    figures["gate_high_v"] = levels.powerdown_gate(times, vectors["v(xdut.g)"])
    figures.update(stress_figures(rows))
    return figures, rows


# COMMAND

RF_COLUMNS = ["v(xdut.d)", "v(xdut.g)", "v(rfout)", "v(gen)", "v(rfin)", "i(vdd)", "i(vgen)", "i(ven)", "i(vlo)"]
ENABLE_COLUMNS = ["v(en)", "v(xdut.d)", "v(xdut.g)", "v(rfout)"]
POWERDOWN_COLUMNS = (["v(xdut.g)"] + [f"v(q{pin})" for pin in PINS]
                     + [f"i({source.lower()})" for source in SOURCES.values()])


def design_block(name):
    from ..blocks import classe_base, classe_bypass
    blocks = {block.name: block for block in (classe_base.BLOCK, classe_bypass.BLOCK)}
    if name not in blocks:
        raise MeasureError(f"no block {name!r}, only {', '.join(blocks)}")
    return blocks[name]


def corner_value(given, variable):
    if given is not None:
        value = given
    else:
        text = os.environ.get(variable)
        if text is None:
            raise MeasureError(f"no {variable} in the environment and none given")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{variable} = {text!r} is not a number") from None
    levels.positive(variable, value)
    return value


def measure(options):
    folder = Path(options.folder or os.environ.get("SIGNOFF_DIR", "."))
    devices = bench_devices(design_block(options.design))
    wanted = {"rf": RF_COLUMNS, "enable": ENABLE_COLUMNS, "powerdown": POWERDOWN_COLUMNS}[options.bench]
    names = list(dict.fromkeys(wanted + device_columns(devices)))
    times, vectors = levels.read(folder / "wave.txt", names)
    if options.bench == "rf":
        return rf_figures(times, vectors, corner_value(options.vdd, "SIGNOFF_VDD"),
                          corner_value(options.vlo, "SIGNOFF_VLO"), devices)
    if options.bench == "enable":
        return enable_figures(times, vectors, corner_value(options.vlo, "SIGNOFF_VLO"), devices)
    return powerdown_figures(times, vectors, devices)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.measure.block")
    parser.add_argument("bench", choices=("rf", "enable", "powerdown"))
    parser.add_argument("design")
    parser.add_argument("--folder", help="the run's folder, default $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="V, default $SIGNOFF_VDD")
    parser.add_argument("--vlo", type=float, help="V, default $SIGNOFF_VLO")
    options = parser.parse_args(arguments)
    try:
        figures, rows = measure(options)
    except VoidRun as error:
        print(f"{options.bench}: void run, {error}", file=sys.stderr)
        return 1
    except (MeasureError, BenchError) as error:
        print(f"{options.bench}: {error}", file=sys.stderr)
        return 1
    for line in stress_lines(rows):
        print(line)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{options.bench}: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
