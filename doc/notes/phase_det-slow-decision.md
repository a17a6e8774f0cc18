# phase_det: late decision at ss_cold

With 200 fF ramps behind 8 um pull-ups, the pd bench at ss_cold found 7 wrong decisions over the sweep of the unit step and an offset of 7.98 ps, while tt and ff_hot had none and 0.14 ps.

The StrongARM input pair conducts only once a ramp passes its threshold, about 0.75 V at ss_cold and -40 C. The ramps there took about 400 ps to reach 1.2 V, so the StrongARM resolved 350 ps after its clock and the latch flipped just as the clock fell, 0.6 ns after the reference edge. pd_guard sat near 0.4 V at the moment the bench read it, and a later precharge could have cut the decision short.

We halved the ramp capacitors to 100 fF (7 um by 7 um MIM) and kept the pull-ups, so the ramps are about twice as fast at every corner. The bench now reads the latches at 2.2 periods, after the first decision and before the StrongARMs' second evaluation.

| ss_cold | 200 fF ramps | 100 fF ramps |
|---|---|---|
| wrong_decisions | 7 | 0 |
| offset_abs_ps | 7.98 | 0.11 |
| latency_ns | 0.60 | 0.50 |
| idd_ua | 1906 | 1678 |

Command: `signoff sim signoff/phasetree.toml pd --corner ss_cold`. A faster ramp also lowers the offset that the StrongARM's own mismatch adds in time.

To save supply current, the ramps then went to 70 fF (6 um by 6 um) with the ramp inverters scaled to 5.6 um up and 8.4 um down, which keeps the ramp speed. At tt the detector's current fell from 1903 uA to 1688 uA, and the pd_offset sigma over eight samples rose from 1.91 ps to 2.09 ps (`signoff sim signoff/phasetree.toml pd_offset --corner tt --samples 8`). At ss_cold the latency stayed at 0.50 ns and the sweep kept zero wrong decisions.
