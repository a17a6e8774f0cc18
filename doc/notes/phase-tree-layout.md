# Phase tree layout

The phase tree is drawn by `layout/phase_tree.py` with klayout.db from the kit's layers and rules, because the kit's KLayout PCells do not work here. The script reads every device size from cells/phase_tree.spice, cells/stage_lead.spice and cells/stage_lag.spice. `make layout` writes build/gds/phase_tree.gds, `make layout-plot` redraws doc/plots/layout.png, and `make wire-table` extracts the tree through signoff and prints the capacitance of every switching net (layout/wire_table.py).

## Stage cell

One cell outline serves both stage types. The P side is drawn in the upper half and the N side is its mirror image in the lower half, so every net of one side has a twin at the same place in the other. vss runs along the centre, vdd along both edges with vctrl over it on metal 2, and cells that touch above or below share these rails. Each half holds two device sections, the input inverter with the inner keeper and the output inverter with the output keeper. An nfet and its pfet share one poly column and both sit against the gap between the device rows, so that a narrow keeper has short drains and a short gate. The drains of an inverter join on li1 across the gap, and the sources run on li1 to the taps under the rails. Each inverter of the tree is drawn in two fingers that share their drain, so the drawn drain is 0.18 um2 on the 2.6 um nfet, against 0.754 um2 in the schematic.

| Pin | Layer | Height from the cell centre |
|---|---|---|
| in_p, out_p | metal 1, left and right edge | +2.27 um |
| in_n, out_n | metal 1, left and right edge | -2.27 um |
| vss | metal 1 | 0 |
| vdd | metal 1 | +/-6.36 um (row boundary) |
| vctrl | metal 2 | +/-6.36 um (row boundary) |

The signal runs on one metal-1 track per half, from in on the left edge through the inner node to out on the right edge, so a chain is made by abutment. Each keeper takes its gate from the other half. The two crossings of a pair rise on metal 2 either side of the gate contact, one for P and one for N, and cross each other once.

