import pytest

from welgen.benches import ngspice, spec
from welgen.measure.rf import BenchError
from welgen.sizing import bench, report, search
from welgen.sizing.bench import Amplifier, Inductor
from welgen.sizing.search import SearchError

LIMITS = bench.limits()


def result(pout_dbm=0.0, pae=30.0, peak=1.5, settled=True, turn_on=0.2, gate_low=0.5, threshold=0.6,
           t90=150e-9, transient=1.6):
    return {"pout_dbm": pout_dbm, "pae": pae, "peak": peak, "settled": settled, "drift": [1e-3, 2e-3],
            "turn_on": turn_on, "gate_low": gate_low, "threshold": threshold,
            "enable": {"t90": t90, "peak": transient, "time_constant": 50e-9}}


def entry(run, score, block=400000.0, switch_width=800.0, seed=1, **figures):
    return {"run": run, "seed": seed, "score": score, "figures": result(**figures),
            "amplifier": {"network": "base", "drive": "dc", "switch_width": switch_width,
                          "gate_switch_width": 40.0, "c0": 1.2e-12, "c1": 4.9e-12, "c2": 4.9e-12,
                          "c3": 14.8e-12, "c4": 0.0, "coupling": 0.0, "bias_ratio": 0.0, "bias_resistor": 0.0},
            "l0": {"henry": 14.4e-9, "ohm": {"slow_hot": 2.5}}, "l1": {"henry": 17.8e-9, "ohm": {"slow_hot": 9.9}},
            "area": {"block": block}}


def runs(entries):
    return [item["run"] for item in entries]


# FEASIBLE

def test_feasible_at_the_limits():
    assert report.feasible(entry(1, 20.0), LIMITS)
    assert report.feasible(entry(1, 20.0, block=600000.0, pout_dbm=-4.0, pae=20.0, peak=2.0), LIMITS)


@pytest.mark.parametrize("changes", [
    dict(pout_dbm=-4.001), dict(pae=19.99), dict(peak=2.001), dict(block=600001.0), dict(settled=False),
])
def test_infeasible_just_past_a_limit(changes):
    assert not report.feasible(entry(1, 20.0, **changes), LIMITS)


def test_entry_without_figures_is_infeasible():
    broken = entry(1, -100.0) | {"figures": None, "error": "bench: ngspice exit status 1"}
    assert not report.feasible(broken, LIMITS)


# CANDIDATES

def test_candidates_highest_pae_first():
    entries = [entry(1, 0.0, switch_width=400.0, pae=21.0), entry(2, 0.0, switch_width=800.0, pae=30.0),
               entry(3, 0.0, switch_width=1600.0, pae=25.0)]
    assert runs(report.candidates(entries, LIMITS)) == [2, 3, 1]
    assert runs(report.candidates(entries[::-1], LIMITS)) == [2, 3, 1]


def test_near_copies_count_once():
    entries = [entry(1, 0.0, switch_width=800.0, pae=25.0), entry(2, 0.0, switch_width=804.0, pae=30.0),
               entry(3, 0.0, switch_width=1600.0, pae=21.0)]
    assert report.key(entries[0]) == report.key(entries[1])
    assert runs(report.candidates(entries, LIMITS)) == [2, 3]
    assert runs(report.candidates(entries[::-1], LIMITS)) == [2, 3]


def test_candidates_at_most_count_from_each_search():
    entries = [entry(run, 0.0, switch_width=100.0 * run, pae=20.0 + run) | {"search": "one"} for run in range(1, 6)]
    entries += [entry(run, 0.0, switch_width=1000.0 + 100.0 * run, pae=20.0 + run / 10) | {"search": "two"}
                for run in range(1, 4)]
    assert runs(report.candidates(entries, LIMITS, count=2)) == [5, 4, 3, 2]
    assert [item["search"] for item in report.candidates(entries, LIMITS, count=2)] == ["one", "one", "two", "two"]


def test_candidates_short_of_pae_are_taken():
    entries = [entry(1, 0.0, switch_width=400.0, pae=14.0), entry(2, 0.0, switch_width=800.0, pae=15.0),
               entry(3, 0.0, switch_width=1600.0, pae=30.0, pout_dbm=-4.01)]
    assert runs(report.candidates(entries, LIMITS)) == [2, 1]
    assert runs(report.candidates(entries[::-1], LIMITS)) == [2, 1]


