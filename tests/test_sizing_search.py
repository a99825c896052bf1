import dataclasses
import json
import math
import types

import numpy as np
import pytest

from welgen.benches import spec
from welgen.sizing import bench, search
from welgen.sizing.bench import Amplifier, Figures, Inductor
from welgen.sizing.search import SearchError, Strategy, Undrawable, Variable
from welgen.study import spiral
from welgen.study.equations import design

CORNERS = spec.corners()
LIMITS = bench.limits()
BIAS_LIMIT = 200e-9 / math.log(10)
NAMES = [variable.name for variable in search.variables("base", "ac")]

# switch 630 um, spirals 16 um wide, C0 to C3 about 8.5 pF, L0 and L1 about 2.2 nH, coupling 5.48 pF,
# bias resistor 7.72 kOhm, feed of 5 segments of 6.325 um, 8 replica fingers (9 rounds to the even 8)
MIDDLE = [0.5] * len(NAMES)


def with_values(**values):
    unit = list(MIDDLE)
    for variable in search.variables("base", "ac"):
        if variable.name in values:
            unit[NAMES.index(variable.name)] = variable.unit(values[variable.name])
    return unit


# VARIABLES

def test_linear_variable():
    variable = Variable("x", 2.0, 6.0)
    assert variable.value(0) == 2.0
    assert variable.value(0.5) == 4.0
    assert variable.value(1) == 6.0


def test_log_variable():
    variable = Variable("x", 1e-12, 100e-12, log=True)
    assert variable.value(0) == pytest.approx(1e-12)
    assert variable.value(0.5) == pytest.approx(10e-12)
    assert variable.value(1) == pytest.approx(100e-12)
    assert variable.unit(variable.value(0.3)) == pytest.approx(0.3)


def test_stepped_variable():
    variable = Variable("fingers", 2, 16, step=2)
    assert [variable.value(unit) for unit in (0.0, 0.07, 0.08, 1.0)] == [2, 2, 4, 16]


@pytest.mark.parametrize("log", [False, True])
def test_variable_clips_outside_the_unit_range(log):
    variable = Variable("x", 1.0, 100.0, log=log)
    assert variable.value(-0.2) == variable.value(0.0) == pytest.approx(1.0)
    assert variable.value(1.3) == variable.value(1.0) == pytest.approx(100.0)


def test_variable_names():
    assert NAMES == ["switch_width", "l0_width", "l1_width", "c0", "c1", "c2", "c3", "l0", "l1",
                     "coupling", "bias_resistor", "feed_length", "feed_segments", "replica_fingers"]
    names = [variable.name for variable in search.variables("bypass", "dc")]
    assert names == ["switch_width", "l0_width", "l1_width", "c0", "c1", "c2", "c3", "l0", "l1", "trap_ratio"]


@pytest.mark.parametrize("network, drive", [("cascode", "ac"), ("base", "rf"), ("", "")])
def test_unknown_variables_raise(network, drive):
    with pytest.raises(SearchError):
        search.variables(network, drive)


def test_bias_time_limit():
    assert search.bias_time_limit(LIMITS) == pytest.approx(BIAS_LIMIT, rel=1e-12)


# BOUNDS FROM THE CIRCUIT

def by_name(network="base", drive="ac"):
    return {variable.name: variable for variable in search.variables(network, drive)}


def test_capacitor_bounds():
    for name in ("c0", "c1", "c2", "c3"):
        assert by_name()[name].low == bench.MIM_MIN
        assert by_name()[name].high == search.capacitance_bound(LIMITS.area_um2)
    with pytest.raises(Undrawable, match="smallest MIM"):
        search.mim(0.999 * bench.MIM_MIN, "c1")
    assert search.mim(bench.MIM_MIN, "c1") == bench.MIM_MIN


def test_largest_mim_alone_fills_the_area_row():
    most = search.capacitance_bound(LIMITS.area_um2)
    width, height = search.mim_box(most)
    assert 0.97 * LIMITS.area_um2 < width * height <= LIMITS.area_um2
    width, height = search.mim_box(1.01 * most)
    assert width * height > LIMITS.area_um2


