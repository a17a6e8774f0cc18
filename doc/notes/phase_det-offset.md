# phase_det: systematic offset

The detector compares the replica against the reference through three identical paths: a differential stage_lead copy on vctrl, a ramp buffer, a ramp inverter into 100 fF and a StrongARM input. Without mismatch, the only offset should come from the loads that differ between the paths.

## Unequal clocked loads on the ramps

In the first detector the reference ramp drove one input of each StrongARM, and the replica and guard ramps drove one input and an unclocked dummy gate. The dummy has no kickback, so the pd_offset bench read +1.71 ps at tt with no mismatch.

The detector now has a third StrongARM, so the three form a ring: replica against reference (pd_early), reference against guard (pd_guard), and guard against replica, whose decision is not used. Every ramp drives one left and one right clocked input. At the lock the guard leads both other taps, so the reference and the replica each lose one of their other comparisons, and the kickback on their ramps is the same.

## Latch state on the StrongARM outputs

The StrongARM outputs drove the NAND holding latches directly, so the regenerating nodes saw a load that depended on the held decision. Each output now drives a small inverter, and NOR latches hold the decision. At decision time every inverter input sits at its precharged level, whatever the latch holds. We ran the offset search once with the early latch starting low and once starting high, at ff_hot, and both ended at the same trial (-10.516 ps between the inputs, with the lag-stage replica).

## Charge kicks on the bench's vctrl

The first run of the new bench read 0.33 ps at ff_hot, while the same detector with lead stages on both inputs read 0.016 ps. The bench fed vctrl through 50 ohm with no capacitance, so each lag stage's varactor charge moved vctrl by a few millivolts, and the guard's lag stage, switching with the replica's in the timing reference, moved the replica by about 0.3 ps. In the IP vctrl carries the tree's 2.2 pF of varactors. The pd and pd_offset benches now load vctrl with 2.2 pF of MIM and take the timing reference with the guard 3T/16 early, as in the search.

| Corner | offset_ps, 50 ohm vctrl | offset_ps, 2.2 pF and guard early |
|---|---|---|
| tt | 0.141 | -0.141 |
| ss_cold | -0.016 | -0.109 |
| ff_hot | 0.328 | -0.078 |

With the final 70 fF ramps the same bench reads -0.141, -0.141 and -0.047 ps at tt, ss_cold and ff_hot.

The offset is taken between the replica and the reference as a tree stage sees them, so it holds the detector's own offset and the slew that the copies carry unlike a tree stage. The figures come from `signoff sim signoff/phasetree.toml pd --corner CORNER` (offset_ps and offset_abs_ps), resolved to 0.03 ps.
