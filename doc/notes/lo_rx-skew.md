# lo_rx: P/N skew from mismatch

The rx_skew testbench drives lo_rx with the 0.3 V peak LO through 50 ohm, loads it with the tree's first lead and lag stages, and reads the rising edge of out_n less half a period after the rising edge of out_p, averaged over the last eight LO periods of a 120 ns run. Its project row rx_skew holds the sigma over eight fixed-seed samples at tt to 0.7 ps, about half of the first cut's share of the mismatch budget.

## Cause

With the first cut's sizes the eight samples spread from -4.71 ps to +4.10 ps, a sigma near 2.5 ps. That is nearly twice the 1.32 ps in the mismatch budget, which was measured on the receiver alone without the stage loads.

We moved the trip point of one inverter at a time by 10 mV in a nominal run, with a series source at its gate in a scratch copy of the cell (first inverter 4x wide):

| Inverter | skew per mV |
|---|---|
| first, self-biased | 0.19 ps |
| second | 0.077 ps |
| third | 0.034 ps |
| output driver | 0.056 ps |
| cross-coupled pair | 0.003 ps |

The self-bias does not cancel the first inverter's own offset. With the LO running, a1 is nearly a square wave and the feedback resistor holds the mean of a1 at the bias, so the bias follows only about two thirds of a trip-point shift. The remaining third acts at the input, where 1 mV is 0.55 ps. A wider feedback resistor of the same value (4x area) left the sigma unchanged, so the resistors' mismatch does not matter.

## Attempts

| Change | Sigma, 8 samples | Other effect |
|---|---|---|
| first cut (4u / 6u, 3u / 4.5u) | 2.5 ps | |
| first and second inverters 4x wide at 0.15 um | 1.40 ps | current 310 to 736 uA |
| as above, resistor 4x area at the same value | 1.42 ps | none |
| first and second inverters 16x area (8x wide, 0.30 um) | 1.74 ps | phase margin 47 degrees at tt |
| first inverter alone at 0.30 um | not run | duty error 5.7 %, the trip points no longer track |
| first inverter 8x, second 4x, third and driver 2x | not run | 1.27 mA, duty error 1.2 % |
| 4x wide, driver nfet 3.1 um, resistor 21 kohm (kept) | 1.44 ps | 753 uA, duty error 0.11 % |

The wider inverters moved the receiver's output duty cycle. The output nfet went from 2.6 um to 3.1 um to centre it at tt, but the duty error now reads 0.11 %, 0.80 % and 0.35 % at tt, ss_cold and ff_hot, against 0.28 %, 0.12 % and 0.12 % with the first cut. An nfet of 3.6 um gives 0.19 % at tt and 0.51 % at ss_cold, with the rising edge at ss_cold 3 ps slower than the first cut's 72.6 ps; it was not kept because its mismatch run was not made. The receiver draws 753 uA at tt, 411 uA at ss_cold and 2.2 mA at ff_hot, where the first cut drew 310 uA, 211 uA and 668 uA.

The row is unmet at 1.44 ps. Halving it again by area needs the first inverter near 16 times its first-cut area at 0.15 um, which pushes the receiver toward 1.5 mA and loads the input further. A longer channel raises the first inverter's gain, which lowers the bias loop's phase margin below 60 degrees unless the feedback time constant grows. A larger LO swing at the gates, from a larger coupling capacitor, is the remaining lever and has not been tried.

The figures come from `signoff sim signoff/phasetree.toml rx_skew --corner tt` with its eight samples, about 47 CPU seconds each.
