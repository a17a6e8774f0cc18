# jitter: the bench on the extracted tree

The jitter bench adds up the edge jitter along the worst path, to ph_p7, which takes stage_lag at every level of the tree. Each node's noise comes from a .noise run of its own cell at the trip point, and its slew rate from one transient of the whole path. Once phase_tree has its layout key, that transient runs on Magic's extracted tree. The extracted netlist is flat and keeps the schematic's port order. Its devices are numbered, and its inner nets are named after the hierarchy with underscores (xbranch1_1_mid_p).

## Path nets

On the schematic the bench follows the stage instances of phase_tree. On the extracted tree it takes each stage's inner net by name and checks that the net before it on the path drives it through an nfet. A stage's output carries the name of the phase_tree net it sits on (branch1_1_p), so the bench takes the net that the widest nfet gated by the inner net pulls down. Magic writes drain and source in either order, and both are accepted. A missing net or a break in the chain stops the bench with an error.

The noise of the tree nodes still comes from stage_lag alone, without the wire load. Extra load only narrows a node's noise band, so the figure errs high on the extracted tree.

## Missing stage_lag

The first run on the extracted tree stopped with "the netlist has no stage_lag". The bench's netlist holds only the cells it lists, and a flat phase_tree brings no stage_lag with it. stage_lead still comes in with out_buf and phase_det. The fix is to add stage_lag to the bench's `cell` list in the same change that gives phase_tree its layout key.

## Results

Both runs were made with `signoff sim CONFIG jitter --corner tt --at flo_mhz=960` at commit 8bae8f0. The extracted run used signoff/phasetree.toml with a layout key for phase_tree and stage_lag added to the bench's cells.

| Tree | rms_ps | Tree nodes alone | Slowest tree slew | CPU time |
|---|---|---|---|---|
| schematic | 0.1373 | 126.5 fs | 7.80 V/ns | 2 min 10 s |
| extracted | 0.1837 | 175.5 fs | 6.02 V/ns | 2 min 38 s |

The wire load slows every tree node. The inner nodes drop from 7.8 to 8.3 V/ns to 6.0 to 6.9 V/ns, and the stage outputs from 19.8 to 21.7 V/ns to 10.0 to 11.3 V/ns. The output of xbranch1_4 (branch1_4_p), which crosses from level 1 to level 2, falls furthest, to 6.99 V/ns. The receiver and the output buffer add the same as on the schematic within 4 fs. The two runs ran side by side, and the CPU time is the user time of the whole command.

## Input stage and run length

The sign-off run of 1674fa1 stopped at ss_cold and 960 MHz with "ph_p7 does not switch through vdd/2". At vctrl = 0 the extracted path from the LO to ph_p7 takes about 3 ns there, so five LO cycles left a single edge of ph_p7 in the window of the last three. The slew transient now runs seven cycles.

Once a stage_lead drives the tree, the bench runs the receiver into it as the top netlist does, and takes its two nodes into the path. Their noise comes from the output buffer's stage_lead copy, the same cell. In the sign-off run of 902a30d the bench read 0.185 and 0.179 ps at tt (860 and 960 MHz) and 0.158 and 0.151 ps at ss_cold.

## Receiver squaring and driver nodes

The receiver's self-bias holds only g_p and a1_p at a trip point, and until now the bench left out a2_p, a3_p and out_p. Their inverters have trip points of their own, so with the receiver self-biased and no LO they sit away from vdd/2 (a2_p needs g_p at 0.8215 V at tt, where the self-bias gives 0.8208 V). A DC source on lo_p cannot move them, because the coupling capacitors block DC.

The noise testbench for these nodes now drives g_p and g_n from one DC source through 50 ohm each. The resistors reach the nets inside the receiver by their hierarchical names (xrx.g_p), which ngspice joins to the subcircuit's nets. The same three-step DC search as for the stage nodes then puts the node at vdd/2, and .noise reads its own devices' noise there. Both sides share the source, so a2_p and a2_n sit at the same point as at an edge of the differential LO, and the weak cross-coupled pair acts on the noise as it does there. The bias resistors and the upstream devices, whose noise the chain amplifies many times at these nodes, are not summed, because each of those devices is counted at its own node.

| Case | a2_p | a3_p | out_p | rms_ps before | rms_ps now |
|---|---|---|---|---|---|
| tt, 860 MHz | 27.6 fs (41.1 V/ns) | 58.7 fs (37.8 V/ns) | 56.4 fs (34.5 V/ns) | 0.185 | 0.2041 |
| tt, 960 MHz | 25.5 fs (43.7 V/ns) | 57.9 fs (37.9 V/ns) | 55.8 fs (34.5 V/ns) | 0.179 | 0.1978 |
| ss_cold, 860 MHz | 33.6 fs (34.3 V/ns) | 81.8 fs (25.4 V/ns) | 71.6 fs (23.1 V/ns) | 0.158 | 0.1943 |
| ss_cold, 960 MHz | 32.0 fs (35.5 V/ns) | 80.8 fs (25.4 V/ns) | 70.7 fs (23.1 V/ns) | 0.151 | 0.1879 |

The figures come from `signoff sim signoff/phasetree.toml jitter --corner CORNER --at flo_mhz=F` at commit ec0100d, on the extracted tree. The earlier column is the sign-off run of 902a30d. Each run took 3.5 to 4 CPU minutes, against 2.8 before. The row still holds at every case, with half its limit to spare.

Most of the added jitter comes from a3_p and out_p, and mostly from the flicker noise of their nfets (2 um and 3.1 um wide) below 100 MHz. At a3_p at tt and 960 MHz the nfet gives 51 fs of flicker and 22 fs of white noise. As on the tree nodes, each node's noise is taken over the slower of its two edges, so the estimate errs high.
