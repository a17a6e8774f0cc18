# Stage: step after a lead and a lag driver

The lag stage now makes its step on the inner node. Each side carries a 3.27 um by 3 um varactor on mid and a 0.42 um by 1 um varactor on out, and the lead stage carries none. Both stages use the same inverters (Wn 2.6 um, Wp 5.2 um), the same output keepers (1.0/1.5 um) and the same inner keepers (0.7/1.05 um). The total varactor area per lag stage is 20.5 um2, as in the first cut.

## Cause

In the first cut the lag stage had 10.4 um by 0.5 um varactors on both mid and out. Its output edge was therefore slow (a 20 to 80 % time of 60 to 102 ps at tt against 42 ps for a lead stage). The stage that follows sees that slow edge, and a lag stage stretches a slow input more than a lead stage does. So a lag stage driven by a lag stage took a further 0.8 to 3.8 ps over the trim span at tt. This term does not fold into the unit step, because the lag-after-lag pairs on a path are not linear in the leaf number.

## Fix

With the varactor moved to the inner node, the output edge of a lag stage is only slightly slower than a lead stage's. Two effects of opposite sign remain:

- A heavy inner node makes the lag stage less sensitive to a slow input than the lead stage. On its own, this makes a lag-after-lag step up to about 1 ps shorter at the bottom of the span.
- Extra load on the lag output slows the edge it hands on, which makes the step longer.

The small output varactor balances the two. The long inner varactor (3 um) puts less overlap capacitance on mid for the same area, and this fixed part is what makes the term grow toward the top of the span. With no varactor on the lead stage, both stages keep their supply current at or below the first cut's.

Rising and falling steps stay within the row, although only the falling inner node carries the varactor charge. The inner keepers couple mid_p and mid_n, and each edge takes one falling and one rising inner node, one on each side.

## Testbench

The stage testbench drives one lead stage and one lag stage from a common stage. Each driver feeds a lead and a lag stage, as at a branch of the tree. Every stage output carries two stage inputs, and the step is read two stages downstream. driver_diff_ps is the largest difference, over the sweep and over both edges, between the step after the lag driver and the step after the driving lead stage.

The sweep has 65 points over vctrl = 0 to 0.5 vdd (8 codes apart). To stay under 3 CPU minutes, vctrl is moved with `alter` instead of a netlist reset, and each point runs for 1.45 ns only. Both edges are read at the second LO edge, the falling one on the P side and the rising one on the N side, after the first LO edge has set every node as in steady state. Since the stage is symmetric, this pair stands for the two edges of a period. At ss_cold it agrees with a run read in the second period within 0.1 ps, while the first edge after the operating point reads the rising step up to 0.7 ps off.

A MIM capacitor of about 10 pF decouples vctrl, because the few stages of the testbench otherwise move their own vctrl through the 50 ohm source. That artefact alone changed driver_diff_ps by up to 0.5 ps.

## Results

From `signoff sim signoff/phasetree.toml stage --corner CORNER` on the schematic.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| delta_min_ps | 38.4 | 50.4 | 32.6 | at most 62 |
| delta_max_ps | 97.1 | 133.0 | 79.4 | 76 to 240 |
| rise_fall_diff_ps | 0.65 | 1.57 | 0.18 | at most 2 |
| dead_code_pct | 0 | 0 | 0 | at most 1 |
| slope_ratio | 1.15 | 1.25 | 1.13 | at most 1.3 |
| driver_diff_ps | 0.19 | 0.42 | 0.26 | at most 0.3 |
| idd_lead_ua | 197.1 | 162.9 | 235.2 | |
| idd_lag_ua | 453.7 | 375.1 | 546.4 | |
| CPU time | 148 s | 144 s | 117 s | under 180 s |

The first cut, measured in the same testbench at tt on five points of the span, gave driver_diff_ps = 3.84, idd_lead_ua = 200.8 and idd_lag_ua = 457.4. The idd figures are the largest over the span, at vctrl = 0, and include the charge into the two stage inputs that each stage drives.

