# Phasetree

Phasetree is a self-calibrating 16-phase LO generator for an 860 to 960 MHz phased-array receiver, built as transistor-level IP on the SKY130 PDK. One differential LO goes in and eight differential outputs come out, with their sixteen rising edges 22.5° apart. A three-level binary tree of matched delay stages splits the phase. At each node a lead chain and a lag chain differ only in the area of the nfet varactors on their inner nodes, 10.4 µm² a side in the lag and 0.21 µm² in the lead stage, and one control voltage trims the difference, the unit step. After reset a successive-approximation loop sets that voltage so that eight unit steps equal half an LO period.

```
lo_p,lo_n -> lo_rx -> phase_tree -> out_buf x8 -> ph_p[7:0], ph_n[7:0]
                                    replica, guard, reference -> phase_det -> pd_early, pd_guard -> cal_fsm
                                    vctrl <- trim_dac <- code[8:0], half <- cal_fsm <- cal_clk (f_LO/8), rst_n
```

| Block | What it does |
|---|---|
| lo_rx | AC-coupled inverters self-biased by 21 kΩ of res_high_po feedback, then squaring inverters and drivers |
| stage_lead, stage_lag | one pseudo-differential stage: two inverters a side, keepers between P and N on both nodes and nfet varactors on the inner node; the lag stage's are 50 times the lead stage's, it adds a small varactor on its output, and it takes vctrl through a low-pass of its own |
| phase_tree | an input stage_lead, 24 stages, the replica (leaf 7), guard (leaf 4) and reference (leaf 0, swapped) stages, and dummy inputs so every stage output sees two loads; drawn by layout/phase_tree.py as one stage cell placed in columns by depth |
| phase_det | a differential stage_lead on vctrl and a ramp on each of the replica, guard and reference pairs, three StrongARMs in a ring clocked from the reference, NOR latches behind isolating inverters; the ramps and StrongARMs stop once half is set |
| trim_dac | 9-bit res_high_po ladder of identical units with inverter switches, binary-weighted legs for the four top bits over an R-2R, a half-LSB section and a cap_mim_m3_1 filter, spanning 0 to vdd/2 |
| out_buf | one per leaf pair: a differential stage_lead copy under a two-input load, then drivers on both sides with weak P/N cross-coupled pairs, each output into a 30 fF mixer switch |
| cal_fsm | the search in SystemVerilog on sky130_fd_sc_hd, run in ngspice through d_cosim with Icarus and taken through the stock OpenROAD flow |
| model | a real-number SystemVerilog model of trim_dac, the stages, the tree and the detector, the plant of cal_fsm's testbench and of the long calibration sweeps |

## Results

The figures come from `.ci/run` in a fresh clone of commit 5ffc0b7 with an empty HOME, that is `make test`, then `signoff run signoff/phase_tree.toml` and `signoff run signoff/phasetree.toml`. The commits after it change only documents and the pending list. Top, mismatch and jitter simulate the extracted tree of the second drawing (capacitance only) with every other block from its schematic, the block rows and the model bench come from the schematics, and the fsm and flow rows from the RTL. signoff's own table says "on the schematic" for every analog row, because some blocks in each run are schematics. The drawn tree's own configuration ended SIGNOFF PASS and the whole circuit's SIGNOFF OPEN. Everything unmet, with its reason, is in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| step_error, 860 / 960 MHz | ≤ 1.0° | 0.51° / 0.54° | 0.83° / 1.02° | 0.43° / 0.46° | extracted tree | missed at ss_cold, 960 MHz |
| function, 860 / 960 MHz | ≤ 11.25° | 0.51° / 0.54° | 0.83° / 1.02° | 0.43° / 0.46° | extracted tree | met |
| function_typical, 960 MHz | ≤ 11.25° | 0.54° | | | extracted tree | met |
| cal_time, 860 / 960 MHz | ≤ 200 LO cycles | 180.4 / 180.5 | 180.5 / 180.6 | 180.4 / 180.5 | extracted tree | met |
| duty, 960 MHz | ≤ 3 % | 0.14 % | 1.18 % | 0.25 % | extracted tree | met |
| supply_current, 960 MHz | ≤ 16 mA | 16.62 mA | | | extracted tree | missed |
| mismatch_rms, eight samples | ≤ 1.5° | 0.91° to 1.51° | | | extracted tree | missed in one sample (1.513°) |
| mismatch_rms_stretch | ≤ 0.5° | 0.91° to 1.51° | | | extracted tree | stretch, not met |
| jitter, 860 / 960 MHz | ≤ 0.4 ps | 0.181 / 0.176 ps | 0.137 / 0.132 ps | | extracted tree | met |
| rx_stability | ≥ 60° | 75.3° | 71.9° | 87.8° | schematic | met |
| rx_startup | ≤ 100 ns | 49.3 ns | 32.6 ns | 41.0 ns | schematic | met |
| model_agreement, 960 MHz | ≤ 0.5° | 0.166° | 0.106° | 0.136° | schematic and model | met |
| fsm_bench, fsm_reset | 0 | 0 failures, 0 unknowns | | | RTL and model | met |
| flow_violations | 0 | 0 | | | routed cal_fsm | met |
| flow_setup_slack, flow_hold_slack | ≥ 0 | 3.71 ns, 0.12 ns | | | routed cal_fsm, slow and fast Liberty | met |

