import numpy as np
import pytest

from phasetree.edges import crossings
from phasetree.phases import cycle_phases, duty_error_max_pct, step_error_max, step_error_rms, steps_deg
from phasetree.mismatch import figures as mismatch_figures
from phasetree.top import figures
from phasetree.waveform import MeasurementError, read_table

PERIOD = 1 / 960e6
VDD = 1.8


def square(time, delay, duty=0.5, edge=30e-12):
    """A trapezoid clock between 0 and VDD whose rising vdd/2 crossing is at delay."""
    phase = np.mod(time - delay + edge / 2, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


def edges_for(delays, cycles=10):
    time = np.arange(0, cycles * PERIOD, 1e-12)
    return time, [crossings(time, square(time, delay), VDD / 2) for delay in delays]


def known_delays(step_deg):
    return np.cumsum([0.0] + list(step_deg[:-1])) / 360 * PERIOD + 0.2 * PERIOD


# KNOWN ANSWERS
def test_equal_steps_read_zero_error():
    time, rising = edges_for(known_delays([22.5] * 16))
    steps = steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))
    assert step_error_max(steps) == pytest.approx(0.0, abs=0.01)


def test_one_long_step_is_read_exactly():
    wanted = [22.5] * 16
    wanted[5], wanted[6] = 23.7, 21.3
    time, rising = edges_for(known_delays(wanted))
    steps = steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))
    assert steps.mean(axis=0) == pytest.approx(wanted, abs=0.01)
    assert step_error_max(steps) == pytest.approx(1.2, abs=0.01)
    assert step_error_rms(steps) == pytest.approx(np.sqrt(2 * 1.2 ** 2 / 16), abs=0.01)


def test_wrap_step_takes_the_common_error_sevenfold():
    # Unit step 0.1 deg long: fourteen steps err by 0.1, the two wraps by -0.7.
    wanted = [22.6] * 7 + [21.8] + [22.6] * 7 + [21.8]
    time, rising = edges_for(known_delays(wanted))
    steps = steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))
    assert step_error_max(steps) == pytest.approx(0.7, abs=0.01)


# FAULTS THAT MUST SHOW
def test_doubled_unit_step_is_caught():
    time, rising = edges_for(known_delays([45.0] * 8 + [22.5] * 8)[:16])
    with pytest.raises(MeasurementError):
        steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))


def test_doubled_step_within_reach_reads_large():
    wanted = [22.5] * 16
    wanted[3], wanted[4] = 45.0, 0.0
    time, rising = edges_for(known_delays(wanted))
    steps = steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))
    assert step_error_max(steps) == pytest.approx(22.5, abs=0.01)


def test_swapped_outputs_are_caught():
    delays = known_delays([22.5] * 16)
    delays[[3, 4]] = delays[[4, 3]]
    time, rising = edges_for(delays)
    steps = steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))
    assert step_error_max(steps) == pytest.approx(45.0, abs=0.01)


# WORST OF UNEQUAL VALUES, BOTH ORDERS
@pytest.mark.parametrize("where", [1, 14])
def test_worst_step_found_wherever_it_stands(where):
    wanted = [22.5] * 16
    wanted[where], wanted[where + 1] = 24.0, 21.0
    wanted[8 if where == 1 else 2], wanted[9 if where == 1 else 3] = 23.0, 22.0
    time, rising = edges_for(known_delays(wanted))
    steps = steps_deg(cycle_phases(rising, PERIOD, rising[0][1], 8))
    assert step_error_max(steps) == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("duties", [(0.53, 0.51), (0.51, 0.53)])
def test_worst_duty_found_in_both_orders(duties):
    time = np.arange(0, 10 * PERIOD, 1e-12)
    worst = max(duty_error_max_pct(time, square(time, 0.1 * PERIOD, duty), VDD / 2, PERIOD, 9 * PERIOD) for duty in duties)
    assert worst == pytest.approx(3.0, abs=0.02)


def test_duty_reads_known_value_not_its_complement():
    time = np.arange(0, 10 * PERIOD, 1e-12)
    assert duty_error_max_pct(time, square(time, 0.1 * PERIOD, 0.46), VDD / 2, PERIOD, 9 * PERIOD) == pytest.approx(4.0, abs=0.02)


# MISSING OR GARBLED INPUT
def test_missing_edge_fails():
    time, rising = edges_for(known_delays([22.5] * 16))
    rising[9] = rising[9][:4]
    with pytest.raises(MeasurementError):
        cycle_phases(rising, PERIOD, rising[0][1], 8)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "top.data")


