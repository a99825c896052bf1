import math

import numpy as np
import pytest

from welgen.measure import rf
from welgen.measure.rf import F0, SETTLED, STEP, BenchError, Span

PERIOD = 1 / F0
PHASE = 0.3                   # rad, where the gate rises through its middle


def clock(periods):
    return np.arange(round(periods * PERIOD / STEP) + 1) * STEP


# SPAN

def test_span_refuses_samples_short_of_its_periods():
    times = clock(10)
    Span(times, 0, 10)
    with pytest.raises(BenchError, match="do not hold periods 1 to 11"):
        Span(times, 1, 10)
    with pytest.raises(BenchError, match="do not hold periods 0 to 10"):
        Span(times[times > 2 * STEP], 0, 10)


# POWER

def test_output_power_of_each_harmonic():
    times = clock(10)
    phase = 2 * math.pi * F0 * times
    voltage = 0.2 * np.sin(phase) + 0.05 * np.cos(2 * phase)
    span = Span(times, 0, 10)
    assert rf.output_power(span, voltage, 50.0) == pytest.approx(0.2 ** 2 / 100, rel=1e-6)
    assert rf.output_power(span, voltage, 50.0, order=2) == pytest.approx(0.05 ** 2 / 100, rel=1e-6)
    assert rf.output_power(span, voltage, 50.0, order=3) == pytest.approx(0.0, abs=1e-15)


def test_delivered_power_takes_the_current_into_the_source():
    times = clock(2)
    span = Span(times, 0, 2)
    voltage = np.full_like(times, 1.2)
    assert rf.delivered_power(span, voltage, np.full_like(times, -2e-3)) == pytest.approx(2.4e-3, rel=1e-12)
    assert rf.delivered_power(span, voltage, np.full_like(times, 2e-3)) == pytest.approx(-2.4e-3, rel=1e-12)


def test_dc_power_sums_the_supplies():
    times = clock(2)
    span = Span(times, 0, 2)
    supplies = ((0.5, np.full_like(times, -2e-3)), (1.2, np.full_like(times, -1e-6)))
    assert rf.dc_power(span, supplies) == pytest.approx(0.5 * 2e-3 + 1.2 * 1e-6, rel=1e-12)
    assert rf.dc_power(span, supplies[::-1]) == pytest.approx(0.5 * 2e-3 + 1.2 * 1e-6, rel=1e-12)


@pytest.mark.parametrize("current", [0.0, 1e-12])
def test_dc_power_refuses_supplies_that_deliver_nothing(current):
    times = clock(2)
    span = Span(times, 0, 2)
    assert rf.dc_power(span, ((0.5, np.full_like(times, -1e-12)),)) > 0
    with pytest.raises(BenchError, match="the supplies deliver"):
        rf.dc_power(span, ((0.5, np.full_like(times, current)),))


def test_efficiencies_and_dbm():
    assert rf.power_added_efficiency(2e-3, 0.5e-3, 6e-3) == pytest.approx(25.0)
    assert rf.drain_efficiency(2e-3, 8e-3) == pytest.approx(25.0)
    assert rf.dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert rf.dbm(0.398e-3) == pytest.approx(-4.0, abs=0.01)
    assert rf.dbm(0.0) == -math.inf


# DRAIN AND SETTLING

@pytest.mark.parametrize("first, second", [(1.7, 1.2), (1.2, 1.7)])
def test_peak_is_the_greatest_sample_within_the_span(first, second):
    times = clock(4)
    drain = np.full_like(times, 0.5)
    drain[round(1.5 * PERIOD / STEP)] = first
    drain[round(2.5 * PERIOD / STEP)] = second
    drain[round(3.5 * PERIOD / STEP)] = 3.0
    assert rf.peak(Span(times, 1, 2), drain) == 1.7


def test_drift_is_relative_to_the_late_window():
    assert rf.drift(1.0, 1.01) == pytest.approx(0.01)
    assert rf.drift(1.01, 1.0) == pytest.approx(0.01 / 1.01)
    assert rf.drift(-0.5, -0.505) == pytest.approx(0.01)
    assert rf.drift(0.0, 1e-9) == math.inf


@pytest.mark.parametrize("drifts, settled", [
    ((SETTLED, 0.0), True), ((0.0, SETTLED), True), ((1.001 * SETTLED, 0.0), False), ((0.0, 1.001 * SETTLED), False),
    ((math.inf, 0.0), False),
])
def test_settled_takes_the_largest_drift(drifts, settled):
    assert rf.settled(drifts) is settled