def test_least_inductance_is_the_kits_least_turn():
    least, _ = search.inductance_bounds(LIMITS.area_um2)
    assert search.draw_spiral(least, 2.0).turns == 1
    with pytest.raises(Undrawable, match="no spiral"):
        search.draw_spiral(0.99 * least, 2.0)


def test_greatest_inductance_fills_the_area_row():
    _, greatest = search.inductance_bounds(LIMITS.area_um2)
    coil = search.draw_spiral(greatest, 2.0)
    width, height = search.spiral_box(coil)
    assert 0.97 * LIMITS.area_um2 < width * height <= LIMITS.area_um2
    width, height = search.spiral_box(search.draw_spiral(1.01 * greatest, 2.0))
    assert width * height > LIMITS.area_um2


def test_bounds_follow_the_area_row():
    assert search.inductance_bounds(300e3)[1] < search.inductance_bounds(600e3)[1]
    assert search.capacitance_bound(300e3) == pytest.approx(search.capacitance_bound(600e3) / 2)


def test_least_bias_resistor_is_drawable():
    least = by_name()["bias_resistor"].low
    from welgen.blocks.gate_drive import bias_resistor
    from welgen.cell import SizeError
    assert bias_resistor(least).length >= 0.5
    with pytest.raises(SizeError, match="under the kit"):
        bias_resistor(0.97 * least)


def test_near_bounds_names_each_end():
    names = search.variables("base", "ac")
    values = {variable.name: variable.value(0.5) for variable in names}
    assert search.near_bounds(values, names) == []
    values["c1"] = names[4].value(0.015)
    values["l0"] = names[7].value(0.985)
    assert search.near_bounds(values, names) == [f"c1 at its least ({names[4].low:.4g})",
                                                 f"l0 at its most ({names[7].high:.4g})"]
    values["c1"] = names[4].value(0.025)
    assert search.near_bounds(values, names) == [f"l0 at its most ({names[7].high:.4g})"]
    del values["c2"]
    with pytest.raises(SearchError, match="no value of c2"):
        search.near_bounds(values, names)


# DESIGN STARTS

@pytest.mark.parametrize("network", ["base", "bypass"])
def test_design_starts_lie_inside_the_bounds(network):
    names = search.variables(network, "ac")
    vdd = CORNERS["slow_hot"].vdd
    for unit, (q, pout_dbm, alpha, beta) in zip(search.starts(network, "ac", CORNERS, LIMITS), search.STARTS):
        sized = design(q, alpha, beta, 1e-3 * 10 ** (pout_dbm / 10), vdd=vdd).network
        for name in ("c0", "c1", "c2", "c3", "l0", "l1"):
            variable = next(variable for variable in names if variable.name == name)
            assert 0 < variable.unit(getattr(sized, name)) < 1
        assert np.all((0 < unit) & (unit < 1))


def test_design_start_decodes_to_its_network():
    point = search.decode("base", "ac", search.starts("base", "ac", CORNERS, LIMITS)[0], CORNERS, LIMITS)
    sized = design(1.4, 0.5, 0.475, 1e-3 * 10 ** 0.3, vdd=0.45).network
    amplifier = point.amplifier
    assert amplifier.switch_width == 630.0
    assert amplifier.gate_switch_width == 0.0
    for name in ("c1", "c2", "c3"):
        assert getattr(amplifier, name) == pytest.approx(getattr(sized, name), rel=1e-9)
    assert amplifier.c0 == pytest.approx(sized.c0 - search.DRAIN_CAPACITANCE * 630, rel=1e-9)
    assert amplifier.l0.henry >= sized.l0
    assert amplifier.l1.henry >= sized.l1
    assert (amplifier.feed_length, amplifier.feed_segments, amplifier.replica_fingers) == (9.25, 4, 4)


# DECODE

def test_decode_of_the_middle():
    point = search.decode("base", "ac", MIDDLE, CORNERS, LIMITS)
    amplifier = point.amplifier
    assert amplifier.switch_width == 630.0
    assert amplifier.c1 == pytest.approx(math.sqrt(bench.MIM_MIN * 1.5e-15 * LIMITS.area_um2), rel=1e-9)
    assert amplifier.replica_fingers == 8 and amplifier.feed_segments == 5
    assert amplifier.drawn_bias and amplifier.bias_ratio == 0.0
    assert set(amplifier.l0.resistance) == set(CORNERS)
    assert point.area["block"] > point.area["l0"] + point.area["l1"]


