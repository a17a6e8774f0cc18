# phase_det: unequal ramp loads

## What failed

The first detector drove each StrongARM input from a ramp inverter of 1 µm / 2 µm into 50 fF. The pd_offset bench over eight samples at tt (`signoff sim signoff/phasetree.toml pd_offset --corner tt`) read offsets from 12.7 to 29.1 ps, a sigma of 6.08 ps, and two samples ran into the edge of the ±30 ps search.

## Cause

The reference ramp feeds an input of both StrongARMs, while the replica and guard ramps feed one each. The reference ramp was therefore the slowest, which put a systematic offset of about 20 ps on every sample. The small ramp inverters then added a large random part, because their threshold mismatch acts on a slow edge.

## Fix

- The replica and guard ramps each carry one more input-sized gate, so all three ramps see the same load.
- The ramp inverters are 4 µm / 8 µm into 200 fF, which keeps the ramp near 100 ps with a quarter of the threshold mismatch.
- The offset search spans ±60 ps.

The same bench then read −8.5 to +3.4 ps, a sigma of 3.86 ps, still above the 3.5 ps row. What is left comes mostly from the tree-stage copies at the head of each path.
