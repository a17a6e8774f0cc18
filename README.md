# Phasetree

Phasetree is a self-calibrating 16-phase LO generator for an 860 to 960 MHz phased-array receiver, built as transistor-level IP on the SKY130 PDK. One differential LO goes in and eight differential outputs come out, with their sixteen rising edges 22.5° apart. A three-level binary tree of matched delay stages splits the phase. At each node a lead chain and a lag chain differ only in the area of the nfet varactors on their inner nodes, 10.4 µm² a side in the lag and 0.21 µm² in the lead, and one control voltage trims the difference, the unit step. After reset a successive-approximation loop sets that voltage so that eight unit steps equal half an LO period.

```
lo_p,lo_n -> lo_rx -> phase_tree -> out_buf x8 -> ph_p[7:0], ph_n[7:0]
                                    replica, guard, reference -> phase_det -> pd_early, pd_guard -> cal_fsm
                                    vctrl <- trim_dac <- code[8:0], half <- cal_fsm <- cal_clk (f_LO/8), rst_n
```

| Block | What it does |
|---|---|
| lo_rx | AC-coupled inverters self-biased by 21 kΩ of res_high_po feedback, then squaring inverters and drivers |
| stage_lead, stage_lag | one pseudo-differential stage: two inverters a side, keepers between P and N on both nodes and nfet varactors on the inner node; the lag's are 50 times the lead's, it adds a small varactor on its output, and it takes vctrl through a low-pass of its own |
| phase_tree | an input stage_lead, 24 stages, the replica (leaf 7), guard (leaf 4) and reference (leaf 0, swapped) stages, and dummy inputs so every stage output sees two loads; drawn by layout/phase_tree.py as one stage cell placed in columns by depth |
| phase_det | a differential stage_lead on vctrl and a ramp on each of the replica, guard and reference pairs, three StrongARMs in a ring clocked from the reference, NOR latches behind isolating inverters; the ramps and StrongARMs stop once half is set |
| trim_dac | 9-bit res_high_po ladder of identical units with inverter switches, binary-weighted legs for the four top bits over an R-2R, a half-LSB section and a cap_mim_m3_1 filter, spanning 0 to vdd/2 |
| out_buf | one per leaf pair: a differential stage_lead copy under a two-input load, then drivers on both sides with weak P/N cross-coupled pairs, each output into a 30 fF mixer switch |
| cal_fsm | the search in SystemVerilog on sky130_fd_sc_hd, run in ngspice through d_cosim with Icarus and taken through the stock OpenROAD flow |
| model | a real-number SystemVerilog model of trim_dac, the stages, the tree and the detector, the plant of cal_fsm's testbench and of the long calibration sweeps |

## Results

The figures come from `.ci/run` in a fresh clone of commit 22d838a with an empty HOME, that is `make test`, then `signoff run signoff/phase_tree.toml` and `signoff run signoff/phasetree.toml`. The commits after it change only documents and the pending list, except 48fc250, which loads the model bench's first stage as in its fit. A third `.ci/run`, in a fresh clone of 48fc250, changed the model_agreement row alone, and that row is from it. It took 31 minutes (1874 s). Top, mismatch and jitter simulate the extracted tree (capacitance only) with every other block from its schematic, the block rows and the model bench come from the schematics, and the fsm and flow rows from the RTL. signoff's own table says "on the schematic" for every analog row, because some blocks in each run are schematics. `.ci/run` took 50 minutes on 8 cores while other simulations shared the machine, and both configurations ended SIGNOFF OPEN. A second run in a fresh clone of commit 3f62b01, whose inputs differ only in documents, the pending list, a plot generator and CI's tool check, gave every figure again and took 41 minutes (2452 s) with the machine to itself. Everything unmet, with its reason, is in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|
| step_error, 860 / 960 MHz | ≤ 1.0° | 0.35° / 0.26° | 1.43° / 0.77° | 0.26° / 0.22° | extracted tree | missed at ss_cold, 860 MHz |
| function, 860 / 960 MHz | ≤ 11.25° | 0.35° / 0.26° | 1.43° / 0.77° | 0.26° / 0.22° | extracted tree | met |
| function_typical, 960 MHz | ≤ 11.25° | 0.26° | | | extracted tree | met |
| cal_time, 860 / 960 MHz | ≤ 200 LO cycles | 180.4 / 180.5 | 180.5 / 180.5 | 180.4 / 180.4 | extracted tree | met |
| duty, 960 MHz | ≤ 3 % | 0.10 % | 1.03 % | 0.15 % | extracted tree | met |
| supply_current, 960 MHz | ≤ 16 mA | 20.02 mA | | | extracted tree | missed |
| mismatch_rms, eight samples | ≤ 1.5° | 0.68° to 2.01° | | | extracted tree | missed in four samples |
| mismatch_rms_stretch | ≤ 0.5° | 0.68° to 2.01° | | | extracted tree | stretch, not met |
| jitter, 860 / 960 MHz | ≤ 0.4 ps | 0.204 / 0.198 ps | 0.194 / 0.188 ps | | extracted tree | met |
| rx_stability | ≥ 60° | 88.2° | 76.1° | 95.7° | schematic | met |
| rx_startup | ≤ 100 ns | 9.8 ns | 9.8 ns | 6.6 ns | schematic | met |
| model_agreement, 960 MHz | ≤ 0.5° | 0.094° | 0.141° | 0.134° | schematic and model | met |
| fsm_bench, fsm_reset | 0 | 0 failures, 0 unknowns | | | RTL and model | met |
| flow_violations | 0 | 0 | | | routed cal_fsm | met |
| flow_setup_slack, flow_hold_slack | ≥ 0 | 3.71 ns, 0.12 ns | | | routed cal_fsm, slow and fast Liberty | met |

