"""Summary tables of the calibration sweeps that the FSM testbench runs around the model."""
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_rows(path):
    """Rows written by the testbench's sweep mode; a search that never finished has no code."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 10:
            continue
        sweep, corner = fields[0], fields[1]
        numbers = [None if value == "-" else float(value) for value in fields[2:]]
        rows.append(dict(zip(["sweep", "corner", "f_mhz", "offset_ps", "code", "half", "ideal", "error_lsb",
                              "worst_step_deg", "cal_cycles"], [sweep, corner] + numbers)))
    return rows


def worst(rows, key):
    done = [row for row in rows if row[key] is not None]
    return max(done, key=lambda row: abs(row[key])) if done else None


def band_table(rows):
    lines = ["| Corner | Final code, 860 to 960 MHz | Error against ideal (LSB) | Worst step error | "
             "Calibration time (LO cycles) | Unfinished |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        band = [row for row in rows if row["sweep"] == "band" and row["corner"] == corner]
        done = [row for row in band if row["code"] is not None]
        if not done:
            lines.append(f"| {corner} | | | | | {len(band)} |")
            continue
        codes = [row["code"] + 0.5 * row["half"] for row in done]
        errors = [row["error_lsb"] for row in done]
        step = worst(done, "worst_step_deg")
        cycles = [row["cal_cycles"] for row in done]
        lines.append(f"| {corner} | {codes[0]:.1f} to {codes[-1]:.1f} | {min(errors):+.3f} to {max(errors):+.3f} | "
                     f"{step['worst_step_deg']:+.3f}° at {step['f_mhz']:.0f} MHz | "
                     f"{min(cycles):.1f} to {max(cycles):.1f} | {len(band) - len(done)} |")
    return "\n".join(lines)


def offset_table(rows):
    columns = sorted({(row["corner"], row["f_mhz"]) for row in rows if row["sweep"] == "offset"},
                     key=lambda key: (CORNERS.index(key[0]), key[1]))
    offsets = sorted({row["offset_ps"] for row in rows if row["sweep"] == "offset"})
    lines = ["| Offset (ps) | " + " | ".join(f"{corner} {f_mhz:.0f} MHz" for corner, f_mhz in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for offset in offsets:
        cells = []
        for corner, f_mhz in columns:
            match = [row for row in rows if row["sweep"] == "offset" and row["corner"] == corner
                     and row["f_mhz"] == f_mhz and row["offset_ps"] == offset]
            if not match or match[0]["code"] is None:
                cells.append("unfinished")
            else:
                row = match[0]
                cells.append(f"{row['code'] + 0.5 * row['half']:.1f}, {row['worst_step_deg']:+.3f}°")
        lines.append(f"| {offset:+.0f} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(path):
    rows = read_rows(path)
    if not rows:
        print(f"model_sweep: no rows in {path}", file=sys.stderr)
        return 1
    print("Calibration over the band, offset from each parameter file\n")
    print(band_table(rows))
    print("\nFinal code and worst step error against the detector's offset\n")
    print(offset_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
