"""The rf, enable and powerdown decks of each block for signoff: python -m welgen.benches.decks [--check]"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

from . import spec
from .drive import lo_corners, periodic, pwl
from .ngspice import number
from ..blocks import classe_base, classe_bypass
from ..measure.block import (COUNTER, ENABLE_COLUMNS, POWERDOWN_COLUMNS, RF_COLUMNS, SOURCES, bench_devices,
                             device_columns, probe)
from ..measure.rf import F0, MEASURED, STEP
from ..sizing.bench import EDGE, gate_load
from ..study.networks import DUTY, RLOAD

FOLDER = Path("benches")
PERIOD = 1 / F0
ON = DUTY * PERIOD - EDGE     # s, the LO pulse's flat top, so that it is high for DUTY at half height
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu"
# KLU stopped the rf bench with "timestep too small" on a drain piece of the extracted 340 um switch in
# 18 of 30 runs, and Sparse 1.3 runs them, so the rf deck leaves klu out.
RF_OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"
LEAK_OPTIONS = ".options method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8 klu"

# RF: the network settles from the operating point for SETTLE periods and a gap, then two windows a
# gap apart are measured. The gate's mean still moved 0.6% over one gap from 30 periods on, so the
# first gap is waited out.
SETTLE = 30                   # periods
# The estimate of the bias time constant (bias resistor at its corner times the coupling MIM at its
# largest corner and the switch's gate) leaves out the bias cell's output resistance, and the enable
# runs fitted 1.20 (classe_base) and 1.22 (classe_bypass) times it at slow_hot (run B1 of
# doc/cells/blocks.md), so the margin keeps
# the windows more than a fitted time constant apart.
TAU_MARGIN = 1.6

# ENABLE: the LO starts with en low, en rises, stays high for SETTLE_TAUS time constants and the
# windows, falls, and the LO stops
LO_START = 2                  # periods
ENABLE_AT = 8
SETTLE_TAUS = 6
DISABLE_PERIODS = 16          # en falling to the LO stopping
TAIL = 300e-9                 # s, after the LO stops

# POWERDOWN
POWERDOWN_PERIODS = 60
COUNTERS = {pin: f"q{pin}" for pin in SOURCES}


@dataclasses.dataclass(frozen=True)
class Design:
    block: object             # blocks.block.Block
    prefix: str               # of its cell names

    @property
    def name(self):
        return self.block.name

    def cell(self, part):
        return self.block.cells[f"{self.prefix}_{part}"]

    def time_constant(self, corners):
        """Largest estimate of the bias time constant over the corners, s."""
        load = gate_load(self.cell("cc").capacitance_pf() * 1e-12, self.cell("switch").width)
        return max(self.cell("rb").ohm(corner.res) * load for corner in corners)

    def gap(self, corners):
        """Whole periods between the two measured windows."""
        return max(MEASURED, math.ceil(TAU_MARGIN * self.time_constant(corners) * F0 - 1e-9))


DESIGNS = (Design(classe_base.BLOCK, "classe"), Design(classe_bypass.BLOCK, "bypass"))


def columns(design, extra):
    return list(dict.fromkeys(list(extra) + device_columns(bench_devices(design.block))))


# DECK PARTS

def heading(design, bench):
    return [f"* {design.name} {bench} bench",
            "* Written by python -m welgen.benches.decks from the block's cells; make decks writes it again.", ""]


def dut(design):
    return [f"Xdut rfin en vlo rfout vdd 0 {design.name}", f"Rload rfout 0 {number(RLOAD)}"]


def lo_pulse(delay=0.0, flat_top=None):
    top = number(ON) if flat_top is None else flat_top
    return f"pulse(0 {{vlo}} {number(delay)} {number(EDGE)} {number(EDGE)} {top} {number(PERIOD)})"


def control(waves, file="wave.txt", before=(), after=()):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            *before, "run", "linearize " + " ".join(waves), f"wrdata {file} " + " ".join(waves), *after,
            ".endc", "", ".end"]


# BENCHES

def rf_deck(design, corners):
    """en high, the coupling MIM at its steady charge, the LO running; two windows a gap apart.

    The generator starts at the LO's mean, so the operating point charges the coupling MIM to
    the LO's mean less the bias cell's output, where the LO leaves it in steady state.
    """
    gap = design.gap(corners)
    periods = SETTLE + 2 * gap + 2 * MEASURED
    early = (SETTLE + gap) * PERIOD
    lines = heading(design, "rf") + dut(design) + [
        "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vlo vlo 0 {vlo}", "Ven en 0 {vlo}",
        "", "* LO FROM 50 OHM, AT ITS MEAN FOR THE OPERATING POINT (signoff sim --at duty=... moves the duty)",
        f".param duty={number(DUTY)}",
        f"Vgen lo 0 {lo_pulse(flat_top=f'{{duty*{number(PERIOD)}-{number(EDGE)}}}')}",
        f"Vmean gen lo pwl(0 {{duty*vlo}} {number(STEP / 5)} 0)",
        f"Rgen gen rfin {number(RLOAD)}",
        "", f"* {SETTLE + gap} PERIODS TO SETTLE, THEN {MEASURED} MEASURED, {gap} APART, AND {MEASURED} MORE",
        RF_OPTIONS,
        f".tran {number(STEP)} {number(periods * PERIOD)} {number(early)} {number(STEP)}"]
    return lines + control(columns(design, RF_COLUMNS))


def enable_schedule(design, corners):
    """Periods of en rising, en falling, the LO stopping and the run's end."""
    high = math.ceil(SETTLE_TAUS * TAU_MARGIN * design.time_constant(corners) * F0) + 2 * MEASURED
    fall = ENABLE_AT + high
    lo_stop = fall + DISABLE_PERIODS
    return ENABLE_AT, fall, lo_stop, lo_stop + round(TAIL * F0)


