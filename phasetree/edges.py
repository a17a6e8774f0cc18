"""Threshold crossings of sampled waveforms."""
import numpy as np

from .waveform import MeasurementError


def crossings(time, volts, level, rising=True):
    """Times at which volts crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1:
        raise MeasurementError("time and voltage differ in shape")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    above = volts > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def in_window(times, start, stop):
    times = np.asarray(times)
    return times[(times >= start) & (times < stop)]
