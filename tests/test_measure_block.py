import math

import numpy as np
import pytest

from welgen.measure import block, devices as soa
from welgen.measure.gate import MeasureError
from welgen.measure.rf import F0, MEASURED, STEP, BenchError

PERIOD = 1 / F0
VDD, VLO = 0.5, 1.2
SWITCH = soa.Device("xsw.xm1", "sg13_hv_nmos", "xdut.d", "xdut.g", "0", "0")
CLAMP = soa.Device("xclamp.xm1", "sg13_lv_nmos", "xdut.g", "xdut.pd", "0", "0")


def clock(first, last):
    """Samples from period first to period last."""
    count = round((last - first) * PERIOD / STEP)
    return first * PERIOD + np.arange(count + 1) * STEP


def rectangle(times, high, duty, delay=0.0):
    return np.where(((times - delay) * F0) % 1.0 < duty, high, 0.0)


def rf_waves(times, amplitude=0.3, early_scale=1.0, gate_shift=0.0, first=None):
    """A sine at the output, a switch that turns on as the gate rises, steady supply currents."""
    phase = 2 * math.pi * F0 * times
    first = round(times[0] * F0) if first is None else first
    early = times < (first + MEASURED) * PERIOD + STEP / 2
    output = amplitude * np.sin(phase) * np.where(early, early_scale, 1.0)
    gate = 0.8 + 0.5 * np.sin(phase) + np.where(early, gate_shift, 0.0)
    return {
        "v(xdut.d)": 0.5 + 0.5 * np.cos(phase),
        "v(xdut.g)": gate,
        "v(rfout)": output,
        "v(gen)": rectangle(times, VLO, 0.4),
        "v(rfin)": rectangle(times, 0.5 * VLO, 0.4),
        "i(vdd)": np.full_like(times, -4e-3),
        "i(vgen)": -rectangle(times, 1e-3, 0.4),
        "i(ven)": np.full_like(times, -20e-6),
        "i(vlo)": np.full_like(times, -50e-6),
        "v(xdut.pd)": np.zeros_like(times),
    }


# RF

def test_rf_pout_of_a_rectangular_wave_is_its_fundamental():
    # 0 to 1 V at duty 0.4: a fundamental of 2/pi sin(0.4 pi) V peak, 3.67 mW into 50 ohm
    times = clock(100, 150)
    waves = rf_waves(times)
    waves["v(rfout)"] = rectangle(times, 1.0, 0.4)
    figures, _ = block.rf_figures(times, waves, VDD, VLO, [SWITCH])
    amplitude = 2 / math.pi * math.sin(0.4 * math.pi)
    hand = 10 * math.log10(amplitude ** 2 / 100 / 1e-3)
    assert hand == pytest.approx(5.642, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(hand, abs=0.01)
    # the n-th harmonic goes as sin(n pi D) / n: H2 at sin(0.8 pi) / (2 sin(0.4 pi)), -10.2 dBc
    # (the sampled edges take the duty about 0.001 short, 0.05 dB on H2; H4 would be -12.0 dBc)
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(math.sin(0.8 * math.pi) / (2 * math.sin(0.4 * math.pi))),
                                              abs=0.1)


def test_rf_harmonics_of_a_square_wave():
    # a square wave has no even harmonic, and its third is a third of the fundamental, -9.54 dBc
    times = clock(100, 150)
    waves = rf_waves(times)
    waves["v(rfout)"] = rectangle(times, 1.0, 0.5) - 0.5
    figures, _ = block.rf_figures(times, waves, VDD, VLO, [SWITCH])
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(1 / 3), abs=0.02)
    assert figures["h2_dbc"] < -60


def test_rf_powers_and_efficiencies_by_hand():
    times = clock(100, 150)
    figures, _ = block.rf_figures(times, rf_waves(times), VDD, VLO, [SWITCH])
    pout = 0.3 ** 2 / 100
    # the generator delivers 1 mA at 1.2 V for 0.4 of a period, and rfin sees half that voltage
    pin = 0.4 * VLO * 1e-3
    pdc = VDD * 4e-3 + VLO * 20e-6 + VLO * 50e-6
    assert figures["pin_uw"] == pytest.approx(1e6 * pin, rel=2e-3)
    assert figures["pin_rfin_uw"] == pytest.approx(0.5e6 * pin, rel=2e-3)
    assert figures["pdc_uw"] == pytest.approx(1e6 * pdc, rel=1e-6)
    assert figures["pae_pct"] == pytest.approx(100 * (pout - pin) / pdc, rel=5e-3)
    assert figures["de_pct"] == pytest.approx(100 * pout / pdc, rel=1e-4)
    assert figures["vswitch_peak_v"] == pytest.approx(1.0, abs=1e-6)
    # the gate rises through its middle at phase 0, where the drain is at its peak
    assert figures["turn_on_v"] == pytest.approx(1.0, abs=1e-3)


