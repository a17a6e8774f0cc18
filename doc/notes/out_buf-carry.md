# out_buf: carry after a lag edge

out_buf is one differential buffer per leaf pair. It begins with a whole stage_lead (keepers and varactors on the live vctrl) whose outputs each see two stage inputs, a driver and a dummy, as a tree stage's do. The drivers feed output inverters of 2.3 um and 5.8 um into the 30 fF mixer switches. A cross-coupled pair on the driver nodes (nfet 1 um, pfet 0.84 um) and one on the outputs (nfet 1.65 um, pfet 0.42 um) make the buffer pass on the slew that a lag edge leaves, as a tree stage does.

## Single-sided copy

The first buffer had one single-sided copy of a tree stage on each leaf output, with no N side and no keepers. A lag edge delayed it by less than it delays a tree stage, and no passive load on the copy matched the keepers over the corners. With the copy's varactors raised to 2.1 um the buf testbench read carry_diff_ps of 0.77, 1.64 and 1.62 ps at tt, ss_cold and ff_hot against the 0.3 ps row. A half-latch on the copy's nodes matched tt within 0.1 ps but missed ss_cold by 2.0 ps, so the copy was made differential.

## Residual slew after the copy

The copy carries exactly as a tree stage does, but a tree stage after a lag edge still leaves a small slew difference on its output. In the tree the next stage passes that difference on as a delay, and plain drivers pass on less of it. The cross-coupled pairs make up the rest. The testbench compares the buffer on a leaf with a tree stage followed by its own buffer on the same leaf, so both paths end in a buffer.

## Lead stage without varactors

With the redesigned stage_lead, which carries no varactor, the buffer read carry_diff_ps of 0.135, 0.763 and 0.023 ps at tt, ss_cold and ff_hot. The miss was on the falling edge at ss_cold. The carry at each node after the leaf, lag path less lead path, shows where it arises.

| Edge at ss_cold | copy output | driver | buffer output | tree stage | its buffer's copy | its buffer's output |
|---|---|---|---|---|---|---|
| rising | 8.40 | 8.74 | 9.60 | 8.43 | 9.50 | 9.74 |
| falling | 2.20 | 1.31 | 0.92 | 2.19 | 0.45 | 0.16 |

All figures are in ps. The copy still matches the tree stage within 0.03 ps. The next stage_lead, however, passes on −1.75 ps of the falling residual, while the drivers with the old 0.42 um nfets in their pair passed on only −1.28 ps. The driver pair's nfets now take the falling edges and the output pair's nfets the rising ones. The output pair's pfets were cut to the minimum width, which pays for most of the current that the wider nfets cost.

The falling match at ss_cold is steep in the driver pair's nfet width. At 0.9 um it reads 0.208 ps, against 0.099 ps at 1 um, so this width must not be trimmed for current.

## Attempts

Each line changes the previous cell as stated. The current is one buffer's at tt, and "not run" marks a corner that was not simulated for that attempt.

| Change | tt | ss_cold | ff_hot | Current |
|---|---|---|---|---|
| none (previous cell) | 0.135 | 0.763 | 0.023 | 455 uA |
| driver pair 0.7/1.05 um | 0.086 | 0.382 | not run | 463 uA |
| driver pair 1/1.5 um | 0.093 | 0.345 | not run | 474 uA |
| driver pair pfets alone 1.5 to 2.5 um | 0.129 to 0.136 | 0.661 to 0.719 | not run | 461 to 469 uA |
| driver pair 1/1.5 um, output nfets 1.5 um | 0.051 | 0.193 | not run | 489 uA |
| as above, output pfets 0.5 um | 0.048 | 0.173 | 0.011 | 472.5 uA |
| driver pair 1/1 um, output pair 1.65/0.42 um, output inverters 2.0/5.0 um | 0.048 | 0.114 | not run | 465 uA |
| driver pair 1/0.84 um, output pair 1.65/0.42 um (final) | 0.054 | 0.146 | 0.009 | 470 uA |

Smaller output inverters helped the carry and the current, but they raised the duty error at ss_cold to 1.40 %. With a 5.3 um pfet, which brought the duty error back to 1.03 %, the rising output edge at tt slowed from 64 to 70 ps (20 to 80 %), so the output inverters were kept.

## Results

