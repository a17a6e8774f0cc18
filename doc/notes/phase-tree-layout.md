# Phase tree layout

The phase tree is drawn by `layout/phase_tree.py` with klayout.db, straight from the kit's layers and rules, because the kit's KLayout PCells do not work here. The script reads every device size and every net from cells/phase_tree.spice, cells/stage_lead.spice and cells/stage_lag.spice, so the layout follows the schematic when a size changes. `make layout` writes build/gds/phase_tree.gds and `make layout-plot` redraws doc/plots/layout.png.

## Floorplan

Every device is one finger. An nfet and the pfet that shares its gate and drain form a column, with the nfet row at the bottom, the pfet row at the top and continuous tap rows under the vss and vdd rails. Each column brings its gate and drain up on metal 1 to horizontal metal 2 tracks in a band between the two device rows, and its sources to the rails.

A block holds one lead and lag pair of the tree. The lead's columns sit on the left, the lag's on the right as their mirror image, and the varactor units between them. Within a stage the P-side columns come first and the N-side columns follow as their mirror image. Each stage output has a second input inverter at the block edge, a tree_input where the schematic has one and the same inverter tied to the rails where it does not, so that every block carries the same metal.

| Row | Blocks, left to right |
|---|---|
| 0 | branch0_1/branch1_1 to branch0_4/branch1_4 |
| 1 | guard, branch10_1/11_1, leaf4/5, branch10_2/11_2, leaf6/7, replica/reference, leaf0/1, branch00_2/01_2, leaf2/3, branch00_1/01_1 |

Row 0 is shifted so that its last pair sits midway between the two level-2 pairs that it feeds. Each level-2 pair sits between the two leaf pairs that it drives, lead output to the left, and the tap pair sits between leaf 7 and leaf 0, turned so that the replica is beside leaf 7 and the reference beside leaf 0. Nets between blocks rise on metal 3 into a channel between the rows and run there on metal 2. A dummy column stands at each row end, and metal 3 straps at both ends join the rails of the two rows. The tree measures 465.3 x 49.7 um (23,122 um2).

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

## Results

`signoff run signoff/phase_tree.toml` passed before the spread row was added, which it misses (below). The layout has no errors in the KLayout deck or in Magic's rules, LVS matches, and the row holds on the extracted netlist (capacitance only) at every corner. The planted fault is caught at 9.8 to 23.4 ps.

| Corner | tree_pn_step (max 0.72 ps) | Mean leaf step at mid-span | Bench CPU time |
|---|---|---|---|
| tt | 0.558 ps | 71.7 ps | 38 s |
| ss_cold | 0.667 ps | 91.4 ps | 37 s |
| ff_hot | 0.319 ps | 60.9 ps | 38 s |

The tree bench was also run once at the crossings, with a scratch configuration that adds the corners to signoff/phase_tree.toml. The row holds at all three.

| Crossing | tree_pn_step |
|---|---|
| ff, 1.62 V, 85 C, res and cap low | 0.625 ps |
| ff, 1.98 V, 85 C, res and cap high | 0.315 ps |
| ss, 1.62 V, -40 C, res and cap low | 0.639 ps |

The bench CPU time includes signoff's own steps around ngspice. These figures and the crossings were taken with equal dummy inputs throughout the tree. With the wider dummies inside the lag chains (design note on the tree's lag-chain load), the sign-off run of this configuration in a fresh clone read tree_pn_step 0.521, 0.698 and 0.306 ps and tree_step_spread 47.3, 89.4 and 32.2 ps at tt, ss_cold and ff_hot, with the planted fault caught. A first widening, 1.12 and 1.036 times, had pushed tree_pn_step to 0.748 ps at ss_cold.

The plain spread of the sixteen steps is the row tree_step_spread (at most 2.9 ps), which is unmet, and it is the open problem of this layout. It reaches 45 ps at tt on the extracted tree, against 5.8 ps on the schematic, whose own spread is 19 ps at ss_cold. Leaves 0 and 7 are about 13 ps late and leaf 4 about 25 ps late at tt, because they carry the risers and channel wire to the reference, replica and guard stages, while the other leaves end in their own block. The three levels also see different wire. The tree's steps at tt are 53.4, 83.3, 67.4, 86.3, 41.9, 87.0, 80.4 and 73.7 ps on the P side, and the N side follows within the row's figure. The fix is to give every leaf the same wire, with each tap stage's inputs drawn where the leaf's second input would be, and to match the level-1 and level-2 wire. That was not done here.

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

A planted fault (tests/faults/leaf_detour.patch) runs leaf_p3 150 um the long way round through the channel. LVS cannot see it, and the tree_pn_step row must catch it.
