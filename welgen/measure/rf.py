import math

import numpy as np

F0 = 400e6                    # Hz, the LO and the fundamental of every figure
STEP = 5e-12                  # s, largest time step and sample spacing of the benches
MEASURED = 10                 # periods in each window
SETTLED = 0.01                # largest relative change between the windows


class BenchError(RuntimeError):
    """A bench that cannot be written, run or read."""


# PERIODS

class Span:
    """Whole periods of uniformly sampled data."""

    def __init__(self, times, first, count):
        period = 1 / F0
        start, stop = first * period, (first + count) * period
        if times[0] > start + STEP or times[-1] < stop - STEP:
            raise BenchError(f"samples {times[0]} to {times[-1]} s do not hold periods {first} to {first + count}")
        self.inside = (times >= start - 1e-15) & (times <= stop + 1e-15)
        self.time = times[self.inside]
        self.start, self.stop, self.count = start, stop, count

    def values(self, values):
        return values[self.inside]

    def mean(self, values):
        return float(np.trapezoid(self.values(values), self.time)) / (self.stop - self.start)

    def harmonic(self, values, order=1):
        """Peak amplitude of one harmonic of 400 MHz."""
        phase = 2 * math.pi * order * F0 * (self.time - self.start)
        sampled = self.values(values)
        span = self.stop - self.start
        real = 2 * np.trapezoid(sampled * np.cos(phase), self.time) / span
        imaginary = 2 * np.trapezoid(sampled * np.sin(phase), self.time) / span
        return math.hypot(real, imaginary)


# POWER

def output_power(span, voltage, load, order=1):
    """Power of one harmonic of the voltage across a resistive load, W."""
    return span.harmonic(voltage, order) ** 2 / (2 * load)


def delivered_power(span, voltage, current):
    """Mean power delivered at a node, W, from the current that ngspice gives through the source feeding it."""
    return -span.mean(voltage * current)


def dc_power(span, supplies):
    """Power drawn from DC sources, W, from (volts, current as ngspice gives it) pairs; refused unless positive."""
    total = 0.0
    for volts, current in supplies:
        total += -volts * span.mean(current)
    if not total > 0:
        raise BenchError(f"the supplies deliver {total} W")
    return total


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def power_added_efficiency(pout, pin, pdc):
    """PAE, %."""
    return 100 * (pout - pin) / pdc


def drain_efficiency(pout, pdc):
    """Drain efficiency, %."""
    return 100 * pout / pdc


# DRAIN AND SETTLING

def peak(span, values):
    return float(np.max(span.values(values)))


def turn_on_voltage(times, drain, gate):
    """Largest drain voltage where the gate rises through the middle of its swing."""
    middle = 0.5 * (float(np.min(gate)) + float(np.max(gate)))
    rising = np.nonzero((gate[:-1] < middle) & (gate[1:] >= middle))[0]
    if len(rising) == 0:
        raise BenchError("the gate never rises through the middle of its swing")
    values = []
    for index in rising:
        share = (middle - gate[index]) / (gate[index + 1] - gate[index])
        values.append(drain[index] + share * (drain[index + 1] - drain[index]))
    return max(values), len(rising)


def drift(late, early):
    """Relative change of a figure from the early window to the late one, infinite where the late one is 0."""
    return abs(late - early) / abs(late) if late else math.inf


def settled(drifts):
    return max(drifts) <= SETTLED


# ENABLE TIME CONSTANT

FIT_SPAN = (0.8, 0.05)        # share of the first period's distance to the final mean, where the fit runs
FINAL_PERIODS = 20


def gate_time_constant(times, gate):
    """Time constant of the gate's mean per period, fitted on a log scale, s."""
    times, gate = np.asarray(times, dtype=float), np.asarray(gate, dtype=float)
    if times.shape != gate.shape or times.ndim != 1:
        raise BenchError(f"{times.shape} times against {gate.shape} gate values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(gate))):
        raise BenchError("the gate's wave holds a value that is not a finite number")
    periods = int(round((times[-1] - times[0]) * F0 + 1e-6))
    if periods < 2 * FINAL_PERIODS:
        raise BenchError(f"{periods} periods are too few to fit the gate's settling")
    means = np.array([Span(times, index, 1).mean(gate) for index in range(periods)])
    final = float(np.mean(means[-FINAL_PERIODS:]))
    distance = final - means
    first = distance[0]
    if not abs(first) > 1e-6:
        raise BenchError("the gate starts at its final mean")
    share = distance / first
    fitted = np.nonzero((share < FIT_SPAN[0]) & (share > FIT_SPAN[1]))[0]
    if len(fitted) < 5:
        raise BenchError(f"only {len(fitted)} periods between {FIT_SPAN[0]} and {FIT_SPAN[1]} of the first distance")
    tail = means[-FINAL_PERIODS:]
    if float(np.max(tail) - np.min(tail)) > SETTLED * abs(first):
        raise BenchError("the gate's mean has not settled by the end of the run")
    slope = np.polyfit((fitted + 0.5) / F0, np.log(share[fitted]), 1)[0]
    if not slope < 0:
        raise BenchError("the gate's mean moves away from its final value")
    return -1 / slope


# OUTPUT ENVELOPE

ENVELOPE_SHARE = 0.9          # of the settled peak, the enable row's 90%
FINAL_PEAKS = 10              # periods whose mean peak is the settled envelope


def envelope_time(times, output, start, share=ENVELOPE_SHARE, periods=FINAL_PEAKS):
    """Time from start to the output's first reach of share of its settled peak, s.

    The settled peak is the mean of the largest output in each of the last periods; the run is
    refused unless those periods and the ones before them agree within SETTLED.
    """
    times, output = np.asarray(times, dtype=float), np.asarray(output, dtype=float)
    if times.shape != output.shape or times.ndim != 1 or len(times) < 2:
        raise BenchError(f"{times.shape} times against {output.shape} output values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(output))):
        raise BenchError("the output's wave holds a value that is not a finite number")
    if not times[0] <= start < times[-1]:
        raise BenchError(f"the start {start} s is outside the samples {times[0]} to {times[-1]} s")
    count = int((times[-1] - start) * F0 + 1e-6)
    if count < 2 * periods + 1:
        raise BenchError(f"{count} periods after the start are too few for a settled envelope")
    period = 1 / F0
    ends = times[-1] - period * np.arange(2 * periods, -1, -1)
    peaks = np.array([np.max(output[(times >= low) & (times <= high)]) for low, high in zip(ends[:-1], ends[1:])])
    final, before = float(np.mean(peaks[periods:])), float(np.mean(peaks[:periods]))
    if not final > 0:
        raise BenchError(f"the settled output peak is {final} V")
    if abs(final - before) > SETTLED * final:
        raise BenchError(f"the output envelope has not settled: {before:.4g} V then {final:.4g} V")
    level = share * final
    after = np.nonzero(times >= start)[0][0]
    reached = np.nonzero(output[after:] >= level)[0]
    index = after + reached[0]
    if index == after:
        raise BenchError("the output is over its share of the settled peak at the start")
    part = (level - output[index - 1]) / (output[index] - output[index - 1])
    return float(times[index - 1] + part * (times[index] - times[index - 1])) - start
