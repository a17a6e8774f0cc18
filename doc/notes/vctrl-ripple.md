# vctrl ripple and the lag stages' low-pass

Every lag stage now takes vctrl through a low-pass of its own: a res_high_po of 1 x 6 um (about 2 kohm) from the trunk to a local node, and a cap_mim_m3_1 of 5.5 x 5.5 um (about 65 fF) from the local node to vss. The stage's varactors hang on the local node. trim_dac's output resistance fell from 0.65 to 0.39 kohm to pay for the added capacitance in settling. The resistor's size is the one the stage cell's layout holds (a shorter one put its contact on the cell's vss rail).

## Cause

vctrl is the ladder's output, and every varactor edge kicks it. A gate-on-node nfet varactor carries charge only while its node is a threshold above vctrl, so the rising and falling nodes of a stage move their charge at different instants and the P and N kicks do not cancel. The ripple is mostly at four times the LO. Each lag stage switches at its own instant of the period and sees its own part of the ripple, so the levels' unit steps differ by the slope of the step against vctrl times the difference. The effect grows as vctrl falls, so ss_cold at 860 MHz is the worst nominal case. On the first drawing the tree bench with trim_dac at the lock code read the steps 21.46° to 24.09° (8.55 ps of spread) on 65 mV of ripple, and 2.38 ps with vctrl pinned at the same mean.

With the low-pass each stage sees its own kick, which is alike for every lag stage and calibrates out, and little of the others'. The kicks last 50 to 100 ps, far shorter than any filter time constant that settling allows, so the trunk's capacitance alone could only cut the ripple by some 40 %.

## Ripple's effect on the steps

The tree bench finds the lock through trim_dac at the lock's own frequency, then reads the sixteen steps at the output buffers. For each case we ran it a second time with vctrl pinned at the first run's mean through 50 ohm onto a 70 x 70 um capacitor (a scratch copy of the bench). Schematic tree, ss_cold, 860 MHz, `signoff sim ... tree --corner ss_cold --at flo_mhz=860 --schematic`, cells between 7388fdc and f5080f6:

| vctrl path | Ripple (mV p-p) | Spread with trim_dac | Spread pinned | Largest move of one step |
|---|---|---|---|---|
| no low-pass | 52.0 | 7.09 ps | 7.11 ps | 1.01 ps |
| low-pass 1 x 6 um, 7 x 7 um, ladder 0.65 kohm | 15.9 | 6.01 ps | 6.01 ps | 0.03 ps |
| low-pass 1 x 3 um, 7 x 7 um, ladder 0.43 kohm | 18.5 | 6.13 ps | not run | 0.09 ps against the row above |

The low-pass takes the ripple's effect from about 1 ps to below 0.1 ps. The spread that is left is systematic and is the same pinned (tree leaf-load note). The kept sizes (1 x 6 um and 5.5 x 5.5 um, ladder 0.39 kohm) were not run against a pinned vctrl. On the extracted tree the ripple at the six locks reads 7.1 to 24.8 mV peak to peak (sign-off run of 5ffc0b7), against 34 to 65 mV on the first drawing.

## Settling

The capacitors add to what the ladder charges. The dac bench steps the code from 256 to 128 and from 256 to 384, with every varactor stage of the IP switching on vctrl, and reads when the period average of vctrl stays within half an LSB (dac_settle, at most 13.6 ns). Schematic, ss_cold:

| vctrl path | Ladder output | Settling up / down | tau | Ripple at code 128 / 384 |
|---|---|---|---|---|
| cells of 5e64382, no low-pass, no lead varactor | 0.65 kohm | 8.33 / 7.03 ns | 0.93 ns | 75.7 / 84.4 mV |
| lead varactor, lag 10.4 um2, no low-pass | 0.65 kohm | 10.16 / 7.29 ns | 1.04 ns | 73.4 / 77.6 mV |
| low-pass 1 x 6 um, 7 x 7 um | 0.65 kohm | 16.41 / 15.63 ns | 2.70 ns | 16.4 / 29.1 mV |
| low-pass 1 x 6 um, 5 x 5 um | 0.65 kohm | 14.32 / 12.50 ns | 2.02 ns | 23.8 / 37.1 mV |
| low-pass 1 x 3 um, 7 x 7 um | 0.65 kohm | 16.41 / 15.10 ns | 2.50 ns | 21.0 / 33.9 mV |
| low-pass 1 x 6 um, 6 x 6 um | 0.49 kohm | 13.28 / 11.20 ns | 1.65 ns | 19.6 / 32.6 mV |
| low-pass 1 x 6 um, 7 x 7 um | 0.49 kohm | 14.32 / 12.76 ns | 1.93 ns | 16.3 / 28.9 mV |
| low-pass 1 x 6 um, 7 x 7 um | 0.43 kohm | 13.80 / 11.46 ns | 1.61 ns | 16.3 / 28.8 mV |
| low-pass 1 x 3 um, 7 x 7 um | 0.43 kohm | 12.76 / 10.42 ns | 1.44 ns | 20.9 / 33.6 mV |
| low-pass 1 x 6 um, 6.5 x 6.5 um | 0.39 kohm | 12.24 / 9.90 ns | 1.27 ns | 20.0 / 29.6 mV |
| low-pass 1 x 6 um, 5.5 x 5.5 um | 0.39 kohm | 11.20 / 8.33 ns | 1.05 ns | 23.6 / 33.7 mV |

On the extracted tree the same steps take longer: 14.32 / 11.98 ns with 6.5 x 6.5 um at 0.43 kohm, 13.80 / 10.94 ns with 6.5 x 6.5 um at 0.39 kohm, and 12.50 / 9.64 ns with the kept 5.5 x 5.5 um at 0.39 kohm (`signoff sim signoff/phasetree.toml dac --corner ss_cold` on 782e54c and 8d5d40a). The sign-off run of 5ffc0b7 reads dac_settle 10.7, 12.5 and 9.4 ns at tt, ss_cold and ff_hot.

The step up, toward the low vctrl where more varactor charge is active, is the slower one. The varactors' effective capacitance at the settling point is near 1.4 pF, not the 2.3 pF of their full gate area, so the capacitance that settling leaves room for was smaller than first estimated. The local capacitor cannot shrink much below 100 fF, because it then sits in series with the stage's own varactors during an edge and takes part of their tuning. The ladder's unit resistor was therefore shortened from 30.75 to 17.93 um, with every switch widened by the same factor so that each switch stays the same share of its leg. The sign-off run of 5ffc0b7 reads at most 0.011 LSB of DNL and a half-LSB step of 0.500 to 0.502 LSB. The ladder's mean current rose from 0.56 to 0.93 mA at tt (supply current note).

## Cost in the driver term

Each stage's own kick on its local node depends on the edge that drives it, so the low-pass widens the difference between a lag stage after a lag driver and after a lead driver (stage_driver, at most 0.3 ps over the span). The stage bench at ss_cold, schematic, difference at nine points from the bottom of the span (vctrl = 0) to its top:

| Stage | Rising edge (ps) | Largest over the span |
|---|---|---|
| cells of 5e64382 (sign-off run) | not kept | 0.42 ps |
| lead varactor and lag 10.4 um2, no low-pass | −0.54 to +0.32 | 0.66 ps |
| low-pass 1 x 6 um, 7 x 7 um, no lead varactor | −1.16 to +0.47 | 1.36 ps |
| low-pass 1 x 6 um, 7 x 7 um | −1.23 to +0.29 | 1.41 ps |
| low-pass 1 x 3 um, 10 x 10 um | −0.96 to +0.29 | 1.06 ps |
| low-pass 1 x 6 um, 5 x 5 um | −1.72 to +0.28 | 1.91 ps |
| low-pass 1 x 6 um, 7 x 7 um, output varactor 0.42 x 2 um | −0.84 to +0.42 | 0.92 ps |
| low-pass 1 x 6 um, 7 x 7 um, output varactor 0.42 x 3 um | −0.32 to +0.89 | 0.94 ps |
| low-pass 1 x 3 um, 7 x 7 um | −1.59 to +0.29 | 1.70 ps |
| as kept (1 x 6 um, 5.5 x 5.5 um), sign-off run of 5ffc0b7 | | 1.79 ps |

The output varactor shifts the whole curve and cannot flatten it. The difference is largest at the bottom of the span, far from the nominal corners' locks (vctrl 0.38 to 0.56 V), where it stays within ±0.2 ps at ss_cold. In the same sign-off run the kept stage reads 0.73 ps at tt and 0.26 ps at ff_hot, and at the crossings 0.62 to 2.15 ps but 0.19 ps at E (crossings note). stage_driver stays listed in signoff/pending.
