import dataclasses
import math

import pytest

from welgen.benches import drive
from welgen.blocks import classe_base
from welgen.blocks.gate_drive import (CLAMP_LEAST_UM, ClasseBias, ClasseClamp, bias_resistor, clamp, renamed,
                                     rppd_length)
from welgen.blocks.inverter import ClasseInverter
from welgen.cell import SizeError
from welgen.blocks.sizing import POINTS
from welgen.measure import devices as soa
from welgen.measure import gate as measure
from welgen.measure.rf import MEASURED, BenchError
from welgen.sizing import bench, report

COUPLING_PF = POINTS["classe_base"]["coupling"] * 1e12


# CELL SIZES

def test_clamp_scales_with_the_coupling_mim():
    # 60 um for the 4.38 pF of the first point; over 40 um the clamp follows the MIM at
    # 60 / 4.38 um per pF, up to the next even count of 5 um fingers
    assert clamp(4.38).width == 60.0
    assert clamp(2.92).width == 40.0                 # 40.0 um asked
    assert clamp(2.93).width == 50.0                 # 40.1 um asked, the next pair up
    assert clamp(3.65).width == 50.0                 # 50.0 um asked
    assert clamp(3.66).width == 60.0                 # 50.1 um asked


def test_clamp_keeps_its_least_width():
    # the 2.83 pF of classe_base asks 38.8 um and the 1.81 pF of classe_bypass 24.8 um; both
    # are drawn at the least width, 8 fingers of 5 um
    assert CLAMP_LEAST_UM == 40.0
    assert clamp(COUPLING_PF).width == 40.0
    assert clamp(1.81).width == 40.0
    assert clamp(0.1).width == 40.0
    assert clamp(1.81, finger_width=3.0).width == 42.0   # 13.3 fingers asked, 14 drawn
    assert clamp(1.81, finger_width=0.15).width == 40.2  # 268 fingers; a floor of 39.9 um draws 266
    assert clamp(2.94, finger_width=0.15).width == 40.5  # 40.27 um asked, the next pair up


def test_clamp_width_in_whole_fingers():
    ClasseClamp(width=60.0, finger_width=5.0)
    with pytest.raises(SizeError, match="whole number"):
        ClasseClamp(width=62.5, finger_width=5.0)


def test_bias_resistor_near_the_point():
    target = POINTS["classe_base"]["bias_resistor"]
    resistor = bias_resistor(target)
    assert resistor.ohm() == pytest.approx(target, rel=1e-3)
    assert classe_base.CELLS["classe_rb"] == resistor


def test_rppd_length_refuses_less_than_the_heads():
    assert rppd_length(10e3, 1.0, 1) > 0
    with pytest.raises(SizeError, match="less than their heads"):
        rppd_length(140.0, 1.0, 2)                   # two heads of 35 ohm each per segment


def test_renamed_keeps_model_and_parameters():
    lines = ["XR1 a n1 vss rppd w=1u l=2u b=0", "XC1 top bottom cap_cmim w=5u l=5u"]
    assert renamed(lines, {"a": "en", "n1": "x", "vss": "vss", "top": "bias", "bottom": "vss"}) == [
        "XR1 en x vss rppd w=1u l=2u b=0", "XC1 bias vss cap_cmim w=5u l=5u"]
    with pytest.raises(SizeError, match="n1"):
        renamed(lines[:1], {"a": "en", "vss": "vss"})


# NETLISTS

def instance_nets(cell):
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("X")]
    return {words[0]: words[1:] for words in lines}


def test_bias_cell_nets():
    nets = instance_nets(ClasseBias())
    feed = [name for name in nets if name.startswith("XR")]
    assert len(feed) == 4
    assert nets["XR1"][0] == "en" and nets["XR4"][1] == "bias"
    assert nets["XM1"][:4] == ["bias", "bias", "vss", "vss"] and nets["XM1"][4] == "sg13_hv_nmos"
    assert nets["XM2"][:4] == ["bias", "pd", "vss", "vss"] and nets["XM2"][4] == "sg13_lv_nmos"
    assert nets["XC1"][:2] == ["bias", "vss"]
    assert "l=0.45u" in " ".join(nets["XM1"])        # the switch's length


def test_clamp_nets():
    nets = instance_nets(ClasseClamp())
    assert nets["XM1"][:5] == ["g", "pd", "vss", "vss", "sg13_lv_nmos"]


def test_inverter_nets():
    nets = instance_nets(ClasseInverter())
    assert nets["XM1"][:5] == ["pd", "en", "vss", "vss", "sg13_lv_nmos"]
    assert nets["XM2"][:5] == ["pd", "en", "vlo", "vlo", "sg13_lv_pmos"]


