"""Steps between the sixteen phases, and duty cycle."""
import numpy as np

from .edges import crossings, in_window
from .waveform import MeasurementError

UNIT_DEG = 22.5
OUTPUTS = [f"ph_p{k}" for k in range(8)] + [f"ph_n{k}" for k in range(8)]


def check_swing(name, volts, vdd):
    """An output must come within 10 % of each rail, or its figures are not printed."""
    if np.min(volts) > 0.1 * vdd or np.max(volts) < 0.9 * vdd:
        raise MeasurementError(f"{name} swings {np.min(volts):.3f} to {np.max(volts):.3f} V, short of the rails")


def cycle_phases(rising, period, start, cycles):
    """Phase in degrees of each output's rising edge in each cycle after start.

    rising holds the rising-edge times of the outputs in their design order; the
    edge of output j is looked for within half a period of start + j/16 period.
    """
    phases = np.empty((cycles, len(rising)))
    for j, times in enumerate(rising):
        times = np.asarray(times)
        for cycle in range(cycles):
            expected = start + (cycle + j / len(rising)) * period
            near = times[np.abs(times - expected) <= period / 2]
            if len(near) != 1:
                raise MeasurementError(f"output {j}: {len(near)} rising edges in cycle {cycle}")
            phases[cycle, j] = (near[0] - start - cycle * period) / period * 360.0
    return phases


def window_steps(time, outputs, vdd, period, start, cycles, stop=np.inf):
    """Steps of each cycle after start; outputs maps each name in OUTPUTS to its voltage.

    The swing of each output is checked between start and stop.
    """
    inside = (time >= start) & (time <= stop)
    rising = []
    for name in OUTPUTS:
        check_swing(name, outputs[name][inside], vdd)
        rising.append(crossings(time, outputs[name], vdd / 2, True))
    reference = in_window(rising[0], start, start + period)
    if len(reference) != 1:
        raise MeasurementError("no ph_p0 edge opens the window")
    return steps_deg(cycle_phases(rising, period, reference[0], cycles))


def steps_deg(phases):
    """Adjacent steps of each cycle's phases, the last one wrapping to the first."""
    phases = np.atleast_2d(phases)
    wrapped = np.concatenate([phases, phases[:, :1] + 360.0], axis=1)
    return np.diff(wrapped, axis=1)


def step_error_max(steps):
    return float(np.max(np.abs(np.asarray(steps) - UNIT_DEG)))


def step_error_rms(steps):
    return float(np.sqrt(np.mean((np.asarray(steps) - UNIT_DEG) ** 2)))


def duty_error_max_pct(time, volts, level, start, stop):
    """Largest |duty - 50 %| over the whole periods of one output inside the window."""
    up = in_window(crossings(time, volts, level, True), start, stop)
    down = crossings(time, volts, level, False)
    if len(up) < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    worst = 0.0
    for first, second in zip(up[:-1], up[1:]):
        falls = down[(down > first) & (down < second)]
        if len(falls) != 1:
            raise MeasurementError(f"{len(falls)} falling edges in one period")
        duty = (falls[0] - first) / (second - first) * 100.0
        worst = max(worst, abs(duty - 50.0))
    return worst