cal_time is the last code edge after the release of rst_n, as the specification words it, so it depends only on the FSM's schedule and the bridges' delays. The ladder's settling after each trial is held by dac_settle, which steps the code both ways, and top reads its figures from 8 LO cycles after cal_done. supply_current is the current of phasetree_analog alone, which top measures. cal_fsm draws 0.13 mA more at tt (226 µW at 1.8 V with cal_clk at 120 MHz, from the flow's power report), so the whole IP draws 16.75 mA.

The worst step at every corner is the wrap from ph_n7 to ph_p0, which reads 22.71° to 23.51° while the other wrap reads 22.15° to 22.32°. The N half of the drawn tree runs 0.7 to 2.4 ps ahead of the P half less half a period (tree bench, extracted), where the schematic tree holds it within 0.1 ps, so a skew shared by the N leaves lands on that step. tree_pn_step compares steps and does not see it. The cause in the drawing is not found yet.

The drawn tree (signoff/phase_tree.toml) has no DRC error in KLayout's deck or Magic's rules, LVS matches, and its two rows hold at every corner and band edge, the tree bench locking through trim_dac: the P to N step difference 0.14 to 0.30 ps against 0.72 ps and the spread of the sixteen steps 1.90 to 2.65 ps against 2.9 ps. Its switching nets carry 0.82 pF, against 2.27 pF on the first drawing (phase tree layout note).

The project's block rows hold at every corner, and the detector's and buffer's at both band edges, except stage_driver (1.79 ps at ss_cold and 0.73 ps at tt against 0.3), pd_offset_nominal (0.41 ps at ss_cold and 860 MHz against 0.33) and rx_skew (sigma 0.91 ps against 0.7). dac_settle reads 12.5 ns at ss_cold against 13.6 with the code stepped both ways, and the vctrl ripple at the lock is 6 to 25 mV on the tree bench. pd_offset's sigma rose from 1.05 ps to 1.89 ps (limit 3.5) with the present stages, and the cause is not found yet.

Every planted fault was caught: dac_filter_decimal by dac_settle, dac_legs_swapped by model_agreement, guard_inverted by fsm_bench, inner_twin by tree_pn_step and leaf_detour by tree_step_spread.

`.ci/run` took 49 minutes (2930 s) on 8 cores, against the 40 minutes aimed at, and exited 0. A run of 12f726e, with the smaller receiver, took 45.5 minutes (2728 s). In the run of 5ffc0b7 each top run took 19.9 to 24.3 minutes (ss_cold 19.9 and 21.6, tt 21.0 and 23.1, ff_hot 22.8 and 24.3, at 960 and 860 MHz), a mismatch sample 8.3 to 10.3 minutes, and the drawn tree's configuration, with its two layout faults, 9 minutes. The run times are wall times of single-thread runs with all 8 cores loaded.

