# Tree: lag chains load their drivers less

With the redesigned stage, top at ss_cold and 960 MHz locked correctly (code 131.5) but read a worst step of 2.12°, all of it on the step from ph_p3 to ph_p4 (20.39°). That step is the only one that crosses level 1, where leaf 4 takes four lag stages in a row and leaf 3 four lead stages.

## Cause

A lag stage's first inverter drives a heavily loaded inner node, which barely moves while the input edge passes, so the input sees little Miller charge. A lead stage's inner node follows quickly and its input draws more. Inside a lead chain every stage output therefore carries one lead input and one dummy, and inside a lag chain one lag input and one dummy, which is lighter. The level-1 lag chain has three such nodes and each level-2 lag chain one, so level-1 lag stages were about 2.5 ps short each at ss_cold.

We ran the whole tree with the output buffers and the detector at each corner's lock code, with vctrl held by a large capacitor so that its ripple could not take part. This was a scratch copy of the dac testbench, not committed. The leaf-to-leaf steps on the P side (ps) were:

| Corner | Dummies | 0-1 | 1-2 | 2-3 | 3-4 | 4-5 | 5-6 | 6-7 |
|---|---|---|---|---|---|---|---|---|
| ss_cold | all alike | 65.38 | 63.83 | 64.74 | 57.45 | 65.96 | 64.04 | 63.18 |
| ss_cold | widened in lag chains | 65.38 | 64.62 | 64.75 | 64.63 | 65.89 | 64.89 | 63.13 |
| tt | all alike | 65.00 | 63.69 | 64.29 | 58.74 | 65.27 | 63.69 | 63.10 |
| tt | widened in lag chains | 65.00 | 64.30 | 64.29 | 64.26 | 65.26 | 64.30 | 63.10 |
| ff_hot | all alike | 64.68 | 63.81 | 64.35 | 60.39 | 64.91 | 64.01 | 63.50 |
| ff_hot | widened in lag chains | 64.68 | 64.32 | 64.34 | 64.85 | 64.92 | 64.56 | 63.50 |

## Fix

The dummy inputs inside the lag chains are made wider, so that a lag-chain node carries more nearly the load of its lead twin.

Widths fitted on the run above (1.12 times the stage input on the three level-1 nodes, 1.036 times on the two level-2 nodes) levelled every corner there, but overshot in top, where vctrl's ripple (80 mV peak to peak at ss_cold with the real filter) makes up part of the deficit at tt. The level-1 step (ph_p3 to ph_p4) read, in top at 960 MHz:

| Dummies in the lag chains | tt | ss_cold |
|---|---|---|
| as the stage input | 21.79° | 20.39° |
| 1.12 and 1.036 times wider | 24.33° | 23.64° |

Those top runs came from `signoff sim signoff/phasetree.toml top` and from a sign-off run of the whole configuration. The error moves by 2.54° at tt and 3.25° at ss_cold over that change, so we took about half of it, 1.06 times on level 1 (tree_input_level1) and 1.018 times on level 2 (tree_input_level2), where the two corners' errors are expected near ±0.5°. With them the sign-off run of commit 94edadf read:

| Dummies in the lag chains | tt 960 MHz | ss_cold 960 MHz | ff_hot 960 MHz | tt 860 MHz | ss_cold 860 MHz |
|---|---|---|---|---|---|
| as the stage input, worst step | 0.72° | 2.12° | 0.52° | 0.53° | |
| 1.12 and 1.036 times, worst step | 1.84° | 1.14° | 0.94° | 1.64° | 1.66° |
| 1.06 and 1.018 times, worst step | 1.01° | 0.87° | 0.38° | 0.92° | 0.71° |
| 1.06 and 1.018 times, level-1 step | 23.50° | 22.37° | 22.80° | 23.41° | 23.09° |

With 1.06 times the step_error row was missed at tt and 960 MHz by 0.012°, on the level-1 step. The level-1 dummies are now 1.05 times (2.73 um and 5.46 um), which moves about a tenth of a degree from tt to ss_cold. With them, and with the output buffer's stronger cross-coupled pairs, `signoff sim signoff/phasetree.toml top --corner C --at flo_mhz=960` read:

| Figure | tt 960 MHz | ss_cold 960 MHz |
|---|---|---|
| worst step | 0.85° | 0.92° |
| level-1 step | 23.34° | 22.17° |
| first step (ph_p0 to ph_p1) | 22.93° | 23.40° |

The drawn tree stays clean in DRC and LVS with these widths.

A lasting fix must cut vctrl's ripple, or make the lag stage's input load match the lead stage's by construction, so that one width holds at every corner.
