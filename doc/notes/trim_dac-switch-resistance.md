# trim_dac: switch resistance in the R-2R ladder

## What failed

The first ladder had an equal inverter switch on every leg (Wn 4 µm, Wp 17.2 µm) and every 2R leg made of two full 1.3 kΩ units. The dac bench, run outside sign-off on that netlist, gave dnl_max_lsb = 12.4 at tt, 13.8 at ss_cold and 12.6 at ff_hot, and half_step_lsb = 0.61 to 0.63.

The second ladder compensated each leg (below) with widths growing by √2 per bit, 16 µm at code8. It met the rows at the three corners (DNL 0.06, 0.16 and 0.27), but the same bench at the crossings failed at ss, −40 °C, 1.62 V with low resistors, where dnl_max_lsb was 0.90, and reached 0.46 at ff, 85 °C, 1.62 V.

## Cause

Equal switches do not scale out of a voltage-mode R-2R ladder. Every leg becomes 2R + Ron, but the series resistors carry no switch, so the ratio at each node is off by Ron/2R. The MSB leg alone moves the MSB transition by about 1.3 LSB for each 1 % of R, and every leg adds to the error at code 255 to 256. With Ron near 190 Ω the legs were 7 % long, which is the 12 LSB that the bench showed.

Compensation holds only where it was set. Ron per micron of the nfet spans 415 to 1070 Ω µm over the crossings and that of the pfet 2640 to 4120 Ω µm, while the poly moves by ±17 %, so what is left is a fraction of Ron/R that the MSB legs must keep small.

## Fix

- Each leg is one full unit and one unit shortened by its own switch's on-resistance at tt, so the leg is 2R with the switch included.
- Wp is 4.3 Wn, which matches the P and N on-resistance at tt.
- The switch widths grow steeply toward the MSB (Wn 2, 2, 2, 3, 4, 6, 10, 17, 30 and 56 µm from the half-LSB leg to code8), because the DNL weight of a leg doubles per bit.

With these sizes, k = 0.5 and 1.3 kΩ units 8 µm wide, `signoff sim signoff/phasetree.toml dac` gives dnl_max_lsb = 0.02 at tt, 0.05 at ss_cold and 0.12 at ff_hot, and half_step_lsb = 0.51, 0.52 and 0.50. The same bench outside sign-off gives at most 0.15 over the six crossings that were run (ss and tt hot with high passives, ff hot at 1.62 V, ss cold with low passives, ff cold and ff hot with high passives) and 0.03 at sf and fs. code8 now loads its driver with about 0.38 pF.

Mismatch is a separate matter. Over eight samples at tt dnl_max_lsb spans 0.10 to 0.63, set by the matching of the MSB legs' resistors.

The ladder has since taken binary-weighted legs for its top bits to save supply current (trim_dac supply-current note). Its legs are still compensated by shortened units, and their switches now follow the legs' conductance.
