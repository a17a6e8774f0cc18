# Detector: ramps and StrongARMs stop after calibration

The supply-current row is judged after calibration, when the detector's decisions are no longer read. With the differential output buffers and the larger receiver, the repaired circuit was estimated near 17 mA at tt against the 16 mA row, and the detector alone drew 1.71 mA.

The detector now takes the half bit, which rises with cal_done and stays high. An inverter makes run from it. The pull-down of each slow ramp inverter and of each sampling-clock buffer sits on a foot gated by run, so once half is set the three ramps rest high, clk rests high with every StrongARM resolved, and neither draws current. The input copies and the inverters they drive keep switching, so the replica, guard and reference taps stay loaded as they were during the search.

The footed ramp pull-down is 10.5 um over a 42 um foot, about the strength of the former single 8.4 um device. The three paths are footed alike.

| Corner | Detector current while searching | After half | pd_offset_nominal | wrong decisions |
|---|---|---|---|---|
| tt | 1710 uA | 868 uA | 0.078 ps | 0 of 29 |
| ss_cold | 1490 uA | 1031 uA | 0.609 ps | 0 of 29 |
| ff_hot | 1929 uA | 1008 uA | 0.016 ps | 0 of 29 |

The figures come from `signoff sim signoff/phasetree.toml pd --corner CORNER` (idd_ua and idd_stopped_ua). pd_offset over eight samples at tt gives a sigma of 0.96 ps (`signoff sim signoff/phasetree.toml pd_offset --corner tt --samples 8`).

The nominal offset at ss_cold read 0.609 ps against the 0.33 ps row (0.453 ps since the latch pairs became LVT devices, phase_det offset note). It is the same without the feet, and the same with the ramp feet alone or the clock feet alone, so it does not come from the stop. It appeared with the redesigned stage, whose lag output edge differs from the lead stage's, and it was 0.141 ps with the first-cut stage.