def test_infeasible_candidates_are_skipped():
    entries = [entry(1, 40.0, switch_width=400.0, peak=2.1, pae=40.0), entry(2, 30.0, switch_width=800.0)]
    assert runs(report.candidates(entries, LIMITS)) == [2]


# AREA TABLE

def test_area_table_best_in_each_bin():
    entries = [entry(1, 0.0, block=250000.0, pae=30.0), entry(2, 0.0, block=260000.0, pae=35.0),
               entry(3, 0.0, block=450000.0, pae=25.0), entry(4, 0.0, block=270000.0, pae=50.0, peak=2.1)]
    for order in (entries, entries[::-1]):
        rows = {(low, high): best for low, high, best in report.area_table(order, LIMITS)}
        assert rows[200e3, 300e3]["run"] == 2
        assert rows[400e3, 500e3]["run"] == 3
        assert rows[0.0, 200e3] is None


def test_upper_edge_belongs_to_its_bin():
    rows = {(low, high): best for low, high, best in report.area_table([entry(1, 0.0, block=300e3)], LIMITS)}
    assert rows[200e3, 300e3]["run"] == 1
    assert rows[300e3, 400e3] is None


# MISSES

def test_nothing_missed_inside_the_rows():
    assert report.misses(result(), LIMITS) == []
    assert report.misses(result(pout_dbm=-4.0, pae=20.0, peak=2.0, t90=200e-9, transient=2.0), LIMITS) == []


@pytest.mark.parametrize("changes, row", [
    (dict(pout_dbm=-4.001), "pout"), (dict(pae=19.99), "pae"), (dict(peak=2.001), "vswitch_peak"),
    (dict(settled=False), "void"), (dict(gate_low=0.5781), "gate low"),
    (dict(t90=200.1e-9), "enable_time"), (dict(transient=2.001), "vswitch_peak_transient"),
])
def test_each_row_just_past_is_missed(changes, row):
    found = report.misses(result(**changes), LIMITS)
    assert len(found) == 1
    assert found[0].startswith(row)


def test_gate_low_level_against_the_threshold_in_both_orders():
    assert report.misses(result(gate_low=0.5779, threshold=0.6), LIMITS) == []
    assert report.misses(result(gate_low=0.6, threshold=0.5779), LIMITS) == [
        "gate low 0.600 V over the threshold 0.578 V less 22 mV"]


@pytest.mark.parametrize("missing", ["gate_low", "threshold"])
def test_unmeasured_gate_level_is_missed(missing):
    figures = result()
    del figures[missing]
    assert report.misses(figures, LIMITS) == ["gate low level: not measured"]


def test_enable_run_failed_or_missing_is_missed():
    figures = result()
    figures["enable"] = {"error": "the output envelope has not settled"}
    assert report.misses(figures, LIMITS) == ["enable run failed: the output envelope has not settled"]
    del figures["enable"]
    assert report.misses(figures, LIMITS) == ["enable run: not run"]


def test_failed_run_is_missed():
    assert report.misses({"error": "ngspice exit status 1"}, LIMITS) == ["run failed: ngspice exit status 1"]


# CHOICE

def checked(run, pae, turn_on, check_pae=30.0):
    return {"entry": entry(run, pae, pae=pae),
            "checks": {"typical": result(pae=check_pae, turn_on=0.1), "slow_hot": result(turn_on=turn_on)}}


def test_nearer_zero_voltage_switching_is_chosen():
    best, near = checked(1, 40.0, 0.3), checked(2, 39.5, 0.15)
    for items in ([best, near], [near, best]):
        chosen, top = report.choose(items, LIMITS)
        assert chosen is near
        assert top is best


def test_worse_efficiency_is_not_chosen_for_its_turn_on():
    best, far = checked(1, 40.0, 0.3), checked(2, 38.5, 0.15)
    for items in ([best, far], [far, best]):
        chosen, top = report.choose(items, LIMITS)
        assert chosen is best
        assert top is best


def test_point_failing_a_check_is_not_chosen():
    best, failing = checked(1, 40.0, 0.3), checked(2, 41.0, 0.1, check_pae=19.0)
    assert report.choose([failing, best], LIMITS) == (best, best)


def test_no_holding_point():
    assert report.choose([checked(1, 40.0, 0.3, check_pae=19.0)], LIMITS) == (None, None)
    assert report.choose([], LIMITS) == (None, None)


# CORNER CHECKS AND FAULTS