# the drift is taken against the late window
@pytest.mark.parametrize("scale, void", [(math.sqrt(0.9901), False), (math.sqrt(0.9899), True),
                                         (math.sqrt(1.0099), False), (math.sqrt(1.0101), True)])
def test_rf_output_power_settling_rule_at_one_percent(scale, void):
    times = clock(100, 150)
    waves = rf_waves(times, early_scale=scale)
    if void:
        with pytest.raises(block.VoidRun, match="output power moves 1.0"):
            block.rf_figures(times, waves, VDD, VLO, [SWITCH])
    else:
        block.rf_figures(times, waves, VDD, VLO, [SWITCH])


@pytest.mark.parametrize("shift, void", [(-0.00799, False), (-0.00801, True), (0.00799, False), (0.00801, True)])
def test_rf_gate_mean_settling_rule_at_one_percent(shift, void):
    times = clock(100, 150)
    waves = rf_waves(times, gate_shift=shift)
    if void:
        with pytest.raises(block.VoidRun, match="gate's mean"):
            block.rf_figures(times, waves, VDD, VLO, [SWITCH])
    else:
        block.rf_figures(times, waves, VDD, VLO, [SWITCH])


def test_rf_windows_are_the_first_and_last_periods():
    # a wave one window long holds no gap
    times = clock(100, 100 + 2 * MEASURED - 1)
    with pytest.raises(BenchError, match="no two windows"):
        block.rf_figures(times, rf_waves(times), VDD, VLO, [SWITCH])


@pytest.mark.parametrize("held, fails", [(1, False), (2, True)])
def test_rf_needs_a_turn_on_edge_in_nine_of_ten_periods(held, fails):
    # the gate rises through its middle once a period; held low for whole periods it does not
    times = clock(100, 150)
    waves = rf_waves(times)
    phase = 2 * math.pi * F0 * times
    waves["v(xdut.g)"] = 0.8 + 0.5 * np.sin(phase - 0.3)
    # the same periods of both windows, so that the gate's mean agrees between them
    for first in (100, 150 - MEASURED):
        hold = (times >= (first + 3) * PERIOD) & (times < (first + 3 + held) * PERIOD)
        waves["v(xdut.g)"][hold] = 0.3
    if fails:
        with pytest.raises(BenchError, match="8 turn-on edges"):
            block.rf_figures(times, waves, VDD, VLO, [SWITCH])
    else:
        block.rf_figures(times, waves, VDD, VLO, [SWITCH])


def test_rf_refuses_a_garbled_wave():
    times = clock(100, 150)
    waves = rf_waves(times)
    waves["v(rfout)"][5] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        block.rf_figures(times, waves, VDD, VLO, [SWITCH])


# STRESSES

@pytest.mark.parametrize("order", [1, -1])
def test_stress_figures_take_each_devices_least_margin(order):
    rows = [soa.Stress("xclamp.xm1", "sg13_lv_nmos", "VGD", 1.2, 0.0, 1.6),
            soa.Stress("xclamp.xm1", "sg13_lv_nmos", "VDB", -1.4, 0.0, 1.6),
            soa.Stress("xsw.xm1", "sg13_hv_nmos", "VDS", 1.0, 0.0, 3.0),
            soa.Stress("xsw.xm1", "sg13_hv_nmos", "VDB", 1.0, 0.0, 1.6)][::order]
    figures = block.stress_figures(rows)
    assert figures["margin_xclamp_xm1_v"] == pytest.approx(0.2)
    assert figures["margin_xsw_xm1_v"] == pytest.approx(2.0)
    assert figures["soa_margin_v"] == pytest.approx(0.2)
    assert figures["switch_vdb_v"] == pytest.approx(1.0)


def test_stress_figures_print_a_device_past_its_card_as_negative():
    rows = [soa.Stress("xclamp.xm1", "sg13_lv_nmos", "VGD", 1.601, 0.0, 1.6)]
    assert block.stress_figures(rows)["soa_margin_v"] == pytest.approx(-0.001)


