# Calibration sweeps around the model

cal_fsm is simulated in Icarus against the real-number model of the trim DAC, the tree and the phase detector. `make model-sweep` calibrates at every MHz from 860 to 960 MHz at each corner, then at 860 and 960 MHz with the detector's offset stepped from −5 to +5 ps, 369 calibrations in about 20 seconds.

Each calibration holds rst_n low for three cal_clk periods and releases it between cal_clk edges. The final code is read when cal_done rises, and the worst step is the largest |step − 22.5°| of the model's sixteen steps at the settled vctrl of that code, half-LSB section included. The calibration time counts LO cycles from the release to the last code edge. The detector's decisions are clean (pd_noise_ps = 0). cal_clk's phase to the LO moves from one run to the next through eight LO cycles and four fractions of a cycle.

## Parameters

The parameter files in tests/cases were written by `make model-params` on commit 0560168: the model bench's fit at each corner, and the pd testbench's offset and latency at 960 MHz. pd_noise_ps is a test setting of the fsm bench, not a measured figure.

| Corner | Δ over the trim span | dac_tau_ns | pd_offset_ps | Lag-after-lag term |
|---|---|---|---|---|
| tt | 38.3 to 97.1 ps | 1.34 | +0.08 | −0.13 to +0.14 ps |
| ss_cold | 50.3 to 132.9 ps | 1.52 | +0.45 | −0.25 to +0.39 ps |
| ff_hot | 32.6 to 79.4 ps | 1.15 | −0.02 | +0.09 to +0.24 ps |

## Over the band

Each corner runs at its own file's offset. From `make model-sweep` on the generated files.

| Corner | Final code, 860 to 960 MHz | Error against ideal (LSB) | Worst step error | Calibration time (LO cycles) | Unfinished |
|---|---|---|---|---|---|
| tt | 317.5 to 257.5 | -0.468 to +0.497 | +0.159° at 952 MHz | 176.0 to 183.9 | 0 |
| ss_cold | 186.5 to 132.5 | -0.481 to +0.488 | +0.301° at 944 MHz | 176.0 to 183.9 | 0 |
| ff_hot | 431.5 to 352.5 | -0.483 to +0.497 | +0.112° at 914 MHz | 176.0 to 183.9 | 0 |

- All 303 searches set cal_done at the 23rd cal_clk edge after the release, and every final code lies within ±½ LSB of the model's ideal code.
- The calibration time depends only on where the release falls within a cal_clk period, so it spans 22 to 23 cal_clk periods.
- The worst step is a wrap step. There the file's offset (7/8 of it) and the residual of up to ½ LSB (seven times Δ's error) add, and at ss_cold an LSB is largest in picoseconds.
- No search failed a check of the fsm bench.

## Against the detector's offset

Each cell gives the final code and the worst step error, with the offset in place of the file's.

| Offset (ps) | tt 860 MHz | tt 960 MHz | ss_cold 860 MHz | ss_cold 960 MHz | ff_hot 860 MHz | ff_hot 960 MHz |
|---|---|---|---|---|---|---|
| -5 | 322.5, -1.370° | 262.5, -1.459° | 191.5, -1.396° | 137.5, -1.393° | 437.5, -1.259° | 358.5, -1.386° |
| -4 | 321.5, -1.088° | 261.5, -1.163° | 190.5, -1.069° | 136.5, -1.071° | 436.5, -1.060° | 357.5, -1.146° |
| -3 | 320.5, -0.805° | 260.5, -0.867° | 189.5, -0.744° | 135.5, -0.750° | 435.5, -0.862° | 356.5, -0.905° |
| -2 | 319.5, -0.522° | 259.5, -0.571° | 188.5, -0.419° | 135.5, -0.750° | 433.5, -0.464° | 355.5, -0.664° |
| -1 | 318.5, -0.242° | 258.5, -0.276° | 188.5, -0.419° | 134.5, -0.429° | 432.5, -0.264° | 353.5, -0.182° |
| +0 | 317.5, +0.037° | 257.5, +0.024° | 187.5, +0.121° | 133.5, +0.127° | 431.5, +0.078° | 352.5, +0.077° |
| +1 | 316.5, +0.317° | 256.5, +0.313° | 186.5, +0.228° | 132.5, +0.209° | 429.5, +0.337° | 351.5, +0.301° |
| +2 | 315.5, +0.597° | 255.5, +0.607° | 185.5, +0.550° | 131.5, +0.527° | 428.5, +0.538° | 350.5, +0.542° |
| +3 | 314.5, +0.877° | 254.5, +0.908° | 184.5, +0.871° | 130.5, +0.844° | 427.5, +0.739° | 348.5, +1.024° |
| +4 | 313.5, +1.157° | 253.5, +1.208° | 183.5, +1.191° | 129.5, +1.161° | 425.5, +1.141° | 347.5, +1.266° |
| +5 | 312.5, +1.437° | 252.5, +1.508° | 182.5, +1.511° | 128.5, +1.476° | 424.5, +1.343° | 346.5, +1.508° |

Every run above also ended within ±½ LSB of the ideal code for its offset. Each picosecond of offset moves the worst step by about 0.3°, as 7/8 of it lands on the wrap steps. With 2 ps either way the worst step stays within 0.75°, +3 ps already passes 1.0° at ff_hot and 960 MHz, and ±4 ps passes it everywhere. At ss_cold one LSB moves the replica by more than a picosecond at the low codes, so the final code and the worst step can stay put from one offset to the next (−3 and −2 ps at 960 MHz).

## Guard and false locks

With the generated files, the unit step at mid-scale stays below T/8 at every corner over the band, so a search without the guard would still end on the lock there. The fsm bench therefore takes its guard case from a wider plant in the test inputs (Δ from 63 to 253 ps, the first plan's ss_cold estimate in the design review's finding R1). With the guard forced off, the FSM on that plant ends where eight steps are 1.5 LO periods at 860, 910 and 960 MHz (final codes 416.5, 384.5 and 355.5), and with the guard it ends within ±½ LSB of the lock (25.5, 14.5 and 4.5). The bench searches every corner file for the same condition at 860, 910 and 960 MHz, so a generated file that gives a false lock without the guard adds its own guard case.

## Not covered

- The model has no vctrl ripple and no mismatch, so the worst steps above are not estimates of the step_error row.
- Random decisions near the lock are not in the sweeps. The fsm bench runs them with the file's pd_noise_ps and eight seeds at three frequencies a corner.
- Only the three corners were run, not the crossings.