The inner varactors sit between the two sections in a zone clear of both wells. In the lag the units are placed A B B A from the top: one P unit of 1.735 x 3 um above the centre, the two N units joined into one device across the centre, and the second P unit below it. The lower P unit takes mid_p on a metal-2 riser, and mid_n has a riser of the same length beside it, so that both inner nodes carry the same wire. The lead stage has its P unit of 0.42 x 0.5 um in the upper A place and its N unit in the middle, inside the same contacts, risers and source and drain columns as the lag, so that only the gates differ. The lag's output varactors (0.42 x 1 um) sit after the output keeper, and the lead stage carries the same poly and li1 there without the device, so that both types load their outputs alike. The lag's vctrl low-pass follows: the res_high_po (1 x 6 um, slotted contacts as the kit's generator draws them) runs from the vctrl rail at the top edge to the local node at the bottom, and the MIM (5.5 x 5.5 um) lies over the cell on metal 3 and metal 4, its bottom plate on vss. The lead stage has the same metal-3 plate, so that every signal under it sees the same metal above. The cell is 12.935 x 12.72 um.

## Floorplan

The tree is placed in columns by depth, each cell by translation only: the input stage, four columns of level 1, two of level 2, the leaves and the taps. In leaf rows, the input stage sits at row 3.5, the level-1 chains at 1.5 and 5.5, the level-2 chains at 0.5, 2.5, 4.5 and 6.5 and the leaves at 0 to 7, so every branch point lies midway between its two children. The replica sits beside leaf 7, the guard beside leaf 4 and the reference beside leaf 0. Empty places hold a filler with the rails and the substrate tap.

Between two columns lies a gap of 3.2 um. A chain link runs on its track straight across the gap. A branch link crosses the gap on its track at the parent and at each child and joins them on a metal-3 riser, P at 0.4 um and N at 2.6 um into the gap, far apart because twins switch in opposition. Where the schematic has a dummy input, it is drawn in the gap on the driving stage's track at the schematic's width, so every stage output drives two inputs. The taps' outputs take none. Each leaf rises to a metal-3 run over the tap column to the right edge, where out_buf and phase_det take it, and every leaf riser reaches past its twin's track to a jog toward the tap column. Only the reference row connects the jogs, with P and N swapped as the schematic asks, so that every leaf carries the same run.

The columns before the leaves sit half a row off, and their vss and vdd rails with them, so the two groups of columns have rails at different heights. The gap before the leaves carries no rails. Metal-3 straps at the left edge join the rails of the first group, straps at the right edge those of the second, and metal-4 bars above the tree join the two sides.

The tree measures 151.8 x 104.6 um (15,874 um2).

## Results

The figures below are from `.ci/run` in a fresh clone of commit 12f726e, whose `signoff run signoff/phase_tree.toml` passes DRC (KLayout deck and Magic's rules), matches in LVS, holds both tree rows at every corner and band edge and catches both planted faults (SIGNOFF PASS). A net's wire is the sum of its capacitors in the extracted netlist, each coupling capacitor counted on both of its nets, as `make wire-table` prints it.

| Net | P side (fF) | N side (fF) | P less N (fF) |
|---|---|---|---|
| branch00_1_p / branch00_1_n | 6.05 | 6.14 | -0.08 |
| branch00_2_p / branch00_2_n | 8.17 | 8.32 | -0.14 |
| branch01_1_p / branch01_1_n | 6.35 | 6.47 | -0.12 |
| branch01_2_p / branch01_2_n | 8.53 | 8.64 | -0.11 |
| branch0_1_p / branch0_1_n | 6.05 | 6.13 | -0.08 |
| branch0_2_p / branch0_2_n | 6.05 | 6.13 | -0.08 |
| branch0_3_p / branch0_3_n | 6.05 | 6.13 | -0.08 |
| branch0_4_p / branch0_4_n | 9.56 | 9.69 | -0.13 |
| branch10_1_p / branch10_1_n | 6.05 | 6.14 | -0.08 |
| branch10_2_p / branch10_2_n | 8.17 | 8.31 | -0.14 |
| branch11_1_p / branch11_1_n | 6.35 | 6.46 | -0.12 |
| branch11_2_p / branch11_2_n | 8.54 | 8.64 | -0.10 |
| branch1_1_p / branch1_1_n | 6.35 | 6.47 | -0.12 |
| branch1_2_p / branch1_2_n | 6.35 | 6.47 | -0.12 |
| branch1_3_p / branch1_3_n | 6.35 | 6.47 | -0.12 |
| branch1_4_p / branch1_4_n | 9.90 | 10.00 | -0.10 |
| grd / grd_n | 4.82 | 4.92 | -0.10 |
| leaf_p0 / leaf_n0 | 9.17 | 9.20 | -0.03 |
| leaf_p1 / leaf_n1 | 9.05 | 9.15 | -0.10 |
| leaf_p2 / leaf_n2 | 8.73 | 8.82 | -0.09 |
| leaf_p3 / leaf_n3 | 9.06 | 9.14 | -0.08 |
| leaf_p4 / leaf_n4 | 9.07 | 9.19 | -0.12 |
| leaf_p5 / leaf_n5 | 9.05 | 9.15 | -0.11 |
| leaf_p6 / leaf_n6 | 8.74 | 8.82 | -0.08 |
| leaf_p7 / leaf_n7 | 9.45 | 9.50 | -0.06 |
| ref / ref_n | 4.54 | 4.61 | -0.07 |
| rep / rep_n | 4.83 | 4.92 | -0.10 |
| root_p / root_n | 12.08 | 12.21 | -0.13 |

| Inner nodes | Count | Smallest (fF) | Mean (fF) | Largest (fF) |
|---|---|---|---|---|
| stage_lead, mid_p and mid_n | 28 | 6.21 | 6.33 | 6.48 |
| stage_lag, mid_p and mid_n | 28 | 7.63 | 7.73 | 7.93 |

Outputs 56 nets, 429.7 fF (4.54 to 12.21 fF); inner nodes 56 nets, 393.5 fF; switching nets 823.2 fF. The drawn drain of each inverter is 0.182 um2 on the nfet and 0.364 um2 on the pfet, below the schematic's 0.754 and 1.508 um2; the schematic's ad, as, pd and ps were left as they are. The taps' outputs carry the least, since they take no dummy input.

The tree bench finds the lock through trim_dac and reads the sixteen steps at the output buffers, the eighth of each side through the detector's copies. Extracted tree, same run:

| Corner, LO | Lock code | vctrl (V) | Ripple (mV) | tree_pn_step (max 0.72 ps) | tree_step_spread (max 2.9 ps) |
|---|---|---|---|---|---|
| tt, 960 MHz | 179.5 | 0.584 | 18.2 | 0.15 ps | 2.42 ps |
| tt, 860 MHz | 232.5 | 0.491 | 16.9 | 0.19 ps | 2.65 ps |
| ss_cold, 960 MHz | 57.5 | 0.720 | 7.1 | 0.3 ps | 2.48 ps |
| ss_cold, 860 MHz | 109.5 | 0.638 | 7.7 | 0.28 ps | 2.54 ps |
| ff_hot, 960 MHz | 252.5 | 0.501 | 24.8 | 0.15 ps | 1.9 ps |
| ff_hot, 860 MHz | 318.5 | 0.373 | 18.5 | 0.14 ps | 2.08 ps |

The sixteen steps in ps, P side first and then N side, each in phase order with the wrap step last:

| Corner, LO | Side | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 | wrap |
|---|---|---|---|---|---|---|---|---|---|
| tt, 960 MHz | P | 65.86 | 63.82 | 65.66 | 65.22 | 65.98 | 63.56 | 65.35 | 65.24 |
| tt, 960 MHz | N | 65.71 | 63.87 | 65.57 | 65.30 | 65.91 | 63.61 | 65.32 | 65.14 |
| tt, 860 MHz | P | 73.52 | 71.45 | 73.25 | 72.66 | 73.68 | 71.03 | 72.99 | 72.80 |
| tt, 860 MHz | N | 73.33 | 71.53 | 73.18 | 72.76 | 73.59 | 71.13 | 72.93 | 72.67 |
| ss_cold, 960 MHz | P | 65.34 | 63.56 | 65.79 | 65.88 | 65.56 | 63.94 | 65.12 | 65.33 |
| ss_cold, 960 MHz | N | 65.15 | 63.40 | 65.54 | 65.85 | 65.30 | 63.81 | 65.20 | 65.03 |
| ss_cold, 860 MHz | P | 73.20 | 71.04 | 73.50 | 73.20 | 73.40 | 71.26 | 72.92 | 73.00 |
| ss_cold, 860 MHz | N | 72.93 | 70.96 | 73.22 | 73.16 | 73.14 | 71.18 | 72.88 | 72.74 |
| ff_hot, 960 MHz | P | 65.70 | 64.18 | 65.49 | 65.57 | 65.78 | 63.88 | 65.38 | 65.21 |
| ff_hot, 960 MHz | N | 65.55 | 64.22 | 65.42 | 65.59 | 65.71 | 63.91 | 65.32 | 65.08 |
| ff_hot, 860 MHz | P | 73.29 | 71.68 | 73.02 | 73.04 | 73.38 | 71.30 | 72.96 | 72.67 |
| ff_hot, 860 MHz | N | 73.15 | 71.70 | 72.97 | 73.05 | 73.32 | 71.31 | 72.92 | 72.58 |

Both rows hold at all six points. The level-2 steps (1-2 and 5-6) are the shortest, 1.5 to 2 ps below the others, because the leaves carry their buffer's input and the run toward the buffers, more than a level-2 output carries, and a lag stage's step grows with its load (tree leaf-load note). On commit 72bad96, with every dummy of one width and a dummy on each tap output, the same bench read 3.79 to 6.08 ps of spread, and the schematic as much, so the spread was the schematic's; the dummy widths of the tree leaf-load note took it below the row.

## Unmet targets

The drawing meets DRC and LVS, keeps every cell in one orientation, keeps the drawn junctions below the schematic's, and holds P and N together closely enough for tree_pn_step. It misses these targets of the drawn core:

- The switching nets carry 823 fF against 500 fF, and the inner nodes 6.2 to 7.9 fF against 2 fF. The signal track of each half runs the length of the cell, the drains of each inverter join across the gap, and each inner node also carries its keeper's crossing and the varactor zone's contacts and risers.
- The stage outputs carry 4.54 to 12.21 fF against 6 fF and within 1 fF of each other. A chain link carries 6.05 fF (lead) to 6.36 fF (lag). A branch link adds about 1.8 fF for each leaf row its riser spans, so the root (four rows) carries 12.1 fF, the last level-1 outputs 9.6 to 10.0 fF and the last level-2 outputs 8.2 to 8.7 fF. The leaves carry 8.7 to 9.6 fF with their run over the tap column. Drawing every output out to the root's wire would break the 6 fF limit and the total, so the shorter links were left short.
- Each stage's N output carries 0.03 to 0.14 fF more than its P output, against 0.1 fF. Most of it is the output keepers' crossing: the riser of out_p passes over the keeper's gate and drain, that of out_n over field, and drawing them the other way round moves 0.09 fF to the P side instead.
- The lag's inner nodes carry 1.4 fF more than the lead stage's, from the lag's wider gates and the contacts beside them.
- The tree measures 15,874 um2 against 10,000 um2. The cell is 12.9 x 12.7 um, set by the resistor (10.2 um with its contacts) and the varactor zone, and each gap between columns is 3.2 um.
- No dummy row or dummy column is drawn at the edges, so the P halves of the top row and the N halves of the bottom row face no cell. No decoupling or added vctrl capacitance is drawn in the empty places.

## Planted faults

The planted fault of the first drawing (tests/faults/leaf_detour.patch, leaf_p3 run on 150 um past the right edge) adds 11.8 fF to leaf_p3 and is not seen by tree_pn_step, because the leaf stage's keepers and out_buf pull the P and N edges of a leaf together and both sides' steps move alike. It is caught by tree_step_spread instead, which holds without it. A second planted fault (tests/faults/inner_twin.patch) leaves out the lag's mid_n riser, so that the lag's mid_p carries 1.26 fF more than its mid_n, and tree_pn_step catches it. Both were caught in the sign-off run of 12f726e.

## First drawing

The first drawing was a strip of 370.8 x 53.9 um with every device in one finger. Every gate and drain was brought up across a band of metal-2 tracks that spanned half a block, and long channel runs joined the blocks. Its switching nets carried 2.27 pF (stage outputs 19 to 43 fF, inner nodes about 14 fF), and its drawn diffusions were larger than the schematic's (1.22 against 0.75 um2 on a 2.6 um nfet). That cost 3.9 mA of supply current, halved the edge rates and needed a table of widened runs and trimmed dummies, set at the six locks, which still left tree_step_spread and step_error at ss_cold and 860 MHz unmet. The tree was redrawn as a stage cell with local wiring, and the table is gone.

## Failures met

- The inner node did not reach the output inverter's gate, because the track stopped short of its contact. LVS found it, and the track now ends on the contact.
- Each row had rails of its own, and only the labelled ones reached the ports. Straps at both ends of the tree now join them.
- At tt and 960 MHz the tree bench could not read the N-side reference copy: with this drawing's delay the first P edge falls late in the period, and the copy crossed after the 12-period run ended. The bench now runs 13 periods.
- The lag's outputs carried 0.73 fF more than the lead stage's, from the output varactors' poly and contacts. The lead stage now carries the same wiring without the device, which leaves 0.31 fF.
- The P and N risers of a branch ran 0.7 um apart, and the root carried 5.4 fF of coupling to its twin (14.3 fF in all). With the risers 2.2 um apart the root carries 12.5 fF.
- Only one polarity of each leaf had a jog toward the reference, so the P leaves carried 0.28 fF more than the N leaves. Both jogs now span the gap in every leaf row, which leaves 0.10 to 0.18 fF.
- The lower P varactor's riser put 1.5 fF more on the lag's mid_p than on mid_n. At ss_cold and 860 MHz the N-side steps read about 0.7 ps longer than the P-side steps and tree_pn_step 0.97 ps (commit 6ec28eb). A riser of the same length on mid_n brought it to 0.55 ps (commit 05f04e9).
- The lag's inner nodes then carried 3 fF more than the lead stage's, and at ss_cold and 960 MHz the bench locked at code 6.5 of 511 (commit 05f04e9), at the end of the trim range. The lead stage's varactor zone now carries the lag's contacts, risers and columns, and the lock is at code 57.5.
- Metal-4 bars joining the two strap groups over the top half of the last row put 1.15 fF on leaf_p7. They now run above the tree.
- The keepers' nfets sat at the rail and their pfets at the opposite rail, so their drain strips crossed both device rows. With every device against the gap the inner nodes carry 0.55 fF less and the outputs 0.35 fF less.
- Each leaf's run over the tap column started at its own riser, so the P leaves carried 2.2 um more metal 3 and about 0.2 fF more than the N leaves. Both runs now start at the P riser.
- With the low-pass capacitor cut from 7 x 7 to 5.5 x 5.5 um, the metal-4 strap to the MIM's top plate stayed at the old plate's edge, off the new plate and 0.15 um from it, which DRC and LVS found. The strap is now placed from the plate's own edge.
- A dummy 1.06 times the stage input's width did not fit the gap between columns and broke the diffusion and tap rules. The lead chain's dummies were narrowed instead, which evens the two chains the same way (tree leaf-load note).