def test_no_multiplier_on_own_subcircuits():
    for cell in classe_base.DRIVE:
        assert " m=" not in cell.spice()


# TESTBENCH DECKS

def test_conditions_are_corners_and_crossings():
    found = drive.conditions()
    assert len(found) == 8
    assert found["slow_cold"].vlo == found["slow_hot"].vlo
    assert found["fast_hot_high"].vlo == found["fast_cold"].vlo
    assert (found["fast_hot_high"].process, found["fast_hot_high"].temp, found["fast_hot_high"].cap) == ("ff", 85, "bcs")


def test_deck_holds_every_cell_and_counter():
    text = drive.deck(drive.drawn(), drive.conditions()["typical"], drive.powerdown(True))
    for name in classe_base.CELLS:
        assert f".subckt {name} " in text
    for node in drive.PINS.values():
        assert f"F{node} 0 {node} " in text
    assert "Vlo vlo 0 1.2" in text and "Xinv en pd vlo 0 classe_inv" in text
    assert "Vpd" not in text


def test_deck_refuses_a_schedule_without_its_preset():
    with pytest.raises(BenchError, match="preset"):
        drive.deck(drive.drawn(), drive.conditions()["typical"], drive.stopped())


def test_every_device_on_its_nets():
    found = {device.name: device for device in drive.drawn().devices()}
    assert sorted(found) == ["classe_bias XM1", "classe_bias XM2", "classe_clamp XM1", "classe_inv XM1",
                             "classe_inv XM2", "classe_switch XM1"]
    clamp_device = found["classe_clamp XM1"]
    assert (clamp_device.d, clamp_device.g, clamp_device.s, clamp_device.b) == ("g", "pd", "0", "0")
    pmos = found["classe_inv XM2"]
    assert (pmos.model, pmos.d, pmos.g, pmos.s, pmos.b) == ("sg13_lv_pmos", "pd", "en", "vlo", "vlo")


# SCHEDULES

def test_lo_corners_give_the_duty_at_half_height():
    corners = drive.lo_corners(drive.periodic(0, 2, 0.4), 1.2)
    start, high, fall, low = corners[:4]
    assert start == (0.0, 0.0) and high == (pytest.approx(bench.EDGE), 1.2)
    assert (fall[0] + bench.EDGE / 2) - bench.EDGE / 2 == pytest.approx(0.4 / 400e6)
    assert low == (pytest.approx(0.4 / 400e6 + bench.EDGE), 0.0)
    assert corners[4] == (pytest.approx(1 / 400e6), 0.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(corners, corners[1:]))


def test_overlapping_lo_pulses_fail():
    with pytest.raises(BenchError, match="overlaps"):
        drive.lo_corners([(0.0, 2e-9), (1e-9, 1e-9)], 1.2)
    with pytest.raises(BenchError, match="too short"):
        drive.lo_corners([(0.0, bench.EDGE)], 1.2)


def test_sequence_windows_follow_each_other():
    schedule = drive.sequence(200, 0.38)
    starts = [start for _, start, _ in schedule.states]
    stops = [stop for _, _, stop in schedule.states]
    assert starts[1:] == stops[:-1] and stops[-1] == schedule.stop
    assert [state for state, _, _ in schedule.states] == list(drive.INSIDE[:-1])
    assert drive.mark(schedule, "fall") == pytest.approx(200 / 400e6)
    assert stops[2] - starts[2] == pytest.approx(MEASURED / 400e6)
    assert schedule.pulses[0][0] == pytest.approx(drive.LO_START) and drive.LO_START < drive.ENABLE_AT
    assert schedule.pulses[-1][0] < stops[3] <= schedule.pulses[-1][0] + 1 / 400e6
    with pytest.raises(BenchError, match="no steady window"):
        drive.sequence(10, 0.4)


@pytest.mark.parametrize("hold, restart", [(1.25e-9, 62), (2.5e-9, 62), (3.75e-9, 63), (5e-9, 63), (7.5e-9, 64)])
def test_held_lo_restarts_after_a_whole_low_time(hold, restart):
    schedule = drive.held(hold)
    rise, width = schedule.pulses[drive.OUTSIDE_SETTLE]
    assert (rise, width) == (pytest.approx(drive.OUTSIDE_SETTLE / 400e6), hold)
    after = schedule.pulses[drive.OUTSIDE_SETTLE + 1][0]
    assert after == pytest.approx(restart / 400e6)
    assert after - (rise + hold) >= 0.6 / 400e6 - 1e-15


