# Tree input driver

## What failed

The first top runs on the extracted tree (commit 1674fa1, `.ci/run` in a fresh clone) missed step_error at every corner and frequency, from 1.39° at ff_hot and 860 MHz to 3.05° at ss_cold and 860 MHz. The level-1 step (ph_p3 to ph_p4) was the longest at five of the six, 1.37° long at tt and 960 MHz and 2.9° at ss_cold and 860 MHz. The tree testbench, which drove the tree with an ideal pulse, read the same step 1.6 ps short at the lock's vctrl, so it could not see the fault.

## Cause

A lag stage's step depends on the edge that drives it (the stage_driver row holds that dependence between a lag and a lead driver). Every stage of the tree is driven by another tree stage, except the first pair of level 1, which is driven by lo_rx. The receiver's output driver makes an edge of its own shape, and on the extracted tree it also drives 15 fF of wire, so the first lag stage's step differs from every other. The difference appears once in the level-1 step, which carries four level-1 lag stages against their lead twins, and in no other step.

With the testbench driven through lo_rx, as in the IP, it read the level-1 step 5.1 ps long at tt and vctrl = 0.3 vdd, close to top's 4.0 ps. The schematic had the same fault in a smaller form: the level-1 step was the longest step of the sign-off run of ded8a61 too (0.84° at tt and 960 MHz), and the wider dummies of the level-1 lag chain had been set against it.

## Fix

- A stage_lead copy drives the tree, between lo_rx and phase_tree in the top netlist, so that the first pair sees a tree stage's edge. It costs one lead stage's current (about 0.2 mA).
- The tree testbench drives the tree through the same stage_lead. Driven from the ideal pulse or from lo_rx, the level-1 step then read within 0.9 ps of each other at tt.
- The widening trims were set again from the testbench at each corner's lock vctrl at 960 and 860 MHz (phase tree layout note, attempt 8). The testbench's spread at those six points fell from 2.9 to 10.9 ps to 1.8 to 3.7 ps.
- The jitter bench takes the input stage into the worst path, with the noise of the output buffer's stage_lead copy, which is the same cell.