def test_stress_figures_refuse_nothing():
    with pytest.raises(MeasureError):
        block.stress_figures([])


# ENABLE

TAU_OUT = 40e-9               # s, of the output envelope
TAU_GATE = 30e-9
RISE = 8 * PERIOD


def enable_waves(times, fall, tau_out=TAU_OUT, tau_gate=TAU_GATE, gate_start=0.0):
    after = np.clip(times - RISE, 0, None)
    high = (times >= RISE) & (times < fall)
    en = np.where(high, VLO, 0.0)
    envelope = np.where(times >= RISE, 1 - np.exp(-after / tau_out), 0.0) * np.where(times < fall, 1.0, 0.0)
    output = 0.4 * envelope * np.sin(2 * math.pi * F0 * times)
    settling = np.where(times >= RISE, 1 - np.exp(-after / tau_gate), 0.0)
    gate = gate_start + (0.8 - gate_start) * settling + 0.3 * np.sin(2 * math.pi * F0 * times)
    return {"v(en)": en, "v(rfout)": output, "v(xdut.g)": gate,
            "v(xdut.d)": 0.5 + 0.45 * envelope * np.cos(2 * math.pi * F0 * times), "v(xdut.pd)": VLO - en}


def test_enable_t90_of_an_rc_envelope():
    # 90% of 1 - exp(-t / tau) is reached at tau ln 10 = 92.1 ns, and the sine's peak each period
    # lags that by up to a period
    times = clock(0, 300)
    figures, _ = block.enable_figures(times, enable_waves(times, 250 * PERIOD), VLO, [SWITCH, CLAMP])
    hand = TAU_OUT * math.log(10) * 1e9
    assert hand == pytest.approx(92.10, abs=0.01)
    assert hand - 0.1 <= figures["t90_ns"] <= hand + 2.5
    assert figures["tau_ns"] == pytest.approx(1e9 * TAU_GATE, rel=0.02)
    assert figures["en_high_ns"] == pytest.approx(1e9 * (250 * PERIOD - RISE), abs=0.01)
    assert figures["vswitch_peak_v"] == pytest.approx(0.95, abs=1e-3)


# en falls at period 250, which the figures read 2.5 ps later, so their late window starts at period
# 240. The steps below are placed there, and with a gate time constant of 12.5 periods the early
# window ends 3 periods ahead of it.
FALL = 250 * PERIOD
LATE = 250 - MEASURED
TAU_STEP = 12.5 * PERIOD


@pytest.mark.parametrize("ratio, void", [(1 - 0.00495, False), (1 - 0.00505, True)])
def test_enable_output_power_rule_between_windows_a_time_constant_apart(ratio, void):
    # the output's peak steps up by 0.5% between the windows: 0.99% or 1.01% in power, while the
    # envelope's own check of its last 20 periods sees 0.5%
    times = clock(0, 300)
    waves = enable_waves(times, FALL, tau_gate=TAU_STEP)
    waves["v(rfout)"] = waves["v(rfout)"] * np.where(times < LATE * PERIOD, ratio, 1.0)
    if void:
        with pytest.raises(block.VoidRun, match="output power moves 1.0"):
            block.enable_figures(times, waves, VLO, [SWITCH])
    else:
        figures, _ = block.enable_figures(times, waves, VLO, [SWITCH])
        assert figures["pout_drift_pct"] == pytest.approx(100 * (1 - ratio ** 2), abs=0.002)


@pytest.mark.parametrize("shift, void", [(-0.00792, False), (-0.00808, True), (0.00792, False), (0.00808, True)])
def test_enable_gate_mean_rule_between_windows_a_time_constant_apart(shift, void):
    # the gate starts 1.2 V under its final 0.8 V, so the fit's settled tail allows 12 mV, and a step
    # of 7.92 or 8.08 mV is 0.99% or 1.01% of the final mean
    times = clock(0, 300)
    waves = enable_waves(times, FALL, tau_gate=TAU_STEP, gate_start=-0.4)
    waves["v(xdut.g)"] = waves["v(xdut.g)"] + np.where(times < LATE * PERIOD, shift, 0.0)
    if void:
        with pytest.raises(block.VoidRun, match="gate's mean 1.0"):
            block.enable_figures(times, waves, VLO, [SWITCH])
    else:
        block.enable_figures(times, waves, VLO, [SWITCH])


