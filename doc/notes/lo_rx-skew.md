# lo_rx: P/N skew from mismatch

The rx_skew testbench drives lo_rx with the 0.3 V peak LO through 50 ohm and loads it as in the IP. The receiver drives the input stage (a stage_lead), and the input stage drives the tree's first lead and lag stages, each of whose outputs carries two stage inputs. The testbench reads the rising edge of in_n less half a period after the rising edge of in_p at the input stage's outputs, where the tree sees the skew after the stage's keepers, averaged over the last eight LO periods of a 120 ns run. It prints the same figure at the receiver's outputs as rx_skew_ps. Its project row rx_skew holds the sigma over eight fixed-seed samples at tt to 0.7 ps, about half of the first cut's share of the mismatch budget.

Before commit 9d6de1b the testbench loaded each receiver output with the first lead and lag stages directly and read the skew there. The sections Cause, Attempts and Larger first inverter were measured on that testbench. The last two sections use the present one.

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

## Larger first inverter

We then turned off the mismatch of all but one group of devices (a large `mult` on the others, which in this kit scales only the mismatch) and reran the eight samples. The first inverter alone gave 1.01 ps, the output driver alone 0.70 ps, the second and third inverters with the cross-coupled pair 0.81 ps, and the stage loads and passives 0.14 ps.

We also put a 5 mV source in series with the gate of each P-side device in turn, in a scratch copy, and read the skew without mismatch. Only the devices that time the rising output matter, and the first inverter's nfet, which pulls a1 down ahead of that edge, had the largest sensitivity by far:

| Device (intermediate sizes) | Skew per mV | Vt sigma | Share of the P/N sigma |
|---|---|---|---|
| first inverter nfet, 24u / 0.3u | 0.300 ps | 1.48 mV | 0.63 ps |
| first inverter pfet, 96u / 0.2u | 0.095 ps | 1.34 mV | 0.18 ps |
| second inverter pfet, 18u / 0.15u | 0.058 ps | 3.56 mV | 0.29 ps |
| third inverter nfet, 4u / 0.15u | 0.033 ps | 6.89 mV | 0.32 ps |
| driver pfet, 6.6u / 0.15u | 0.035 ps | 5.89 mV | 0.29 ps |
| second inverter nfet, 12u / 0.15u | 0.015 ps | 3.60 mV | 0.08 ps |
| third inverter pfet, driver nfet, cross-coupled pair | 0.005 ps or less | | 0.04 ps or less |

A pfet at 0.15 um has a much lower threshold than at 0.2 um and set the first inverter's current at the trip point, so longer channels buy area at no extra current. With the first inverter at 40u / 0.5u and 96u / 0.2u, 2.15 pF coupling capacitors, the third inverter's nfet at 8u / 0.3u and its pfet at 10u, and the output drivers doubled, the row holds:

| Figure | 16u / 24u cell | Larger first inverter |
|---|---|---|
| rx_skew sigma, 8 samples at tt | 1.41 ps | 0.626 ps |
| receiver current at tt | 753 uA | 1104 uA |
| output duty error without mismatch, ss_cold and ff_hot | 0.80 %, 0.35 % | 1.64 %, 1.65 % |
| bias within 1 mV of final after an operating point | 13.5 ns | 54 ns |
| load on each LO input at 960 MHz, small signal at tt | 38 fF with 2.8 kohm | 227 fF with 1.17 kohm |
| rx_stability, tt, ss_cold, ff_hot | 88.2°, 76.1°, 95.7° | 75.4°, 72.1°, 87.8° |
| rx_startup, tt, ss_cold, ff_hot | 9.8, 9.8, 6.6 ns | 50.3, 33.7, 41.0 ns |

