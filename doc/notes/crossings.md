# Crossings of the specification's ranges

The three sign-off corners hold process, supply, temperature and the passives together: slow, cold and low (ss_cold), and fast, hot and high (ff_hot). We ran each block's shortest testbench once more at the crossings that those corners leave out, on the schematic, with `signoff sim signoff/phasetree.toml BENCH --corner ss_cold|ff_hot --at vdd=...|temp=...`. The passives against the transistors came from a scratch configuration, not committed, that adds corners of ff with res and cap high and of ss with them low.

| Crossing | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| A | ss | 1.98 V | −40 °C | high |
| B | ss | 1.62 V | 85 °C | high |
| C | ff | 1.62 V | 85 °C | low |
| D | ff | 1.98 V | −40 °C | low |
| E | ff | 1.98 V | 85 °C | high |
| F | ss | 1.62 V | −40 °C | low |

## Delay stage

The stage now carries the lead stage's inner varactor, the lag's grown varactor and the lag's vctrl low-pass (res_high_po and MIM), so the passives' crossings E and F bear on it. Stage testbench on commit 8d5d40a:

| Figure | Row | A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|
| delta_min_ps | ≤ 62 | 37.0 | 55.6 | 43.3 | 30.2 | 35.0 | 51.5 |
| delta_max_ps | ≥ 76, ≤ 240 | 100.2 | 138.6 | 105.4 | 79.4 | 83.5 | 141.2 |
| rise_fall_diff_ps | ≤ 2 | 1.03 | 1.40 | 0.78 | 0.72 | 0.45 | 1.37 |
| dead_code_pct | ≤ 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| slope_ratio | ≤ 1.3 | 1.10 | 1.08 | 1.10 | 1.11 | 1.09 | 1.16 |
| driver_diff_ps | ≤ 0.3 | **0.84** | **0.81** | **0.62** | **0.70** | 0.19 | **2.15** |

At D the bottom of the trim span now gives 79.4 ps, 6.7 ps above T/16 at 860 MHz (72.7 ps), against 73.4 ps before the lag's varactor grew. The tree testbench at D and 860 MHz, on the extracted second drawing, locks at code 373.5 (vctrl 0.267 V) and reads a spread of 2.99 ps on 21 mV of ripple. The driver term misses at every crossing but E, largest at the bottom of the span, for the reason given in the vctrl ripple note. It is listed in signoff/pending.

## Phase detector

| Figure | Row | A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|
| wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| offset_ps | abs ≤ 0.33 | −0.078 | −0.141 | −0.047 | −0.078 | 0.016 | **−0.453** |
| wrap_reads_large | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

These were run with the redesigned stage and the LVT latch pairs. carry_diff_ps read at most 0.048 ps at every crossing (row 0.3 ps). F repeats ss_cold, where the nominal offset misses its row (phase_det offset note).

## Output buffer and receiver

| Figure | Row | A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|
| buf carry_diff_ps | ≤ 0.3 | 0.054 | 0.126 | 0.049 | 0.028 | 0.009 | 0.146 |
| buffer duty error, % | | 0.49 | 0.48 | 0.36 | 0.33 | 0.14 | 0.93 |
| startup settle_ns, worse case | ≤ 100 | 11.8 | 12.9 | 7.7 | 6.6 | 13.9 | 4.6 |
| bias within 1 mV, ns | | 26.4 | 31.6 | 18.1 | 15.0 | 30.6 | 10.8 |
| rx_loop phase_margin_deg | ≥ 60 | 82.0 | 77.9 | 93.6 | 94.4 | 96.4 | 73.3 |

Nothing failed at these crossings.

## Trim DAC

These rows were run again on the ladder with weighted upper legs (trim_dac supply-current note), on top of fe27a89.

