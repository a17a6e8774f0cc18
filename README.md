# Phasetree

Phasetree is a self-calibrating 16-phase LO generator for an 860 to 960 MHz phased-array receiver, built as transistor-level IP on the SKY130 PDK. One differential LO goes in and eight differential outputs come out, with their sixteen rising edges 22.5° apart. A three-level binary tree of matched delay stages splits the phase. At each node a lead chain and a lag chain differ only in their nfet varactors. The lag stages carry them on their inner nodes and the lead stages carry none, so the unit step is the lag stages' own, and one control voltage trims it. After reset a successive-approximation loop sets that voltage so that eight unit steps equal half an LO period.

```
lo_p,lo_n -> lo_rx -> phase_tree -> out_buf x8 -> ph_p[7:0], ph_n[7:0]
                      replica, guard, reference -> phase_det -> pd_early, pd_guard -> cal_fsm
                      vctrl <- trim_dac <- code[8:0], half <- cal_fsm <- cal_clk (f_LO/8), rst_n
```

| Block | What it does |
|---|---|
| lo_rx | AC-coupled inverters self-biased by 21 kΩ of res_high_po feedback, then squaring inverters and drivers |
| stage_lead, stage_lag | one pseudo-differential stage: two inverters a side and keepers between P and N on both nodes; the lag stage adds a long varactor on its inner node and a small one on its output |
| phase_tree | 24 stages, the replica (leaf 7), guard (leaf 4) and reference (leaf 0, swapped) stages, and dummy inputs so every output sees two stage inputs, wider inside the lag chains; drawn by layout/phase_tree.py |
| phase_det | a differential stage_lead on vctrl and a ramp on each of the replica, guard and reference pairs, three StrongARMs in a ring clocked from the reference, NOR latches behind isolating inverters; the ramps and StrongARMs stop once half is set |
| trim_dac | 9-bit res_high_po R-2R with inverter switches, a half-LSB section and a cap_mim_m3_1 filter, spanning 0 to vdd/2 |
| out_buf | one per leaf pair: a differential stage_lead copy under a two-input load, then drivers on both sides with weak P/N cross-coupled pairs, each output into a 30 fF mixer switch |
| cal_fsm | the search in SystemVerilog, run in ngspice through d_cosim with Icarus |

## Results

All figures are from the schematic (no block is drawn yet). The figures come from `signoff run signoff/phasetree.toml` on commit 31bc35e in a fresh clone. It ran every bench, but six of the eight mismatch samples were stopped to free cores, so only two mismatch figures stand. It took 74 minutes on 8 cores. The full list of what is unmet, with reasons, is `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, worst step error at 960 MHz | ≤ 11.25° | 1.24° | | | met |
| function, worst step error, 860 / 960 MHz | ≤ 11.25° | 1.29° / 1.24° | 2.11° / 154° | 1.48° / 1.67° | unmet at ss_cold 960 MHz (false lock) |
| step_error, 860 / 960 MHz | ≤ 1.0° | 1.29° / 1.24° | 2.11° / 154° | 1.48° / 1.67° | unmet |
| cal_time | ≤ 200 LO cycles | 180.5 | 180.5 | 180.4 | met |
| duty at 960 MHz | ≤ 3 % | 0.84 % | 4.03 % | 0.32 % | unmet at ss_cold |
| supply_current at 960 MHz | ≤ 16 mA | 15.53 mA | | | met (cal_fsm not included) |
| mismatch_rms, first two of eight samples | ≤ 1.5° | 2.67°, 1.78° | | | unmet |
| jitter, 860 / 960 MHz | ≤ 0.4 ps | 0.32 / 0.31 ps | 0.30 / 0.29 ps | | met on the schematic |
| rx_stability | ≥ 60° | 91.8° | 88.5° | 96.0° | met |
| rx_startup | ≤ 100 ns | 0 ns | 0 ns | 0 ns | met |
| model_agreement, fsm_*, flow_* | | | | | not built |

CPU time of one top run was 46 to 50 minutes at every corner and frequency (45.8 at tt and 960 MHz, 49.9 at tt and 860 MHz), against the 20 budgeted. A whole sign-off run with all eight mismatch samples is estimated at about 80 minutes on 8 cores, against the 40 budgeted.

## Sign-off

`signoff` is a tool this project needs. It runs every bench at the corners of the specification and holds each figure to its locked limit. The last line of its report is the verdict, and only `SIGNOFF PASS` is signed off. Until every row is met, the run ends in `SIGNOFF OPEN`, and the open items stand in `signoff/pending`.

Two commands cover the work:

```
make signoff    # draws the tree, then the whole sign-off of both configurations, about an hour on 8 cores
make test       # builds the FSM and runs the measurement unit tests
```

`.ci/run` installs what it needs, runs `make test`, draws the tree with `make layout`, then runs `signoff run` on signoff/phase_tree.toml (the drawn tree alone, kind analog) and on signoff/phasetree.toml (every locked row), and prints the pending list.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the wired top `phasetree_analog` |
| rtl/cal_fsm.sv | calibration FSM |
| benches/ | ngspice decks, one per bench of the sign-off configuration |
| phasetree/ | measurements behind the top, mismatch and jitter benches, and the plot generator |
| tests/ | unit tests of the measurements; tests/faults holds the planted faults |
| layout/ | the tree's layout generator and its plot |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