### Open items

signoff/pending holds every item below with its figure and reason, and CI prints it.

- supply_current reads 16.62 mA against 16. The second drawing took it down from 20.02 mA, and the cuts tried since are in the supply current note.
- step_error misses at ss_cold and 960 MHz (1.02°) and mismatch_rms in one sample of eight (1.51°), both mostly on the wrap from ph_n7 to ph_p0, where the drawn tree's N half runs early.
- stage_driver misses at ss_cold and tt, pd_offset_nominal at ss_cold and rx_skew at tt, each with its attempts in its design note.
- The stage testbench misses stage_driver at the crossings of the specification's ranges, and top has not been run at the crossings on the second drawing.
- The drawing misses the plan's wire and area targets (0.82 pF against 0.5 pF, outputs up to 12.2 fF against 6 fF, 15,874 µm² against 10,000 µm²).

### Supply current by block

Measured at tt and 960 MHz in each block's own testbench on its schematic, each block on its own supply and loaded by its next stage, in the sign-off run of 12f726e (the receiver from its note). The stage figures are the largest over the trim span (vctrl = 0).

| Block | Current | Testbench |
|---|---|---|
| lo_rx, larger cell | 0.98 mA | receiver skew note |
| 14 lead stages (12 in the tree, the reference and the input stage) | 14 × 0.203 = 2.84 mA | stage |
| 14 lag stages (12 in the tree, the replica and the guard) | 14 × 0.468 = 6.55 mA | stage |
| phase_det after calibration (1.71 mA during it) | 0.84 mA | pd |
| out_buf ×8, both sides into 30 fF | 8 × 0.474 = 3.79 mA | buf |
| trim_dac, mean over the codes | 0.93 mA | dac_static |
| sum | 15.93 mA | |
| whole circuit after calibration, extracted tree | 16.62 mA | top |
| cal_fsm, tt Liberty, cal_clk 120 MHz | 0.13 mA | flow's power report |
| whole IP with cal_fsm | 16.75 mA | |

The supply current note gives the cost of each change and the cuts tried.

## Sign-off

`signoff` is a tool this project needs. It runs every bench at the corners of the specification and holds each figure to its locked limit. The last line of its report is the verdict, and only `SIGNOFF PASS` is signed off. Until every row is met, the run ends in `SIGNOFF OPEN`, and the open items stand in `signoff/pending`.

Two commands cover the work:

```
make signoff    # draws the tree, then the whole sign-off of both configurations, about 50 minutes on 8 cores
make test       # builds the FSM, runs its testbench around the model and the measurement unit tests
```

`make top-from-ramp` runs top from a supply step with the shortest reset the datasheet allows and compares its final code with a normal top run. It takes over half an hour, so its configuration lies in records/ and CI does not run it (top from a supply step note).

`.ci/run` installs what it needs, runs `make test`, draws the tree with `make layout`, then runs `signoff run` on signoff/phase_tree.toml (the drawn tree alone, kind analog) and on signoff/phasetree.toml (every locked row), and prints the pending list.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the wired top `phasetree_analog` |
| rtl/cal_fsm.sv | calibration FSM |
| flow/ | the FSM's stock OpenROAD flow: configuration, constraints, the OpenSTA script and flow/run.py behind `make flow` |
| model/ | the real-number model and the table of its step at every code that the model bench reads |
| benches/ | ngspice decks, one per bench of the sign-off and records configurations |
| phasetree/ | measurements behind the top, top_from_ramp, model, mismatch and jitter benches, the model's parameter generator and the plot generators |
| tests/ | unit tests of the measurements; tests/fsm holds the FSM's testbenches, tests/cases the model's parameter files and tests/faults the planted faults |
| layout/ | the tree's layout generator, the table of every switching net's wire from the extraction (layout/wire_table.py, `make wire-table`), and the plot |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| records/ | configurations of long runs kept out of CI |
| doc/ | datasheet, design review, design notes and plots |