def test_enable_windows_are_a_fitted_time_constant_apart():
    # the output's peak creeps up by 0.042% a period: 1.09% in power over the 13 periods of the fitted
    # time constant, where windows 10 periods apart would see 0.84%
    times = clock(0, 300)
    waves = enable_waves(times, FALL, tau_gate=TAU_STEP)
    creep = 1 + 0.00042 * np.clip(times * F0 - 150, 0, None)
    waves["v(rfout)"] = waves["v(rfout)"] * creep
    with pytest.raises(block.VoidRun, match="over 13 periods"):
        block.enable_figures(times, waves, VLO, [SWITCH])


def test_enable_is_void_when_en_is_too_short_for_two_windows():
    # the gate's 100 ns time constant asks 40 periods between the windows, and en is high for 46
    times = clock(0, 200)
    waves = enable_waves(times, 54 * PERIOD, tau_out=5e-9, tau_gate=100e-9)
    gate = waves["v(xdut.g)"]
    waves["v(xdut.g)"] = np.where(times < 54 * PERIOD, gate, gate[np.searchsorted(times, 54 * PERIOD) - 1])
    with pytest.raises((block.VoidRun, BenchError), match="too short|not settled"):
        block.enable_figures(times, waves, VLO, [SWITCH])


def test_enable_peaks_are_over_the_whole_run():
    # a drain spike 50 ns after en falls, and the clamp's gate to drain with it
    times = clock(0, 300)
    fall = 250 * PERIOD
    waves = enable_waves(times, fall)
    spike = np.abs(times - (fall + 50e-9)) < STEP / 2
    waves["v(xdut.d)"] = np.where(spike, 1.9, waves["v(xdut.d)"])
    waves["v(xdut.g)"] = np.where(spike, -0.35, waves["v(xdut.g)"])
    figures, rows = block.enable_figures(times, waves, VLO, [SWITCH, CLAMP])
    assert figures["vswitch_peak_v"] == pytest.approx(1.9)
    worst = {(row.device, row.quantity): row for row in rows}
    assert worst[("xclamp.xm1", "VGD")].time == pytest.approx(fall + 50e-9, abs=STEP)


def test_enable_t90_runs_from_en_at_half_vlo():
    # en ramping up over 8 ns crosses half vlo 4 ns later than a step does, and the output is the same
    times = clock(0, 300)
    stepped = enable_waves(times, FALL)
    ramped = enable_waves(times, FALL)
    ramp = 8e-9
    ramped["v(en)"] = np.where(times < FALL, VLO * np.clip((times - RISE + STEP) / ramp, 0, 1), 0.0)
    early, _ = block.enable_figures(times, stepped, VLO, [SWITCH])
    late, _ = block.enable_figures(times, ramped, VLO, [SWITCH])
    assert early["t90_ns"] - late["t90_ns"] == pytest.approx(1e9 * ramp / 2, abs=1e9 * STEP)


@pytest.mark.parametrize("text", [None, "time v(en)\n0 0\n1e-12 nan\n"])
def test_enable_command_fails_on_a_missing_or_garbled_wave(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "wave.txt").write_text(text)
    assert block.main(["enable", "classe_base", "--folder", str(tmp_path), "--vlo", "1.2"]) == 1
    assert "enable:" in capsys.readouterr().err


@pytest.mark.parametrize("variable", ["SIGNOFF_VDD", "SIGNOFF_VLO"])
@pytest.mark.parametrize("value", ["abc", "0", "-1.2"])
def test_command_fails_on_a_garbled_corner_value(tmp_path, capsys, monkeypatch, variable, value):
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    monkeypatch.setenv("SIGNOFF_VLO", "1.2")
    monkeypatch.setenv(variable, value)
    times = clock(100, 150)
    write(tmp_path, times, rf_waves(times), block.bench_devices(block.design_block("classe_base")))
    assert block.main(["rf", "classe_base", "--folder", str(tmp_path)]) == 1
    assert variable in capsys.readouterr().err


def test_enable_is_void_when_en_falls_before_the_output_settles():
    # at 60 periods the output is still 2.6% short of its final peak
    times = clock(0, 120)
    with pytest.raises((block.VoidRun, BenchError), match="settled"):
        block.enable_figures(times, enable_waves(times, 60 * PERIOD), VLO, [SWITCH])


def test_enable_is_void_when_en_never_falls():
    times = clock(0, 120)
    waves = enable_waves(times, 200 * PERIOD)
    with pytest.raises(MeasureError, match="never falls"):
        block.enable_figures(times, waves, VLO, [SWITCH])


