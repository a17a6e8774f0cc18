# lo_rx: start-up and bias settling

## Start-up testbench

The first startup testbench ramped the supply over 1 us and counted LO periods without full swing after the ramp, clamped at zero. The receiver swung fully from about 1.13 V, so the figure read zero and a bias far from its trip point would still have passed.

The startup testbench now steps vdd from 0 in 10 ns and runs two receivers in one transient, each loaded by the tree's first lead and lag stages. One has the LO from the start, and the other gets it 200 ns after the supply is valid. Each LO period is a window that passes when both outputs reach within 10 % of each rail and the window means of g_p and g_n are within 20 mV of their means over the last window. settle_ns runs from the moment both supply and LO are valid to the end of the last failing window, without a floor at zero, and is the worse of settle_running_ns and settle_late_ns.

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
