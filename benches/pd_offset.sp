Phase detector: timing offset of the replica against the reference
.param period={1e-6/flo_mhz}
.csparam lo_period={period}
.param edge=100p
.param rep_first={period}
.param rep_second={2*period}
.param rep_third={3*period}
.param grd_phase={period*13/16}
.param ref_first={period}
.param ref_trial={2*period}

* LOCK
* vctrl sits at the lock of the corner and band edge, from the calibrations of the real-number
* model at 860 and 960 MHz (model sweeps note), on the DAC fit of each corner's parameter file:
* 0.3413 and 0.4468 V at tt, 0.5154 and 0.6011 V at ss_cold, 0.1546 and 0.3071 V at ff_hot.
* The corner is told by its supply, so a crossing reads at the lock of the corner whose supply
* it has. The drawn tree locks higher, at 0.15 to 0.443 vdd on the first drawing.
.param lock_860={vdd < 1.71 ? 0.5154 : (vdd < 1.89 ? 0.3413 : 0.1546)}
.param lock_960={vdd < 1.71 ? 0.6011 : (vdd < 1.89 ? 0.4468 : 0.3071)}
.param lock={lock_860 + (lock_960 - lock_860) * (flo_mhz - 860) / 100}
.csparam lock_vctrl={lock}

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
vtrim trim 0 {lock}
rtrim trim vctrl 50
* 2.2 pF: the tree's varactors, which hold vctrl against the lag stages' charge kicks
xc_vctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* SOURCES
* The reference makes two edges, the one before a trial at ref_first and the trial's at ref_trial.
vref_p ref_src_p 0 pwl(0 0 {ref_first} 0 {ref_first+edge} {vdd} {ref_first+period/2} {vdd}
+ {ref_first+period/2+edge} 0 {ref_trial} 0 {ref_trial+edge} {vdd} {ref_trial+period/2} {vdd}
+ {ref_trial+period/2+edge} 0)
vref_n ref_src_n 0 pwl(0 {vdd} {ref_first} {vdd} {ref_first+edge} 0 {ref_first+period/2} 0
+ {ref_first+period/2+edge} {vdd} {ref_trial} {vdd} {ref_trial+edge} 0 {ref_trial+period/2} 0
+ {ref_trial+period/2+edge} {vdd})
* The replica makes three edges, a period apart except where the offset search nudges the first.
vrep_p rep_src_p 0 pwl(0 0 {rep_first} 0 {rep_first+edge} {vdd} {rep_first+period/2} {vdd}
+ {rep_first+period/2+edge} 0 {rep_second} 0 {rep_second+edge} {vdd} {rep_second+period/2} {vdd}
+ {rep_second+period/2+edge} 0 {rep_third} 0 {rep_third+edge} {vdd} {rep_third+period/2} {vdd}
+ {rep_third+period/2+edge} 0)
vrep_n rep_src_n 0 pwl(0 {vdd} {rep_first} {vdd} {rep_first+edge} 0 {rep_first+period/2} 0
+ {rep_first+period/2+edge} {vdd} {rep_second} {vdd} {rep_second+edge} 0 {rep_second+period/2} 0
+ {rep_second+period/2+edge} {vdd} {rep_third} {vdd} {rep_third+edge} 0 {rep_third+period/2} 0
+ {rep_third+period/2+edge} {vdd})
vgrd_p grd_src_p 0 pulse(0 {vdd} {grd_phase} {edge} {edge} {period/2-edge} {period})
vgrd_n grd_src_n 0 pulse({vdd} 0 {grd_phase} {edge} {edge} {period/2-edge} {period})
rref_p ref_src_p ref_in_p 50
rref_n ref_src_n ref_in_n 50
rrep_p rep_src_p rep_in_p 50
rrep_n rep_src_n rep_in_n 50
rgrd_p grd_src_p grd_in_p 50
rgrd_n grd_src_n grd_in_n 50

* TAP STAGES
xdrive_rep rep_in_p rep_in_n rep rep_n vctrl vdd 0 stage_lag
xdrive_grd grd_in_p grd_in_n grd grd_n vctrl vdd 0 stage_lag
xdrive_ref ref_in_p ref_in_n ref ref_n vctrl vdd 0 stage_lead

* SECOND STAGE INPUT ON EACH TAP
* 2.6u / 5.2u: one tree-stage input on each output
xn_load_rep load_rep rep 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_load_rep load_rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_load_rep_n load_rep_n rep_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_load_rep_n load_rep_n rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_load_grd load_grd grd 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_load_grd load_grd grd vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_load_grd_n load_grd_n grd_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_load_grd_n load_grd_n grd_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_load_ref load_ref ref 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_load_ref load_ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_load_ref_n load_ref_n ref_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_load_ref_n load_ref_n ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

