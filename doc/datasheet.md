# Phasetree: self-calibrating 16-phase LO generator, 860 to 960 MHz, SKY130

Phasetree takes one differential LO between 860 and 960 MHz and gives eight differential outputs whose sixteen rising edges are 22.5° apart, each output driving a mixer-switch gate. A three-level binary tree of matched pseudo-differential delay stages splits the phase. At each node a lead chain and a lag chain of equal length differ only in the area of their nfet varactors, so the lag chain trails by a unit step Δ that one control voltage, vctrl, trims. After every reset a successive-approximation search sets vctrl so that eight unit steps equal half an LO period. The IP has no inductor.

```
lo_p,lo_n -> lo_rx -> phase_tree -> out_buf x8 -> ph_p[7:0], ph_n[7:0]
                       replica, guard, reference -> phase_det -> pd_early, pd_guard -> cal_fsm
                       vctrl <- trim_dac <- code[8:0], half <- cal_fsm <- cal_clk, rst_n
```

The analog part, phasetree_analog, is transistor-level SPICE on the kit's devices. cal_fsm is synthesisable SystemVerilog on sky130_fd_sc_hd.

## Pins

| Pin | Direction | Type | Description |
|---|---|---|---|
| lo_p, lo_n | in | analog | differential LO, AC-coupled on chip |
| ph_p[7:0], ph_n[7:0] | out | digital | the sixteen phases, rail to rail; ph_p[k] rises at k · 22.5° and ph_n[k] at 180° + k · 22.5° |
| cal_clk | in | digital | calibration clock, f_LO / 8, from the LO's timebase |
| rst_n | in | digital | asynchronous reset, active low; calibration starts at its release |
| cal_done | out | digital | high once the code is final |
| vdd | supply | | analog and logic supply |
| vss | supply | | ground |

