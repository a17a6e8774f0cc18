# Stage: rising and falling steps

The first stage sizing (Wp 4.0 um, keepers at 0.42 um) gave a step at the stage output that depended on the input edge. At tt the falling-input step exceeded the rising-input step by up to 20 ps near vctrl = 0.3 V, while the stage_rise_fall row allows 2 ps.

The cause is where the varactor charge sits in the swing. A rising node only inverts its varactor above vctrl plus a threshold, which is above mid-swing for most of the span. That charge slows the late part of the edge, so it delays whatever the node drives. For a falling input the rising node is mid, and the charge delays the stage's own second inverter. For a rising input the rising node is out, and the charge delays the next stage instead. The total reaches the tree either way, but at a different place.

We made two changes:

- Wp went to 5.2 um and the output keepers to 1.0/1.5 um, which couples the P and N edges more tightly. This brought the output difference down to about 14 ps at tt.
- The stage testbench now reads the step two stages downstream of the lead and lag pair. That is the step the leaves see, because every stage is followed by another stage or by an out_buf copy of one.

| Corner | Difference at the stage output | Difference two stages downstream |
|---|---|---|
| tt | 12.3 ps | 0.53 ps |
| ss_cold | 18.3 ps | 0.77 ps |
| ff_hot | 9.7 ps | 0.56 ps |

Both columns come from `signoff sim signoff/phasetree.toml stage` (output_rise_fall_diff_ps and rise_fall_diff_ps). The output-level difference moves into the slew carried into the next stage, which is why out_buf and the phase detector inputs must begin with a tree-stage copy.

The stage was later resized so that its step does not depend on the type of stage that drives it, and the figures above belong to the first sizing. The current sizes and figures are in the note "Stage: step after a lead and a lag driver".