def test_enable_refuses_en_that_never_rises():
    times = clock(0, 120)
    waves = enable_waves(times, 100 * PERIOD)
    waves["v(en)"] = np.zeros_like(times)
    with pytest.raises(MeasureError, match="never rises"):
        block.enable_figures(times, waves, VLO, [SWITCH])


# POWERDOWN

def counter(times, current):
    return current * times / block.COUNTER


def powerdown_waves(times, running, operating):
    waves = {"v(xdut.g)": 0.2 * np.sin(2 * math.pi * F0 * times), "v(xdut.pd)": np.full_like(times, VLO)}
    for pin, source in block.SOURCES.items():
        waves[f"v(q{pin})"] = counter(times, running[pin])
        column = np.full_like(times, running[pin])
        column[0] = operating[pin]
        waves[f"i({source.lower()})"] = column
    return waves


@pytest.mark.parametrize("larger", ["lo_running", "rfin_low"])
def test_powerdown_takes_the_larger_sum_of_magnitudes(larger):
    times = clock(0, 60)
    small = {"vdd": -10e-9, "vlo": -2e-9, "rfin": 0.1e-9, "en": 8e-9}
    big = {"vdd": -40e-9, "vlo": -5e-9, "rfin": 0.0, "en": 30e-9}
    running, operating = (big, small) if larger == "lo_running" else (small, big)
    figures, _ = block.powerdown_figures(times, powerdown_waves(times, running, operating), [CLAMP])
    # magnitudes: 75 nA against 20.1 nA, where a signed sum would give 15 nA
    assert figures["idd_na"] == pytest.approx(75.0, rel=1e-4)
    assert figures[f"{larger}_na"] == pytest.approx(75.0, rel=1e-4)
    assert figures["gate_high_v"] == pytest.approx(0.2, abs=1e-3)


def test_powerdown_refuses_a_run_that_misses_its_operating_point():
    times = clock(0, 60)
    pins = {pin: 1e-9 for pin in block.PINS}
    waves = powerdown_waves(times, pins, pins)
    with pytest.raises(MeasureError, match="operating point"):
        block.powerdown_figures(times[1:], {name: values[1:] for name, values in waves.items()}, [CLAMP])


# COMMAND

def test_command_fails_without_a_wave(tmp_path, capsys):
    assert block.main(["rf", "classe_base", "--folder", str(tmp_path), "--vdd", "0.5", "--vlo", "1.2"]) == 1
    assert "no wave file" in capsys.readouterr().err


def test_command_fails_on_a_garbled_wave(tmp_path, capsys):
    (tmp_path / "wave.txt").write_text("time v(rfout)\n0 1\n1e-12 x\n")
    assert block.main(["powerdown", "classe_base", "--folder", str(tmp_path)]) == 1
    assert "powerdown:" in capsys.readouterr().err


def test_command_fails_without_the_corner(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    times = clock(100, 150)
    waves = rf_waves(times)
    write(tmp_path, times, waves, block.bench_devices(block.design_block("classe_base")))
    assert block.main(["rf", "classe_base", "--folder", str(tmp_path), "--vlo", "1.2"]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_command_refuses_an_unknown_design(tmp_path, capsys):
    assert block.main(["rf", "nokit", "--folder", str(tmp_path)]) == 1
    assert "no block 'nokit'" in capsys.readouterr().err


def write(folder, times, waves, devices):
    for column in block.device_columns(devices):
        waves.setdefault(column, np.zeros_like(times))
    names = list(waves)
    data = np.column_stack([times] + [waves[name] for name in names])
    np.savetxt(folder / "wave.txt", data, header=" ".join(["time"] + names), comments="")


def test_command_prints_name_equals_number(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.5")
    monkeypatch.setenv("SIGNOFF_VLO", "1.2")
    times = clock(100, 150)
    write(tmp_path, times, rf_waves(times), block.bench_devices(block.design_block("classe_base")))
    assert block.main(["rf", "classe_base", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pout_dbm"]) == pytest.approx(10 * math.log10(0.3 ** 2 / 100 / 1e-3), abs=0.01)
    assert "soa_margin_v" in printed


def test_command_fails_a_void_run(tmp_path, capsys):
    times = clock(100, 150)
    write(tmp_path, times, rf_waves(times, early_scale=0.9), block.bench_devices(block.design_block("classe_base")))
    assert block.main(["rf", "classe_base", "--folder", str(tmp_path), "--vdd", "0.5", "--vlo", "1.2"]) == 1
    assert "void run" in capsys.readouterr().err
