import math

import pytest

from welgen.blocks import classe_base
from welgen.blocks.gate_drive import (ClasseBias, ClasseClamp, bias_resistor, clamp, renamed, rppd_length)
from welgen.cell import SizeError
from welgen.classe import bench, drive, sizing
from welgen.blocks.sizing import POINTS
from welgen.measure import gate as measure

COUPLING_PF = POINTS["classe_base"]["coupling"] * 1e12


# CELL SIZES

def test_clamp_scales_with_the_coupling_mim():
    assert clamp(COUPLING_PF).width == 60.0
    assert clamp(COUPLING_PF / 2).width == 30.0
    assert clamp(0.1).width == 10.0                  # never under one pair of fingers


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
    text = drive.deck(drive.drawn(), drive.conditions()["typical"], "powerdown", 10)
    for name in classe_base.CELLS:
        assert f".subckt {name} " in text
    for node in drive.PINS.values():
        assert f"F{node} 0 {node} " in text
    assert "Vpd pd 0 1.2" in text and "Ven en 0 0" in text


def test_deck_refuses_unknown_mode():
    with pytest.raises(bench.BenchError, match="mode"):
        drive.deck(drive.drawn(), drive.conditions()["typical"], "standby", 10)


def test_sizing_deck_straight_and_drawn():
    found = drive.conditions()
    amplifier = sizing.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    corner = found["slow_hot"]
    straight = bench.deck(amplifier, corner, straight=True)
    assert "Xlon" not in straight and "Vcc rfin cc_s 0" in straight
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {"slow_hot": 0.9}, 200e-9)
    text = bench.deck(amplifier, corner, straight=True, cells=cells)
    assert "Vbias bias" not in text and "Xrb g bias 0 classe_rb" in text and "v(bias)=0.9" in text
    assert bench.timing(amplifier, cells).gap == math.ceil(200e-9 * 400e6)
    with pytest.raises(bench.BenchError, match="preset"):
        bench.deck(amplifier, found["fast_cold"], cells=cells)


# POWER-DOWN CURRENT, TWO WAYS

def test_powerdown_counters_match_the_operating_point(tmp_path):
    """The charge counters of the rfin-low run against an operating point of the same circuit."""
    cells, corner = drive.drawn(), drive.conditions()["fast_hot_high"]
    times, waves = drive._run(tmp_path / "run", drive.deck(cells, corner, "powerdown_low", drive.POWERDOWN_PERIODS))
    counted = {pin: measure.charge_current(times, waves[f"v({node})"], drive.COUNTER)
               for pin, node in drive.PINS.items()}
    operating = drive.operating_currents(cells, corner, tmp_path / "op")
    for pin in drive.PINS:
        assert counted[pin] == pytest.approx(operating[pin], rel=0.02, abs=0.2e-9)
    assert abs(operating["pd"]) > 5e-9              # the clamp's gate current, so the comparison has a scale


def test_powerdown_with_lo_running(tmp_path):
    """The rfin pin has no DC path, so its counted current is the counters' error."""
    cells, corner = drive.drawn(), drive.conditions()["slow_hot"]
    times, waves = drive._run(tmp_path, drive.deck(cells, corner, "powerdown", drive.POWERDOWN_PERIODS))
    counted = {pin: measure.charge_current(times, waves[f"v({node})"], drive.COUNTER)
               for pin, node in drive.PINS.items()}
    assert abs(counted["rfin"]) < 1e-9
    assert sum(abs(value) for value in counted.values()) < 100e-9
    assert measure.powerdown_gate(times, waves["v(g)"]) < 0.4


# COST OF THE DRAWN DRIVE

def test_drawn_drive_costs_under_a_point_at_slow_hot(tmp_path):
    found = drive.conditions()
    amplifier = sizing.chosen_amplifier("classe_base", POINTS["classe_base"], found)
    corner = found["slow_hot"]
    cells = drive.gate_cells(drive.drawn(), [corner], tmp_path / "bias")
    ideal = bench.simulate(amplifier, corner, tmp_path / "ideal", straight=True)
    drawn = bench.simulate(amplifier, corner, tmp_path / "drawn", straight=True, cells=cells)
    assert ideal.settled and drawn.settled
    assert 0 <= ideal.pae - drawn.pae < 1.0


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
    with pytest.raises(bench.BenchError, match=message):
        drive.operating_values(path, 3)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unreadable"):
        drive.operating_values(tmp_path / "op.txt", 3)