def test_decode_of_an_undrawable_spiral_raises():
    # 0.1 nH is under every single turn of 30 um
    with pytest.raises(Undrawable, match="no spiral"):
        search.decode("base", "ac", with_values(l1=0.1e-9, l1_width=30.0), CORNERS, LIMITS)


def test_smallest_trap_capacitor_is_drawable():
    # the greatest L1 at the highest trap resonance still leaves C4 over the least MIM
    names = search.variables("bypass", "dc")
    unit = [0.5] * len(names)
    unit[[variable.name for variable in names].index("l1")] = 1.0
    unit[-1] = 1.0
    amplifier = search.decode("bypass", "dc", unit, CORNERS, LIMITS).amplifier
    assert bench.MIM_MIN < amplifier.c4 < 1.5 * bench.MIM_MIN


def test_decode_of_a_short_vector_raises():
    with pytest.raises(SearchError, match=f"{len(NAMES) - 1} coordinates"):
        search.decode("base", "ac", MIDDLE[:-1], CORNERS, LIMITS)


def test_drain_mim_at_its_least():
    share = search.DRAIN_CAPACITANCE * 800
    assert search.drain_mim(share + 1.001 * bench.MIM_MIN, 800) == pytest.approx(1.001 * bench.MIM_MIN)
    assert search.drain_mim(share + 0.999 * bench.MIM_MIN, 800) == 0.0


# BIAS TIME WITH THE BIAS CELL

THREE = [CORNERS[name] for name in ("typical", "slow_hot", "fast_cold")]
OUTPUTS = {"typical": 3.5e3, "slow_hot": 4.8e3, "fast_cold": 2.5e3}
LOAD = 1.1 * 4.38e-12 + 520 * bench.GATE_CAPACITANCE


def test_bias_time_counts_the_output_resistance():
    from welgen.blocks.gate_drive import bias_resistor
    resistor = bias_resistor(10e3)
    expected = max((resistor.ohm(corner.res) + OUTPUTS[corner.name]) * LOAD for corner in THREE)
    assert search.bias_time(resistor, OUTPUTS, LOAD, THREE) == pytest.approx(expected, rel=1e-12)
    assert expected > resistor.ohm("wcs") * LOAD + 4.7e3 * LOAD


def test_resistor_under_the_cap_is_kept():
    ohm = 8e3
    kept, resistor = search.capped_resistor(ohm, OUTPUTS, LOAD, THREE, BIAS_LIMIT)
    assert kept == ohm
    assert search.bias_time(resistor, OUTPUTS, LOAD, THREE) < BIAS_LIMIT


def test_resistor_just_past_the_cap_is_capped():
    from welgen.blocks.gate_drive import bias_resistor
    ohm, _ = search.capped_resistor(100e3, OUTPUTS, LOAD, THREE, BIAS_LIMIT)
    tau = search.bias_time(bias_resistor(ohm), OUTPUTS, LOAD, THREE)
    assert 0.998 * BIAS_LIMIT < tau <= BIAS_LIMIT
    over = search.bias_time(bias_resistor(1.003 * ohm), OUTPUTS, LOAD, THREE)
    assert over > BIAS_LIMIT
    capped, _ = search.capped_resistor(1.003 * ohm, OUTPUTS, LOAD, THREE, BIAS_LIMIT)
    assert capped < 1.003 * ohm
    # without the output resistance the same resistor would be under the limit
    assert max(bias_resistor(1.003 * ohm).ohm(corner.res) for corner in THREE) * LOAD < BIAS_LIMIT


def test_output_resistance_alone_over_the_limit_is_undrawable():
    outputs = dict(OUTPUTS, slow_hot=1.01 * BIAS_LIMIT / LOAD)
    with pytest.raises(Undrawable, match="output resistance alone"):
        search.capped_resistor(5e3, outputs, LOAD, THREE, BIAS_LIMIT)


# AREA AGAINST A DRAW

