import numpy as np
import pytest

from phasetree.jitter import edge_variance, path_rms_ps, path_variances
from phasetree.waveform import MeasurementError

FLO = 960e6
SLEW = 10e9
FREQUENCY = np.logspace(1, 12, 4001)
NONE = np.zeros_like(FREQUENCY)


def single_pole(density, pole):
    return density / (1 + (FREQUENCY / pole) ** 2)


def test_white_source_of_known_density():
    density, pole = 1e-16, 5e9
    full_band = density * pole * np.pi / 2
    expected = full_band * (100e6 - 1e3) / (FLO / 2) / SLEW ** 2
    assert edge_variance(FREQUENCY, single_pole(density, pole), NONE, SLEW, FLO) == pytest.approx(expected, rel=0.01)


def test_folding_share_follows_the_lo_frequency():
    spectrum = single_pole(1e-16, 5e9)
    ratio = edge_variance(FREQUENCY, spectrum, NONE, SLEW, FLO / 2) / edge_variance(FREQUENCY, spectrum, NONE, SLEW, FLO)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_slew_rate_enters_squared():
    spectrum = single_pole(1e-16, 5e9)
    ratio = edge_variance(FREQUENCY, spectrum, NONE, SLEW / 2, FLO) / edge_variance(FREQUENCY, spectrum, NONE, SLEW, FLO)
    assert ratio == pytest.approx(4.0, rel=0.001)


def test_flicker_part_is_taken_in_band_only():
    white, corner = 1e-16, 1e6
    flicker = white * corner / FREQUENCY
    expected = white * corner * np.log(100e6 / 1e3) / SLEW ** 2
    assert edge_variance(FREQUENCY, NONE, flicker, SLEW, FLO) == pytest.approx(expected, rel=0.01)


def test_white_and_flicker_add():
    white = single_pole(1e-16, 5e9)
    flicker = 1e-10 / FREQUENCY
    both = edge_variance(FREQUENCY, white, flicker, SLEW, FLO)
    apart = edge_variance(FREQUENCY, white, NONE, SLEW, FLO) + edge_variance(FREQUENCY, NONE, flicker, SLEW, FLO)
    assert both == pytest.approx(apart, rel=1e-9)


@pytest.mark.parametrize("values", [[1e-26, 4e-26], [4e-26, 1e-26]])
def test_path_adds_in_power_in_either_order(values):
    assert path_rms_ps(values) == pytest.approx(np.sqrt(5e-26) * 1e12)


def test_path_takes_every_node_with_its_own_slew():
    spectrum = (FREQUENCY, single_pole(1e-16, 5e9), NONE)
    one = edge_variance(*spectrum, SLEW, FLO)
    variances = path_variances(["a", "b"], {"a": spectrum, "b": spectrum}, {"a": SLEW, "b": SLEW / 2}, FLO)
    assert variances == pytest.approx([one, 4 * one], rel=1e-9)


def test_path_node_without_spectrum_fails():
    spectrum = (FREQUENCY, single_pole(1e-16, 5e9), NONE)
    with pytest.raises(MeasurementError):
        path_variances(["a", "b"], {"a": spectrum}, {"a": SLEW, "b": SLEW}, FLO)


def test_garbled_or_short_spectrum_fails():
    spectrum = single_pole(1e-16, 5e9)
    with pytest.raises(MeasurementError):
        edge_variance(FREQUENCY[::-1], spectrum, NONE, SLEW, FLO)
    with pytest.raises(MeasurementError):
        edge_variance(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, spectrum), NONE, SLEW, FLO)
    with pytest.raises(MeasurementError):
        edge_variance(FREQUENCY[FREQUENCY < 1e9], spectrum[FREQUENCY < 1e9], NONE[FREQUENCY < 1e9], SLEW, FLO)
    with pytest.raises(MeasurementError):
        edge_variance(FREQUENCY, spectrum, NONE, 0.0, FLO)
    with pytest.raises(MeasurementError):
        path_rms_ps([])