def two_periods(first, second):
    """Two periods whose drain sits at first, then second, while the gate rises, and peaks at 5 V between."""
    times = np.arange(0, 2 * round(PERIOD / STEP) + 1) * STEP
    phase = 2 * math.pi * F0 * times
    gate = np.sin(phase - PHASE)
    drain = np.where(times < PERIOD, first, second)
    drain = np.where(np.abs(np.mod(phase, 2 * math.pi) - math.pi) < 0.5, 5.0, drain)
    return times, drain, gate


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_turn_on_is_the_largest_edge(first, second):
    value, edges = rf.turn_on_voltage(*two_periods(first, second))
    assert edges == 2
    assert value == pytest.approx(0.3, abs=1e-12)


def test_gate_that_never_rises_raises():
    times = np.arange(0, 1001) * STEP
    with pytest.raises(BenchError, match="never rises"):
        rf.turn_on_voltage(times, np.ones_like(times), 1.0 - times / times[-1])


# ENABLE TIME CONSTANT

def settling_gate(tau, start=0.37, final=0.918, stop=800e-9):
    times = np.arange(0, round(stop / STEP) + 1) * STEP
    mean = final - (final - start) * np.exp(-times / tau)
    return times, mean + 0.6 * np.sin(2 * math.pi * F0 * times)


@pytest.mark.parametrize("tau", [60e-9, 115e-9])
def test_gate_time_constant_of_an_exponential(tau):
    assert rf.gate_time_constant(*settling_gate(tau)) == pytest.approx(tau, rel=0.01)


def test_gate_time_constant_of_a_rising_and_a_falling_gate():
    rising = rf.gate_time_constant(*settling_gate(100e-9, start=0.2, final=0.9))
    falling = rf.gate_time_constant(*settling_gate(100e-9, start=0.9, final=0.2))
    assert rising == pytest.approx(100e-9, rel=0.01)
    assert falling == pytest.approx(100e-9, rel=0.01)


@pytest.mark.parametrize("times, gate, message", [
    (*settling_gate(100e-9, stop=40e-9), "too few"),
    (*settling_gate(400e-9), "not settled"),
    (*settling_gate(100e-9, start=0.918), "starts at its final mean"),
])
def test_gate_time_constant_refuses(times, gate, message):
    with pytest.raises(BenchError, match=message):
        rf.gate_time_constant(times, gate)


def test_gate_time_constant_period_count_at_its_limit():
    # 40 periods are the least that the fit takes, 39 are refused
    assert rf.gate_time_constant(*settling_gate(10e-9, stop=40 / F0)) == pytest.approx(10e-9, rel=0.02)
    with pytest.raises(BenchError, match="39 periods are too few"):
        rf.gate_time_constant(*settling_gate(10e-9, stop=39 / F0))


def test_gate_time_constant_needs_five_fitted_periods():
    with pytest.raises(BenchError, match="only [0-4] periods"):
        rf.gate_time_constant(*settling_gate(2e-9))


def stepped_tail(share):
    # A settled gate whose last 10 periods step up by share of the distance it settled over
    times, gate = settling_gate(60e-9)
    stepped = gate.copy()
    stepped[times >= times[-1] - 10 / F0] += share * (0.918 - 0.37)
    return times, stepped


def test_gate_time_constant_tail_spread_at_its_limit():
    # The tail's spread over the first distance comes to 0.0097 and 0.0107 against SETTLED = 0.01
    assert rf.gate_time_constant(*stepped_tail(0.0095)) == pytest.approx(60e-9, rel=0.05)
    with pytest.raises(BenchError, match="not settled"):
        rf.gate_time_constant(*stepped_tail(0.0105))


def test_gate_time_constant_refuses_a_garbled_wave():
    times, gate = settling_gate(100e-9)
    broken = gate.copy()
    broken[1000] = np.nan
    with pytest.raises(BenchError, match="not a finite number"):
        rf.gate_time_constant(times, broken)
    with pytest.raises(BenchError, match="times against"):
        rf.gate_time_constant(times[:-1], gate)


# OUTPUT ENVELOPE

def rc_envelope(tau, start, periods=200, amplitude=0.25):
    times = clock(periods)
    grown = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return times, amplitude * grown * np.sin(2 * math.pi * F0 * times)


