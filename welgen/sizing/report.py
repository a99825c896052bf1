"""Corner checks, circuit faults and the report of the sizing search."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
from pathlib import Path

from . import bench, search
from .search import SearchError
from ..benches import spec
from ..measure import rf
from ..measure.rf import BenchError

CANDIDATES = 6                # best distinct points of each search taken to the corner checks
# Margins of the candidates at the search corner for what it does not judge. In the checks of run
# P4 the slow_bcs crossing read Pout up to 0.33 dB under slow_hot, and the bench's gate low level
# at fast_hot_high read up to 4.9 mV over the search's short run.
POUT_MARGIN = 0.35            # dB over the pout row
GATE_RUN_ERROR = 0.006        # V under the threshold less the search's margin, at every corner
NEAR = 1.0                    # points of PAE within which a point nearer zero-voltage switching is preferred
AREA_BINS = (200e3, 300e3, 400e3, 500e3, 600e3, 700e3, 800e3, 1000e3)
# the specification's three corners and the plan's five crossings (welgen.benches.drive.CROSSINGS)
CHECKS = ("typical", "slow_hot", "fast_cold", "slow_cold", "fast_hot_low", "fast_hot_high", "slow_bcs", "fast_wcs")
FAULTS = ("switch_half_width", "c0_missing")
REPORT = Path("doc", "study", "sizing.md")
CHOSEN = Path("welgen", "blocks", "sizing.py")
CHECK_FILE = Path("build", "search", "checks.json")
ENABLE = Path("doc", "study", "enable.md")
BIAS_CELL = ("feed_length", "feed_segments", "replica_fingers")


# SELECTION

def feasible(entry, limits):
    """Settled, and within every row that the search corner can judge."""
    figures = entry.get("figures")
    return bool(figures and figures["settled"] and figures["pout_dbm"] >= limits.pout_dbm
                and figures["pae"] >= limits.pae_pct and figures["peak"] <= limits.peak_v
                and entry["area"]["block"] <= limits.area_um2)


def drawable(entry, limits):
    """Settled, and within every row that the search corner can judge but PAE, Pout by POUT_MARGIN, and with a
    bias cell the gate's low level at every corner by GATE_RUN_ERROR."""
    figures = entry.get("figures")
    if not (figures and figures["settled"] and figures["pout_dbm"] >= limits.pout_dbm + POUT_MARGIN
            and figures["peak"] <= limits.peak_v and entry["area"]["block"] <= limits.area_um2):
        return False
    if "bias" not in entry:
        return True
    levels = entry.get("gate")
    if not levels:
        raise SearchError(f"run {entry.get('run', '?')}: a bias cell and no gate levels at the corners")
    return all(level["low"] <= level["threshold"] - search.GATE_MARGIN - GATE_RUN_ERROR for level in levels.values())


def key(entry):
    """Rounded element values, so that near-copies of one point count once."""
    amplifier = entry["amplifier"]
    values = [amplifier[name] for name in sorted(amplifier) if isinstance(amplifier[name], float)]
    values += [entry[name]["henry"] for name in ("l0", "l1")]
    return tuple(f"{value:.2g}" for value in values)


def candidates(entries, limits, count=CANDIDATES):
    """The best distinct entries of each search by PAE at the search corner, among those within every other row.

    Each search gives its own best, so a point found under a turn-on limit is checked beside
    the best of the plain searches. A network whose best PAE is under its row still has points
    to check and report. Ties go to the earlier run.
    """
    chosen, seen = [], set()
    ranked = sorted((entry for entry in entries if drawable(entry, limits)),
                    key=lambda entry: (-entry["figures"]["pae"], entry.get("search", ""), entry["run"]))
    for name in sorted({entry.get("search", "") for entry in ranked}):
        taken = 0
        for entry in ranked:
            if entry.get("search", "") != name or key(entry) in seen:
                continue
            seen.add(key(entry))
            chosen.append(entry)
            taken += 1
            if taken == count:
                break
    return sorted(chosen, key=lambda entry: (-entry["figures"]["pae"], entry.get("search", ""), entry["run"]))


def area_table(entries, limits, bins=AREA_BINS):
    """Best PAE at the search corner in each area bin, among settled points that meet Pout and the peak."""
    rows = []
    low = 0.0
    for high in bins:
        best = None
        for entry in entries:
            figures = entry.get("figures")
            if not (figures and figures["settled"] and figures["pout_dbm"] >= limits.pout_dbm
                    and figures["peak"] <= limits.peak_v):
                continue
            if low < entry["area"]["block"] <= high and (best is None or figures["pae"] > best["figures"]["pae"]):
                best = entry
        rows.append((low, high, best))
        low = high
    return rows