The stage_driver row is missed at ss_cold. There the term runs from -0.39 ps near vctrl = 0.2 V to +0.42 ps at the top of the span. It is 0.28 to 0.30 ps near the lock at 960 MHz (a step of 65 ps) and up to 0.38 ps near the lock at 860 MHz (73 ps). Apart from the long inner varactor, every change we tried moved the curve or tilted it, and none made it flatter:

- a larger output varactor on the lag stage (shifts it up, more at the bottom of the span)
- stronger output keepers (shallower slope, but 6 % more current)
- stronger inner keepers (shifts it down, with more current)
- a narrower output nMOS (2.2 to 2.4 um) or a smaller output pMOS (shifts the bottom strongly)
- Wp 4.2 to 4.8 um (steeper slope at ss_cold, and delta_min_ps above 62 at 4.2 um)
- inner varactor lengths of 0.5, 1, 2, 3 and 4 um (3 and 4 um were flattest)

## Crossings

We ran the stage testbench once at each crossing of the specification's ranges. The passives crossings use a scratch configuration with the corners of ff_hot and ss_cold and the opposite res and cap models.

| Figure | ss, -40 C, 1.98 V | ss, 85 C, 1.62 V | ff, 85 C, 1.62 V | ff, -40 C, 1.98 V | ff_hot, res and cap high | ss_cold, res and cap low |
|---|---|---|---|---|---|---|
| delta_min_ps | 35.4 | 53.6 | 41.2 | 28.5 | 32.6 | 50.4 |
| delta_max_ps | 92.3 | 132.0 | 100.1 | 73.4 | 79.4 | 133.0 |
| rise_fall_diff_ps | 0.70 | 1.03 | 0.59 | 0.41 | 0.18 | 1.57 |
| dead_code_pct | 0 | 0 | 0 | 0 | 0 | 0 |
| slope_ratio | 1.21 | 1.12 | 1.13 | 1.22 | 1.13 | 1.25 |
| driver_diff_ps | 0.36 | 0.25 | 0.31 | 0.24 | 0.25 | 0.44 |
| CPU time | 134 s | 130 s | 123 s | 157 s | 143 s | 110 s |

Two rows break at the crossings:

- stage_delta_max reads 73.4 ps at ff, -40 C and 1.98 V, against 76 ps. The step at the bottom of the span still exceeds T/16 at 860 MHz (72.7 ps), so a lock exists there, but only 0.7 ps inside the span. We estimate that about 4 % more inner varactor area would restore the row, but it would add about 10 uA to each lag stage at tt, which already draws within 4 uA of the first cut.
- stage_driver misses at ss with 1.98 V (0.36 ps) and ff with 1.62 V (0.31 ps), as at ss_cold.

The passives move only the decoupling capacitor in this testbench, so those two columns repeat their corners.

## Load on vctrl

The varactors put at most 170 fF per lag stage on vctrl (20.5 um2 at the kit's 8.3 fF/um2 for nfet_01v8). That is 2.04 pF for the twelve lag stages of the tree, 2.38 pF with the replica and guard, and nothing for the lead stages and their copies in out_buf and phase_det. The first cut put about 2.6 pF on vctrl, counting the small varactors of the lead stages and lead copies.

## With the lead varactor and the lag low-pass

The lead stage now carries 0.42 x 0.5 um varactors on its inner node, the lag's inner varactor grew to 3.47 x 3 um, and the lag takes vctrl through its own low-pass (vctrl ripple note). The stage testbench on commit 8d5d40a reads driver_diff_ps 0.73 at tt, 1.79 at ss_cold and 0.26 at ff_hot. Without the low-pass the same stage read 0.66 ps at ss_cold, and without the lead varactor but with the low-pass 1.36 ps, so the low-pass is the cause. The stage's own varactor charge now lands on a local node of about 65 fF, and how much of it moves during the edge depends on how fast the inner node moves, which depends on the driver. The term is largest at the bottom of the span and stays within ±0.2 ps between 0.38 and 0.56 V, where the nominal corners lock. A larger local capacitor shrinks it (1.06 ps with 10 x 10 um) but slows vctrl's settling past dac_settle, and the output varactor only shifts the curve (vctrl ripple note). The row stays in signoff/pending.
