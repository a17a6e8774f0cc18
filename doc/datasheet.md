# Phasetree datasheet

Phasetree takes a differential LO between 860 and 960 MHz and gives eight differential outputs whose sixteen rising edges are 22.5° apart. The unit step is trimmed by an on-chip search after every reset. Every figure below is from the schematic, since no block is drawn yet, and names the run that made it.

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

## Parameters

Figures from the schematic at 960 MHz unless noted, from `signoff run` on commit 31bc35e.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Worst step error after calibration | no mismatch, 860 / 960 MHz | 1.29° / 1.24° | 2.11° / 154° | 1.48° / 1.67° | 1.0° |
| Calibration time | reset release to final code | 180.5 LO cycles | 180.5 | 180.4 | 200 |
| Duty-cycle error | worst output | 0.84 % | 4.03 % | 0.32 % | 3 % |
| Supply current | after calibration, without cal_fsm | 15.53 mA | 13.42 mA | 19.81 mA | 16 mA at tt |
| Added jitter, worst output | 1 kHz to 100 MHz, .noise estimate, vctrl = 0 | 0.31 ps | 0.29 ps | | 0.4 ps |
| Unit step range | vctrl from vdd/2 to 0 | 43.8 to 99.5 ps | 59.0 to 136.3 ps | 37.0 to 81.4 ps | covers 65 to 73 ps |
| Receiver loop phase margin | | 91.8° | 88.5° | 96.0° | 60° |
| trim_dac LSB | | 1.76 mV | 1.58 mV | 1.93 mV | |
| trim_dac settling to ½ LSB | 128-code step, 2.2 pF load | 8.9 ns | 10.8 ns | 6.8 ns | 13.6 ns |

The ss_cold figure at 960 MHz is a false lock at eight steps of one period, which is open. cal_fsm's own current is not included, since the flow that reports it is not built yet.
