# lo_rx: start-up and bias settling

## Start-up testbench

The first startup testbench ramped the supply over 1 us and counted LO periods without full swing after the ramp, clamped at zero. The receiver swung fully from about 1.13 V, so the figure read zero and a bias far from its trip point would still have passed.

The startup testbench now steps vdd from 0 in 10 ns and runs two receivers in one transient, each driving an input stage and the tree's first lead and lag stages behind it, as in the IP. One has the LO from the start, and the other gets it 200 ns after the supply is valid. Each LO period is a window that passes when both outputs reach within 10 % of each rail and the window means of g_p and g_n are within 20 mV of their means over the last window. settle_ns runs from the moment both supply and LO are valid to the end of the last failing window, without a floor at zero, and is the worse of settle_running_ns and settle_late_ns.

## Bias time constant

The self-bias loop moves the bias from its small-signal operating point to its large-signal value with the LO running (about 22 mV at tt), and 1 mV of bias error is about 0.55 ps of P/N skew. With 41 kohm into the 0.52 pF coupling capacitor the bias took 24 ns to come within 1 mV in rx_skew.

The feedback resistor is now 21 kohm (res_high_po, 0.35 um by 20 um), which halves the RC product to about 11 ns.

| Figure at tt | 41 kohm | 21 kohm |
|---|---|---|
| bias within 1 mV of final, from an operating point (rx_skew) | 24.0 ns | 13.5 ns |
| bias within 1 mV, supply step with the LO running (startup) | 50.3 ns | 22.2 ns |
| settle_ns (startup) | 22.2 ns | 9.8 ns |
| phase margin (rx_loop) | 91.0 degrees | 88.2 degrees |

The first column was run with the first cut's inverter sizes. The phase margin over the corners and crossings stays at 73 degrees or more. At 860 MHz the receiver still switches fully, with a duty error of 0.28 % and the same edges.

## Corners and crossings

| Case | settle_ns (running, late LO) | bias within 1 mV (running, late LO) | phase margin |
|---|---|---|---|
| tt | 9.8 (9.8, 2.2) | 22.2, 16.7 ns | 88.2 degrees |
| ss_cold | 9.8 (9.8, 0.1) | 21.2, 12.6 ns | 76.1 degrees |
| ff_hot | 6.6 (6.6, 2.2) | 16.0, 12.6 ns | 95.7 degrees |
| ss_cold, vdd 1.98 V | 11.8 (11.8, 3.2) | 26.4, 18.8 ns | 82.0 degrees |
| ss_cold, 85 C | 12.9 (12.9, 0.1) | 31.6, 18.8 ns | 77.9 degrees |
| ff_hot, vdd 1.62 V | 7.7 (7.7, 1.1) | 18.1, 13.6 ns | 93.6 degrees |
| ff_hot, -40 C | 6.6 (6.6, 3.2) | 15.0, 12.6 ns | 94.4 degrees |
| ff, res and cap high | 13.9 (13.9, 2.2) | 30.6, 19.8 ns | 96.4 degrees |
| ss, res and cap low | 4.6 (4.6, 1.1) | 10.8, 8.4 ns | 73.3 degrees |

The figures come from `signoff sim signoff/phasetree.toml BENCH --corner CORNER`, with `--at vdd=...` or `--at temp=...` for the crossings and a scratch configuration with the two passive corners. The startup testbench takes 75 to 105 CPU seconds per corner and rx_loop about 2.

The corner table above was measured with the tree's first lead and lag stages on the receiver's outputs. With the input stage in between (commit 9d6de1b) the receiver draws 717, 383 and 2165 uA at tt, ss_cold and ff_hot, and settle_ns and the 1 mV times at the three corners are unchanged to 0.1 ns.

## Larger first inverter

The receiver now has the larger first inverter and 2.15 pF coupling capacitors (receiver skew note). It keeps the 21 kohm feedback resistor, so its bias moves four times slower.

| Corner | settle_ns (running, late LO) | bias within 1 mV (running, late LO) | phase margin | current |
|---|---|---|---|---|
| tt | 49.3 (49.3, 9.4) | 112.7, 59.4 ns | 75.3 degrees | 976 uA |
| ss_cold | 32.6 (32.6, 0.1) | 58.6, 24.0 ns | 71.9 degrees | 700 uA |
| ff_hot | 41.0 (41.0, 0.1) | 86.7, 38.6 ns | 87.8 degrees | 2045 uA |

rx_startup holds with half its limit to spare, so the datasheet's reset of 100 ns after the supply and the LO are valid stands. After a supply step at tt the bias stays more than 1 mV from its final value until 113 ns after the supply is valid. In top, which starts from an operating point, the larger cell gave the same codes and steps with rst_n released after 25 ns as after 100 ns (receiver skew note), so the search tolerates a bias that is still moving over its first bits.

The figures come from `signoff sim signoff/phasetree.toml startup --corner tt,ss_cold,ff_hot` and the same for rx_loop, on commit 9d6de1b for the 16u / 24u cell and on a scratch copy of the larger cell.