def amplifier(switch_width=810.0):
    return Amplifier("base", "dc", switch_width, 40.0, 1.2e-12, 4.9e-12, 4.9e-12, 14.8e-12,
                     Inductor(14.4e-9, {"slow_hot": 2.5}), Inductor(17.8e-9, {"slow_hot": 9.9}))


def test_half_width_fault_rounds_to_whole_fingers():
    # round() takes 40.5 fingers to the even 40
    assert report.amplifier_variant(amplifier(810.0), "switch_half_width").switch_width == 400.0
    assert report.amplifier_variant(amplifier(830.0), "switch_half_width").switch_width == 420.0
    assert report.amplifier_variant(amplifier(10.0), "switch_half_width").switch_width == 10.0


def test_missing_c0_fault():
    original = amplifier()
    faulty = report.amplifier_variant(original, "c0_missing")
    assert faulty.c0 == 0.0
    assert faulty.c1 == original.c1
    assert faulty.switch_width == original.switch_width
    assert report.amplifier_variant(original, None) is original


def test_unknown_fault_raises():
    with pytest.raises(SearchError, match="gate_open"):
        report.amplifier_variant(amplifier(), "gate_open")


def archived(unit):
    point = search.decode("base", "ac", unit, spec.corners(), LIMITS)
    amplifier = point.amplifier
    return {"run": 7, "unit": list(unit), "amplifier": {field: getattr(amplifier, field) for field in (
                "network", "drive", "switch_width", "gate_switch_width", "c0", "c1", "c2", "c3", "c4", "coupling",
                "bias_ratio", "bias_resistor", "feed_length", "feed_segments", "replica_fingers")},
            "l0": {"henry": amplifier.l0.henry, "ohm": amplifier.l0.resistance},
            "l1": {"henry": amplifier.l1.henry, "ohm": amplifier.l1.resistance}}


def test_every_check_corner_has_a_deck():
    # Each crossing has its own spiral resistance, and the corners keep the archive's
    plan = report.check_corners()
    assert [corner.name for corner in plan] == list(report.CHECKS)
    entry = archived([0.5] * len(search.variables("base", "ac")))
    amplifier = report.at_corners(entry, plan, LIMITS)
    for name in ("typical", "slow_hot", "fast_cold"):
        assert amplifier.l0.resistance[name] == entry["l0"]["ohm"][name]
    assert amplifier.l1.resistance["slow_cold"] < amplifier.l1.resistance["slow_bcs"]
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {corner.name: 0.9 for corner in plan})
    for corner in plan:
        text = bench.deck(amplifier, corner, straight=True, cells=cells)
        assert f"cap_{corner.cap}\n" in text and f"mos_{corner.process}\n" in text
        assert f"Rl0 vdd l0r {ngspice.number(amplifier.l0.resistance[corner.name])}" in text


def test_an_entry_whose_spiral_decodes_otherwise_is_refused():
    entry = archived([0.5] * len(search.variables("base", "ac")))
    entry["l1"]["henry"] *= 1.001
    with pytest.raises(SearchError, match="l1 decodes to"):
        report.at_corners(entry, report.check_corners(), LIMITS)
    del entry["unit"]
    with pytest.raises(SearchError, match="no vector"):
        report.at_corners(entry, report.check_corners(), LIMITS)


def checked_item(run, paes):
    return {"entry": entry(run, 0.0), "checks": {f"corner{index}": result(pae=pae) for index, pae in enumerate(paes)}}


def test_stand_in_misses_fewest_then_keeps_the_largest_least_pae():
    items = [checked_item(1, [19.0, 18.0]), checked_item(2, [25.0, 19.5]), checked_item(3, [30.0, 19.8])]
    assert report.stand_in(items, LIMITS) == 2
    assert report.stand_in(items[::-1], LIMITS) == 0
    items = [checked_item(1, [19.0, 22.0]), checked_item(2, [19.9, 19.9])]
    assert report.stand_in(items, LIMITS) == 0
    assert report.stand_in(items[::-1], LIMITS) == 1
    assert report.stand_in([], LIMITS) is None


# DRAWABLE, BOUNDS AND SELECTION

@pytest.mark.parametrize("changes", [
    dict(pout_dbm=-4.001), dict(peak=2.001), dict(block=600001.0), dict(settled=False),
])
def test_drawable_fails_just_past_a_row(changes):
    assert not report.drawable(entry(1, 0.0, **changes), LIMITS)


def test_drawable_ignores_pae_only():
    assert report.drawable(entry(1, 0.0, pae=5.0, pout_dbm=-4.0 + report.POUT_MARGIN, peak=2.0, block=600000.0),
                           LIMITS)


