# Phasetree datasheet

Phasetree takes a differential LO between 860 and 960 MHz and gives eight differential outputs whose sixteen rising edges are 22.5° apart. The unit step is trimmed by an on-chip search after every reset. Every figure below names the run that made it. The top-level figures are from the extracted tree with every other block from its schematic, and the block figures from the schematics.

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

Figures at 960 MHz unless noted, from `.ci/run` on commit 902a30d (`signoff run` on both configurations), with the extracted tree (capacitance only) unless noted.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Worst step error after calibration | no mismatch, 860 / 960 MHz | 0.35° / 0.26° | 1.43° / 0.77° | 0.26° / 0.22° | 1.0° |
| Rms step error from mismatch | eight fixed-seed samples | 0.68° to 2.01° | | | 1.5° |
| Calibration time | reset release to final code | 180.5 LO cycles | 180.5 | 180.4 | 200 |
| Duty-cycle error | worst output | 0.10 % | 1.03 % | 0.15 % | 3 % |
| Supply current | after calibration, without cal_fsm | 20.02 mA | 16.39 mA | 25.72 mA | 16 mA at tt |
| Added jitter, worst output | 1 kHz to 100 MHz, .noise estimate, vctrl = 0, 860 / 960 MHz | 0.185 / 0.179 ps | 0.158 / 0.151 ps | | 0.4 ps |
| Unit step range | schematic stage, vctrl from vdd/2 to 0 | 38.4 to 97.1 ps | 50.4 to 132.9 ps | 32.6 to 79.4 ps | covers 65 to 73 ps |
| Receiver loop phase margin | schematic | 88.2° | 76.1° | 95.7° | 60° |
| Receiver start-up | schematic, from valid supply and LO | 9.8 ns | 9.8 ns | 6.6 ns | 100 ns |
| trim_dac settling to ½ LSB | schematic, 128-code step, switching varactor load | 8.1 ns | 8.1 ns | 7.0 ns | 13.6 ns |
| Drawn tree, P to N step difference | mid-span vctrl, at the output buffers | 0.16 ps | 0.55 ps | 0.39 ps | 0.72 ps |
| Drawn tree, spread of the sixteen steps | mid-span vctrl, at the output buffers | 3.06 ps | 3.48 ps | 2.21 ps | 2.9 ps |

Step error is missed at ss_cold and 860 MHz, and the supply current and the mismatch figure are missed because of the drawn tree's wire. signoff/pending gives each reason. The jitter row leaves out the receiver's squaring and driver nodes. With them the bench reads 0.204 / 0.198 ps at tt and 0.194 / 0.188 ps at ss_cold (`signoff sim signoff/phasetree.toml jitter --corner CORNER --at flo_mhz=F` at commit ec0100d). cal_fsm's own current is not included, since the flow that reports it is not built yet. The detector's ramps and StrongARMs stop once half is set.

## Plots

doc/plots/calibration.png and doc/plots/steps.png show the search and the sixteen steps of the top run at tt and 960 MHz of the sign-off run on commit 902a30d, made by `make plots` (which needs matplotlib). doc/plots/layout.png shows the drawn tree, made by `make layout-plot`.
