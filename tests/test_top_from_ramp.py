import numpy as np
import pytest

from phasetree import top_from_ramp
from phasetree.top_from_ramp import check
from phasetree.waveform import MeasurementError
from test_phases import DONE, PERIOD, RELEASE, VDD, top_table

CLOCK = PERIOD / 4


def ramp_table():
    """top_table with a fast cal_clk, ending on code 128 + half."""
    table = top_table()
    time = table["time"]
    table["cal_clk"] = np.where(np.mod(time, CLOCK) > CLOCK / 2, VDD, 0.0)
    table["code7"] = np.where(time > 3e-9, VDD, 0.0)
    return table


def test_matching_code_passes(monkeypatch):
    monkeypatch.setattr(top_from_ramp, "SUPPLY_VALID", 0.0)
    monkeypatch.setattr(top_from_ramp, "RESET_MARGIN", 1e-9)
    values, steps, codes, failures, source = check(ramp_table(), VDD, 960e6, "128.5")
    assert failures == []
    assert values["final_code"] == 128.5
    assert values["release_ns"] == pytest.approx(RELEASE * 1e9, abs=0.01)
    assert values["reset_clocks"] == 8


def test_half_lsb_apart_fails(monkeypatch):
    monkeypatch.setattr(top_from_ramp, "SUPPLY_VALID", 0.0)
    monkeypatch.setattr(top_from_ramp, "RESET_MARGIN", 1e-9)
    values, steps, codes, failures, source = check(ramp_table(), VDD, 960e6, "128")
    assert len(failures) == 1 and "final code 128.5" in failures[0]


def test_early_release_fails():
    values, steps, codes, failures, source = check(ramp_table(), VDD, 960e6, "128.5")
    assert len(failures) == 1 and "before the valid supply" in failures[0]


def test_second_release_fails():
    table = ramp_table()
    table["rst_n"] = np.where((table["time"] > RELEASE) & (table["time"] < DONE) | (table["time"] > DONE + 1e-9), VDD, 0.0)
    with pytest.raises(MeasurementError):
        check(table, VDD, 960e6, "128.5")
