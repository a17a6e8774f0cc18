# Tree: unlike inputs on the leaves and the taps

With the lag stages' low-pass in place, the tree bench at the lock through trim_dac read a systematic spread of 6.0 ps at ss_cold and 860 MHz on the schematic, the same with vctrl pinned. The steps into leaves 4 and 7 read short and those after them long, and the eighth step, which calibration sees through the replica, read 2 ps long.

## Cause

A stage input draws Miller charge in proportion to how far its own inverter's output moves while the edge passes. An open dummy inverter's output moves fastest, so it is the heaviest load. A lead stage's inner node follows quickly, and a lag stage's inner node, loaded by its varactors, barely moves, so a lag input is the lightest. Every leaf drives its output buffer's stage_lead copy and one more input: leaf 0 the reference (a lead input), leaves 4 and 7 the guard and the replica (lag inputs), and the other leaves a dummy. Leaves 4 and 7 therefore ran about 1.6 ps early and leaf 0 about 1 ps early at ss_cold. The same cause makes a node of the level-1 lag chain (a lag input and a dummy) lighter than its twin in the lead chain (a lead input and a dummy), which is the subject of the chain-load note.

The taps' outputs drove the detector's copy, a dummy and about 100 um of wire to the detector, more than any tree output, and a lag stage's step grows with its load. So the replica's step, the eighth, read long.

## Attempts

Schematic tree, tree bench at the lock through trim_dac, P-side steps at the output buffers (the eighth through the detector's copies). Spreads in ps:

| Dummies | ss_cold 860 MHz | tt 960 MHz | Note |
|---|---|---|---|
| all plain | 6.01 | 4.60 | |
| leaf and tap dummies carry a lag stage's varactor on vctrl | 3.92 | 2.94 | vctrl ripple 94 mV at ss_cold from the dummies' kicks |
| leaf dummies with a 3.47 x 3 um nfet capacitor to vss | 4.26 | not run | about 1.2 mA more supply current, estimated from C·V·f |
| the same, 3.47 x 1.5 um | 4.43 | not run | |
| lag-chain dummies 1.12 and 1.036 times wider, leaf dummies 0.8 times | 9.64 | 7.05 | overshoots, 5.2 ps per 0.2 of a leaf dummy |
| level-1 lag-chain dummies 1.06 times wider, leaf dummies 0.95 times | 3.50 | 2.59 | 3.22 at ss_cold and 960 MHz, 2.82 at tt and 860 MHz, 1.94 at ff_hot and 960 MHz |
| as above, no dummy on the taps' outputs | 2.58 | 2.11 | |

The varactor and capacitor dummies level the leaves but cost current or vctrl ripple, and the supply row has no room for them. A narrower plain dummy costs nothing.

## Fix

- The dummies on leaves 1, 2, 3, 5 and 6 are 0.95 times the stage input's width, so that those leaves carry about the load of the leaves with a tap.
- The dummies in the level-1 lead chain are 0.94 times the width. The first try widened the lag chain's dummies instead, but a wider dummy does not fit the layout's gap between columns, and a narrower one in the lead chain evens the two chains' loads the same way.
- The taps' outputs take no dummy. The detector's copy and the wire to the detector are their two loads.

Extracted tree of 8d5d40a (second drawing), `signoff sim signoff/phase_tree.toml tree --corner C --at flo_mhz=F`, ps. The ss_cold 860 MHz row is of 8d5d40a, the others of 782e54c, which differs only in the ladder's resistance and the low-pass capacitor (6.5 against 5.5 um):

| Corner, LO | Lock code | Ripple (mV) | tree_pn_step | tree_step_spread |
|---|---|---|---|---|
| tt, 960 MHz | 181.5 | 16.2 | 0.16 | 2.43 |
| tt, 860 MHz | 234.5 | 14.9 | 0.20 | 2.66 |
| ss_cold, 960 MHz | 55.5 | 6.0 | 0.32 | 2.56 |
| ss_cold, 860 MHz | 109.5 | 7.7 | 0.28 | 2.54 |
| ff_hot, 960 MHz | 254.5 | 22.8 | 0.18 | 1.88 |
| ff_hot, 860 MHz | 320.5 | 17.2 | 0.17 | 2.03 |

Every point holds both rows (0.72 and 2.9 ps). What is left is mostly the two level-2 steps into leaves 2 and 6, 1.5 to 2 ps short: the leaves carry their output buffer's input and the wire toward the buffers, more than a level-2 output, and a lag stage's step grows with its load.