@pytest.mark.parametrize("tau", [20e-9, 50e-9])
def test_envelope_time_of_an_rc_envelope(tau):
    # Hand calculation: an envelope 1 - exp(-t / tau) reaches 90% at tau ln 10, and the carrier's
    # crests, a quarter period apart from its zeros, put the first reach within one period after it.
    times, output = rc_envelope(tau, start=10e-9)
    found = rf.envelope_time(times, output, 10e-9)
    assert tau * math.log(10) <= found + STEP
    assert found < tau * math.log(10) + PERIOD


def test_envelope_time_counts_from_the_start():
    times, output = rc_envelope(30e-9, start=20e-9)
    assert rf.envelope_time(times, output, 20e-9) == pytest.approx(rf.envelope_time(times, output, 10e-9) - 10e-9,
                                                                    rel=0, abs=1e-15)


@pytest.mark.parametrize("early, reached", [(0.89, 30 * PERIOD), (0.91, 0.0)])
def test_envelope_time_share_at_its_limit(early, reached):
    # the carrier runs at early times its final amplitude for 30 periods, just under or just over 90%
    times = clock(80)
    output = np.where(times < 30 * PERIOD, early, 1.0) * np.sin(2 * math.pi * F0 * times)
    assert rf.envelope_time(times, output, 0.0) == pytest.approx(reached, rel=0, abs=PERIOD / 4)


def test_envelope_time_refuses_an_output_over_its_share_at_the_start():
    times = clock(60)
    with pytest.raises(BenchError, match="over its share"):
        rf.envelope_time(times, np.cos(2 * math.pi * F0 * times), 0.0)


@pytest.mark.parametrize("change, settles", [(0.98 * SETTLED, True), (1.02 * SETTLED, False)])
def test_envelope_time_settling_at_its_limit(change, settles):
    times = clock(80)
    steps = np.where(times >= times[-1] - 10 * PERIOD - STEP / 2, 1 + change, 1.0)
    output = np.where(times > 5e-9, 0.2, 0.0) * steps * np.sin(2 * math.pi * F0 * times)
    if settles:
        rf.envelope_time(times, output, 0.0)
    else:
        with pytest.raises(BenchError, match="has not settled"):
            rf.envelope_time(times, output, 0.0)


@pytest.mark.parametrize("times, output, start, message", [
    (clock(80), np.zeros(3), 0.0, "times against"),
    (clock(80), np.full(len(clock(80)), np.nan), 0.0, "not a finite number"),
    (clock(80), np.zeros(len(clock(80))), 0.0, "settled output peak is 0"),
    (clock(80), np.sin(2 * math.pi * F0 * clock(80)), 1.0, "outside the samples"),
    (clock(15), np.sin(2 * math.pi * F0 * clock(15)), 0.0, "too few"),
])
def test_envelope_time_refuses(times, output, start, message):
    with pytest.raises(BenchError, match=message):
        rf.envelope_time(times, output, start)


def test_harmonics_of_a_square_wave():
    # Hand calculation: a square wave of amplitude A has a fundamental of 4A / pi, no second
    # harmonic and a third of 4A / (3 pi), so the third is 20 log10(1/3) = -9.54 dBc.
    times = clock(10)
    square = 0.5 * np.sign(np.sin(2 * math.pi * F0 * times + 1e-3))
    span = Span(times, 0, 10)
    first, second, third = (rf.output_power(span, square, 50.0, order) for order in (1, 2, 3))
    assert first == pytest.approx((4 * 0.5 / math.pi) ** 2 / 100, rel=2e-3)
    assert 10 * math.log10(third / first) == pytest.approx(-9.542, abs=0.02)
    assert second < 1e-6 * first


def test_output_power_of_a_rectangular_wave():
    # Hand calculation: a rectangular wave of height A and duty D has a fundamental of
    # (2A / pi) sin(pi D); at A = 1 V and D = 0.4 that is 0.6055 V, 3.666 mW in 50 ohm.
    times = clock(10)
    wave = np.where((times * F0) % 1 < 0.4, 1.0, 0.0)
    power = rf.output_power(Span(times, 0, 10), wave, 50.0)
    assert power == pytest.approx((2 / math.pi * math.sin(0.4 * math.pi)) ** 2 / 100, rel=2e-3)


@pytest.mark.parametrize("periods, enough", [(20, False), (21, True)])
def test_envelope_time_period_count_at_its_limit(periods, enough):
    # 2 x 10 settled periods and one ahead of them are the least
    times = clock(periods)
    output = np.sin(2 * math.pi * F0 * times - 0.5)
    if enough:
        rf.envelope_time(times, output, 0.0)
    else:
        with pytest.raises(BenchError, match="too few"):
            rf.envelope_time(times, output, 0.0)