# RUNS

def amplifier_variant(amplifier, fault):
    if fault is None:
        return amplifier
    if fault == "switch_half_width":
        half = max(bench.FINGER_WIDTH, round(amplifier.switch_width / 2 / bench.FINGER_WIDTH) * bench.FINGER_WIDTH)
        return dataclasses.replace(amplifier, switch_width=half)
    if fault == "c0_missing":
        return dataclasses.replace(amplifier, c0=0.0)
    raise SearchError(f"no fault {fault!r}")


def gate_cells(amplifier, corner, folder):
    """The drawn gate drive of a point with a bias cell at one corner, or None for the ideal bias."""
    from ..benches import drive

    if not amplifier.drawn_bias:
        return None
    return drive.gate_cells(drive.point_drive(amplifier), [corner], Path(folder) / "bias")


def simulate(amplifier, corner, folder):
    """Figures of one bench and the switch's threshold there.

    A point with a bias cell runs with the drawn gate drive and the LO straight to the coupling MIM,
    as the search ran it. A point without one runs with the ideal bias and the series switch.
    """
    cells = gate_cells(amplifier, corner, folder)
    figures = bench.simulate(amplifier, corner, folder, straight=amplifier.gate_switch_width == 0, cells=cells)
    return figures, search.threshold(amplifier.switch_width, corner, folder)


def plain(value):
    """A figure as JSON and Python both write it: numpy numbers as float, lists and dicts throughout."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (bool, str)) or value is None:
        return value
    return float(value)


def job(task):
    """One bench in a folder of its own, for a worker process."""
    amplifier, corner, fault, folder = task
    amplifier = amplifier_variant(amplifier, fault)
    try:
        figures, threshold = simulate(amplifier, corner, folder)
    except BenchError as error:
        return {"error": str(error)}
    return plain({"pout_dbm": figures.pout_dbm, "pout": figures.pout, "pin": figures.pin,
                  "pin_rfin": figures.pin_rfin, "pdc": figures.pdc,
                  "pae": figures.pae, "de": figures.de, "peak": figures.peak, "turn_on": figures.turn_on,
                  "harmonics": list(figures.harmonics), "losses": figures.losses, "switch_rms": figures.switch_rms,
                  "settled": bool(figures.settled), "drift": list(figures.drift), "vdd": figures.vdd,
                  "gate_low": figures.gate_low, "threshold": threshold})


def enable_check(task):
    """One enable run of a point in a folder of its own: t90, the run's greatest drain and the gate's time constant."""
    amplifier, corner, folder = task
    try:
        found = bench.enable_run(amplifier, corner, folder, gate_cells(amplifier, corner, folder))
    except BenchError as error:
        return {"error": str(error)}
    return plain({"t90": found.t90, "peak": found.peak, "time_constant": found.time_constant})


def check_corners(limits_path=spec.LIMITS):
    """The corners and crossings of the checks, in the order of CHECKS."""
    from ..benches import drive

    found = drive.conditions(limits_path)
    return [found[name] for name in CHECKS]


def at_corners(entry, corners, limits):
    """The amplifier of an archive entry with its spirals' resistance at each of the corners.

    The spirals are decoded again from the entry's vector, and their inductance must be the one
    that the search simulated.
    """
    amplifier = search.amplifier_of(entry)
    if "unit" not in entry:
        raise SearchError(f"run {entry.get('run', '?')}: no vector in the entry")
    named = {corner.name: corner for corner in corners}
    decoded = search.decode(amplifier.network, amplifier.drive, entry["unit"], named, limits).amplifier
    for coil in ("l0", "l1"):
        drawn, searched = getattr(decoded, coil).henry, getattr(amplifier, coil).henry
        if not math.isclose(drawn, searched, rel_tol=1e-9):
            raise SearchError(f"run {entry['run']}: {coil} decodes to {drawn} H, not the archive's {searched} H")
    return dataclasses.replace(amplifier, l0=decoded.l0, l1=decoded.l1)


def run_all_jobs(function, tasks, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, tasks))


def run_all(tasks, workers):
    return run_all_jobs(job, tasks, workers)


def run_checks(amplifiers, plan, folder, workers):
    """The bench and the enable run of each amplifier at each corner of plan, the enable run's
    figures under the bench's key "enable"."""
    tasks = [(amplifier, corner, fault, Path(folder, label, corner.name))
             for label, amplifier, fault in amplifiers for corner in plan]
    outcomes = run_all(tasks, workers)
    enabled = run_all_jobs(enable_check, [(amplifier_variant(amplifier, fault), corner, path / "enable")
                                          for amplifier, corner, fault, path in tasks], workers)
    found = []
    for index in range(len(amplifiers)):
        runs = {}
        for offset, corner in enumerate(plan):
            run = outcomes[index * len(plan) + offset]
            run["enable"] = enabled[index * len(plan) + offset]
            runs[corner.name] = run
        found.append(runs)
    return found


