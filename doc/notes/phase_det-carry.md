# phase_det: carry after a lag edge

A lag edge is slower than a lead edge, and the stage that takes it adds a few picoseconds more delay. The first detector began each path with a single-sided stage copy, fed by a small inverter that made its complement, with its vctrl tied low. After a lag edge that copy carried 0.81 ps differently from a tree stage at ss_cold (pd_carry, 0.3 ps row).

Each input pair now enters a differential stage_lead on the live vctrl. The tree gives the detector both halves of each tap, and every copy output carries two tree-stage inputs: the ramp and clock buffers on the P side, two dummy inputs on the N side. The copy is then a tree stage under a tree stage's load, and carries what the tree carries.

| Corner | carry_pd_ps | carry_tree_ps | carry_diff_ps |
|---|---|---|---|
| tt | 14.567 | 14.556 | 0.011 |
| ss_cold | 21.013 | 21.049 | 0.036 |

The pd bench takes this from a lag-stage replica and a lead-stage reference fed together, each also driving a tree stage under two stage inputs (`signoff sim signoff/phasetree.toml pd --corner CORNER`).

## At the lock, at both band edges

The pd bench now holds vctrl at the lock of the corner and band edge, taken from the real-number model's calibrations on each corner's DAC fit, and runs at 860 and 960 MHz. The tap pair's unit step, read as the tree stages see it, reads 2 to 6 ps short of T/16, because the bench drives the taps from pulses through 50 ohm instead of from the tree.

| Corner, LO | vctrl (V) | Unit step of the taps (ps) | carry_diff_ps |
|---|---|---|---|
| tt, 860 MHz | 0.3413 | 68.68 | 0.005 |
| tt, 960 MHz | 0.4468 | 61.28 | 0.004 |
| ss_cold, 860 MHz | 0.5154 | 66.52 | 0.032 |
| ss_cold, 960 MHz | 0.6011 | 59.44 | 0.033 |
| ff_hot, 860 MHz | 0.1546 | 70.78 | 0.012 |
| ff_hot, 960 MHz | 0.3071 | 63.27 | 0.005 |

From `signoff sim signoff/phasetree.toml pd --corner CORNER --at flo_mhz=F` on commit 6260632. The carry stays an order below the 0.3 ps row at every lock.