def drawn(cell):
    from welgen import tech
    layout = tech.new_layout()
    box = cell.draw(layout, top=True).bbox()
    return box.width() * tech.DBU, box.height() * tech.DBU


@pytest.mark.parametrize("width, space, turns, henry", [(2.0, 2.1, 12, 200e-9), (10.0, 5.0, 4, 10e-9),
                                                          (30.0, 5.0, 1, 1e-9), (8.84, 5.0, 1, 0.4e-9)])
def test_spiral_box_against_a_draw(width, space, turns, henry):
    from welgen.primitives import SpiralInductor
    coil = spiral.for_inductance(henry, width, turns, space)
    cell = SpiralInductor(name="l_test", width=coil.width, space=coil.space, diameter=coil.diameter, turns=coil.turns)
    estimate, found = search.spiral_box(coil), drawn(cell)
    assert estimate == pytest.approx(found, abs=0.01)


@pytest.mark.parametrize("farad", [0.1e-12, 4.38e-12, 70e-12])
def test_mim_box_against_a_draw(farad):
    from welgen.blocks.classe_base import mim_array
    assert search.mim_box(farad) == pytest.approx(drawn(mim_array("classe_test", farad)), abs=0.01)


def test_block_area_holds_every_cell():
    point = search.decode("base", "ac", MIDDLE, CORNERS, LIMITS)
    parts = point.area
    assert parts["drive"] > 0 and parts["switch"] > 0 and parts["capacitors"] > 0
    first, second = search.spiral_box(point.l0), search.spiral_box(point.l1)
    width = first[0] + search.GAP + second[0]
    assert parts["block"] >= width * (max(first[1], second[1]) + search.GAP)
    assert parts["block"] >= sum(value for name, value in parts.items() if name != "block")


# SCORE

def figures(pout_dbm=3.0, pae=36.0, peak=1.5, settled=True, drift=(1e-3, 1e-3), turn_on=0.3):
    pout = 1e-3 * 10 ** (pout_dbm / 10)
    pin = 0.1 * pout
    return Figures(pout, (0.0, 0.0), 100 * (pout - pin) / pae, pin, pin, peak, turn_on, {}, 0.0, settled, drift, 0.45)


def point(block=500000.0):
    return types.SimpleNamespace(area={"block": block})


def test_score_is_pae_when_every_row_passes():
    result = figures()
    assert search.score(point(), result, LIMITS) == pytest.approx(result.pae)
    assert result.pae == pytest.approx(36.0)


def test_score_penalties():
    result = figures(pout_dbm=-4.01)
    assert search.score(point(), result, LIMITS) == pytest.approx(result.pae - 0.1, abs=1e-9)
    result = figures()
    assert search.score(point(606000.0), result, LIMITS) == pytest.approx(result.pae - 1.0, abs=1e-9)
    result = figures(peak=2.01)
    assert search.score(point(), result, LIMITS) == pytest.approx(result.pae - 0.5, abs=1e-9)


def test_unsettled_score_is_under_every_settled_one():
    value = search.score(point(), figures(settled=False, drift=(0.02, 0.0)), LIMITS)
    assert search.FAIL < value < search.FLOOR
    worst = search.score(point(10e6), figures(pout_dbm=-90.0, pae=-500.0, peak=9.0), LIMITS)
    assert worst == search.FLOOR


def test_meets_inside_every_row():
    assert search.meets(point(), figures(), LIMITS)
    assert search.meets(point(600000.0), figures(pout_dbm=-4.0, pae=20.0, peak=2.0), LIMITS)


@pytest.mark.parametrize("changes, block", [
    (dict(pout_dbm=-4.001), 500000.0),
    (dict(pae=19.99), 500000.0),
    (dict(peak=2.001), 500000.0),
    (dict(), 600001.0),
    (dict(settled=False), 500000.0),
])
def test_meets_fails_just_past_a_row(changes, block):
    assert not search.meets(point(block), figures(**changes), LIMITS)


# ARCHIVE

def test_best_entry_in_both_orders():
    low, high = {"score": 10.0, "run": 1}, {"score": 12.0, "run": 2}
    assert search.best_entry([low, high]) is high
    assert search.best_entry([high, low]) is high


