import math
import re
from pathlib import Path

import pytest

from welgen.benches import decks, spec
from welgen.benches.ngspice import number
from welgen.measure import block
from welgen.measure.rf import F0, MEASURED

DESIGNS = {design.name: design for design in decks.DESIGNS}


def corners(name):
    return list(spec.corners(Path("signoff", f"{name}.limits.toml")).values())


def tran(text):
    words = re.search(r"^\.tran (.*)$", text, re.MULTILINE).group(1).split()
    return [float(word) for word in words]


def test_committed_decks_are_as_written(capsys):
    assert decks.main(["--check"]) == 0, capsys.readouterr().err


def test_check_finds_a_stale_deck(tmp_path, capsys):
    assert decks.main(["--folder", str(tmp_path)]) == 0
    path = tmp_path / "classe_base" / "rf.sp"
    path.write_text(path.read_text().replace("Rload rfout 0 50", "Rload rfout 0 25"))
    assert decks.main(["--check", "--folder", str(tmp_path)]) == 1
    assert str(path) in capsys.readouterr().err


@pytest.mark.parametrize("name", sorted(DESIGNS))
def test_rf_windows_are_a_time_constant_apart(name):
    design = DESIGNS[name]
    text = decks.rf_deck(design, corners(name))
    _, stop, start, _ = tran("\n".join(text))
    gap = design.gap(corners(name))
    assert gap * (1 / F0) >= decks.TAU_MARGIN * design.time_constant(corners(name))
    # 1.22 times the estimate was fitted on the enable run of classe_bypass at slow_hot (run B1)
    assert gap * (1 / F0) >= 1.3 * design.time_constant(corners(name))
    assert round(start * F0) == decks.SETTLE + gap
    assert round(stop * F0) == decks.SETTLE + 2 * gap + 2 * MEASURED


def test_time_constant_is_the_slowest_corners():
    design = DESIGNS["classe_base"]
    values = {corner.name: design.time_constant([corner]) for corner in corners("classe_base")}
    assert design.time_constant(corners("classe_base")) == max(values.values())
    assert max(values, key=values.get) == "slow_hot"
    # bias resistor at wcs times 1.1 of the coupling MIM and the switch's gate
    rb = design.cell("rb").ohm("wcs")
    load = 1.1 * design.cell("cc").capacitance_pf() * 1e-12 + 2.38e-15 * design.cell("switch").width
    assert values["slow_hot"] == pytest.approx(rb * load, rel=1e-9)


@pytest.mark.parametrize("name", sorted(DESIGNS))
def test_enable_holds_en_for_the_settling(name):
    design = DESIGNS[name]
    rise, fall, lo_stop, end = decks.enable_schedule(design, corners(name))
    tau = design.time_constant(corners(name))
    assert (fall - rise) / F0 >= decks.SETTLE_TAUS * tau
    assert decks.LO_START < rise < fall < lo_stop < end
    assert (end - lo_stop) / F0 == pytest.approx(decks.TAIL)
    text = "\n".join(decks.enable_deck(design, corners(name)))
    assert f" {number(fall * decks.PERIOD)} {{vlo}} {number(fall * decks.PERIOD + decks.EDGE)} 0" in text


def test_every_device_net_is_written_out():
    for name, design in DESIGNS.items():
        devices = block.bench_devices(design.block)
        for lines in decks.decks(design, corners(name)).values():
            text = "\n".join(lines)
            for column in block.device_columns(devices):
                assert column in text.split("wrdata", 1)[1]


def test_powerdown_holds_en_low_and_counts_every_pin():
    text = "\n".join(decks.powerdown_deck(DESIGNS["classe_base"]))
    assert "Ven en 0 0" in text
    for pin, source in block.SOURCES.items():
        assert f"Fq{pin} 0 q{pin} {source} 1" in text
        assert f"i({source.lower()})" in text.split("wrdata", 1)[1]


def test_lo_pulse_is_high_for_the_duty_at_half_height():
    pulse = decks.lo_pulse().split("(")[1].rstrip(")").split()
    rise, fall, top, period = (float(word) for word in pulse[3:7])
    assert (top + (rise + fall) / 2) / period == pytest.approx(0.4)
    # the enable deck's LO holds the same duty at half height, its level written as {vlo}
    corners_ = decks.lo_corners(decks.periodic(2, 3, 0.4), "{vlo}")
    times = [time for time, _ in corners_]
    assert times == sorted(times) and [value for _, value in corners_][2:4] == ["{vlo}", "{vlo}"]
    assert (times[3] + times[4]) / 2 - (times[1] + times[2]) / 2 == pytest.approx(0.4 / F0)
    assert "{vlo}" in decks.pwl("Vgen", "gen", corners_)[1]


@pytest.mark.parametrize("duty", [0.38, 0.4, 0.42])
def test_rf_deck_holds_its_duty_parameter_at_half_height(duty):
    """The rf deck's flat top and the generator's starting mean, evaluated at a duty that signoff sim --at sets."""
    text = Path("benches/classe_bypass/rf.sp").read_text()
    assert re.search(r"^\.param duty=0\.4$", text, re.MULTILINE)
    pulse = re.search(r"^Vgen lo 0 pulse\((.*)\)$", text, re.MULTILINE).group(1).split()
    rise, fall, period = float(pulse[3]), float(pulse[4]), float(pulse[6])
    top = eval(pulse[5].strip("{}"), {"duty": duty})
    assert (top + (rise + fall) / 2) / period == pytest.approx(duty)
    assert "Vmean gen lo pwl(0 {duty*vlo} " in text


def test_probe_names():
    assert decks.probe("vss") == "0"
    assert decks.probe("rfout") == "rfout"
    assert decks.probe("g") == "xdut.g"
    assert math.isclose(decks.PERIOD, 2.5e-9)


def gap_row(name):
    import tomllib
    rows = {row["name"]: row for row in tomllib.loads(Path("signoff", f"{name}.toml").read_text())["spec"]}
    assert rows["rf_window_gap"]["figure"] == "enable.tau_ns"
    return rows["rf_window_gap"]["max"], DESIGNS[name].gap(corners(name)) / F0


# The bypass gap is 45 periods (112.5 ns) since its switch was widened, and its row keeps 110 ns
GAP_ROW_UNDER_GAP = pytest.mark.xfail(strict=True, reason="the bypass row keeps 110 ns under its gap of 112.5 ns")


@pytest.mark.parametrize("name", [pytest.param(name, marks=GAP_ROW_UNDER_GAP) if name == "classe_bypass" else name
                                  for name in sorted(DESIGNS)])
def test_the_gap_row_bounds_the_fitted_time_constant_by_the_decks_gap(name):
    limit, gap = gap_row(name)
    assert limit == pytest.approx(gap * 1e9)


@pytest.mark.parametrize("name", sorted(DESIGNS))
def test_the_gap_row_is_110_ns_and_within_the_decks_gap(name):
    limit, gap = gap_row(name)
    assert limit == 110
    assert limit <= gap * 1e9 + 1e-6


def test_check_finds_a_missing_deck(tmp_path, capsys):
    assert decks.main(["--folder", str(tmp_path)]) == 0
    (tmp_path / "classe_bypass" / "powerdown.sp").unlink()
    assert decks.main(["--check", "--folder", str(tmp_path)]) == 1
    assert "powerdown.sp" in capsys.readouterr().err