def test_drawable_keeps_its_pout_margin():
    assert not report.drawable(entry(1, 0.0, pout_dbm=-4.0 + report.POUT_MARGIN - 0.001), LIMITS)


def drawn(lows):
    item = entry(1, 0.0) | {"bias": {"time_constant": 80e-9}}
    item["gate"] = {name: {"low": low, "threshold": 0.5, "way": "run"} for name, low in lows.items()}
    return item


def test_drawable_holds_the_gate_at_every_corner_in_both_orders():
    edge = 0.5 - search.GATE_MARGIN - report.GATE_RUN_ERROR
    assert report.drawable(drawn({"slow_hot": edge, "fast_hot_high": edge - 0.01}), LIMITS)
    assert not report.drawable(drawn({"slow_hot": edge, "fast_hot_high": edge + 0.001}), LIMITS)
    assert not report.drawable(drawn({"slow_hot": edge + 0.001, "fast_hot_high": edge}), LIMITS)


def test_drawable_refuses_a_bias_cell_without_gate_levels():
    with pytest.raises(SearchError, match="no gate levels"):
        report.drawable(entry(1, 0.0) | {"bias": {"time_constant": 80e-9}}, LIMITS)


def test_bounds_name_each_end():
    names = search.variables("base", "dc")
    values = {variable.name: variable.value(0.5) for variable in names}
    assert report.bounds(entry(1, 0.0) | {"values": values}) == []
    values["switch_width"], values["l0_width"] = names[0].value(0.01), names[1].value(0.99)
    found = report.bounds(entry(1, 0.0) | {"values": values})
    assert found == ["switch_width at its least (100)", "l0_width at its most (30)"]


def test_bounds_name_a_resistor_on_the_bias_time_cap():
    names = search.variables("base", "dc")
    values = {variable.name: variable.value(0.5) for variable in names}
    limit = search.bias_time_limit(LIMITS)
    on_cap = entry(1, 0.0) | {"values": values, "bias": {"time_constant": 0.999 * limit}}
    assert report.bounds(on_cap) == [f"bias_resistor on the bias time cap ({0.999 * limit * 1e9:.1f} ns of"
                                     f" {limit * 1e9:.1f} ns)"]
    under = entry(1, 0.0) | {"values": values, "bias": {"time_constant": 0.97 * limit}}
    assert report.bounds(under) == []


def test_bounds_of_an_entry_without_values_raise():
    with pytest.raises(SearchError, match="no values"):
        report.bounds(entry(4, 0.0))


def group(chosen, paes, subject=None):
    return {"chosen": chosen, "subject": chosen if subject is None else subject,
            "checked": [{"entry": entry(index + 1, 0.0, pae=pae), "checks": {}} for index, pae in enumerate(paes)]}


def test_selection_takes_the_best_held_point_over_both_drives():
    result = {"groups": {"base-ac": group(0, [25.0]), "base-dc": group(1, [31.0, 30.0])}}
    assert report.selection(result)["base"] == ("base-dc", 1, True)
    result = {"groups": {"base-ac": group(0, [32.0]), "base-dc": group(1, [31.0, 30.0])}}
    assert report.selection(result)["base"] == ("base-ac", 0, True)


def test_selection_without_a_held_point_takes_the_ac_stand_in():
    result = {"groups": {"base-ac": group(None, [15.0, 14.0], subject=1), "base-dc": group(None, [-10.0], subject=0)}}
    assert report.selection(result)["base"] == ("base-ac", 1, False)
    assert "bypass" not in report.selection(result)


# FAULT TABLE

def fault_group(clean, faulty):
    return {"faults": {"c0_missing": {"slow_hot": faulty}}, "clean": {"slow_hot": clean}}


def caught(clean, faulty):
    return report.fault_rows(fault_group(clean, faulty), LIMITS)[0][2]


def test_fault_caught_by_a_row_that_passes_clean():
    assert caught(result(pout_dbm=-3.99), result(pout_dbm=-4.01)) == "pout"
    assert caught(result(pae=20.0, peak=2.0), result(pae=19.99, peak=2.001)) == "pae, vswitch_peak"


def test_row_failing_clean_catches_nothing():
    # The clean design already misses pae, so a worse pae is no catch
    assert caught(result(pae=14.96), result(pae=11.42)) == "none"
    assert caught(result(pae=14.96, pout_dbm=-3.9), result(pae=11.42, pout_dbm=-4.1)) == "pout"


