# Mismatch bench: trials on a settled receiver

With no mismatch at tt and 960 MHz, the first mismatch bench ended its search on code 200 where the top bench ended on 207.5, and read 26.71° on the ph_n7 to ph_p0 step where top read 22.76°. It gave 1.29° rms with no mismatch at all.

The bench started every trial from a fresh operating point and read the detector 5.9 LO periods later, and it read the final phases 3 to 11 periods after another operating point. The receiver's self-bias (41 kΩ into 0.52 pF, τ ≈ 21 ns) was still moving at both readings. The operating point puts the inputs at the inverters' DC trip point, while the bias with a 0.3 V LO running settles elsewhere. About 1 mV of bias error is 0.55 ps of P/N skew, and the skew lands 15/8 on the ph_n7 to ph_p0 step and enters the detector's comparison too.

We now run the whole search as one transient. The deck stops at fixed times, alters the code sources, and resumes, so the receiver's bias, vctrl and every latch carry over from trial to trial as they do under the FSM. The codes reach trim_dac through sky130_fd_sc_hd__buf_2 cells, as in top. The receiver gets 30 LO periods before the first trial, bit b gets 5 + b periods, and the phases are read over 8 periods after 8 more for the half-LSB section.

| Run, tt, 960 MHz, no mismatch | Final code | Steps from ph_p0 to ph_n0 (°) | ph_n7 to ph_p0 |
|---|---|---|---|
| top | 207.5 | 21.81 22.71 22.71 22.11 21.93 23.69 22.25 22.80 | 22.82 |
| mismatch, as now | 207 + half | 21.80 22.71 22.71 22.11 21.93 23.67 22.25 22.81 | 22.80 |

Both runs used the tree with the guard on leaf 4 and the first-cut stages, phase_det and out_buf (single-sided, wrapped to the differential ports). They came from `signoff sim` of top at tt and 960 MHz and of a scratch copy of the mismatch bench without samples. Every step agrees within 0.02°. The mismatch run took 13.2 CPU minutes and the top run 26.2.

## One sample against top

With the repaired circuit (redesigned stage, differential copies, detector stop), the mismatch bench and a top run were given the same two mismatch samples at tt and 960 MHz. Both decks place the device under test first, so a sample's draws land on the same devices. The runs came from `signoff sim` on a scratch configuration, outside CI, that adds a top bench with a samples row.

| Sample | top final code | mismatch final code | Largest step difference | top step_error_max_deg | mismatch step_rms_deg |
|---|---|---|---|---|---|
| 1 | 264.5 | 264 + half | 0.05° | 1.44 | 0.797 |
| 2 | 255.5 | 255 + half | 0.03° | 1.92 | 1.06 |

The top runs took 29 CPU minutes each and the mismatch runs about 13. These runs used the tree before its lag-chain dummies were widened.

The comparisons were not run again after the output buffer's cross-coupled pairs were strengthened, the detector's latch pairs became LVT devices and the level-1 dummies went to 1.05 times.

## On the extracted tree

With the tree extracted and the input stage in place (commit 902a30d), `signoff sim signoff/phasetree.toml mismatch --corner tt --at flo_mhz=960 --samples 0` ended on 195 + half, where top in the sign-off run of the same commit ended on 195.5, and every one of the sixteen steps agreed with top's within 0.01°. The bench read 0.11° rms without mismatch. One sample against top with the same seed was not run again on the extracted tree.