vhalf half 0 dc 0
xdut rep rep_n grd grd_n ref ref_n vctrl half pd_early pd_guard vdd 0 phase_det

* FSM INPUT LOADS
xload_early pd_early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2
xload_guard pd_guard 0 0 vdd vdd guard_logic sky130_fd_sc_hd__buf_2

* LATCH START
* A defined start only: every decision that is read follows one that the bench placed in the
* cycle before.
.ic v(xdut.q_early)=0 v(xdut.q_guard)=0 v(xdut.q_spare)=0

.control
set num_threads=1
save v(vdd) v(ref) v(rep) v(pd_early) v(pd_guard) v(xdut.clk)

* Each trial decides on the reference edge at two periods. It is read 200 ps after the StrongARM
* clock that this edge raised has fallen again, when the held decision is final. The search runs once after the decision before it left pd_early high and once after it
* left it low, set as in the pd bench's offset search.
let period = lo_period
let trial_edge = 2 * period
let stop = 3.1 * period
let after = trial_edge - period / 4
set period = $&period
set trial_edge = $&trial_edge
set stop = $&stop
set after = $&after

* SKEW OF THE TAP STAGES
* The offset is taken between the edges at the detector's inputs, so the tap stages' own
* delay difference, mismatch included, is measured first with the replica and reference
* together and the guard 3T/16 early, as in the search.
tran 5p $stop
let middle = v(vdd)[0] / 2
set middle = $&middle
meas tran ref_edge when v(ref)=$middle rise=1 td=$after
meas tran rep_edge when v(rep)=$middle rise=1 td=$after
let rep_skew = rep_edge - ref_edge
set rep_skew = $&rep_skew
meas tran clock_fall when v(xdut.clk)=$middle fall=1 td=$trial_edge
let read = clock_fall + 200e-12
let stop = read + 10e-12
set read = $&read
set stop = $&stop

* SEARCH
* The replica is bisected against the reference with the guard 3T/16 early, as at the lock. The
* replica's edge before the trial is placed 16 ps ahead of or behind the reference's, so that
* decision leaves pd_early high or low. Each trial reads both edges at the detector's inputs.
set preset_misses = 0
let grd_td = $trial_edge - 3 * $period / 16
let grd_td = grd_td - $period * floor(grd_td / $period)
alterparam grd_phase = $&grd_td
foreach prior 1 0
  if $prior eq 1
    let rep_first = $period - 16e-12 - $rep_skew
  else
    let rep_first = $period + 16e-12 - $rep_skew
  end
  alterparam rep_first = $&rep_first
  set low = -32e-12
  set high = 32e-12
  set low_seen = $low
  set high_seen = $high
  repeat 11
    let trial = ($low + $high) / 2
    set trial = $&trial
    let rep_second = $trial_edge + trial - $rep_skew
    let rep_third = rep_second + $period
    alterparam rep_second = $&rep_second
    alterparam rep_third = $&rep_third
    reset
    tran 5p $stop
    meas tran early_before find v(pd_early) at=$trial_edge
    meas tran guard_before find v(pd_guard) at=$trial_edge
    meas tran early_trial find v(pd_early) at=$read
    meas tran ref_trial_edge when v(ref)=$middle rise=1 td=$after
    meas tran rep_trial_edge when v(rep)=$middle rise=1 td=$after
    let missed = (((early_before gt $middle) ne $prior) + (guard_before gt $middle)) gt 0
    let preset_misses = $preset_misses + missed
    set preset_misses = $&preset_misses
    let seen = rep_trial_edge - ref_trial_edge
    if early_trial gt $middle
      set low = $trial
      set low_seen = $&seen
    else
      set high = $trial
      set high_seen = $&seen
    end
  end
  let offset = ($low_seen + $high_seen) / 2 * 1e12
  if $prior eq 1
    set offset_after_high = $&offset
  else
    set offset_after_low = $&offset
  end
end

* The larger of the two offsets stands for the sample, so a state-dependent decision counts.
let offset_after_high = $offset_after_high
let offset_after_low = $offset_after_low
let offset_ps = offset_after_high
if abs(offset_after_low) gt abs(offset_after_high)
  let offset_ps = offset_after_low
end
echo "offset_after_high_ps = $&offset_after_high"
echo "offset_after_low_ps = $&offset_after_low"
echo "preset_misses = $preset_misses"
* A search in which an earlier decision missed its state is void.
if $preset_misses gt 0
  let offset_ps = 1e3
end
echo "offset_ps = $&offset_ps"
.endc
.end
