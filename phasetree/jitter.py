"""Added jitter of an edge from the .noise spectra of its node at the trip point.

Each edge samples its node's noise once a period, so the white part folds into
0 to f_LO/2 and only the share (f_high - f_low)/(f_LO/2) of it lands in the band.
The flicker part is taken in the band directly.
"""
import numpy as np

from .waveform import MeasurementError

BAND_HZ = (1e3, 100e6)


def _integral(frequency, density):
    return float(np.trapezoid(density, frequency))


def edge_variance(frequency, white, flicker, slew, flo_hz, band=BAND_HZ):
    """Variance in s^2 of one edge: densities in V^2/Hz at the node, slew in V/s."""
    frequency, white, flicker = (np.asarray(array, dtype=float) for array in (frequency, white, flicker))
    if not frequency.shape == white.shape == flicker.shape or len(frequency) < 3:
        raise MeasurementError("frequency and densities differ in shape or are too short")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    for density in (white, flicker):
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasurementError("a garbled spectrum")
    if not slew > 0 or not flo_hz > 0:
        raise MeasurementError("slew rate and LO frequency must be positive")
    if frequency[0] > band[0] or frequency[-1] < 20 * flo_hz:
        raise MeasurementError("the spectrum does not cover the band and the node's bandwidth")

    inside = (frequency >= band[0]) & (frequency <= band[1])
    white_band = _integral(frequency, white) * (band[1] - band[0]) / (flo_hz / 2)
    flicker_band = _integral(frequency[inside], flicker[inside])
    return (white_band + flicker_band) / slew ** 2


def path_variances(probes, spectra, slews, flo_hz, band=BAND_HZ):
    """Variance of each probed edge in path order, where every probe needs its spectrum and its slew rate."""
    missing = [probe for probe in probes if probe not in spectra or probe not in slews]
    if missing:
        raise MeasurementError(f"no noise spectrum or slew rate for {', '.join(missing)}")
    return [edge_variance(*spectra[probe], slews[probe], flo_hz, band) for probe in probes]


def path_rms_ps(variances):
    """Edges along one path add in power."""
    variances = list(variances)
    if not variances:
        raise MeasurementError("no stage on the path")
    return float(np.sqrt(np.sum(variances))) * 1e12
