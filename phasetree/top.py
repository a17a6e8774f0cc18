"""Figures of the top bench from its waveform table: steps, duty, current, calibration time."""
import os
import sys
from pathlib import Path

import numpy as np

from .edges import crossings
from .phases import OUTPUTS, duty_error_max_pct, step_error_max, window_steps
from .waveform import MeasurementError, column, read_table

CODE_BITS = [f"code{bit}" for bit in range(9)] + ["half"]
SETTLE_CYCLES = 8
WINDOW_CYCLES = 8


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    return float(value)


def last_edge(time, volts, level):
    edges = np.concatenate([crossings(time, volts, level, True), crossings(time, volts, level, False)])
    return float(np.max(edges)) if len(edges) else None


def code_sequence(table, level):
    """The code (with half as a tenth bit) read in the middle of each cal_clk period after release."""
    time = column(table, "time")
    clock = crossings(time, column(table, "cal_clk"), level, True)
    release = crossings(time, column(table, "rst_n"), level, True)
    if len(release) != 1:
        raise MeasurementError(f"{len(release)} reset releases")
    clock = clock[clock > release[0]]
    codes = []
    for first, second in zip(clock[:-1], clock[1:]):
        middle = (first + second) / 2
        bits = [np.interp(middle, time, column(table, name)) > level for name in CODE_BITS]
        codes.append(sum(bit << index for index, bit in enumerate(bits[:9])) + 0.5 * bits[9])
    return codes


def figures(table, vdd, flo_hz):
    level = vdd / 2
    period = 1.0 / flo_hz
    time = column(table, "time")

    release = crossings(time, column(table, "rst_n"), level, True)
    done = crossings(time, column(table, "cal_done"), level, True)
    if len(release) != 1 or len(done) != 1:
        raise MeasurementError(f"{len(release)} reset releases and {len(done)} cal_done edges")
    changes = [last_edge(time, column(table, name), level) for name in CODE_BITS]
    final = max(change for change in changes if change is not None)

    start = done[0] + SETTLE_CYCLES * period
    stop = start + WINDOW_CYCLES * period
    if time[-1] < stop + period:
        raise MeasurementError("the run ends before the measurement window does")
    outputs = {name: column(table, name) for name in OUTPUTS}
    steps = window_steps(time, outputs, vdd, period, start, WINDOW_CYCLES, stop + period)

    duty = max(duty_error_max_pct(time, column(table, name), level, start, stop + period) for name in OUTPUTS)
    window = (time >= start) & (time <= stop)
    current = -column(table, "i_vdd_ip")
    idd = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    return {
        "step_error_max_deg": step_error_max(steps),
        "cal_cycles": (final - release[0]) / period,
        "duty_error_max_pct": duty,
        "idd_ma": idd * 1e3,
    }, steps.mean(axis=0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = environment("SIGNOFF_VDD")
        flo = environment("SIGNOFF_FLO_MHZ") * 1e6
        table = read_table(folder / "top.data")
        values, steps = figures(table, vdd, flo)
        codes = code_sequence(table, vdd / 2)
    except MeasurementError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    print("code sequence:", " ".join(f"{code:g}" for code in codes))
    print("steps (deg):", " ".join(f"{step:.2f}" for step in steps))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
