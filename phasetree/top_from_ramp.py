"""Reset timing and final code of the top run from a supply step, against a normal top run."""
import argparse
import sys
from pathlib import Path

from .edges import crossings
from .top import code_sequence, figures
from .waveform import MeasurementError, column, read_table

SUPPLY_VALID = 10e-9
RESET_MARGIN = 100e-9
RESET_CLOCKS = 3


def release_time(table, vdd):
    release = crossings(column(table, "time"), column(table, "rst_n"), vdd / 2, True)
    if len(release) != 1:
        raise MeasurementError(f"{len(release)} reset releases")
    return float(release[0])


def clocks_before(table, vdd, moment):
    clock = crossings(column(table, "time"), column(table, "cal_clk"), vdd / 2, True)
    return int((clock < moment).sum())


def reference_code(reference, vdd):
    """Final code of a normal top run, from its run folder or given as a number."""
    try:
        return float(reference), f"the recorded code {float(reference):g}"
    except ValueError:
        pass
    folder = Path(reference)
    codes = code_sequence(read_table(folder / "top.data"), vdd / 2)
    if not codes:
        raise MeasurementError(f"{folder}: no code after the release")
    return codes[-1], f"the top run in {folder}"


def check(table, vdd, flo_hz, reference):
    """Figures of the run and the list of what it fails."""
    release = release_time(table, vdd)
    values, steps = figures(table, vdd, flo_hz)
    codes = code_sequence(table, vdd / 2)
    if not codes:
        raise MeasurementError("no code after the release")
    values["release_ns"] = release * 1e9
    values["reset_clocks"] = clocks_before(table, vdd, release)
    values["final_code"] = codes[-1]

    expected, source = reference_code(reference, vdd)
    failures = []
    if release < SUPPLY_VALID + RESET_MARGIN:
        failures.append(f"rst_n rises {release * 1e9:.1f} ns after the start, before the valid supply plus 100 ns")
    if values["reset_clocks"] < RESET_CLOCKS:
        failures.append(f"rst_n rises after {values['reset_clocks']} cal_clk periods")
    if codes[-1] != expected:
        failures.append(f"final code {codes[-1]:g}, {source} ended on {expected:g}")
    return values, steps, codes, failures, source


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the run from the supply step")
    parser.add_argument("reference", help="folder of a normal top run, or its final code")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--flo-mhz", type=float, default=960)
    options = parser.parse_args(argv)

    try:
        table = read_table(Path(options.run) / "top.data")
        values, steps, codes, failures, source = check(table, options.vdd, options.flo_mhz * 1e6, options.reference)
    except MeasurementError as error:
        print(f"top_from_ramp: {error}", file=sys.stderr)
        return 1

    print("code sequence:", " ".join(f"{code:g}" for code in codes))
    print("steps (deg):", " ".join(f"{step:.2f}" for step in steps))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    for failure in failures:
        print(f"top_from_ramp: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"top_from_ramp: final code {codes[-1]:g}, as in {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