def test_best_entry_tie_goes_to_the_earlier_run():
    early, late = {"score": 12.0, "run": 3}, {"score": 12.0, "run": 5}
    assert search.best_entry([late, early]) is early
    assert search.best_entry([early, late]) is early


def test_best_entry_of_nothing_raises():
    with pytest.raises(SearchError):
        search.best_entry([])


def test_archive_reads_back(tmp_path):
    path = tmp_path / "archive.jsonl"
    path.write_text('{"run": 1, "score": -100.0, "error": "undrawable"}\n{"run": 2, "score": 21.5}\n')
    assert [entry["score"] for entry in search.read_archive(path)] == [-100.0, 21.5]


@pytest.mark.parametrize("text, message", [
    ('{"run": 1, "score": 3.0}\n{"run": 2, "score": \n', "2: unparsed"),
    ('{"run": 1, "score": 3.0}\n{"run": 2, "figures": null}\n', "2: no score"),
    ('{"run": 1, "score": 3.0}\n\n', "2: unparsed"),
    ("", "empty"),
])
def test_bad_archive_raises(tmp_path, text, message):
    path = tmp_path / "archive.jsonl"
    path.write_text(text)
    with pytest.raises(SearchError, match=message):
        search.read_archive(path)


def test_missing_archive_raises(tmp_path):
    with pytest.raises(SearchError, match="no archive"):
        search.read_archive(tmp_path / "archive.jsonl")


def test_amplifier_round_trip():
    amplifier = Amplifier("bypass", "ac", 800.0, 40.0, 1.2e-12, 4.9e-12, 4.9e-12, 14.8e-12,
                          Inductor(14.4e-9, {"typical": 2.0, "slow_hot": 2.5}),
                          Inductor(17.8e-9, {"typical": 8.0, "slow_hot": 9.9}),
                          c4=2.1e-12, coupling=5e-12, bias_ratio=0.65, bias_resistor=3000.0)
    entry = {"run": 7, "amplifier": {name: getattr(amplifier, name) for name in
                                     ("network", "drive", "switch_width", "gate_switch_width", "c0", "c1", "c2",
                                      "c3", "c4", "coupling", "bias_ratio", "bias_resistor")},
             "l0": {"henry": 14.4e-9, "ohm": {"typical": 2.0, "slow_hot": 2.5}},
             "l1": {"henry": 17.8e-9, "ohm": {"typical": 8.0, "slow_hot": 9.9}}}
    assert search.amplifier_of(json.loads(json.dumps(entry))) == amplifier


def test_amplifier_round_trip_through_a_record():
    decoded = search.decode("base", "ac", MIDDLE, CORNERS, LIMITS)
    entry = json.loads(json.dumps(search.record(decoded, None)))
    assert search.amplifier_of(entry) == decoded.amplifier
    assert decoded.amplifier.drawn_bias


@pytest.mark.parametrize("entry", [
    {"run": 3, "score": -100.0, "error": "undrawable"},
    {"run": 3, "amplifier": {"network": "base"}, "l0": {"henry": 1e-9}, "l1": {"henry": 1e-9}},
])
def test_entry_without_amplifier_raises(entry):
    with pytest.raises(SearchError, match="run 3"):
        search.amplifier_of(entry)


# SEARCH

@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("the search reached ngspice")

    monkeypatch.setattr(bench, "simulate", refuse)


def test_search_without_runs_raises(tmp_path, no_ngspice):
    with pytest.raises(SearchError, match="0 runs"):
        search.search("base", "ac", 1, 0, tmp_path / "search")
    assert not (tmp_path / "search").exists()


def test_search_with_a_loose_area_limit_raises(tmp_path, no_ngspice):
    with pytest.raises(SearchError, match="looser"):
        search.search("base", "ac", 1, 5, tmp_path / "search", area_limit=600001.0)
    assert not (tmp_path / "search").exists()


# STRATEGY

def test_strategy_repeats_from_its_seed():
    first, second = Strategy(6, 11), Strategy(6, 11)
    assert np.array_equal(first.mean, second.mean)
    assert np.array_equal(np.array(first.ask()), np.array(second.ask()))
    assert not np.array_equal(np.array(Strategy(6, 12).ask()), np.array(Strategy(6, 11).ask()))