@pytest.mark.parametrize("body", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 nan\n1 2\n"])
def test_garbled_table_fails(tmp_path, body):
    path = tmp_path / "top.data"
    path.write_text(body)
    with pytest.raises(MeasurementError):
        read_table(path)


NAMES = [f"ph_p{k}" for k in range(8)] + [f"ph_n{k}" for k in range(8)]
RELEASE = 2e-9
DONE = 5e-9


def top_table(duties=None):
    """A top-bench table with reset released at 2 ns and cal_done at 5 ns."""
    duties = duties or {}
    time = np.arange(0, 40 * PERIOD, 2e-12)
    table = {"time": time, "rst_n": np.where(time > RELEASE, VDD, 0.0), "cal_done": np.where(time > DONE, VDD, 0.0),
             "i_vdd_ip": -0.01 * np.ones_like(time)}
    for bit in range(9):
        table[f"code{bit}"] = np.zeros_like(time)
    table["half"] = np.where(time > DONE, VDD, 0.0)
    for name, delay in zip(NAMES, known_delays([22.5] * 16)):
        table[name] = square(time, delay, duties.get(name, 0.5))
    return table


def test_top_figures_and_short_swing():
    table = top_table()
    values, steps = figures(table, VDD, 960e6)
    assert values["step_error_max_deg"] == pytest.approx(0.0, abs=0.02)
    assert values["idd_ma"] == pytest.approx(10.0, rel=1e-6)
    assert values["cal_cycles"] == pytest.approx(3e-9 * 960e6, rel=1e-3)
    table["ph_n3"] = 0.5 * table["ph_n3"] + 0.4
    with pytest.raises(MeasurementError):
        figures(table, VDD, 960e6)


@pytest.mark.parametrize("duties", [{"ph_p2": 0.53, "ph_n5": 0.51}, {"ph_p2": 0.51, "ph_n5": 0.53}])
def test_top_duty_is_the_worst_output_in_both_orders(duties):
    values, steps = figures(top_table(duties), VDD, 960e6)
    assert values["duty_error_max_pct"] == pytest.approx(3.0, abs=0.05)


def test_top_current_is_taken_inside_the_window_only():
    table = top_table()
    start = DONE + 8 * PERIOD
    stop = start + 8 * PERIOD
    inside = (table["time"] >= start) & (table["time"] <= stop)
    table["i_vdd_ip"] = np.where(inside, -0.01, -0.03)
    values, steps = figures(table, VDD, 960e6)
    assert values["idd_ma"] == pytest.approx(10.0, rel=1e-3)


def test_top_calibration_time_runs_to_the_last_code_change():
    table = top_table()
    time = table["time"]
    table["code8"] = np.where((time > 2.5e-9) & (time < 3.5e-9), VDD, 0.0)
    table["code7"] = np.where(time > 3.5e-9, VDD, 0.0)
    table["code3"] = np.where((time > 3.9e-9) & (time < 4.2e-9), VDD, 0.0)
    table["half"] = np.where(time > 4.6e-9, VDD, 0.0)
    values, steps = figures(table, VDD, 960e6)
    assert values["cal_cycles"] == pytest.approx((4.6e-9 - RELEASE) * 960e6, rel=1e-3)


def test_mismatch_window_starts_where_the_bench_says():
    table = top_table()
    table["window"] = np.full_like(table["time"], 20 * PERIOD)
    delays = known_delays([22.5] * 7 + [23.5, 21.5] + [22.5] * 7)
    late = table["time"] >= 20 * PERIOD - 0.4 * PERIOD
    for name, delay in zip(NAMES, delays):
        table[name] = np.where(late, square(table["time"], delay), table[name])
    rms, steps = mismatch_figures(table, VDD, 960e6)
    assert rms == pytest.approx(np.sqrt(2 / 16), abs=0.01)
    table["window"] = np.full_like(table["time"], 35 * PERIOD)
    with pytest.raises(MeasurementError):
        mismatch_figures(table, VDD, 960e6)


def test_repeated_column_must_repeat_its_values(tmp_path):
    path = tmp_path / "noise.data"
    path.write_text("frequency frequency v(a)\n1 1 2\n2 2 3\n")
    assert list(read_table(path)["frequency"]) == [1.0, 2.0]
    path.write_text("frequency frequency v(a)\n1 1 2\n2 3 3\n")
    with pytest.raises(MeasurementError):
        read_table(path)