def misses(figures, limits):
    """Binding rows that one corner's bench and enable run miss, with the figure."""
    if "error" in figures:
        return [f"run failed: {figures['error']}"]
    found = []
    if not figures["settled"]:
        found.append(f"void: drift {max(figures['drift']):.3g}")
    if figures["pout_dbm"] < limits.pout_dbm:
        found.append(f"pout {figures['pout_dbm']:.2f} dBm")
    if figures["pae"] < limits.pae_pct:
        found.append(f"pae {figures['pae']:.2f}%")
    if figures["peak"] > limits.peak_v:
        found.append(f"vswitch_peak {figures['peak']:.3f} V")
    if "gate_low" not in figures or "threshold" not in figures:
        found.append("gate low level: not measured")
    elif figures["gate_low"] > figures["threshold"] - search.GATE_MARGIN:
        found.append(f"gate low {figures['gate_low']:.3f} V over the threshold {figures['threshold']:.3f} V"
                     f" less {1e3 * search.GATE_MARGIN:.0f} mV")
    enable = figures.get("enable")
    if enable is None:
        found.append("enable run: not run")
    elif "error" in enable:
        found.append(f"enable run failed: {enable['error']}")
    else:
        if enable["t90"] * 1e9 > limits.enable_ns:
            found.append(f"enable_time {enable['t90'] * 1e9:.1f} ns")
        if enable["peak"] > limits.transient_v:
            found.append(f"vswitch_peak_transient {enable['peak']:.3f} V")
    return found


def choose(checked, limits):
    """The checked point of best search-corner PAE that holds at every check, preferring zero-voltage switching nearby.

    Returns the chosen entry and the best one, which differ when a point within NEAR points of PAE
    turns on at a lower drain voltage.
    """
    holding = [item for item in checked if not any(misses(result, limits) for result in item["checks"].values())]
    if not holding:
        return None, None
    best = max(holding, key=lambda item: (item["entry"]["figures"]["pae"], -item["entry"]["run"]))
    near = [item for item in holding if item["entry"]["figures"]["pae"] >= best["entry"]["figures"]["pae"] - NEAR]
    chosen = min(near, key=lambda item: (worst_turn_on(item), -item["entry"]["figures"]["pae"]))
    return chosen, best


def stand_in(checked, limits):
    """Where no point holds, the one that misses the fewest checks, then the one of the largest least PAE."""
    if not checked:
        return None

    def rank(index):
        item = checked[index]
        missed = sum(1 for result in item["checks"].values() if misses(result, limits))
        least = min((result["pae"] for result in item["checks"].values() if "error" not in result), default=-math.inf)
        return (-missed, least, -index)

    return max(range(len(checked)), key=rank)


def worst_turn_on(item):
    return max(result["turn_on"] for result in item["checks"].values())


def checks(folders, workers, limits_path=spec.LIMITS):
    """Corner checks of the best candidates of each network and drive, and the faults of the chosen points,
    each at the three corners and the five crossings."""
    limits = bench.limits(limits_path)
    plan = check_corners(limits_path)
    groups = load_archives(folders)

    result = {"limits": dataclasses.asdict(limits), "corners": [corner.name for corner in plan], "groups": {}}
    for name, entries in sorted(groups.items()):
        picked = candidates(entries, limits)
        amplifiers = [(f"{index:02d}", at_corners(entry, plan, limits), None) for index, entry in enumerate(picked)]
        runs = run_checks(amplifiers, plan, Path("build", "search", "checks", name), workers)
        checked = [{"entry": entry, "checks": found} for entry, found in zip(picked, runs)]
        chosen, best = choose(checked, limits)
        group = {"checked": checked, "chosen": None if chosen is None else checked.index(chosen),
                 "best": None if best is None else checked.index(best), "faults": {},
                 "area": [(low, high, entry) for low, high, entry in area_table(entries, limits)],
                 "runs": len(entries), "searches": sorted({entry["search"] for entry in entries})}
        group["subject"] = group["chosen"] if chosen is not None else stand_in(checked, limits)
        if group["subject"] is not None:
            subject = amplifiers[group["subject"]][1]
            faulty = [(fault, subject, fault) for fault in FAULTS]
            found = run_checks(faulty, plan, Path("build", "search", "faults", name), workers)
            group["faults"] = dict(zip(FAULTS, found))
            group["unchanged"] = [fault for fault in FAULTS if amplifier_variant(subject, fault) == subject]
            group["clean"] = checked[group["subject"]]["checks"]
        result["groups"][name] = group
    return result