def test_strategy_finds_the_peak_of_a_quadratic():
    strategy = Strategy(6, 3)
    for _ in range(60):
        candidates = strategy.ask()
        strategy.tell(candidates, [-float(np.sum((candidate - 0.3) ** 2)) for candidate in candidates])
    assert np.max(np.abs(strategy.mean - 0.3)) < 0.01


# TURN-ON AND RESUME

def test_gate_penalty_starts_past_the_margin():
    result = dataclasses.replace(figures(), gate_low=0.578)
    assert search.score(point(), result, LIMITS, threshold=0.6) == pytest.approx(result.pae)
    result = dataclasses.replace(figures(), gate_low=0.588)
    assert search.score(point(), result, LIMITS, threshold=0.6) == pytest.approx(result.pae - 1.0, abs=1e-9)
    assert search.score(point(), result, LIMITS) == pytest.approx(result.pae)


def test_gate_penalty_sums_every_corner_past_the_margin():
    levels = {"slow_hot": {"low": 0.578, "threshold": 0.6}, "fast_hot_high": {"low": 0.488, "threshold": 0.5},
              "typical": {"low": 0.5, "threshold": 0.6}}
    result = figures()
    # slow_hot sits on its margin; fast_hot_high is 10 mV past it
    assert search.gate_over(levels) == pytest.approx(0.010, abs=1e-12)
    assert search.score(point(), result, LIMITS, threshold=0.6, gates=levels) == pytest.approx(result.pae - 1.0,
                                                                                                abs=1e-9)
    levels["typical"]["low"] = 0.583
    assert search.gate_over(levels) == pytest.approx(0.015, abs=1e-12)
    # the levels at every corner take the place of the search corner's own figure
    over = dataclasses.replace(result, gate_low=0.7)
    assert search.score(point(), over, LIMITS, threshold=0.6, gates=levels) == pytest.approx(result.pae - 1.5,
                                                                                              abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_gate_levels_run_the_two_worst_estimates(order, monkeypatch, tmp_path):
    # the estimates put fast_hot_high and slow_bcs closest to their thresholds, then fast_hot_low;
    # the list of outputs is given in both orders
    from welgen.benches import drive

    corners = spec.corners()
    names = list(drive.crossed(corners))
    outputs = {name: 0.80 for name in names}
    # estimates (output less 0.35 V x vlo / 1.08 V): fast_hot_high 0.592, slow_bcs 0.580, fast_hot_low 0.550 V
    outputs |= {"fast_hot_high": 1.02, "slow_bcs": 0.93, "fast_hot_low": 0.90}
    monkeypatch.setattr(drive, "point_drive", lambda amplifier: {})
    monkeypatch.setattr(search, "bias_points", lambda cells, found, folder: {
        corner.name: types.SimpleNamespace(voltage=outputs[corner.name]) for corner in list(found)[::order]})
    monkeypatch.setattr(search, "threshold", lambda width, corner, folder: 0.6)
    monkeypatch.setattr(drive, "gate_cells", lambda cells, found, folder, points=None: found[0].name)
    monkeypatch.setattr(bench, "gate_low", lambda amplifier, corner, folder, cells: 0.123)
    gate = types.SimpleNamespace(presets={"slow_hot": 0.85})
    drawn = types.SimpleNamespace(amplifier=types.SimpleNamespace(switch_width=450.0))
    found = search.gate_levels(drawn, gate, dataclasses.replace(figures(), gate_low=0.50), corners, tmp_path)
    assert sorted(found) == sorted(names)
    assert {name for name, level in found.items() if level["way"] == "run"} == {"fast_hot_high", "slow_bcs"}
    assert found["fast_hot_high"]["low"] == 0.123
    assert found["slow_hot"] == {"low": 0.50, "threshold": 0.6, "way": "bench"}
    # the estimate: bias output less the bench's swing of 0.35 V scaled with vlo
    vlo = drive.crossed(corners)["fast_hot_low"].vlo / corners["slow_hot"].vlo
    assert found["fast_hot_low"]["low"] == pytest.approx(0.90 - 0.35 * vlo, abs=1e-12)
    assert found["fast_hot_low"]["way"] == "estimate"


def test_gate_penalty_without_levels_fails():
    with pytest.raises(KeyError):
        search.gate_over({"slow_hot": {"threshold": 0.6}})


def test_turn_on_penalty_starts_past_the_share():
    result = figures(turn_on=0.10)
    assert search.score(point(), result, LIMITS, turn_on=0.10) == pytest.approx(result.pae)
    result = figures(turn_on=0.11)
    assert search.score(point(), result, LIMITS, turn_on=0.10) == pytest.approx(result.pae - 1.0, abs=1e-9)
    assert search.score(point(), result, LIMITS) == pytest.approx(result.pae)


def test_search_with_a_bad_turn_on_share_raises(tmp_path, no_ngspice):
    with pytest.raises(SearchError, match="turn-on share"):
        search.search("base", "ac", 1, 5, tmp_path / "search", turn_on=1.2)


@pytest.fixture
def quadratic(monkeypatch):
    """A search whose every point scores -sum((u - 0.3)^2), with no ngspice and no drawing."""
    calls = []

    def evaluate(network, drive, unit, corners, limits, folder, turn_on=None):
        calls.append(1)
        return -float(np.sum((np.clip(unit, 0, 1) - 0.3) ** 2)), {}

    monkeypatch.setattr(search, "evaluate", evaluate)
    return calls


def archive_units(folder):
    return [entry["unit"] for entry in search.read_archive(folder / "archive.jsonl")]


@pytest.mark.parametrize("strategy", search.STRATEGIES)
def test_resume_replays_and_goes_on(tmp_path, quadratic, strategy):
    search.search("bypass", "dc", 4, 60, tmp_path / "straight", strategy=strategy)
    search.search("bypass", "dc", 4, 40, tmp_path / "split", strategy=strategy)
    assert len(quadratic) == 100
    search.search("bypass", "dc", 4, 60, tmp_path / "split", resume=True, strategy=strategy)
    assert len(quadratic) == 120
    assert archive_units(tmp_path / "split") == archive_units(tmp_path / "straight")


@pytest.mark.parametrize("strategy", search.STRATEGIES)
def test_resume_of_another_seed_raises(tmp_path, quadratic, strategy):
    search.search("bypass", "dc", 4, 30, tmp_path / "search", strategy=strategy)
    with pytest.raises(SearchError, match="another search"):
        search.search("bypass", "dc", 5, 40, tmp_path / "search", resume=True, strategy=strategy)


def test_resume_with_another_strategy_raises(tmp_path, quadratic):
    search.search("bypass", "dc", 4, 30, tmp_path / "search", strategy="own")
    with pytest.raises(SearchError, match="another search"):
        search.search("bypass", "dc", 4, 40, tmp_path / "search", resume=True, strategy="cma")


@pytest.mark.parametrize("strategy", search.STRATEGIES)
def test_resume_of_a_changed_candidate_raises(tmp_path, quadratic, strategy):
    search.search("bypass", "dc", 4, 30, tmp_path / "search", strategy=strategy)
    path = tmp_path / "search" / "archive.jsonl"
    entries = search.read_archive(path)
    entries[20]["unit"][0] += 1e-9
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    with pytest.raises(SearchError, match="run 21 is not the candidate"):
        search.search("bypass", "dc", 4, 40, tmp_path / "search", resume=True, strategy=strategy)


def test_resume_of_a_changed_score_asks_for_other_candidates(tmp_path, quadratic):
    search.search("bypass", "dc", 4, 40, tmp_path / "search")
    path = tmp_path / "search" / "archive.jsonl"
    entries = search.read_archive(path)
    for entry in entries[:10]:
        entry["score"] = -entry["score"]
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    with pytest.raises(SearchError, match="is not the candidate"):
        search.search("bypass", "dc", 4, 40, tmp_path / "search", resume=True)


def test_resume_with_a_missing_run_raises(tmp_path, quadratic):
    search.search("bypass", "dc", 4, 30, tmp_path / "search")
    path = tmp_path / "search" / "archive.jsonl"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:10] + lines[11:]))
    with pytest.raises(SearchError, match="not 1 to 29"):
        search.search("bypass", "dc", 4, 40, tmp_path / "search", resume=True)


