# Real-number model

model/phasetree_model.sv stands in for the transistors of trim_dac, the tree and phase_det wherever a record is too long for ngspice. It is the plant of the fsm testbench and of the calibration sweeps (model sweeps note).

## Equations

| Quantity | Model |
|---|---|
| vctrl of a code | V(c) = V_top − LSB · (c + h · half), with h the half-LSB step in LSB |
| vctrl in time | first order toward V(c), time constant τ |
| unit step | Δ(V), a monotone cubic (Fritsch and Carlson's slopes) through the fitted points |
| lag-after-lag term | d(V), linear between the same points |
| leaf k = (b2 b1 b0) | t_k = k · Δ + (3·b2 + b2·b1 + b1 + b1·b0) · d |
| ph_n[k] | t_k + T/2 |
| replica, guard | 8Δ + 7d + e, and 5Δ + 3d, against the reference at T/2 |
| pd_early, pd_guard | replica mod T < T/2, guard mod T > T/2, sampled at each LO edge and held for the detector's latency; within pd_noise_ps of T/2 the decision is random (seeded) |

e is the detector's offset, taken as the time by which the replica reads late. The fsm testbench also calls the model's ideal_code, the continuous code at which the replica lands on the reference, and step_deg, the sixteen steps.

## Model bench

The model bench is a command bench that simulates its blocks through signoff's header and netlist at the bench's corner, fits the parameters, runs the model in Icarus and prints step_diff_max_deg, the largest difference between the model's unit step and the transistors' over the 512 codes, in degrees at 960 MHz. Three ngspice runs make it:

- trim_dac's operating points at codes 0, 511, 256 and 256 with half give V_top, the LSB and h. An AC run at code 256, with the tree, the detector and the eight buffers on vctrl and the LO at rest, gives vctrl's resistance and pole, and so τ.
- The stage pair of the stage testbench (a lead and a lag stage behind a lead driver and behind a lag driver, each read two stages downstream) gives Δ and d at 17 vctrl levels from a stiff source. The levels sit on half codes (−0.5, 31.5, … 511.5), so no fit point is the level of a code.
- The comparison puts trim_dac itself on vctrl, set by its code inputs through 50 Ω, and reads the step behind a lead driver at every code from an operating point. The transistors' figure is therefore a different circuit and different points from the fit.

Both stage runs decouple vctrl with the same 11 pF MIM. The fit runs with the stage testbench's 5 ps step cap, and the comparison with 10 ps to keep its 512 transients under 5 CPU minutes.

## Results

From `signoff sim signoff/phasetree.toml model --corner CORNER --at flo_mhz=960`, as `make model-params` runs it, on commit 8d5d40a (the lead varactor, the grown lag varactor and the lag's vctrl low-pass), schematics with the extracted tree on vctrl for the AC run. The sign-off run of 12f726e read the same three figures.

| Corner | step_diff_max_deg | Worst code, model / transistors | Δ at code 0 and 511 | LSB | τ |
|---|---|---|---|---|---|
| tt | 0.166 | 54, 45.90 / 45.42 ps | 40.0, 103.3 ps | 1.760 mV | 1.28 ns |
| ss_cold | 0.106 | 275, 95.72 / 96.03 ps | 51.8, 143.1 ps | 1.587 mV | 1.49 ns |
| ff_hot | 0.136 | 421, 76.21 / 75.82 ps | 35.1, 83.0 ps | 1.932 mV | 1.07 ns |

On commit 48fc250, before those changes, the same bench read 0.094°, 0.141° and 0.134°.

On commit 48fc250 the model read longer than the transistors by 0.15 ps on average at tt and ss_cold and 0.32 ps at ff_hot, with a ripple of about ±0.1 ps over some 64 codes. The present runs were not broken down this way (doc/plots/model_steps.png shows them). The cause of that bias is not established. The comparison's 10 ps step cap moved its step by 0.04 ps against 5 ps in a check at tt over 20 codes, which is too little to explain it. The lag-after-lag term now reads −1.7 to +0.3 ps over the span at ss_cold, as in the stage testbench (vctrl ripple note).

τ is read with every stage at rest, one node of each side high. The switching load that the dac testbench applies gives a slower settling (dac_settle), so the model's vctrl settles somewhat faster than the IP's.

## Failures met

- The first comparison loaded vctrl with 2.2 pF, for the rest of the IP's varactors, while the fit used 11 pF. The stages' own kicks then moved vctrl more in the comparison, and the transistors read up to 1.05 ps (0.40°) longer at ss_cold, most at low vctrl where the varactors carry the most charge. Both runs now use the same decoupling, and ss_cold then read 0.11°.
- A fit at a 10 ps step cap read the lag-after-lag term with ±0.3 ps of scatter between neighbouring levels. The fit now runs at 5 ps, and the term is smooth.
- The comparison's first stage drove one driver while the fit's drove two, so the driver saw a faster edge in the comparison. The comparison now hangs the lag driver's input on that stage too. At tt the mean bias fell from 0.24 to 0.15 ps, at ff_hot it stayed near 0.3 ps, and at ss_cold it moved from about 0 to 0.15 ps. Before this, the sign-off runs of 22d838a and 3f62b01 read 0.129°, 0.109° and 0.131°.
- Without the lead stage ahead of the drivers, the lag driver sees the source's edge, not a tree stage's, and the term read −1.05 ps at ss_cold against +0.42 ps in the stage testbench. The drivers are now driven by a lead stage, as in the stage testbench.

## Planted fault

tests/faults/dac_legs_swapped.patch swaps the gates of trim_dac's 32-unit and 64-unit legs. On a scratch copy with the patch, dac_static read a DNL of 64.0 LSB at tt and the model bench 1.53° at tt (an earlier cut of the bench, commit 3fd3f8a), against 0.1° without it, because the model takes trim_dac as a straight line. The fault is listed against model_agreement, which sign-off reruns at every corner.
