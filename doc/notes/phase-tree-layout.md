# Phase tree layout

The phase tree is drawn by `layout/phase_tree.py` with klayout.db, straight from the kit's layers and rules, because the kit's KLayout PCells do not work here. The script reads every device size and every net from cells/phase_tree.spice, cells/stage_lead.spice and cells/stage_lag.spice, so the layout follows the schematic when a size changes. `make layout` writes build/gds/phase_tree.gds and `make layout-plot` redraws doc/plots/layout.png.

## Floorplan

Every device is one finger. An nfet and the pfet that shares its gate and drain form a column, with the nfet row at the bottom, the pfet row at the top and continuous tap rows under the vss and vdd rails. Each column brings its gate and drain up on metal 1 to horizontal metal 2 tracks in a band between the two device rows, and its sources to the rails.

A block holds one lead and lag pair of the tree. The lead's columns sit on the left, the lag's on the right as their mirror image, and the varactor units between them. Within a stage the P-side columns come first and the N-side columns follow as their mirror image. Each stage output has a second input inverter at the block edge, a tree_input where the schematic has one and the same inverter tied to the rails where it does not, so that every block carries the same metal.

| Row | Blocks, left to right |
|---|---|
| 1 (upper) | guard, leaf4/5, branch10_2/11_2, leaf6/7, replica/reference, leaf0/1, branch00_2/01_2, leaf2/3 |
| 0 (lower) | branch10_1/11_1, branch0_3/1_3, branch0_4/1_4, branch0_2/1_2, branch00_1/01_1, branch0_1/1_1 |

Every level-2 pair of row 1 sits between the two leaf pairs that it drives, lead output to the left, and the tap pair sits between leaf 7 and leaf 0, turned so that the replica is beside leaf 7 and the reference beside leaf 0. The guard sits at the row end beside leaf 4. Each block of row 0 sits exactly under a block of row 1: the first pair of each level-2 chain under the second, so that the chain's links rise straight across the channel, and the level-1 chain around the tap pair, so that its last pair feeds both level-2 chains over two blocks each and no link of the chain spans more than two blocks. The left end of row 0 stays empty.

Nets that join the rows rise on metal 3 into the channel between them, and nets of row 1 alone take its upper lanes. Nets of row 0 alone run in a second channel under row 0, so that the channel between the rows, which the level-2 chains cross, holds five lanes instead of eleven. A dummy column stands at each row end, and metal 3 straps at both ends join the rails of the two rows and the vss shields of both channels. The tree measures 370.8 x 53.9 um (19,973 um2).

The first floorplan put the level-1 chain alone in row 0 and the first level-2 pairs at the far ends of row 1. Its level-1 outputs ran 205 and 251 um, the first level-2 links 101 um and every leaf 88 um, and the tree carried 2.49 pF of wire on its switching nets, summed over the nets with each coupling capacitor counted on both of its nets. The present floorplan carries 2.24 pF with the same count. The rest sits mostly in the blocks themselves: an inner node carries 9 to 15 fF, because every track of a block spans half the block and the varactor zone so that the lead's tracks mirror the lag's (dropping the mirror saves 0.23 pF, but it lightens the lead stages and so lengthens the step at every code and moves the lock toward the end of the trim span, and it was not tried in top).

## Common-centroid varactors

The lag stage's varactors are split into units. Each varactor at least 0.84 um wide is split into two units, or more if one unit would be taller than the nfet row, and its units are placed in mirror order on both sides of the block centre, which gives ABBA for a P and N pair. Narrower varactors stay whole, P just left and N just right of the centre. The lag's inner varactors (3.27 um by 3 um) become four units of 1.635 um, and the output varactors (0.42 um, the narrowest transistor) stay whole. The units of both stages of a block are placed about the same centre, so a varactor on the lead stage would share the lag's centroid without a change to the script.

## Matching P and N

A step that differs between the P and N sides cannot be calibrated out, because the lock is set by the replica after leaf_p7 against the reference after leaf_n0. The tree's row holds the largest P to N difference of the sixteen leaf steps to 0.72 ps, the 0.25 deg at 960 MHz that the step budget leaves over. Most of the layout serves that row:

- Track levels in the band mirror about its centre, P below and N above, lead and lag alternating, and the band is centred between the two device rows. A vdd strip on metal 2 mirrors the vss rail about the same centre.
- The nfets are aligned to the channel side, as the pfets are, so that the source metal under a P track mirrors the source metal over an N track.
- A P track and its N twin span the same x range, and the lead's tracks mirror the lag's about the block centre, so both stages carry the same wire and the step comes from the varactors alone.
- Risers are placed in mirrored pairs, and each crosses the whole band. Every varactor stub crosses the whole band too.
- In the channel a P net and its N twin share a lane, one track apart, between vss shields.
- vctrl takes both stages' centre tracks, so that the input tracks on either side of it see the same neighbour.

## Equal loads on the stage outputs

A stage's delay moves by about 1.2 ps for each femtofarad on its output at tt, and the stage after it by another 0.5 ps, so the lag and lead outputs of every pair must carry the same wire to well under a femtofarad. Two measures serve that:

