"""Rms step error of the mismatch bench, from the phases at the code its search found."""
import os
import sys
from pathlib import Path

from .phases import OUTPUTS, step_error_rms, window_steps
from .top import environment
from .waveform import MeasurementError, column, read_table

WINDOW_CYCLES = 8


def figures(table, vdd, flo_hz):
    period = 1.0 / flo_hz
    time = column(table, "time")
    start = column(table, "window")[0]
    if time[-1] < start + (WINDOW_CYCLES + 1) * period:
        raise MeasurementError("the final run is shorter than its window")
    outputs = {name: column(table, name) for name in OUTPUTS}
    steps = window_steps(time, outputs, vdd, period, start, WINDOW_CYCLES)
    return step_error_rms(steps), steps.mean(axis=0)


def main():
    try:
        vdd = environment("SIGNOFF_VDD")
        flo = environment("SIGNOFF_FLO_MHZ") * 1e6
        table = read_table(Path(os.environ.get("SIGNOFF_DIR", ".")) / "mismatch.data")
        rms, steps = figures(table, vdd, flo)
    except MeasurementError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("steps (deg):", " ".join(f"{step:.2f}" for step in steps))
    print(f"step_rms_deg = {rms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