# REPORT

NETWORKS = {"base": "classe_base", "bypass": "classe_bypass"}
HEADER = ("<!-- Generated by `python -m welgen.sizing.report report` from the search archives and"
          " build/search/checks.json. Do not edit by hand. -->")


def pf(farad):
    return f"{farad * 1e12:.3g}"


def bias_time(amplifier):
    return amplifier["bias_resistor"] * bench.gate_load(amplifier["coupling"], amplifier["switch_width"])


def mw(watt):
    return f"{watt * 1e3:.3f}"


RF_ROWS = ("pout", "pae", "vswitch_peak")


def margin_lines(figures, limits):
    """Margin of each binding row that one corner's bench and enable run judge, positive when it holds."""
    margins = {"pout": figures["pout_dbm"] - limits.pout_dbm, "pae": figures["pae"] - limits.pae_pct,
               "vswitch_peak": limits.peak_v - figures["peak"]}
    enable = figures.get("enable") or {}
    if "t90" in enable:
        margins["enable_time"] = limits.enable_ns - 1e9 * enable["t90"]
        margins["vswitch_peak_transient"] = limits.transient_v - enable["peak"]
    return margins


def fault_rows(group, limits):
    """Each fault at each corner: the rows that pass clean and fail with it, and both margins of every row.

    A row that the clean design already fails catches nothing, a void bench catches nothing of the
    bench's rows, and an enable run that failed on either side catches nothing of the enable rows.
    """
    rows = []
    for fault, runs in group["faults"].items():
        for corner, figures in runs.items():
            clean = group["clean"][corner]
            if "error" in figures or "error" in clean:
                rows.append((fault, corner, "run failed", "", ""))
                continue
            faulty, healthy = margin_lines(figures, limits), margin_lines(clean, limits)
            if fault in group.get("unchanged", ()):
                rows.append((fault, corner, "none: the fault leaves this point as it is", "", ""))
                continue
            void = not (figures["settled"] and clean["settled"])
            caught = [row for row in faulty if row in healthy and faulty[row] < 0 <= healthy[row]
                      and not (void and row in RF_ROWS)]
            named = ", ".join(caught) or ("none (void run)" if void else "none")
            detail = ", ".join(f"{row} {faulty[row]:+.2f} (clean {healthy[row]:+.2f})"
                               for row in faulty if row in healthy)
            for side, run in (("fault", figures), ("clean", clean)):
                if "t90" not in (run.get("enable") or {}):
                    detail += f"; enable run of the {side}: {(run.get('enable') or {}).get('error', 'not run')}"
            shown = f"{figures['pout_dbm']:.2f} dBm, {figures['pae']:.1f}%, {figures['peak']:.3f} V"
            if "t90" in (figures.get("enable") or {}):
                shown += f", t90 {1e9 * figures['enable']['t90']:.1f} ns"
            rows.append((fault, corner, named, detail, shown))
    return rows


def bounds(entry, limits=None):
    """Search variables within 2% of their range from an end, with the end, and a bias resistor on its
    time constant's cap."""
    amplifier = entry["amplifier"]
    try:
        values = entry["values"]
    except KeyError:
        raise SearchError(f"run {entry.get('run', '?')}: no values in the entry") from None
    found = search.near_bounds(values, search.variables(amplifier["network"], amplifier["drive"], limits))
    limit = search.bias_time_limit(limits or bench.limits())
    tau = entry.get("bias", {}).get("time_constant")
    if tau is not None and tau >= (1 - 0.02) * limit:
        found.append(f"bias_resistor on the bias time cap ({tau * 1e9:.1f} ns of {limit * 1e9:.1f} ns)")
    return found