def test_stop_keeps_the_lo_low_for_400_ns():
    schedule = drive.stopped()
    last = schedule.pulses[drive.OUTSIDE_SETTLE - 1]
    restart = schedule.pulses[drive.OUTSIDE_SETTLE][0]
    assert restart - drive.mark(schedule, "event") == pytest.approx(400e-9)
    assert last[0] + last[1] < drive.mark(schedule, "event")
    assert drive.mark(schedule, "released") - drive.mark(schedule, "held") == pytest.approx(drive.STOPPED_WINDOW)


def test_sizing_deck_straight_and_drawn():
    found = drive.conditions()
    amplifier = report.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    corner = found["slow_hot"]
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {"slow_hot": 0.9}, 200e-9)
    straight = bench.deck(drive.ideal_of(amplifier, corner, cells), corner, straight=True)
    assert "Xlon" not in straight and "Vcc rfin cc_s 0" in straight
    text = bench.deck(amplifier, corner, straight=True, cells=cells)
    assert "Vbias bias" not in text and "Xrb g bias 0 classe_rb" in text and "v(bias)=0.9" in text
    assert bench.timing(amplifier, cells).gap == math.ceil(200e-9 * 400e6)
    with pytest.raises(BenchError, match="preset"):
        bench.deck(amplifier, found["fast_cold"], cells=cells)


# POWER-DOWN CURRENT, TWO WAYS

def test_powerdown_counters_match_the_operating_point(tmp_path):
    """The charge counters of the rfin-low run against an operating point of the same circuit."""
    cells, corner = drive.drawn(), drive.conditions()["fast_hot_high"]
    times, waves = drive._run(tmp_path / "run", drive.deck(cells, corner, drive.powerdown(False)), drive.columns(cells))
    counted = {pin: measure.charge_current(times, waves[f"v({node})"], drive.COUNTER)
               for pin, node in drive.PINS.items()}
    operating = drive.operating_currents(cells, corner, tmp_path / "op")
    for pin in drive.PINS:
        assert counted[pin] == pytest.approx(operating[pin], rel=0.02, abs=0.2e-9)
    assert abs(operating["vlo"]) > 5e-9             # the clamp's gate current, so the comparison has a scale


def test_powerdown_with_lo_running(tmp_path):
    """The rfin pin has no DC path, so its counted current is the counters' error."""
    cells, corner = drive.drawn(), drive.conditions()["slow_hot"]
    found = drive.run_powerdown(cells, corner, drive.powerdown(True), tmp_path)
    assert abs(found["currents"]["rfin"]) < 1e-9
    assert sum(abs(value) for value in found["currents"].values()) < 100e-9
    assert found["gate"] < 0.4
    assert len(found["stresses"]) == 6 * len(cells.devices())
    assert all(row.passed for _, row in found["stresses"])


# COST OF THE DRAWN DRIVE

def test_drawn_drive_costs_under_a_point_at_slow_hot(tmp_path):
    found = drive.conditions()
    amplifier = report.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    corner = found["slow_hot"]
    cells = drive.gate_cells(drive.drawn(), [corner], tmp_path / "bias")
    ideal = bench.simulate(drive.ideal_of(amplifier, corner, cells), corner, tmp_path / "ideal", straight=True)
    drawn = bench.simulate(amplifier, corner, tmp_path / "drawn", straight=True, cells=cells)
    assert ideal.settled and drawn.settled
    assert 0 <= ideal.pae - drawn.pae < 1.0


def test_ideal_of_a_point_with_a_bias_cell_takes_its_output():
    found = drive.conditions()
    amplifier = report.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {"slow_hot": 0.918}, 80e-9)
    ideal = drive.ideal_of(amplifier, found["slow_hot"], cells)
    assert amplifier.drawn_bias and not ideal.drawn_bias
    assert ideal.bias_ratio == pytest.approx(0.918 / 1.08, rel=1e-12)
    assert [way for way, _, _ in drive.cost_ways(amplifier)] == ["straight LO, ideal bias", "straight LO, drawn cells"]
    assert drive.ideal_of(ideal, found["slow_hot"], cells) is ideal
    assert len(drive.cost_ways(ideal)) == 3


# OPERATING POINT FILES