From `signoff sim signoff/phasetree.toml buf --corner CORNER` on the schematic, with `--at vdd=...` or `--at temp=...` for the crossings. The passives crossings come from a scratch configuration, not committed, that adds ff with res and cap high and ss with them low.

| Case | carry_diff_ps | rising | falling | output duty error | leaf duty error | one buffer's current | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 0.054 | 0.041 | 0.054 | 0.04 % | 0.81 % | 470 uA | 26 s |
| ss_cold | 0.146 | 0.146 | 0.099 | 0.93 % | 1.94 % | 396 uA | 25 s |
| ff_hot | 0.009 | 0.009 | 0.008 | 0.14 % | 0.59 % | 561 uA | 26 s |
| ss_cold, vdd 1.98 V | 0.054 | 0.054 | 0.044 | 0.49 % | 1.13 % | 509 uA | 27 s |
| ss_cold, 85 C | 0.126 | 0.085 | 0.126 | 0.48 % | 0.86 % | 417 uA | 26 s |
| ff_hot, vdd 1.62 V | 0.049 | 0.049 | 0.044 | 0.36 % | 0.42 % | 432 uA | 30 s |
| ff_hot, -40 C | 0.028 | 0.028 | 0.020 | 0.33 % | 0.80 % | 525 uA | 31 s |
| ff_hot, res and cap high | 0.009 | 0.009 | 0.008 | 0.14 % | 0.59 % | 561 uA | 30 s |
| ss_cold, res and cap low | 0.146 | 0.146 | 0.099 | 0.93 % | 1.94 % | 396 uA | 27 s |

The buffer has no resistor or capacitor of the kit, so the passives crossings repeat ff_hot and ss_cold. The buffer's current at tt is 3 % above the 456 uA of the previous cell, about 0.11 mA more for eight buffers. Its output duty error stays below its leaf's at every case. This balance leans on the tree stage's own slew, so it must be checked again whenever stage_lead changes.

The figures above were read with vctrl at a quarter of vdd and the LO at 960 MHz. A copy of the testbench with vctrl at 0.05, 0.15, 0.35 and 0.45 vdd read at most 0.231 ps at ss_cold (at 0.05 vdd) and 0.105 ps at tt. That copy is not part of sign-off, and ff_hot was not swept.

## At the lock, at both band edges

The testbench now holds vctrl at the lock of the corner and band edge, taken from the real-number model's calibrations on each corner's DAC fit (0.3413 and 0.4468 V at tt, 0.5154 and 0.6011 V at ss_cold, 0.1546 and 0.3071 V at ff_hot, for 860 and 960 MHz), and its LO runs at the band edge. The deck tells the corner by its supply.

| Corner, LO | carry_diff_ps | rising | falling | output duty error | leaf duty error | one buffer's current | CPU time |
|---|---|---|---|---|---|---|---|
| tt, 860 MHz | 0.064 | 0.064 | 0.064 | 0.03 % | 0.71 % | 422 uA | 9 s |
| tt, 960 MHz | 0.055 | 0.041 | 0.055 | 0.04 % | 0.80 % | 470 uA | 8 s |
| ss_cold, 860 MHz | 0.120 | 0.120 | 0.075 | 0.83 % | 1.73 % | 355 uA | 8 s |
| ss_cold, 960 MHz | 0.101 | 0.101 | 0.066 | 0.93 % | 1.94 % | 396 uA | 8 s |
| ff_hot, 860 MHz | 0.025 | 0.025 | 0.017 | 0.13 % | 0.38 % | 503 uA | 9 s |
| ff_hot, 960 MHz | 0.010 | 0.010 | 0.004 | 0.14 % | 0.50 % | 561 uA | 8 s |

From `signoff sim signoff/phasetree.toml buf --corner CORNER --at flo_mhz=F` on commit f07ee97. The worst case is ss_cold at 860 MHz, 0.12 ps against the 0.3 ps row. The drawn tree locks at a higher vctrl than the schematic (0.15 to 0.443 vdd on the first drawing), which lies inside the span that the sweep above covered.

With this cell the jitter estimate at tt reads 0.142 ps at 860 MHz and 0.137 ps at 960 MHz, against 0.4 ps. The top testbench was not run with it, so the whole circuit's current and duty cycle are not yet measured on this cell.