It was first set aside. Its bias settles four times slower, because the 21 kohm feedback resistor now works into the larger capacitor, while top released rst_n 25 ns after an operating point and the mismatch testbench started its first trial after 15 LO periods, both timed on the faster bias. With the resistor cut to 5.5 kohm the bias settles in 17 ns, rx_stability reads 71.6°, 82.2° and 84.0°, rx_startup 12.9, 8.7 and 9.8 ns, but the sigma rises to 0.80 ps, because the lower input resistance takes swing from the gates. The 5.5 kohm version has not been run in top or mismatch.

| Change from the 1.41 ps design | Sigma, 8 samples | Other effect |
|---|---|---|
| first inverter 40u / 60u at 0.3 um, 1.5 pF coupling | 1.07 ps | duty error 4.7 %, trip point 0.75 V no longer tracks |
| as above, third inverter and driver doubled | 1.07 ps | duty error 5.5 % |
| third inverter and driver doubled alone | 1.34 ps | 836 uA |
| as above, weak cross-coupled pair on a1 | 1.11 ps (7 samples) | 943 uA |
| third inverter removed, drivers fed from the other side's a2 | 1.48 ps (6 samples) | stopped |
| first inverter 24u / 0.3u and 96u / 0.2u, 1.5 pF, third inverter and driver doubled | 0.94 ps | 846 uA, duty error 0.34 %, phase margin 73 degrees |
| as above, second inverter 8u / 0.3u and 32u / 0.2u | 1.13 ps (5 samples) | duty error 2.4 %, stopped |
| first inverter nfet 40u / 0.5u and pfet 96u / 0.2u, 2.15 pF, third inverter nfet 8u / 0.3u, driver doubled | 0.613 ps | 1078 uA, duty error 2.5 % |
| as above, first inverter nfet 56u / 0.7u and 2.8 pF | 0.562 ps | 1160 uA, duty error 2.9 %, bias within 1 mV at 67 ns |
| the 0.613 ps sizes with the third inverter pfet at 12u | 0.625 ps | 1116 uA, duty error 0.24 % or less at tt, 2.12 % at ff_hot |
| kept: the same with the third inverter pfet at 10u | 0.626 ps | 1104 uA, duty error 1.65 % or less at the corners |

On that testbench the row stayed unmet with the 16u / 24u cell. The figures come from `signoff sim signoff/phasetree.toml rx_skew --corner tt --samples 8`, and the attempts from the same command on scratch copies of the cell.

## On the IP's load

With the input stage and the tree's first pair on the receiver, as in the IP, both cells were run again on commit 9d6de1b, the larger one as a scratch copy with the kept sizes above. The 16u / 24u cell is the one with the 4x inverters and the 3.1 um driver nfet. The input stage's keepers average part of the receiver's skew, and the receiver sees a lighter load than before (one stage input on each output instead of two).

| Figure | 16u / 24u cell | Larger first inverter |
|---|---|---|
| rx_skew sigma, 8 samples at tt, after the input stage | 1.11 ps | 0.544 ps |
| the same at the receiver's outputs (rx_skew_ps) | 1.50 ps | 0.564 ps |
| receiver current (startup), tt, ss_cold, ff_hot | 717, 383, 2165 uA | 976, 700, 2045 uA |
| output duty error without mismatch, ss_cold and ff_hot | 2.32 %, 0.99 % | 1.06 %, 1.54 % |
| output duty error over the samples at tt | 0.96 to 1.27 % | 0.34 to 0.50 % |
| bias within 1 mV of final after an operating point, tt | 13.5 ns | 53.1 to 54.2 ns |
| rx_stability, tt, ss_cold, ff_hot | 88.2°, 76.1°, 95.7° | 75.3°, 71.9°, 87.8° |
| rx_startup, tt, ss_cold, ff_hot | 9.8, 9.8, 6.6 ns | 49.3, 32.6, 41.0 ns |