def point_table(entry):
    amplifier = entry["amplifier"]
    lines = ["| Element | Value |", "|---|---|",
             f"| switch | {amplifier['switch_width']:.0f} um of sg13_hv_nmos, L = {bench.SWITCH_LENGTH} um,"
             f" {amplifier['switch_width'] / bench.FINGER_WIDTH:.0f} fingers of {bench.FINGER_WIDTH:.0f} um |"]
    if amplifier["gate_switch_width"]:
        lines.append(f"| LO series switch | nmos {amplifier['gate_switch_width']:.1f} um and pmos"
                     f" {2 * amplifier['gate_switch_width']:.1f} um, L = {bench.GATE_SWITCH_LENGTH} um |")
    else:
        lines.append("| LO | straight to the coupling MIM |")
    if amplifier["drive"] == "ac":
        lines += [f"| coupling MIM | {pf(amplifier['coupling'])} pF |",
                  f"| bias resistor | {amplifier['bias_resistor'] / 1e3:.3g} kOhm"
                  f" (time constant {bias_time(amplifier) * 1e9:.1f} ns with the switch's gate"
                  " and the MIM at its largest corner) |"]
        if amplifier.get("feed_segments"):
            tau = entry.get("bias", {}).get("time_constant", float("nan"))
            lines += [f"| bias cell | feed of {amplifier['feed_segments']} rppd segments of 1 x"
                      f" {amplifier['feed_length']:g} um, replica of {amplifier['replica_fingers']} fingers"
                      f" (time constant {tau * 1e9:.1f} ns with its output resistance at {search.SEARCH_CORNER}) |"]
        else:
            lines.append(f"| gate bias | {amplifier['bias_ratio']:.3f} vlo |")
    for name in ("c0", "c1", "c2", "c3", "c4"):
        if name == "c4" and amplifier["network"] == "base":
            continue
        value = amplifier[name]
        lines.append(f"| {name.upper()} (MIM) | {pf(value) + ' pF' if value else 'left out'} |")
    for name in ("l0", "l1"):
        coil = entry[name]
        ohms = ", ".join(f"{corner} {value:.2f}" for corner, value in coil["ohm"].items())
        turns = f"{coil['turns']} turn" + ("" if coil["turns"] == 1 else "s")
        lines.append(f"| {name.upper()} | {coil['henry'] * 1e9:.2f} nH, w = {coil['width']:g} um,"
                     f" s = {coil['space']:g} um, d = {coil['diameter']:g} um, {turns};"
                     f" series ohm {ohms} |")
    return lines


def dbc(figures, order):
    """A harmonic against the fundamental, dBc."""
    return rf.dbm(figures["harmonics"][order - 2]) - rf.dbm(figures["pout"])


