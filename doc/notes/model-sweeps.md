# Calibration sweeps around the model

cal_fsm is simulated in Icarus against the real-number model of the trim DAC, the tree and the phase detector. `make model-sweep` calibrates at every MHz from 860 to 960 MHz at each corner, then at 860 and 960 MHz with the detector's offset stepped from −5 to +5 ps, 369 calibrations in about 20 seconds.

Each calibration holds rst_n low for three cal_clk periods and releases it between cal_clk edges. The final code is read when cal_done rises, and the worst step is the largest |step − 22.5°| of the model's sixteen steps at the settled vctrl of that code, half-LSB section included. The calibration time counts LO cycles from the release to the last code edge. The detector's decisions are clean (pd_noise_ps = 0). cal_clk's phase to the LO moves from one run to the next through eight LO cycles and four fractions of a cycle.

## Parameters

The parameter files were the provisional ones, typed from stage and DAC bench runs, not yet the files that the model bench generates. Every figure below must be rerun when those replace them.

| Corner | Δ over the trim span | dac_tau_ns | pd_offset_ps | Lag-after-lag term |
|---|---|---|---|---|
| tt | 38.4 to 97.1 ps | 1.5 | 0.08 | 0.19 ps |
| ss_cold | 50.5 to 132.9 ps | 2.2 | 0.45 | 0.30 ps |
| ff_hot | 32.6 to 79.4 ps | 1.2 | 0.02 | 0.25 ps |

## Over the band

Each corner runs at its own file's offset.

| Corner | Final code, 860 to 960 MHz | Error against ideal (LSB) | Worst step error | Calibration time (LO cycles) |
|---|---|---|---|---|
| tt | 316.5 to 256.5 | −0.487 to +0.495 | +0.176° at 936 MHz | 176.0 to 183.9 |
| ss_cold | 186.5 to 131.5 | −0.499 to +0.498 | +0.295° at 862 MHz | 176.0 to 183.9 |
| ff_hot | 430.5 to 352.5 | −0.499 to +0.481 | +0.136° at 946 MHz | 176.0 to 183.9 |

- All 303 searches set cal_done at the 23rd cal_clk edge after the release, and every final code lies within ±½ LSB of the model's ideal code.
- The calibration time depends only on where the release falls within a cal_clk period, so it spans 22 to 23 cal_clk periods.
- The worst step is a wrap step. There the file's offset (7/8 of it) and the residual of up to ½ LSB (seven times Δ's error) add, and at ss_cold an LSB is largest in picoseconds.
- No search failed a check of the fsm bench.

## Against the detector's offset

Each cell gives the final code and the worst step error.

| Offset (ps) | tt 860 MHz | tt 960 MHz | ss_cold 860 MHz | ss_cold 960 MHz | ff_hot 860 MHz | ff_hot 960 MHz |
|---|---|---|---|---|---|---|
| −5 | 321.5, −1.486° | 261.5, −1.428° | 190.5, −1.284° | 137.5, −1.646° | 436.5, −1.248° | 358.5, −1.464° |
| −4 | 320.5, −1.208° | 260.5, −1.126° | 189.5, −0.959° | 136.5, −1.328° | 435.5, −1.049° | 357.5, −1.221° |
| −3 | 319.5, −0.930° | 259.5, −0.824° | 189.5, −0.959° | 135.5, −1.011° | 434.5, −0.849° | 356.5, −0.977° |
| −2 | 318.5, −0.651° | 258.5, −0.523° | 188.5, −0.633° | 134.5, −0.694° | 432.5, −0.448° | 354.5, −0.490° |
| −1 | 317.5, −0.373° | 257.5, −0.223° | 187.5, −0.309° | 133.5, −0.378° | 431.5, −0.247° | 353.5, −0.245° |
| 0 | 316.5, −0.095° | 256.5, +0.078° | 186.5, +0.104° | 132.5, +0.128° | 430.5, +0.095° | 352.5, +0.099° |
| +1 | 315.5, +0.184° | 255.5, +0.377° | 185.5, +0.337° | 131.5, +0.251° | 428.5, +0.358° | 351.5, +0.243° |
| +2 | 314.5, +0.462° | 254.5, +0.677° | 184.5, +0.659° | 130.5, +0.564° | 427.5, +0.560° | 349.5, +0.732° |
| +3 | 313.5, +0.741° | 253.5, +0.976° | 183.5, +0.981° | 129.5, +0.876° | 426.5, +0.763° | 348.5, +0.977° |
| +4 | 312.5, +1.019° | 252.5, +1.275° | 183.5, +0.981° | 128.5, +1.188° | 424.5, +1.170° | 347.5, +1.222° |
| +5 | 311.5, +1.298° | 251.5, +1.575° | 182.5, +1.301° | 127.5, +1.498° | 423.5, +1.374° | 346.5, +1.467° |

Every run above also ended within ±½ LSB of the ideal code for its offset. Each picosecond of offset moves the worst step by about 0.3°, as 7/8 of it lands on the wrap steps. With 2 ps either way the worst step stays within 0.74°, and −3 ps already reaches 1.01° at ss_cold and 960 MHz. At ss_cold and 860 MHz one LSB moves the replica by more than a picosecond, so the final code and the worst step can stay put from one offset to the next (−4 and −3 ps, +3 and +4 ps).

## Guard and false locks

With the provisional files, the unit step at mid-scale stays below T/8 at every corner over the band, so a search without the guard would still end on the lock there. The fsm bench therefore takes its guard case from a wider plant in the test inputs (Δ from 63 to 253 ps, the first plan's ss_cold estimate in the design review's finding R1). With the guard forced off, the FSM on that plant ends where eight steps are 1.5 LO periods at 860, 910 and 960 MHz (final codes 416.5, 384.5 and 355.5), and with the guard it ends within ±½ LSB of the lock (25.5, 14.5 and 4.5). The bench searches every corner file for the same condition at 860, 910 and 960 MHz, so a generated file that gives a false lock without the guard adds its own guard case.

## Not covered

- The model has no vctrl ripple and no mismatch, so the worst steps above are not estimates of the step_error row.
- Random decisions near the lock are not in the sweeps. The fsm bench runs them with the file's pd_noise_ps and eight seeds at three frequencies a corner.
- Only the three corners were run, not the crossings.