- Every leaf output rises into the channel and runs there as far as the longest tap run (41 um), whether a tap stage takes it or not. A leaf without a tap stage has no second riser, so its run is 20 um longer.
- Every channel run can be widened toward its shield by one track over part of its length. layout/balance.py reads Magic's extraction of the tree and sets the widened length of each run in layout/balance.csv, so that every lag output carries the median lag-over-lead excess (1.31 fF) over its lead twin, less a trim where the table in balance.py names one. The table is generated, and `make layout-balance` takes one more step of it. Five steps from an empty table settle every entry within 0.02 fF.

The runs are too short to bring every pair to one total load, so the pairs differ in their common load, from 19 fF on the leaves to 42 fF on the last level-1 pair, and equal excess loads do not give equal steps. With them, the testbench read the level-1 step 9.4 ps long at tt and mid-span vctrl. The table in balance.py therefore sets some lag outputs off the median excess, by amounts found with the tree testbench at each corner's lock vctrl at 960 and 860 MHz:

| Lag outputs | Excess against the median |
|---|---|
| level-1 chain, branch1_1 to branch1_4 | 1.7 fF less |
| second stage of the level-2 chain of leaves 2 and 3 (branch01_2) | 1.2 fF more |
| second stage of the level-2 chain of leaves 6 and 7 (branch11_2) | 0.7 fF less |

The replica follows a lag leaf and the reference a lead leaf, so the eighth step read 2.4 to 6.9 ps long at the locks. The reference's dummy input is drawn 0.23 um long instead of 0.15 um (tree_input_ref), which puts about 2 fF more on the reference's outputs than on the replica's.

## Results

The tree testbench drives phase_tree at a fixed vctrl through a stage_lead, as in the IP, from an LO pulse through 50 ohm, loads each leaf pair with its output buffer and the mixer switches, and the taps with the detector itself, held as after calibration. It reads the sixteen steps at the buffer outputs, as top reads its phases, and takes the eighth step of each side from the replica and the reference after their stage_lead copies in the detector, as calibration sees it. A first version of the testbench loaded the taps with a copy of the detector's input stage written into the deck. On the extracted tree it read the same figures within 0.02 ps, and the detector took its place so that the testbench holds no copy of a cell. The steps read at the leaves themselves alternated by 6 ps between even and odd steps, because a lag leaf's edge has another shape than a lead leaf's, and the buffers, like any next stage, respond to that shape. On the schematic, before the input stage was added, the testbench read a spread of 4.2 ps at tt, where top read steps within 0.85° (2.5 ps) of 22.5° at the lock.

From `signoff run signoff/phase_tree.toml` in `.ci/run` on a fresh clone of commit 902a30d, extracted tree (capacitance only), P-side steps:

| Corner | tree_pn_step (max 0.72 ps) | tree_step_spread (max 2.9 ps) | Mean step at mid-span | Level-1 step | Level-2 steps | Eighth step |
|---|---|---|---|---|---|---|
| tt | 0.162 ps | 3.06 ps | 72.6 ps | 74.1 ps | 73.2, 72.8 ps | 71.0 ps |
| ss_cold | 0.553 ps | 3.48 ps | 93.6 ps | 93.4 ps | 94.2, 95.5 ps | 93.8 ps |
| ff_hot | 0.390 ps | 2.21 ps | 61.3 ps | 62.6 ps | 61.5, 61.6 ps | 61.7 ps |

The layout has no errors in the KLayout deck or in Magic's rules, and LVS matches. tree_pn_step holds at every corner, and the planted fault (tests/faults/leaf_detour.patch, leaf_p3 run 150 um further through the channel, which LVS cannot see) makes it fail. tree_step_spread is missed at tt and ss_cold. The trims were set at each corner's lock rather than at mid-span, where the row reads, because the lock is where top reads its steps. At the six locks (vctrl of 0.15 to 0.443 vdd) the same testbench reads 1.8 to 3.7 ps.

## Top on the extracted tree

signoff/phasetree.toml gives phase_tree its layout, so top, mismatch and jitter simulate the extracted tree, with every other block from its schematic. The wire estimates at the tree's ports stay, since they stand for the wires between the tree and the blocks it drives, and vctrl's estimate covers only its run to the buffers and the detector.

| Figure, tt and 960 MHz | Schematic (sign-off run of ded8a61) | First floorplan, scratch configuration | Present floorplan, first sign-off run (1674fa1) | With the input stage (902a30d) |
|---|---|---|---|---|
| final code | 255.5 | 170.5 | 189.5 | 195.5 |
| step_error_max_deg | 0.85 | 1.10 | 1.42 | 0.26 |
| idd_ma | 14.29 | 21.58 | 20.51 | 20.02 |

In the run of 902a30d step_error reads 0.35° and 0.26° at tt (860 and 960 MHz), 1.43° and 0.77° at ss_cold and 0.26° and 0.22° at ff_hot. At ss_cold and 860 MHz the level-1 step is 1.4° long and the first level-2 step 1.1° short, while the tree testbench at that lock's vctrl, with its LO at 960 MHz, reads both within 1 ps of the mean, and the cause was not found.

