import numpy as np
import pytest

from phasetree.model_bench import CODES, compare, figures, fit_levels, model_steps, rows
from phasetree.waveform import MeasurementError

DEGREES_PER_PS_AT_960 = 360 * 960e6 * 1e-12


@pytest.mark.parametrize("worst", [0, CODES - 1])
def test_compare_finds_the_worst_code_in_either_order(worst):
    transistors = np.linspace(100.0, 40.0, CODES)
    model = transistors.copy()
    model[worst] += 0.8
    model[CODES - 1 - worst] -= 0.3
    difference_ps, difference_deg, code = compare(model, transistors)
    assert code == worst
    assert difference_ps == pytest.approx(0.8)
    assert difference_deg == pytest.approx(0.8 * DEGREES_PER_PS_AT_960)


def test_compare_counts_a_model_below_the_transistors():
    transistors = np.full(CODES, 60.0)
    model = transistors.copy()
    model[7] -= 1.5
    assert compare(model, transistors)[0] == pytest.approx(1.5)


def test_compare_degrees_scale_with_the_lo():
    model, transistors = np.array([61.0]), np.array([60.0])
    assert compare(model, transistors, 860e6)[1] == pytest.approx(360 * 860e6 * 1e-12)


@pytest.mark.parametrize("model, transistors", [
    (np.zeros(CODES), np.zeros(CODES - 1)),
    (np.array([1.0, np.nan]), np.array([1.0, 2.0])),
    (np.array([]), np.array([])),
])
def test_compare_refuses_unlike_or_broken_steps(model, transistors):
    with pytest.raises(MeasurementError):
        compare(model, transistors)


def test_fit_levels_fall_between_codes():
    top, lsb = 0.9, 0.0017
    levels = fit_levels(top, lsb)
    codes = (top - levels) / lsb
    assert np.all(np.diff(levels) > 0)
    assert codes.min() == pytest.approx(-0.5) and codes.max() == pytest.approx(CODES - 0.5)
    assert np.allclose(codes - np.floor(codes), 0.5)


def test_rows_and_figures_read_the_log():
    log = "noise\ncode 0 0.9 38.4\ncode 1 0.898 38.5\ndac_top_v = 0.9\n"
    assert rows(log, "code", 3).tolist() == [[0, 0.9, 38.4], [1, 0.898, 38.5]]
    assert figures(log, ["dac_top_v"]) == {"dac_top_v": 0.9}


@pytest.mark.parametrize("log", ["", "code 0 0.9\n", "code 0 0.9 nothing\n"])
def test_rows_refuse_a_missing_or_garbled_table(log):
    with pytest.raises((MeasurementError, ValueError)):
        rows(log, "code", 3)


def test_figures_refuse_a_missing_name():
    with pytest.raises(MeasurementError, match="dac_lsb_v"):
        figures("dac_top_v = 0.9\n", ["dac_top_v", "dac_lsb_v"])


def test_model_steps_follow_a_straight_stage_curve(tmp_path):
    parameters = tmp_path / "line.txt"
    parameters.write_text("# a straight stage curve\ndac_top_v 1.0\ndac_lsb_v 0.001953125\ndac_half_lsb 0.5\n"
                          "stage 0.0 100.0 0.0\nstage 0.5 75.0 0.0\nstage 1.0 50.0 0.0\n")
    steps = model_steps(tmp_path, parameters)
    assert len(steps) == CODES
    assert steps[0] == pytest.approx(50.0, abs=1e-4)
    assert steps[256] == pytest.approx(75.0, abs=1e-4)
    assert steps[511] == pytest.approx(50.0 + 50.0 * 511 / 512, abs=1e-4)


def test_model_steps_fail_without_their_parameters(tmp_path):
    with pytest.raises(MeasurementError):
        model_steps(tmp_path, tmp_path / "missing.txt")
