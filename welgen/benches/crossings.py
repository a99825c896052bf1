"""The blocks' rf, enable and powerdown benches at the corners and the seven crossings, outside CI:
python -m welgen.benches.crossings [--output FILE] [--label TEXT] [DESIGN ...]"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from . import spec
from .drive import CROSSINGS
from ..study.networks import DUTY
from ..measure.rf import BenchError

FOLDER = Path("build", "crossings")
BENCHES = ("rf", "enable", "powerdown")
DESIGNS = ("classe_base", "classe_bypass")
# figure, bench, the row that judges it (or None), the column's heading
COLUMNS = (
    ("pout_dbm", "rf", "pout", "Pout (dBm)"),
    ("pae_pct", "rf", "pae_corners", "PAE (%)"),
    ("de_pct", "rf", "drain_efficiency", "DE (%)"),
    ("vswitch_peak_v", "rf", "vswitch_peak", "Peak (V)"),
    ("vswitch_peak_v", "enable", "vswitch_peak_transient", "Peak while enabling (V)"),
    ("t90_ns", "enable", "enable_time", "t90 (ns)"),
    ("tau_ns", "enable", "rf_window_gap", "Bias time constant (ns)"),
    ("idd_na", "powerdown", "powerdown_current", "Power-down (nA)"),
)
# the rf bench again at the ends of the README's LO duty range
DUTY_EDGES = (0.38, 0.42)
DUTY_COLUMNS = COLUMNS[:4]
PRINTED = re.compile(r"^(\w+) = (\S+)$")
# The blocks' crossings: the gate drive testbench's five, and fast, hot transistors with the passives
# at wcs, which put the largest coupling MIM beside the leakiest switch. Each takes vlo from the
# corner whose supply it shares and inductor_q from the one named last (name, MOS, supply,
# temperature, res, cap, vlo's corner, inductor_q's corner).
BLOCK_CROSSINGS = tuple((*crossing, crossing[-1]) for crossing in CROSSINGS) + (
    ("fast_hot_wcs_high", "ff", 0.55, 85, "wcs", "wcs", "fast_cold", "slow_hot"),
    ("fast_hot_wcs_low", "ff", 0.45, 85, "wcs", "wcs", "slow_hot", "slow_hot"),
)


def crossing_corners(limits):
    """[[corner]] entries of the blocks' crossings, each with vlo and inductor_q of its corners."""
    corners = spec.corners(limits)
    lines = []
    for name, process, vdd, temp, res, cap, vlo_corner, quality_corner in BLOCK_CROSSINGS:
        vlo, quality = corners[vlo_corner].vlo, corners[quality_corner].inductor_q
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'res = "{res}"', f'cap = "{cap}"'] if res != "typ" else []
        lines.append(f"params = {{vlo = {vlo}, inductor_q = {quality}}}")
    return "\n".join(lines) + "\n"


def configuration(design, folder=FOLDER):
    """The design's configuration with the crossings added, written under folder."""
    source = Path("signoff", f"{design}.toml")
    if not source.is_file():
        raise BenchError(f"{source}: no configuration")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design}.toml"
    path.write_text(source.read_text() + crossing_corners(Path("signoff", f"{design}.limits.toml")))
    return path


def printed(text, source):
    """The figures that a post script printed, refused if a line of that form does not hold a number."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        found = PRINTED.match(line.strip())
        if not found:
            raise BenchError(f"{source}: unparsed line {line!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise BenchError(f"{source}: {found.group(1)} is {found.group(2)!r}, not a number") from None
    if not figures:
        raise BenchError(f"{source}: no figure")
    return figures


def run_bench(config, design, bench, at=()):
    """Every condition's figures of one bench, by condition (or by condition_NAME_VALUE with at)."""
    command = ["signoff", "sim", str(config), bench, "--samples", "0"]
    command += ["--at", ",".join(at)] if at else []
    done = subprocess.run(command, capture_output=True, text=True)
    runs = Path("build", "signoff", f"{design}.sim.{bench}", "spec", bench)
    found = {}
    for folder in sorted(runs.iterdir()) if runs.is_dir() else []:
        log = folder / "post.log"
        if not log.is_file():
            raise BenchError(f"{folder}: no post.log (signoff sim exited {done.returncode})")
        found[folder.name] = printed(log.read_text(), log)
    if not found:
        raise BenchError(f"signoff sim {config} {bench} left no run: {done.stdout[-500:]}{done.stderr[-500:]}")
    return found


