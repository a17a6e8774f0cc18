from phasetree.model_sweep import band_table, read_rows, worst

ROWS = """band tt 860.0 0.08 316 1 316.055 0.445 -0.095 181.5
band tt 861.0 0.08 315 1 315.300 0.200 +0.310 183.9
band tt 862.0 0.08 - - 314.700 - - -
band ss_cold 860.0 0.45 186 1 186.100 0.400 -0.410 176.0
"""


def test_worst_takes_the_largest_magnitude_in_either_order():
    rows = [{"step": 0.3}, {"step": -0.4}, {"step": 0.1}]
    assert worst(rows, "step")["step"] == -0.4
    assert worst(rows[::-1], "step")["step"] == -0.4


def test_unfinished_search_is_read_and_counted(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(ROWS)
    rows = read_rows(path)
    assert len(rows) == 4
    assert rows[2]["code"] is None
    table = band_table(rows).splitlines()
    assert table[2].startswith("| tt | 316.5 to 315.5 |")
    assert table[2].endswith("| 1 |")
    assert "+0.310° at 861 MHz" in table[2]
    assert "-0.410° at 860 MHz" in table[3]