The larger cell meets the row, and the 16u / 24u cell misses it. The figures come from `signoff sim signoff/phasetree.toml rx_skew --corner tt` (the row's eight samples, 27 CPU seconds each), the same with `--corner ss_cold,ff_hot --samples 0`, and the startup and rx_loop testbenches at the three corners.

## Larger first inverter in top and mismatch

The larger cell settles its bias within 1 mV about 54 ns after an operating point at tt, and faster at ss_cold and ff_hot (19 and 32 ns). We ran it in scratch copies of top and mismatch with rst_n held low for twelve cal_clk periods (100 ns at 960 MHz, 112 ns at 860 MHz) and with 96 LO periods before the mismatch testbench's first trial. That is the reset the datasheet already asks for, 100 ns after the supply and the LO are valid, and rx_startup (49 ns at most) does not lengthen it. Every other block was as on commit 9d6de1b, with the extracted tree. The figures for the 16u / 24u cell are those of the sign-off run of 22d838a.

| Figure | 16u / 24u cell | Larger first inverter |
|---|---|---|
| step_error, tt, 860 / 960 MHz | 0.35° / 0.26° | 0.359° / 0.245° |
| step_error, ss_cold, 860 / 960 MHz | 1.43° / 0.77° | 1.434° / 0.802° |
| duty, tt and ss_cold at 960 MHz | 0.10 %, 1.03 % | 0.094 %, 1.03 % |
| idd_ma, tt, 960 MHz | 20.02 mA | 20.28 mA |
| cal_time | 180.4 to 180.5 | 180.4 to 180.5 |
| mismatch_rms, samples 1 to 8 | 1.693 1.955 2.007 1.216 1.122 0.769 0.684 1.566° | 1.689 1.920 1.959 1.229 1.044 0.685 0.681 1.584° |

The larger cell leaves every top figure within 0.04° and the mismatch samples within 0.09°, and it adds 0.26 mA to a supply row that is already missed. A P/N skew s lands mostly on the ph_n7 to ph_p0 step, as 15/8 of s (mismatch testbench settling note). The 16u / 24u cell puts about 0.72° there at one sigma and the larger cell 0.35°, which on one step of sixteen moves the rms by a few hundredths of a degree against the 0.7 to 2.0° that the tree's wire sets.

The larger cell is now the one in use. The longer reset is not needed. With the unchanged top and mismatch testbenches (rst_n released after three cal_clk periods, the first trial after 15 LO periods), the larger cell gave the same search and every step within 0.01° at tt and 960 MHz in top and in mismatch samples 1 and 2. tt is the corner where its bias settles slowest.

| Run, larger cell | CPU time, longer reset | CPU time, unchanged testbench |
|---|---|---|
| top, tt, 960 MHz | 957 s | 877 s |
| top, ss_cold, 960 MHz | 1044 s | not run |
| top, tt, 860 MHz | 1285 s | not run |
| top, ss_cold, 860 MHz | 1167 s | not run |
| mismatch, one sample, tt | 684 s (mean of 8) | 370 s (mean of 2) |

The longer reset would add about 9 % to a top run and nearly double a mismatch sample, against a CI budget that is already short. The CPU times were taken with `/usr/bin/time` around each command while other simulations shared the machine, so they may read high. The runs came from `signoff sim signoff/phasetree.toml top --corner C --at flo_mhz=F -j 1` and `signoff sim signoff/phasetree.toml mismatch --corner tt --at flo_mhz=960 -j 2` on scratch copies of commit 9d6de1b with the larger cell, and for the unchanged testbenches `--samples 2 -j 1`.

## With the present stages

The figures above were taken with the stages of 5e64382. With the lead stage's inner varactor and the lag's vctrl low-pass, the sign-off run of 12f726e read rx_skew at sigma 1.415 ps with the 16u / 24u cell, and that of 5ffc0b7 0.909 ps with the larger cell, against 0.7 ps. The input stage, a stage_lead, now passes on more of the receiver's mismatch at its keepers. In the same runs the larger cell moved step_error at ss_cold and 960 MHz from 1.042° to 1.017°, the worst mismatch sample from 1.549° to 1.513°, and the supply current from 16.36 to 16.62 mA. The row stays in signoff/pending.