def test_operating_values_read_after_their_indexes(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 0  9.0e-01  0  8.9e-01  0  1.6e-05\n")
    assert drive.operating_values(path, 3) == [0.9, 0.89, 1.6e-05]


@pytest.mark.parametrize("text, message", [
    ("0 0.9 0 0.89\n", "holds 4 numbers, not 6"),
    ("0 0.9 0 0.89 0 1e-5 0 2\n", "holds 8 numbers, not 6"),
    ("0 0.9 0 nan 0 1e-5\n", "not finite"),
    ("0 0.9 0 volts 0 1e-5\n", "unreadable"),
    ("", "holds 0 numbers"),
])
def test_garbled_operating_point_fails(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        drive.operating_values(path, 3)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        drive.operating_values(tmp_path / "op.txt", 3)


# JUDGEMENT OF THE RUNS

def stress(device, quantity, value, limit=1.6, model="sg13_lv_nmos"):
    return soa.Stress(device, model, quantity, value, 1e-9, limit)


def result(corner, stresses=(), drain=1.0, powerdown=50e-9):
    down = measure.PowerDown("lo_running", powerdown, {"vdd": powerdown})
    return drive.Result(corner, 0.6, None, (), 100e-9, drain, 100e-9, {"steady": (drain, 1.4)}, tuple(stresses),
                        0.2, down, {}, ())


LIMITS = drive.Bounds(drain=2.0, powerdown=100e-9)


@pytest.mark.parametrize("value, missed", [(-1.601, True), (-1.599, False), (1.601, True)])
def test_device_just_past_its_card_is_a_miss(value, missed):
    found = drive.misses([result("typical", [("steady", stress("classe_clamp XM1", "VGD", value))])], LIMITS)
    assert bool(found) == missed
    if missed:
        assert "classe_clamp XM1 VGD" in found[0] and "typical, steady" in found[0]


def test_switch_drain_to_bulk_is_left_to_its_question():
    rows = [("steady", stress(drive.SWITCH, "VDB", 1.9, model="sg13_hv_nmos")),
            ("steady", stress(drive.SWITCH, "VDS", 1.9, limit=3.0, model="sg13_hv_nmos"))]
    assert drive.misses([result("fast_cold", rows)], LIMITS) == []
    rows[1] = ("steady", stress(drive.SWITCH, "VDS", 3.001, limit=3.0, model="sg13_hv_nmos"))
    assert "VDS" in drive.misses([result("fast_cold", rows)], LIMITS)[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_within_names_its_condition_in_either_order(order):
    results = [result("typical", [("steady", stress("classe_inv XM1", "VGD", 1.33))]),
               result("fast_cold", [("en rising", stress("classe_inv XM1", "VGD", -1.45))])]
    rows, where = drive.worst_inside(results[::-1] if order else results)
    assert [row.value for row in rows] == [-1.45]
    assert where[("classe_inv XM1", "VGD")] == "fast_cold, en rising"


@pytest.mark.parametrize("drain, powerdown, count", [(2.001, 50e-9, 1), (1.999, 100.1e-9, 1), (1.999, 99.9e-9, 0)])
def test_drain_and_powerdown_just_past_their_rows(drain, powerdown, count):
    rows = [("steady", stress("classe_clamp XM1", "VGD", -1.5))]
    assert len(drive.misses([result("fast_hot_high", rows, drain, powerdown)], LIMITS)) == count


def test_no_device_voltage_is_no_judgement():
    with pytest.raises(measure.MeasureError, match="no stress"):
        drive.misses([result("typical")], LIMITS)


def test_bounds_from_the_limits_file(tmp_path):
    assert drive.bounds() == drive.Bounds(2.0, pytest.approx(100e-9))
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "vswitch_peak"\nmax = 2.0\n')
    with pytest.raises(BenchError, match="no row"):
        drive.bounds(path)
    path.write_text('[[spec]]\nname = "vswitch_peak"\nmax = [\n')
    with pytest.raises(BenchError):
        drive.bounds(path)


def test_current_at_the_end_of_a_stop_matches_the_operating_point(tmp_path):
    """At the end of a 400 ns stop the block sits near its operating point with en high and rfin low."""
    cells, corner = drive.drawn(), drive.conditions()["typical"]
    preset = drive.bias_point(cells, corner, tmp_path / "bias").voltage
    case = drive.run_outside(cells, corner, drive.stopped(), tmp_path / "stop", preset)
    operating = drive.operating_currents(cells, corner, tmp_path / "op", enabled=True)
    assert case.supply == pytest.approx(-operating["vdd"], rel=0.1)
    assert case.supply > 1e-3                       # the switch conducts on its bias, so the figure has a scale


def test_margin_table_names_a_failure_in_words():
    outside = drive.Outside("LO stopped 400 ns", 1.2, 1.9, 5e-3, (stress("classe_clamp XM1", "VGD", -1.6004),))
    rows = [("steady", stress("classe_clamp XM1", "VGD", -1.6003))]
    lines = drive.margin_table([dataclasses.replace(result("typical", rows), outside=(outside,))])
    assert lines[2].count("(over its card)") == 2
    assert "-0.000 V (over its card)" in lines[2]
    rows = [("steady", stress("classe_clamp XM1", "VGD", -1.5))]
    assert "over its card" not in drive.margin_table([result("typical", rows)])[2]


# GATE DRIVE OF A SIZING POINT

def point_amplifier(coupling=2.19e-12, bias_resistor=20e3, feed=(6.0, 3), replica=6):
    found = drive.conditions()
    amplifier = report.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    return dataclasses.replace(amplifier, gate_switch_width=0.0, bias_ratio=0.0, coupling=coupling,
                               bias_resistor=bias_resistor, feed_length=feed[0], feed_segments=feed[1],
                               replica_fingers=replica)


def test_point_drive_scales_with_the_point():
    cells = drive.point_drive(point_amplifier())
    assert cells["classe_rb"].ohm() == pytest.approx(20e3, rel=1e-3)
    assert cells["classe_clamp"] == clamp(2.19)
    assert cells["classe_clamp"].width == 40.0
    bias = cells["classe_bias"]
    assert (bias.feed_length, bias.feed_segments, bias.replica_fingers) == (6.0, 3, 6)
    assert cells["classe_inv"] == ClasseInverter()
    assert cells["classe_cc"].capacitance_pf() == pytest.approx(2.19, rel=0.01)
    assert cells["classe_switch"].width == POINTS["classe_base"]["switch_width"]
    other = drive.point_drive(point_amplifier(coupling=4.38e-12, bias_resistor=10e3))
    assert other["classe_clamp"].width == 60.0
    assert other["classe_rb"].ohm() == pytest.approx(10e3, rel=1e-3)


def test_point_drive_needs_a_bias_cell():
    found = drive.conditions()
    amplifier = report.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {"slow_hot": 0.9}, 200e-9)
    with pytest.raises(BenchError, match="no bias cell"):
        drive.point_drive(drive.ideal_of(amplifier, found["slow_hot"], cells))


def test_gate_cells_of_a_point_from_known_bias_points(tmp_path):
    found = drive.conditions()
    cells = drive.point_drive(point_amplifier())
    points = {"slow_hot": drive.BiasPoint(0.9, 5e3, 16e-6), "fast_cold": drive.BiasPoint(0.8, 2.5e3, 49e-6)}
    gate = drive.gate_cells(cells, [found["slow_hot"], found["fast_cold"]], tmp_path, points=points)
    assert gate.presets == {"slow_hot": 0.9, "fast_cold": 0.8}
    assert list(gate.instances) == ["Xrb g bias 0 classe_rb", "Xbias en pd bias 0 classe_bias",
                                    "Xclamp g pd 0 classe_clamp", "Xinv en pd vlo 0 classe_inv"]
    assert [text.split()[1] for text in gate.subcircuits] == ["classe_rb", "classe_bias", "classe_clamp", "classe_inv"]
    assert "sg13_lv_nmos w=40u l=0.13u ng=8" in gate.subcircuits[2]
    load = bench.gate_load(cells["classe_cc"].capacitance_pf() * 1e-12, cells["classe_switch"].width)
    expected = max((cells["classe_rb"].ohm(found[name].res) + point.resistance) * load
                   for name, point in points.items())
    assert gate.time_constant == pytest.approx(expected, rel=1e-12)
    assert not any(tmp_path.iterdir())               # no run where every bias point is known


def test_sizing_deck_of_a_point_counts_vlo_and_en():
    found = drive.conditions()
    amplifier = point_amplifier()
    cells = drive.gate_cells(drive.point_drive(amplifier), [found["slow_hot"]], "unused",
                             points={"slow_hot": drive.BiasPoint(0.9, 5e3, 16e-6)})
    text = bench.deck(amplifier, found["slow_hot"], straight=True, cells=cells)
    assert "Xlon" not in text and "Vlo vlo 0" in text and "Ven en 0" in text
    assert "Vbias unused_vbias 0 0" in text
    with pytest.raises(BenchError, match="series switch has no width"):
        bench.deck(amplifier, found["slow_hot"], cells=cells)
    with pytest.raises(BenchError, match="needs a bias ratio"):
        bench.deck(amplifier, found["slow_hot"], straight=True)