| Figure | Row | A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|
| dac settle_ns | ≤ 13.6 | 7.55 | 8.07 | 5.73 | 5.47 | 8.07 | 4.95 |
| dac tau_ns | | 1.15 | 1.18 | 0.82 | 0.80 | 1.27 | 0.51 |
| vctrl ripple, LSB peak to peak | | 22.3 | 44.6 | 31.3 | 28.1 | 39.9 | 50.0 |
| dac_static half_step_lsb | 0.4 to 0.6 | 0.498 | 0.501 | 0.502 | 0.499 | 0.497 | 0.506 |
| dac_static dnl_max_lsb | ≤ 0.5 | 0.014 | 0.017 | 0.022 | 0.015 | 0.018 | 0.036 |
| dac_static idd_mean_ua | | 558 | 429 | 572 | 737 | 532 | 607 |

Nothing failed. The R-2R had settled in 4.95 to 7.03 ns at A to D and drawn 1188 to 2094 µA, with dnl_max_lsb up to 0.148 (C). The ripple is printed and not held to a row. It is largest at F, where the filter's resistor and capacitor are both low.

## Jitter

The jitter estimate at 960 MHz read 0.087, 0.184, 0.238, 0.125, 0.160 and 0.109 ps at A to F, against 0.4 ps.

## Drawn tree

From a scratch configuration that includes signoff/phase_tree.toml and adds the two passive crossings, with the layout of commit 9b13674 (extracted, capacitance only):

| Figure | Row | A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|
| tree_pn_step, ps | ≤ 0.72 | 0.229 | 0.575 | 0.202 | 0.274 | 0.186 | **1.019** |
| tree_step_spread, ps | ≤ 2.9 | **2.96** | **7.67** | **3.80** | **4.06** | **4.17** | **7.35** |

Both rows are unmet at the sign-off corners too (layout note). The P to N figure is worst where the supply is low and the temperature cold, as at ss_cold.

## Whole circuit

These runs are of the first drawing of the tree. top has not been run at the crossings on the second drawing.

The top testbench ran at every crossing on commit 3b01b1f, with the extracted tree of the sign-off drawing: A to D with `signoff sim signoff/phasetree.toml top --corner ss_cold|ff_hot --at vdd=...|temp=... -j 2`, and E and F from a scratch configuration, not committed, that includes signoff/phasetree.toml and adds the two passive crossings as corners. Each run took 22 to 33 minutes with eight runs at once.

| Figure | Row | A | B | C | D | E | F |
|---|---|---|---|---|---|---|---|
| step_error_max_deg, 860 MHz | ≤ 1.0 | 0.577 | 0.967 | 0.386 | 0.362 | 0.256 | **1.460** |
| step_error_max_deg, 960 MHz | ≤ 1.0 | 0.497 | 0.815 | 0.644 | 0.450 | 0.211 | 0.904 |
| final code, 860 / 960 MHz | | 294.5 / 235.5 | 89.5 / 34.5 | 221.5 / 162.5 | 430.5 / 358.5 | 367.5 / 293.5 | 116.5 / 64.5 |
| cal_cycles | ≤ 200 | 180.4, 180.5 | 180.5 | 180.4, 180.5 | 180.4 | 180.4 | 180.5 |
| duty_error_max_pct, 960 MHz | ≤ 3 | 0.54 | 0.44 | 0.36 | 0.37 | 0.15 | 1.03 |
| idd_ma, 960 MHz | 16 at tt only | 21.63 | 17.08 | 18.65 | 23.51 | 25.51 | 16.59 |

- At F and 860 MHz the steps read 22.57 21.33 22.34 23.91 22.80 21.82 22.15 22.98 on the P side, the pattern of ss_cold at 860 MHz (1.43°), which the review of the drawn tree traced to vctrl's ripple (R26). F has the filter's resistor and capacitor both low, and the dac testbench reads the largest ripple there. The miss is listed in signoff/pending.
- At D the search ends on code 430.5 at 860 MHz, 81 codes inside the span, so the drawn tree reaches T/16 there although the stage testbench's lighter load reads 73.4 ps at code 511 (R28).
- At B and 960 MHz the lock is on code 34.5, 34 codes from the top of the span.
- The supply current row is judged at tt alone, and these figures are printed for reference.

## Not run

The receiver's start-up testbench was run at the crossings with the receiver in use (output buffer and receiver section).