cal_time is the last code edge after the release of rst_n, as the specification words it, so it depends only on the FSM's schedule and the bridges' delays. The ladder's settling after each trial is held by dac_settle, which steps the code both ways, and top reads its figures from 8 LO cycles after cal_done. supply_current is the current of phasetree_analog alone, which top measures. cal_fsm draws 0.13 mA more at tt (226 µW at 1.8 V with cal_clk at 120 MHz, from the flow's power report), so the whole IP draws 20.15 mA.

On the schematic tree (sign-off run of ded8a61) step_error read 0.43° to 0.92° at every corner, supply_current 14.29 mA and mismatch_rms 0.72° to 1.39°. The figures of the drawn tree in the table are from its first drawing, whose wire (2.24 pF on its switching nets) takes the supply current over its limit and slows the edges, which raises the mismatch figure. The tree is now drawn again as one stage cell with local wiring, placed in columns by depth, and its switching nets carry 0.83 pF. top, mismatch and jitter have not been run on the second drawing yet (phase tree layout note).

The drawn tree (signoff/phase_tree.toml) has no DRC error in KLayout's deck or Magic's rules, and LVS matches. On its extracted netlist (commit 72bad96) the tree bench, locked through trim_dac, reads the P to N step difference at 0.18 to 0.35 ps at tt, ss_cold and ff_hot, at 860 and 960 MHz, against 0.72 ps. The spread of the sixteen steps reads 3.79 to 6.08 ps against 2.9 ps, and the schematic reads 4.60 and 6.01 ps at tt and 960 MHz and at ss_cold and 860 MHz, so the spread is the schematic's. A stage_lead between the receiver and the tree gives the tree's first lag stage a tree stage's edge (tree input driver note).

The project's block rows all hold at every corner except stage_driver (0.42 ps at ss_cold against 0.3), pd_offset_nominal (0.45 ps at ss_cold against 0.33) and rx_skew (sigma 1.41 ps against 0.7).

Every planted fault was caught: dac_filter_decimal by dac_settle (17.7 ns against 13.6), dac_legs_swapped by model_agreement (1.24° to 2.27° in the run of 48fc250), guard_inverted by fsm_bench (177 failures), and leaf_detour by tree_pn_step.

In the run of 48fc250 the top runs took 16.1 to 19.2 minutes and the mismatch samples 5.2 to 9.6, the later ones with fewer runs beside them. In the run of 3f62b01, with all 8 cores loaded by the sign-off alone, each top run took 20.4 to 21.3 minutes at 960 MHz and 22.8 to 24.1 at 860 MHz against the 28 budgeted, and a mismatch sample 9.8 to 10.6 minutes against 12. In the run of 22d838a, which shared the machine, they took 23.8 to 28.1 and 11.6 to 12.3 minutes, a model bench run 3.9 to 4.3 and a jitter run 3.9 to 4.3.

### Open items

signoff/pending holds every item below with its figure and reason, and CI prints it.

- step_error misses at ss_cold and 860 MHz (1.43°) and at the crossing with the passives low (1.46°). The review of the drawn tree traced the ss_cold case to vctrl's ripple (R26), and the crossing shows the same steps.
- supply_current (20.02 mA) and mismatch_rms (four samples of eight over 1.5°) miss because of the drawn tree's wire, and the tree's own step spread misses at tt and ss_cold.
- stage_driver and pd_offset_nominal miss at ss_cold, and rx_skew misses its sigma, each with its attempts in its design note.
- The stage testbench misses stage_delta_max and stage_driver at some crossings of the specification's ranges.
- CI took 31 minutes in the run of 48fc250 but 41 and 50 in the two before it, against the 40 budgeted, set by the top and mismatch runs on the extracted tree.

The second drawing of the tree, a stage cell with local wiring placed in columns by depth, and a low-pass from vctrl's trunk to each lag stage are the planned cures for the first two.

### Supply current by block

Measured at tt and 960 MHz in each block's own testbench on its schematic, each block on its own supply and loaded by its next stage. The stage figures are the largest over the trim span (vctrl = 0). The tree's wire is not in the block figures, and it accounts for most of the difference to the whole circuit.

| Block | Current | Testbench |
|---|---|---|
| lo_rx | 0.75 mA | startup |
| 14 lead stages (12 in the tree, the reference and the tree's input stage) | 14 × 0.197 = 2.76 mA | stage |
| 14 lag stages (12 in the tree, the replica and the guard) | 14 × 0.454 = 6.35 mA | stage |
| phase_det after calibration (1.72 mA during it) | 0.87 mA | pd |
| out_buf ×8, both sides into 30 fF | 8 × 0.470 = 3.76 mA | buf |
| trim_dac, mean over the codes | 0.56 mA | dac_static |
| sum | 15.05 mA | |
| whole circuit after calibration, extracted tree | 20.02 mA | top |
| cal_fsm, tt Liberty, cal_clk 120 MHz | 0.13 mA | flow's power report |
| whole IP with cal_fsm | 20.15 mA | |

## Sign-off

`signoff` is a tool this project needs. It runs every bench at the corners of the specification and holds each figure to its locked limit. The last line of its report is the verdict, and only `SIGNOFF PASS` is signed off. Until every row is met, the run ends in `SIGNOFF OPEN`, and the open items stand in `signoff/pending`.

Two commands cover the work:

```
make signoff    # draws the tree, then the whole sign-off of both configurations, about 40 minutes on 8 cores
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