def corner_table(item, limits):
    """Two tables of each check: the powers and the rows missed, then the drain, the harmonics, the gate and the
    enable run."""
    powers = ["| Check | Pout (dBm) | Pin (mW) | Power into rfin (mW) | Pdc (mW) | PAE (%) |"
              " PAE with the power into rfin (%) | DE (%) | Misses |",
              "|---|---|---|---|---|---|---|---|---|"]
    waves = ["| Check | Peak (V) | Turn-on (vdd) | H2 (dBc) | H3 (dBc) | Gate low (V) | Threshold (V) |"
             " t90 (ns) | Enable peak (V) | Gate time constant (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, figures in item["checks"].items():
        if "error" in figures:
            powers.append(f"| {corner} | | | | | | | | run failed: {figures['error']} |")
            continue
        powers.append(f"| {corner} | {figures['pout_dbm']:.2f} | {mw(figures['pin'])} | {mw(figures['pin_rfin'])} |"
                      f" {mw(figures['pdc'])} | {figures['pae']:.1f} | {rfin_pae(figures):.1f} | {figures['de']:.1f} |"
                      f" {', '.join(misses(figures, limits)) or 'none'} |")
        enable = figures.get("enable") or {"error": "not run"}
        shown = ("failed | | " if "error" in enable else
                 f"{1e9 * enable['t90']:.1f} | {enable['peak']:.3f} | {1e9 * enable['time_constant']:.1f}")
        waves.append(f"| {corner} | {figures['peak']:.3f} | {figures['turn_on']:.3f} | {dbc(figures, 2):.1f} |"
                     f" {dbc(figures, 3):.1f} | {figures['gate_low']:.3f} | {figures['threshold']:.3f} | {shown} |")
    return powers + [""] + waves


def rfin_pae(figures):
    """PAE with the power into rfin in place of the generator's, for comparison with papers that use it."""
    return rf.power_added_efficiency(figures["pout"], figures["pin_rfin"], figures["pdc"])


def loss_table(figures):
    lines = ["| Part | Loss (uW) | Share of Pdc |", "|---|---|---|"]
    for name, value in sorted(figures["losses"].items(), key=lambda item: -item[1]):
        lines.append(f"| {name} | {value * 1e6:.1f} | {100 * value / figures['pdc']:.1f}% |")
    rest = figures["pdc"] + figures["pin"] - figures["pout"] - sum(figures["losses"].values())
    lines.append(f"| LO path (generator's 50 ohm, any series switch, gate), gate drive cells and rest | {rest * 1e6:.1f} |"
                 f" {100 * rest / figures['pdc']:.1f}% |")
    return lines


def selection(result):
    """For each network, the group and candidate whose point goes to the block, and whether it holds.

    The held point of best PAE at the search corner over both drives is taken. Where no point
    holds at every check, the stand-in of the AC drive is taken and marked so.
    """
    picked = {}
    for network in NETWORKS:
        held = [(group["checked"][group["chosen"]]["entry"]["figures"]["pae"], name, group["chosen"])
                for name, group in result["groups"].items()
                if name.startswith(network + "-") and group["chosen"] is not None]
        if held:
            _, name, index = max(held)
            picked[network] = (name, index, True)
            continue
        name = f"{network}-ac"
        group = result["groups"].get(name)
        if group and group["subject"] is not None:
            picked[network] = (name, group["subject"], False)
    return picked


def summary(result, limits):
    lines = ["| Network | Drive | Holds every check | PAE at slow_hot (%) | Least PAE (%) | Least Pout (dBm) |"
             " Largest peak (V) | Largest turn-on (vdd) | Largest t90 (ns) | Block area (um2) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for network, (name, index, holds) in selection(result).items():
        item = result["groups"][name]["checked"][index]
        runs = [figures for figures in item["checks"].values() if "error" not in figures]
        enabled = [f["enable"]["t90"] for f in runs if "t90" in (f.get("enable") or {})]
        t90 = f"{1e9 * max(enabled):.1f}" if len(enabled) == len(item["checks"]) else "not every run"
        lines.append(f"| {NETWORKS[network]} | {name.split('-')[1].upper()} | {'yes' if holds else 'no'} |"
                     f" {item['entry']['figures']['pae']:.2f} | {min(f['pae'] for f in runs):.2f} |"
                     f" {min(f['pout_dbm'] for f in runs):.2f} | {max(f['peak'] for f in runs):.3f} |"
                     f" {max(f['turn_on'] for f in runs):.3f} | {t90} | {item['entry']['area']['block']:.0f} |")
    return lines


def parameters(result):
    """The generated module of chosen points that the block generators read."""
    lines = ["# Generated by `python -m welgen.sizing.report report` from build/search/checks.json."
             " Do not edit by hand.", "", "POINTS = {"]
    for network, (name, index, holds) in selection(result).items():
        entry = result["groups"][name]["checked"][index]["entry"]
        amplifier = entry["amplifier"]
        lines.append(f"    {NETWORKS[network]!r}: {{")
        lines.append(f"        'holds_every_check': {holds!r},")
        lines.append(f"        'search': {entry['search']!r},")
        lines.append(f"        'run': {entry['run']!r},")
        for field in ("drive", "switch_width", "gate_switch_width", "c0", "c1", "c2", "c3", "c4",
                      "coupling", "bias_ratio", "bias_resistor") + BIAS_CELL:
            if field in amplifier and (field not in BIAS_CELL or amplifier[field]):
                lines.append(f"        {field!r}: {amplifier[field]!r},")
        for coil in ("l0", "l1"):
            shape = {field: entry[coil][field] for field in ("width", "space", "diameter", "turns", "henry")}
            lines.append(f"        {coil!r}: {shape!r},")
        slow = result["groups"][name]["checked"][index]["checks"][search.SEARCH_CORNER]
        figures = {field: float(slow[field]) for field in ("pout_dbm", "pae", "peak", "turn_on")}
        lines.append(f"        {search.SEARCH_CORNER!r}: {figures!r},")
        lines.append("    },")
    lines.append("}")
    return "\n".join(lines) + "\n"


def report(result, archives):
    limits = bench.Limits(**result["limits"])
    lines = [HEADER, "", "# Sizing search at the slow corner", ""]
    lines += summary(result, limits) + [""]
    for name, group in result["groups"].items():
        network, drive = name.split("-")
        lines += [f"## {NETWORKS[network]}, {drive.upper()} gate drive", ""]

        # CONVERGENCE
        lines += ["| Search | Runs | Best feasible PAE at slow_hot (%) | Its run | Area (um2) |", "|---|---|---|---|---|"]
        for folder in group["searches"]:
            entries = [entry for entry in archives[name] if entry["search"] == folder]
            good = [entry for entry in entries if feasible(entry, limits)]
            if good:
                top = max(good, key=lambda entry: (entry["figures"]["pae"], -entry["run"]))
                lines.append(f"| {folder} | {len(entries)} | {top['figures']['pae']:.2f} | {top['run']} |"
                             f" {top['area']['block']:.0f} |")
            else:
                best = search.best_entry(entries)
                shown = best.get("figures") or {}
                lines.append(f"| {folder} | {len(entries)} | none (best PAE {shown.get('pae', float('nan')):.2f}%,"
                             f" Pout {shown.get('pout_dbm', float('nan')):.2f} dBm) | {best['run']} |"
                             f" {best.get('area', {}).get('block', float('nan')):.0f} |")
        lines.append("")

        # AREA
        lines += ["| Block area (um2) | Best PAE at slow_hot (%) | Pout (dBm) | Peak (V) | Search, run |", "|---|---|---|---|---|"]
        for low, high, entry in group["area"]:
            if entry is None:
                lines.append(f"| {low:.0f} to {high:.0f} | none | | | |")
            else:
                figures = entry["figures"]
                lines.append(f"| {low:.0f} to {high:.0f} | {figures['pae']:.2f} | {figures['pout_dbm']:.2f} |"
                             f" {figures['peak']:.3f} | {entry['search']}, {entry['run']} |")
        lines.append("")

        # CANDIDATES
        lines += ["| Candidate | Search, run | PAE at slow_hot (%) | Area (um2) | Least Pout (dBm) | Least PAE (%) |"
                  " Largest peak (V) | Largest turn-on (vdd) | Checks missed | On a bound |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for index, item in enumerate(group["checked"]):
            runs = [figures for figures in item["checks"].values() if "error" not in figures]
            missed = sum(1 for figures in item["checks"].values() if misses(figures, limits))
            entry = item["entry"]
            if runs:
                lines.append(f"| {index} | {entry['search']}, {entry['run']} | {entry['figures']['pae']:.2f} |"
                             f" {entry['area']['block']:.0f} | {min(f['pout_dbm'] for f in runs):.2f} |"
                             f" {min(f['pae'] for f in runs):.1f} | {max(f['peak'] for f in runs):.3f} |"
                             f" {max(f['turn_on'] for f in runs):.3f} | {missed} of {len(item['checks'])} |"
                             f" {', '.join(bounds(entry, limits)) or 'none'} |")
        lines.append("")

        subject = group["subject"]
        if subject is None:
            lines += ["No point of these searches met Pout, the peak and the area at the slow corner.", ""]
            continue
        item = group["checked"][subject]
        entry = item["entry"]
        title = "Chosen point" if group["chosen"] is not None else "Stand-in point (no point holds at every check)"
        lines += [f"### {title}: candidate {subject}", ""]
        if group["best"] is not None and group["best"] != group["chosen"]:
            lines += [f"Candidate {group['best']} has the best PAE that holds at every check, and candidate"
                      f" {subject} is within {NEAR:g} point of it with a lower turn-on voltage.", ""]
        lines += point_table(entry) + [""]
        edges = bounds(entry, limits)
        lines += [f"Variables of the search on a bound: {', '.join(edges) if edges else 'none'}.", ""]
        area = entry["area"]
        lines += ["| Area part | um2 |", "|---|---|"] + [f"| {part} | {value:.0f} |" for part, value in area.items()] + [""]
        lines += corner_table(item, limits) + [""]
        slow = item["checks"]["slow_hot"]
        if "error" not in slow:
            lines += ["Losses at slow_hot:", ""] + loss_table(slow) + [""]
            lines += [f"The switch carries {slow['switch_rms'] * 1e3:.2f} mA rms at slow_hot. Its drive power"
                      f" (Pin) is {mw(slow['pin'])} mW and its own loss is {mw(slow['losses']['switch'])} mW.", ""]

        # FAULTS
        lines += ["| Fault | Corner | Rows caught (pass clean, fail with the fault) | Margins, against the clean design |"
                  " Figures |", "|---|---|---|---|---|"]
        lines += [f"| {' | '.join(row)} |" for row in fault_rows(group, limits)] + [""]
    return "\n".join(lines) + "\n"


# ENABLE RUNS OF THE CHOSEN POINTS

def chosen_amplifier(name, point, corners):
    """The amplifier of one chosen point of welgen/blocks/sizing.py, with its spirals as the block draws them."""
    from ..study import spiral

    coils = {coil: search.inductor(spiral.for_point(point[coil]), corners) for coil in ("l0", "l1")}
    fields = ("drive", "switch_width", "gate_switch_width", "c0", "c1", "c2", "c3", "c4", "coupling",
              "bias_ratio", "bias_resistor")
    cell = {field: point[field] for field in BIAS_CELL if field in point}
    return bench.Amplifier(network=name.removeprefix("classe_"), l0=coils["l0"], l1=coils["l1"],
                           **{field: point[field] for field in fields}, **cell)


def enable_job(task):
    """The fitted time constant of one enable run, and the estimate with the bias cell's output resistance."""
    amplifier, corner, folder = task
    try:
        cells = gate_cells(amplifier, corner, folder)
        estimate = cells.time_constant if cells else amplifier.bias_time
        return bench.enable_time_constant(amplifier, corner, folder, cells), estimate
    except (BenchError, SearchError) as error:
        return str(error), None


def enable_table(points, workers, corners):
    """Bias time constant of each chosen point against the fit of an enable run at each corner."""
    names = ("typical", "slow_hot", "fast_cold")
    amplifiers = {name: chosen_amplifier(name, point, corners) for name, point in sorted(points.items())}
    tasks = [(amplifier, corners[corner], Path("build", "search", "enable", name, corner))
             for name, amplifier in amplifiers.items() for corner in names]
    outcomes = run_all_jobs(enable_job, tasks, workers)
    lines = ["| Point | Estimate (ns) | MIM alone (ns) | " +
             " | ".join(f"Enable run at {name}, with the estimate there (ns)" for name in names) + " |",
             "|---|---|---|---|---|---|"]
    for index, (name, amplifier) in enumerate(amplifiers.items()):
        fitted = outcomes[index * len(names):(index + 1) * len(names)]
        cells = [f"{value * 1e9:.1f} ({estimate * 1e9:.1f})" if isinstance(value, float) else f"failed: {value}"
                 for value, estimate in fitted]
        lines.append(f"| {name} | {amplifier.bias_time * 1e9:.1f} |"
                     f" {amplifier.bias_resistor * amplifier.coupling * 1e9:.1f} | {' | '.join(cells)} |")
    return lines, [value for value, _ in outcomes]


# COMMAND

def load_archives(folders):
    archives = {}
    for folder in folders:
        entries = search.read_archive(Path(folder) / "archive.jsonl")
        named = [entry for entry in entries if "amplifier" in entry]
        if not named:
            raise SearchError(f"{folder}: no entry with an amplifier")
        name = f"{named[0]['amplifier']['network']}-{named[0]['amplifier']['drive']}"
        for entry in entries:
            entry["search"] = Path(folder).name
        archives.setdefault(name, []).extend(entries)
    return archives


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m welgen.sizing.report")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="corner checks and faults of the best points")
    check.add_argument("folders", nargs="+", type=Path)
    check.add_argument("--workers", type=int, default=2)
    check.add_argument("--output", type=Path, default=CHECK_FILE)
    write = commands.add_parser("report", help="the report and the chosen parameters")
    write.add_argument("folders", nargs="+", type=Path)
    write.add_argument("--checks", type=Path, default=CHECK_FILE)
    enable = commands.add_parser("enable", help="enable runs of the chosen points against their bias time constant")
    enable.add_argument("--workers", type=int, default=2)
    enable.add_argument("--output", type=Path, help=f"also write the table there, with a heading (as {ENABLE})")
    options = parser.parse_args(arguments)

    if options.command == "enable":
        from ..blocks.sizing import POINTS

        if options.workers < 1:
            raise SystemExit("at least one worker")
        lines, outcomes = enable_table(POINTS, options.workers, spec.corners())
        print("\n".join(lines))
        if not all(isinstance(value, float) for value in outcomes):
            raise SystemExit("an enable run failed")
        if options.output:
            heading = ["# Enable runs of the chosen points", "",
                       "Generated by `python -m welgen.sizing.report enable` from `welgen/blocks/sizing.py`."
                       " Do not edit by hand.", "",
                       "En and the bias step up at t = 0 with the LO running, and the time constant is fitted to"
                       " the gate's mean per period (`welgen.sizing.bench.enable_time_constant`). The estimate is"
                       " the bias resistor times the coupling MIM at its largest corner and the switch's gate;"
                       " the MIM alone is at its typical corner.", ""]
            options.output.write_text("\n".join(heading + lines) + "\n")
        return

    if options.command == "check":
        if options.workers < 1:
            raise SystemExit("at least one worker")
        result = checks(options.folders, options.workers)
        options.output.parent.mkdir(parents=True, exist_ok=True)
        options.output.write_text(json.dumps(result, indent=1))
        for name, group in result["groups"].items():
            print(f"{name}: chosen {group['chosen']}, best {group['best']}")
        return

    try:
        result = json.loads(options.checks.read_text())
    except FileNotFoundError:
        raise SystemExit(f"{options.checks}: no checks; run the check command first") from None
    REPORT.write_text(report(result, load_archives(options.folders)))
    CHOSEN.write_text(parameters(result))
    print(f"wrote {REPORT} and {CHOSEN}")


if __name__ == "__main__":
    main()
