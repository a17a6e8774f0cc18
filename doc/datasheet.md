# Phasetree datasheet

Phasetree takes a differential LO between 860 and 960 MHz and gives eight differential outputs whose sixteen rising edges are 22.5° apart. The unit step is trimmed by an on-chip search after every reset. Every figure below names the run that made it. The top-level figures are from the schematic, because the drawn tree's wire would take the supply current over its limit, and the tree's own figures are from its extracted layout.

## Pins

| Pin | Direction | Type | Range and notes |
|---|---|---|---|
| lo_p, lo_n | in | analog | differential sine, 0.3 V peak each side from 50 Ω, 860 to 960 MHz, AC-coupled on chip |
| code[8:0], half | in | digital | trim code from cal_fsm, 0 or vdd; a higher code gives a larger step |
| pd_early, pd_guard | out | digital | phase detector decisions to cal_fsm |
| ph_p[7:0], ph_n[7:0] | out | digital | rail-to-rail, each into a 30 fF mixer-switch gate |
| vdd | supply | | 1.62 to 1.98 V |
| vss | supply | | ground |

cal_fsm adds cal_clk (f_LO/8 from the LO's timebase), rst_n (active low, asynchronous), and cal_done.

## Operation

While rst_n is low the code is held at 256. rst_n must stay low until at least 100 ns after both the supply and the LO are valid, because the receiver needs up to that long to deliver full-swing edges (the rx_startup limit), and a search that starts earlier decides its first bits on the detector latches' power-up state. It must also stay low for at least three cal_clk periods.

After the release the FSM synchronises rst_n in two flops and decides the nine bits MSB first. Each trial is applied on one cal_clk edge and sampled two edges later, and bits 7 and 6 are given a third period because their steps are the largest. A trial is kept only when the replica is early and the guard is not late. After bit 0 the half-LSB section is switched on and cal_done rises, 23 cal_clk edges (about 180 LO cycles) after the release.

cal_clk's phase to the LO is free. The detector's latches settle 0.28 to 0.51 ns after each reference edge (pd testbench, over the corners), and they change from one LO cycle to the next only while the trial lies within the detector's noise of the lock, where either decision is right to one LSB.

## Parameters

Figures at 960 MHz unless noted, from `.ci/run` on commit ded8a61 (`signoff run` on both configurations), on the schematic unless noted.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Worst step error after calibration | no mismatch, 860 / 960 MHz | 0.78° / 0.85° | 0.66° / 0.92° | 0.43° / 0.44° | 1.0° |
| Rms step error from mismatch | eight fixed-seed samples | 0.72° to 1.39° | | | 1.5° |
| Calibration time | reset release to final code | 180.5 LO cycles | 180.5 | 180.4 | 200 |
| Duty-cycle error | worst output | 0.05 % | 0.95 % | 0.15 % | 3 % |
| Supply current | after calibration, without cal_fsm | 14.29 mA | 12.07 mA | 20.33 mA | 16 mA at tt |
| Added jitter, worst output | 1 kHz to 100 MHz, .noise estimate, vctrl = 0, 860 / 960 MHz | 0.142 / 0.137 ps | 0.115 / 0.109 ps | | 0.4 ps |
| Unit step range | vctrl from vdd/2 to 0 | 38.4 to 97.1 ps | 50.4 to 132.9 ps | 32.6 to 79.4 ps | covers 65 to 73 ps |
| Receiver loop phase margin | | 88.2° | 76.1° | 95.7° | 60° |
| Receiver start-up | from valid supply and LO | 9.8 ns | 9.8 ns | 6.6 ns | 100 ns |
| trim_dac settling to ½ LSB | 128-code step, switching varactor load | 6.0 ns | 5.5 ns | 5.5 ns | 13.6 ns |
| Drawn tree, P to N step difference | extracted (fade6b6), mid-span vctrl, at the output buffers | 0.17 ps | 0.94 ps | 0.18 ps | 0.72 ps |
| Drawn tree, spread of the sixteen steps | extracted (fade6b6), mid-span vctrl, at the output buffers | 3.35 ps | 7.28 ps | 4.17 ps | 2.9 ps |

cal_fsm's own current is not included, since the flow that reports it is not built yet. The detector's ramps and StrongARMs stop once half is set, so the supply current after calibration is 0.84 mA below the current during the search at tt.

## Plots

doc/plots/calibration.png and doc/plots/steps.png show the search and the sixteen steps of the top run at tt and 960 MHz of the sign-off run on commit ded8a61, made by `make plots` (which needs matplotlib). doc/plots/layout.png shows the drawn tree, made by `make layout-plot`.