def enable_deck(design, corners):
    rise, fall, lo_stop, end = enable_schedule(design, corners)
    en = [(0.0, 0.0), (rise * PERIOD, 0.0), (rise * PERIOD + EDGE, "{vlo}"), (fall * PERIOD, "{vlo}"),
          (fall * PERIOD + EDGE, 0.0)]
    lines = heading(design, "enable") + dut(design) + [
        "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vlo vlo 0 {vlo}",
        "", f"* EN RISES AT {rise} PERIODS AND FALLS AT {fall}",
        *pwl("Ven", "en", en),
        "", f"* LO FROM 50 OHM, RUNNING FROM {LO_START} TO {lo_stop} PERIODS",
        *pwl("Vgen", "gen", lo_corners(periodic(LO_START, lo_stop, DUTY), "{vlo}")),
        f"Rgen gen rfin {number(RLOAD)}",
        "", OPTIONS,
        f".tran {number(STEP)} {number(end * PERIOD)} 0 {number(STEP)}"]
    return lines + control(columns(design, ENABLE_COLUMNS))


def powerdown_deck(design):
    """en low with the LO running, a charge counter on each pin; the run's operating point is the state with
    rfin low."""
    lines = heading(design, "powerdown") + dut(design) + [
        "", "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vlo vlo 0 {vlo}", "Ven en 0 0",
        "", "* LO FROM 50 OHM, LOW AT THE OPERATING POINT", f"Vgen gen 0 {lo_pulse()}",
        f"Rgen gen rfin {number(RLOAD)}", "", "* CHARGE COUNTERS"]
    for pin, source in SOURCES.items():
        node = COUNTERS[pin]
        lines += [f"F{node} 0 {node} {source} 1", f"C{node} {node} 0 {number(COUNTER)}"]
    counters = [f"v({node})" for node in COUNTERS.values()]
    lines += ["", ".ic " + " ".join(f"{column}=0" for column in counters), LEAK_OPTIONS,
              f".tran {number(STEP)} {number(POWERDOWN_PERIODS * PERIOD)} 0 {number(STEP)}"]
    return lines + control(columns(design, POWERDOWN_COLUMNS))


def decks(design, corners):
    return {"rf": rf_deck(design, corners), "enable": enable_deck(design, corners),
            "powerdown": powerdown_deck(design)}


def text(lines):
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.benches.decks")
    parser.add_argument("--check", action="store_true", help="compare the decks under benches/ instead of writing")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    stale = []
    for design in DESIGNS:
        corners = list(spec.corners(Path("signoff", f"{design.name}.limits.toml")).values())
        for bench, lines in decks(design, corners).items():
            path = args.folder / design.name / f"{bench}.sp"
            if args.check:
                if not path.is_file() or path.read_text() != text(lines):
                    stale.append(str(path))
                continue
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text(lines))
            print(f"wrote {path}")
    if stale:
        print(f"not as written by the cells: {' '.join(stale)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