The supply current cannot hold with this tree. It carries 2.24 pF of wire on its switching nets, and most of it sits inside the blocks, where each column brings its gate and drain up across the whole band on metal 1 and every track runs half a block. A stage cell with its gate and drain wiring local, and a tree of such cells, must come before the current row can be met. The slower edges also raise the mismatch figure (mismatch_rms 0.68 to 2.01° in the eight samples, against 0.72 to 1.39° on the schematic), because each device's threshold mismatch moves a slow edge further.

## Failures met

Each line gives the P to N figure at tt after the change, from `signoff sim signoff/phase_tree.toml tree --corner tt`.

- The first cut ordered the tracks as the nets came, put the lag's tracks across the varactor units only, and ran P and N twins side by side in the channel. Its 16-step spread was 61 ps, and the P to N figure 5.63 ps once the columns were mirrored. The twins coupled by up to 30 fF.
- One empty track between twins and two between lanes: 2.39 ps.
- The lead's tracks mirrored onto the lag's: the mean leaf step fell from 82 to 70 ps, near the schematic's 63 ps, but the P to N figure rose to 4.18 ps because the lead and lag levels alternated the same way on both sides.
- nfets aligned to the channel and a vdd strip mirroring the vss rail: 3.96 ps.
- Track levels mirrored P to N, lead for lead: 0.96 ps.
- vss shields between lanes: 1.85 ps. The shields stayed, since the figure then came from the risers.
- Risers placed in mirrored pairs, varactor stubs and risers across the whole band: 0.64 ps at tt, but 0.93 ps at ss_cold.
- Risers extended to both lane tracks of their twin: 1.06 ps at ss_cold, dropped.
- Inner varactors in four units each, placed ABBA BAAB so that P mirrors N: 3.82 ps at ss_cold, dropped, because the wider zone lengthened every track and the layout grew to 619 um.
- vctrl on both centre tracks: 0.664, 0.676 and 0.596 ps at tt, ss_cold and ff_hot, kept.
- The tap pair turned, so that the replica sits beside leaf 7 and the reference beside leaf 0: leaves 0 and 7 went from about 21 to 13 ps late, and the row from 0.664 to 0.558 ps at tt, kept.
- The guard moved into row 0, below leaf 4: leaf 4 went from 25 to 16 ps late, but the row rose to 0.779 ps at ss_cold, dropped.

The spread of the sixteen steps (tree_step_spread) was taken on at tt, ss_cold and ff_hot. The first line is from the testbench that read the leaves directly, the others from the testbench that reads the buffer outputs.

1. Every leaf runs 68 um in the channel, a leaf without a tap 20 um more: 47.3 to 28.5 ps at tt (leaves read directly). Read at the buffers, 20.9 ps at tt and 24.8 ps at ss_cold, with 0.55 ps between P and N at ss_cold.
2. Each run widened toward its shield until every lag output carries the median excess over its lead twin: 6.67, 7.42 and 5.29 ps. The P to N figure rose to 0.86 ps at ss_cold.
3. The replica and reference outputs taken into the channel too and balanced to the leaves' mean load, with per-pair trims set at tt from the step errors: 5.1 ps at tt but 15.0 ps at ss_cold, because the errors that the trims cancel do not scale from corner to corner as the load does, dropped.
4. Each P and N run balanced on its own load, not on the mean of the twins: 6.82 ps at tt and 1.01 ps between P and N at ss_cold, dropped. An extra 0.25 fF on every N-side lag output left that at 0.99 ps, dropped.
5. Runs widened about their centre, 0.3 um from the twin, instead of toward the shield: 9.13, 13.76 and 7.56 ps, with the widening too short to balance every pair, dropped.
6. Attempt 2 with the lag outputs of the level-2 chain of leaves 4 to 7 set 1.5 fF lighter, and the level-1 lag-chain dummies at 1.05 times: 3.35, 7.30 and 4.16 ps, kept until the floorplan changed. The P to N figure reads 0.95 ps at ss_cold.
7. The present floorplan, with equal excess loads: 12.1, 17.1 and 9.7 ps, with the P to N figure at 0.16, 0.41 and 0.35 ps, so that row holds at every corner. The level-1 step read 9.4 ps long at tt. With the level-1 lag outputs set 2.0 fF and the second lag output of the level-2 chain of leaves 4 to 7 1.6 fF below the median excess: 3.46, 8.38 and 4.80 ps. Top on this layout missed step_error at every corner (tree input driver note).
8. A stage_lead driving the tree, as in the IP, the trims of the table above set at the six locks, and the reference's longer dummy: 3.06, 3.48 and 2.21 ps at mid-span vctrl, and 1.8 to 3.7 ps at the locks. The P to N figure reads 0.16, 0.55 and 0.39 ps. Kept.

The planted fault (tests/faults/leaf_detour.patch) runs leaf_p3 150 um further the long way round through the channel. LVS cannot see it, and the tree_pn_step row caught it while that row held.