def limits_of(design):
    rows = {entry["name"]: entry for entry in spec.read_limits(Path("signoff", f"{design}.limits.toml"))["spec"]}
    own = spec.read_limits(Path("signoff", f"{design}.toml")).get("spec", [])
    rows.update({entry["name"]: entry for entry in own})
    return rows


def judged(value, row):
    """The value, marked where it misses its row."""
    text = f"{value:.2f}" if abs(value) >= 1 or value == 0 else f"{value:.3f}"
    if row is None:
        return text
    least, most = row.get("min", -math.inf), row.get("max", math.inf)
    if least <= value <= most:
        return text
    return f"{text} (under the stretch)" if row.get("stretch") else f"**{text}** (miss)"


def table(design, figures, conditions):
    """Markdown rows of each condition; a missing figure is an error."""
    rows = limits_of(design)
    lines = ["| Condition | " + " | ".join(column[3] for column in COLUMNS) + " | Least device margin (V) |",
             "|---|" + "---|" * (len(COLUMNS) + 1)]
    for condition in conditions:
        cells = []
        for name, bench, row, _ in COLUMNS:
            value = figures.get(bench, {}).get(condition, {}).get(name)
            if value is None:
                raise BenchError(f"{design}: no {bench}.{name} at {condition}")
            cells.append(judged(value, rows.get(row) if row else None))
        margins = [figures[bench][condition]["soa_margin_v"] for bench in BENCHES]
        cells.append(judged(min(margins), {"min": 0.0}))
        lines.append(f"| {condition} | " + " | ".join(cells) + " |")
    return lines


def duty_runs(config, design):
    """The rf bench's figures at each duty edge, by condition and duty."""
    found = run_bench(config, design, "rf", at=["duty=" + ",".join(f"{duty:g}" for duty in DUTY_EDGES)])
    by_duty = {}
    for duty in DUTY_EDGES:
        suffix = f"_duty_{duty:g}"
        by_duty[duty] = {name[:-len(suffix)]: values for name, values in found.items() if name.endswith(suffix)}
    if sum(len(runs) for runs in by_duty.values()) != len(found):
        raise BenchError(f"{design}: rf runs of no duty edge: {sorted(found)}")
    return by_duty


def duty_table(design, rf, by_duty, conditions):
    """Markdown rows of the rf bench at the duty edges and at the decks' own duty, for each condition."""
    rows = limits_of(design)
    lines = ["| Condition | LO duty | " + " | ".join(column[3] for column in DUTY_COLUMNS) + " | Least device margin (V) |",
             "|---|---|" + "---|" * (len(DUTY_COLUMNS) + 1)]
    for condition in conditions:
        for duty, runs in sorted({**by_duty, DUTY: rf}.items()):
            figures = runs.get(condition, {})
            if any(name not in figures for name in [column[0] for column in DUTY_COLUMNS] + ["soa_margin_v"]):
                raise BenchError(f"{design}: no rf figures at {condition}, duty {duty:g}")
            cells = [judged(figures[name], rows.get(row)) for name, _, row, _ in DUTY_COLUMNS]
            cells.append(judged(figures["soa_margin_v"], {"min": 0.0}))
            lines.append(f"| {condition} | {duty:.2f} | " + " | ".join(cells) + " |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.benches.crossings")
    parser.add_argument("designs", nargs="*", default=list(DESIGNS))
    parser.add_argument("--output", type=Path, help="markdown file for the tables")
    parser.add_argument("--label", default="", help="words for the tables' heading, such as the fault planted")
    options = parser.parse_args(arguments)
    order = ["typical", "slow_hot", "fast_cold"] + [crossing[0] for crossing in BLOCK_CROSSINGS]
    lines = []
    try:
        for design in options.designs:
            config = configuration(design)
            figures = {bench: run_bench(config, design, bench) for bench in BENCHES}
            by_duty = duty_runs(config, design)
            title = f"{design}{' ' + options.label if options.label else ''}"
            lines += ["", f"## {title}", ""]
            lines += table(design, figures, order)
            lines += ["", f"### {title}, rf bench at the LO's duty edges", ""]
            lines += duty_table(design, figures["rf"], by_duty, order)
    except (BenchError, OSError, KeyError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    heading = (f"Written by `python -m welgen.benches.crossings` from `signoff sim` runs on the schematic"
               f"{', ' + options.label if options.label else ''}. A value marked as a miss is outside its row.")
    text = heading + "\n" + "\n".join(lines) + "\n"
    if options.output:
        options.output.parent.mkdir(parents=True, exist_ok=True)
        options.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