def test_resume_of_a_garbled_archive_raises(tmp_path, quadratic):
    search.search("bypass", "dc", 4, 30, tmp_path / "search")
    path = tmp_path / "search" / "archive.jsonl"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SearchError, match="unparsed"):
        search.search("bypass", "dc", 4, 40, tmp_path / "search", resume=True)


def test_search_with_an_unknown_strategy_raises(tmp_path, no_ngspice):
    with pytest.raises(SearchError, match="no strategy"):
        search.search("base", "ac", 1, 5, tmp_path / "search", strategy="nelder")


# CMA

def first_cma(seed, dimension=10):
    starts = search.starts("bypass", "dc", CORNERS, LIMITS)
    return search.Restarts(dimension, seed, starts).ask()[0]


def test_cma_repeats_from_its_seed():
    first, second = first_cma(3), first_cma(3)
    assert len(first) == 4 + int(3 * math.log(10))
    assert all(np.array_equal(a, b) for a, b in zip(first, second))
    other = first_cma(4)
    assert not all(np.array_equal(a, b) for a, b in zip(first, other))


def test_cma_asks_for_the_design_starts_first_and_stays_in_the_cube():
    starts = search.starts("bypass", "dc", CORNERS, LIMITS)
    candidates = first_cma(3)
    for candidate, start in zip(candidates, starts):
        assert np.allclose(candidate, start, atol=1e-12)
    assert all(np.all((candidate >= 0) & (candidate <= 1)) for candidate in candidates)


