# phase_det: carry after a lag edge

A lag edge is slower than a lead edge, and the stage that takes it adds a few picoseconds more delay. The first detector began each path with a single-sided stage copy, fed by a small inverter that made its complement, with its vctrl tied low. After a lag edge that copy carried 0.81 ps differently from a tree stage at ss_cold (pd_carry, 0.3 ps row).

Each input pair now enters a differential stage_lead on the live vctrl. The tree gives the detector both halves of each tap, and every copy output carries two tree-stage inputs: the ramp and clock buffers on the P side, two dummy inputs on the N side. The copy is then a tree stage under a tree stage's load, and carries what the tree carries.

| Corner | carry_pd_ps | carry_tree_ps | carry_diff_ps |
|---|---|---|---|
| tt | 14.567 | 14.556 | 0.011 |
| ss_cold | 21.013 | 21.049 | 0.036 |

The pd bench takes this from a lag-stage replica and a lead-stage reference fed together, each also driving a tree stage under two stage inputs (`signoff sim signoff/phasetree.toml pd --corner CORNER`).