def test_fault_that_moves_no_row_past_its_limit():
    assert caught(result(pae=25.0), result(pae=20.0)) == "none"


@pytest.mark.parametrize("clean_settled, faulty_settled", [(True, False), (False, True)])
def test_void_run_catches_nothing(clean_settled, faulty_settled):
    assert caught(result(settled=clean_settled), result(pout_dbm=-9.0, settled=faulty_settled)) == "none (void run)"


def test_fault_margins_keep_the_clean_margin():
    detail = report.fault_rows(fault_group(result(pae=14.96), result(pae=11.42)), LIMITS)[0][3]
    assert "pae -8.58 (clean -5.04)" in detail


def test_fault_that_leaves_the_point_as_it_is_catches_nothing():
    group = fault_group(result(pout_dbm=-3.99), result(pout_dbm=-4.01)) | {"unchanged": ["c0_missing"]}
    assert report.fault_rows(group, LIMITS)[0][2] == "none: the fault leaves this point as it is"


def test_plain_figures_are_python_floats():
    import numpy as np

    found = report.plain({"a": np.float64(1.5), "b": [np.float32(2.0), 3], "c": True, "d": "x"})
    assert found == {"a": 1.5, "b": [2.0, 3.0], "c": True, "d": "x"}
    assert type(found["a"]) is float and repr(found["a"]) == "1.5"


def test_failed_fault_run_is_reported():
    rows = report.fault_rows(fault_group(result(), {"error": "ngspice exit status 1"}), LIMITS)
    assert rows[0][2] == "run failed"


def test_power_into_rfin_gives_its_own_pae():
    figures = {"pout": 1e-3, "pin": 0.3e-3, "pin_rfin": 0.2e-3, "pdc": 4e-3}
    assert report.rfin_pae(figures) == pytest.approx(20.0)


def test_bias_time_of_a_recorded_point():
    amplifier = {"bias_resistor": 40e3, "coupling": 2.1e-12, "switch_width": 350.0}
    assert report.bias_time(amplifier) == pytest.approx(40e3 * (1.1 * 2.1e-12 + 350 * 2.38e-15))


def test_point_table_counts_turns():
    item = entry(1, 20.0)
    item["l0"] |= {"width": 9.0, "space": 5.0, "diameter": 180.0, "turns": 1}
    item["l1"] |= {"width": 8.0, "space": 5.0, "diameter": 150.0, "turns": 9}
    lines = report.point_table(item)
    assert "d = 180 um, 1 turn;" in lines[-2]
    assert "d = 150 um, 9 turns;" in lines[-1]


def test_point_table_of_a_drawn_drive():
    item = entry(1, 20.0) | {"bias": {"time_constant": 86.5e-9}}
    item["amplifier"] |= {"drive": "ac", "gate_switch_width": 0.0, "coupling": 2.2e-12, "bias_resistor": 8e3,
                          "feed_length": 5.54, "feed_segments": 3, "replica_fingers": 2}
    for coil in ("l0", "l1"):
        item[coil] |= {"width": 9.0, "space": 5.0, "diameter": 180.0, "turns": 2}
    lines = report.point_table(item)
    assert "| LO | straight to the coupling MIM |" in lines
    assert any("feed of 3 rppd segments of 1 x 5.54 um, replica of 2 fingers (time constant 86.5 ns" in line
               for line in lines)
    assert not any("gate bias" in line or "series switch" in line for line in lines)


# ENABLE RUNS

def test_enable_command_fails_when_a_run_fails(monkeypatch, capsys, tmp_path):
    def failing(amplifier, corner, folder, cells):
        raise BenchError("ngspice exit status 1")

    monkeypatch.setattr(bench, "enable_time_constant", failing)
    with pytest.raises(SystemExit, match="an enable run failed"):
        report.main(["enable", "--workers", "1", "--output", str(tmp_path / "enable.md")])
    assert "failed: ngspice exit status 1" in capsys.readouterr().out
    assert not (tmp_path / "enable.md").exists()


def test_enable_command_writes_its_table(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "enable_time_constant", lambda amplifier, corner, folder, cells: 50e-9)
    report.main(["enable", "--workers", "1", "--output", str(tmp_path / "enable.md")])
    text = (tmp_path / "enable.md").read_text()
    assert text.startswith("# Enable runs of the chosen points")
    from welgen.blocks.sizing import POINTS

    assert text.count("| 50.0 (") == 3 * len(POINTS)
