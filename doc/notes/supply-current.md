# Supply current on the second drawing

The specification allows 16 mA at tt and 960 MHz. top measures phasetree_analog's own supply over the 8 LO cycles that follow cal_done by 8 cycles, and cal_fsm's 0.13 mA from the flow's power report comes on top of it.

## Where it goes

Block testbenches on the schematic at tt and 960 MHz, each block on its own supply and loaded by its next stage, sign-off run of 12f726e unless named. The stage figures are the largest over the trim span (vctrl = 0).

| Block | Current |
|---|---|
| lo_rx, larger cell (receiver skew note) | 0.98 mA |
| 14 lead stages | 14 × 0.203 = 2.84 mA |
| 14 lag stages | 14 × 0.468 = 6.55 mA |
| phase_det after calibration (1.71 mA during it) | 0.84 mA |
| out_buf ×8 | 8 × 0.474 = 3.79 mA |
| trim_dac, mean over the codes (1.35 mA at most) | 0.93 mA |
| sum of blocks | 15.93 mA |
| the tree's switching wire, 0.82 pF at 1.8 V and 960 MHz | about 1.4 mA |

top on the schematic tree of 782e54c read 14.70 mA, and on the extracted second drawing 16.30 mA (782e54c) 16.36 mA (sign-off run of 12f726e, with the smaller receiver) and 16.62 mA (sign-off run of 5ffc0b7, with the larger receiver). The whole circuit at its lock draws less than the sum of its blocks, because the stages draw less at the lock's vctrl than at vctrl = 0.

## Changes and their cost

| Change | Effect at tt, 960 MHz | Kept |
|---|---|---|
| second drawing, 0.82 pF of switching wire instead of 2.27 pF | 20.02 to 16.36 mA | yes |
| ladder resistance from 0.65 to 0.39 kohm, so vctrl settles into the lag stages' low-pass (vctrl ripple note) | trim_dac's mean from 0.56 to 0.93 mA | yes |
| larger receiver, for rx_skew (0.909 against 1.415 ps) | 0.26 mA more | yes |
| detector's copies and their loads on a 100 um pfet header that opens once half is set | would stop about 0.6 mA after calibration; pd_carry then read 0.61 ps at tt and 1.82 ps at ss_cold against 0.3, pd_offset_nominal 0.84 ps at ss_cold, and tree_pn_step 0.58 ps, because the header's drop slows the copies against the tree stages | no |

The row stays unmet. The terms left to cut are the drawing's inner nodes (6.2 to 7.9 fF each against the 2 fF the plan allows, about 0.4 mA in all, layout note), the detector's copies after calibration, if they can be stopped without a drop in series with them during the search, and the out_buf drivers, each of which draws 0.47 mA of which 0.1 mA charges its two 30 fF loads.