def test_cma_ignores_the_global_generator():
    np.random.seed(1)
    first = first_cma(3)
    np.random.seed(2)
    np.random.standard_normal(50)
    assert all(np.array_equal(a, b) for a, b in zip(first, first_cma(3)))


def test_cma_restarts_with_a_doubled_population():
    starts = [np.full(4, 0.5)]
    strategy = search.Restarts(4, 7, starts)
    population = strategy.population
    for _ in range(400):
        candidates, _ = strategy.ask()
        strategy.tell(candidates, [-float(np.sum((candidate - 0.3) ** 2)) for candidate in candidates], "cma")
        if strategy.restarts:
            break
    assert strategy.restarts == 1
    assert strategy.population == 2 * population
    assert len(strategy.ask()[0]) == 2 * population


# With NumPy 2.4.6 our own strategy ends at -0.0194 after 400 runs from seed 2 on one machine and at
# -0.0047 on another (an AMD EPYC), so the mark is not strict.
OWN_QUADRATIC = pytest.mark.xfail(np.__version__ == "2.4.6", strict=False,
                                  reason="own strategy ends at -0.0194 with NumPy 2.4.6 on some machines")


@pytest.mark.parametrize("strategy", [pytest.param(name, marks=OWN_QUADRATIC) if name == "own" else name
                                      for name in search.STRATEGIES])
def test_search_finds_the_peak_of_a_quadratic(tmp_path, monkeypatch, strategy):
    # charged for the distance outside the cube as evaluate charges it
    def evaluate(network, drive, unit, corners, limits, folder, turn_on=None):
        clipped = np.clip(unit, 0, 1)
        return -float(np.sum((clipped - 0.3) ** 2)) - search.PER_BOUND * float(np.sum(np.abs(unit - clipped))), {}

    monkeypatch.setattr(search, "evaluate", evaluate)
    value, _ = search.search("bypass", "dc", 2, 400, tmp_path / "search", strategy=strategy)
    assert value > -0.01


def test_second_start_does_not_empty_an_archive(tmp_path, quadratic):
    search.search("bypass", "dc", 4, 30, tmp_path / "search")
    archive = tmp_path / "search" / "archive.jsonl"
    before = archive.read_text()
    with pytest.raises(search.SearchError, match="holds runs already"):
        search.search("bypass", "dc", 4, 30, tmp_path / "search")
    assert archive.read_text() == before


def test_empty_archive_is_started_again(tmp_path, quadratic):
    (tmp_path / "search").mkdir()
    (tmp_path / "search" / "archive.jsonl").write_text("")
    search.search("bypass", "dc", 4, 10, tmp_path / "search")
    assert len(search.read_archive(tmp_path / "search" / "archive.jsonl")) == 10