Between phasetree_analog and cal_fsm run code[8:0] and half (the trim code and the half-LSB bit, a higher code giving a larger step) and pd_early and pd_guard (the detector's decisions). They are internal to the IP.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | −40 | 27 | 85 | °C |
| LO frequency | 860 | | 960 | MHz |
| LO amplitude, each side, from 50 Ω | | 0.3 | | V peak |
| Load on each output | | 30 | | fF (an nfet_01v8 mixer-switch gate) |

## Operation and timing

While rst_n is low the code is held at 256, half is low and cal_done is low. The receiver needs up to 100 ns after the supply and the LO are valid to deliver full-swing edges (the rx_startup limit), and a search that started earlier would decide its first bits on the detector latches' power-up state. rst_n must therefore stay low until 100 ns after both are valid, and for at least three cal_clk periods.

After the release cal_fsm synchronises rst_n in two flops and decides the nine bits MSB first. Each trial code is applied on one cal_clk edge and judged two edges later, so vctrl has two periods to settle, and bits 8 to 6 get a third period because their steps are the largest. A trial is kept while the replica is early and the guard is not late. After bit 0 the half-LSB section is switched on, which centres the residual at ±½ LSB, and cal_done rises on the 23rd cal_clk edge after the release. The code then holds until the next reset. The code does not track temperature or supply, so the step figures hold at the conditions of the calibration only, and rst_n must be asserted again after either changes. The detector's ramps and StrongARMs stop once half is set, while its input copies keep switching so that the leaves stay loaded alike.

cal_clk's phase to the LO is free. The detector's latches settle 0.28 to 0.50 ns after each reference edge (pd testbench, over the corners), and they change from one LO cycle to the next only while the trial lies within the detector's noise of the lock, where either decision is right to one LSB. A kit flop resolves such a change in tens of picoseconds against an 8 ns period.

| Timing | Min | Typ | Max | Unit |
|---|---|---|---|---|
| rst_n low after the supply and the LO are valid | 100 | | | ns |
| rst_n low | 3 | | | cal_clk periods |
| cal_clk frequency | | f_LO / 8 | | |
| Release to cal_done | | 23 | | cal_clk edges |
| Release to the final code | 176 | 180.5 | 184 | LO cycles |
| Reference edge to settled pd_early | 0.28 | 0.34 | 0.50 | ns |

The release-to-final-code range is that of the fsm testbench over the release's phase to cal_clk. The typical figure is top's at tt. The specification's calibration time is this last code edge, so it depends only on the FSM's schedule. vctrl settles within half an LSB of each trial code in the dac_settle time, and the outputs are specified from 8 LO cycles after cal_done.

## Electrical characteristics

Over the three corners of the table below: typical is tt, and min and max are over tt, ss_cold and ff_hot. The figures come from `.ci/run` in a fresh clone of commit 5ffc0b7 (`signoff run` on signoff/phasetree.toml and signoff/phase_tree.toml). The view column says what was simulated: the extracted second drawing of the tree (capacitance only) with every other block from its schematic, the schematics alone, or the model.

| Corner | Process | vdd | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss_cold | slow | 1.62 V | −40 °C | high |
| ff_hot | fast | 1.98 V | 85 °C | low |

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |
|---|---|---|---|---|---|---|---|
| Worst step error after calibration | no mismatch, 960 MHz | 0.46 | 0.54 | 1.02 | ° | 1.0 | extracted tree |
| Worst step error after calibration | no mismatch, 860 MHz | 0.43 | 0.51 | 0.83 | ° | 1.0 | extracted tree |
| Rms step error from mismatch | tt, 960 MHz, eight fixed-seed samples | 0.91 | | 1.51 | ° | 1.5 | extracted tree |
| Calibration time | reset release to final code, 860 and 960 MHz | 180.4 | 180.5 | 180.6 | LO cycles | 200 | extracted tree |
| Duty-cycle error | worst output, 960 MHz | 0.14 | 0.14 | 1.18 | % | 3 | extracted tree |
| Supply current, phasetree_analog | after calibration, 960 MHz | 13.39 | 16.62 | 21.34 | mA | 16 at tt | extracted tree |
| Supply current, cal_fsm | tt, cal_clk 120 MHz | | 0.13 | | mA | | flow, tt Liberty |
| Added jitter, worst output | 1 kHz to 100 MHz, .noise estimate, 860 MHz | 0.137 | 0.181 | 0.181 | ps rms | 0.4 | extracted tree, tt and ss_cold |
| Added jitter, worst output | as above, 960 MHz | 0.132 | 0.176 | 0.176 | ps rms | 0.4 | extracted tree, tt and ss_cold |
| Unit step at code 0 | top of the trim span | 35.1 | 40.2 | 51.8 | ps | below 62 | schematic |
| Unit step at code 511 | bottom of the trim span, vctrl near 0 | 83.4 | 103.4 | 143.3 | ps | above 76 | schematic |
| Model against transistors | largest unit-step difference over the 512 codes, 960 MHz | 0.106 | 0.166 | 0.166 | ° | 0.5 | schematic and model |
| trim_dac settling | ½ LSB after a 128-code step up or down, switching varactor load | 9.4 | 10.7 | 12.5 | ns | 13.6 | extracted tree on vctrl |
| trim_dac DNL | | | 0.002 | 0.011 | LSB | 0.5 | schematic |
| Receiver loop phase margin | | 71.9 | 75.3 | 87.8 | ° | 60 | schematic |
| Receiver start-up | from valid supply and LO | 32.6 | 49.3 | 49.3 | ns | 100 | schematic |
| Drawn tree, P to N step difference | at the lock through trim_dac, output buffers, 860 and 960 MHz | 0.14 | 0.15 | 0.30 | ps | 0.72 | extracted tree |
| Drawn tree, spread of the sixteen steps | as above | 1.90 | 2.42 | 2.65 | ps | 2.9 | extracted tree |

The supply-current row of the specification is judged on phasetree_analog alone, the figure that top measures. With cal_fsm's 0.13 mA from the flow's power report the IP draws 16.75 mA at tt.

Three rows of the specification miss their limit, and signoff/pending gives each reason: the supply current, the step error at ss_cold and 960 MHz, and the mismatch figure in one sample of eight. The worst step at every corner is the wrap from ph_n7 to ph_p0, because the drawn tree's N half runs 0.7 to 2.4 ps early against the P half. The second drawing took the supply current from 20.02 to 16.62 mA and the mismatch figure from 0.68 to 2.01° to 0.91 to 1.51° (supply current note, phase tree layout note).

## cal_fsm

cal_fsm is taken through the stock OpenROAD flow on sky130_fd_sc_hd by `make flow` and timed at the kit's slow and fast Liberty with a 5 % derate (cal_fsm flow note).

| Figure | Value |
|---|---|
| Cell area | 1162 µm² (81 logic cells, 46 taps) |
| Routing, antenna and DRC violations | 0 |
| Setup slack, slow / fast | 3.71 / 5.48 ns |
| Hold slack, slow / fast | 0.60 / 0.12 ns |
| Power, tt, 1.8 V, cal_clk 120 MHz | 226 µW, of which 212 µW is drawn after calibration too |

## Real-number model

model/phasetree_model.sv models trim_dac, the stages, the tree and the phase detector in real numbers (model note). Its parameters come from the model bench, which fits them from trim_dac and stage simulations at each corner, and tests/cases holds the parameter files that `make model-params` wrote for the three corners. The fsm testbench uses it as the plant, and `make model-sweep` calibrates over the band and against the detector's offset (model sweeps note).

## Plots

| Plot | Content | Generator |
|---|---|---|
| doc/plots/model_steps.png | unit step against code at the three corners, transistors and model | phasetree.model_plot (`make model-plot`), from the model bench runs that `make model-params` made on commit 8d5d40a |
| doc/plots/calibration.png | the calibration search, tt, 960 MHz | `make plots`, from the top run of the sign-off run on commit 5ffc0b7 |
| doc/plots/steps.png | the sixteen steps after calibration, tt, 960 MHz | as above |
| doc/plots/mismatch.png | the eight mismatch samples, tt, 960 MHz | as above, from the run's spec/values.csv |
| doc/plots/layout.png | the drawn tree | `make layout-plot` |

The plots need matplotlib.
