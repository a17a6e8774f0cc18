Phase detector: decisions over the trim span, offset, latency, carried slew and current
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
vdetector vdd_detector 0 {vdd}
vcopies vdd_copies 0 {vdd}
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
* As in the tree, the replica and guard are lag stages and the reference a lead stage.
xdrive_rep rep_in_p rep_in_n rep rep_n vctrl vdd 0 stage_lag
xdrive_grd grd_in_p grd_in_n grd grd_n vctrl vdd 0 stage_lag
xdrive_ref ref_in_p ref_in_n ref ref_n vctrl vdd 0 stage_lead

* SECOND STAGE INPUT ON EACH TAP
* A tree stage under two stage inputs. Its output shows each edge as a tree stage sees it,
* which sets the bench's timing and the carried-slew reference.
xtree_rep rep rep_n tree_rep tree_rep_n vctrl vdd_copies 0 stage_lead
xtree_grd grd grd_n tree_grd tree_grd_n vctrl vdd_copies 0 stage_lead
xtree_ref ref ref_n tree_ref tree_ref_n vctrl vdd_copies 0 stage_lead
* 5.2u / 10.4u: two stage inputs on each output
xn_load_tree_rep load_tree_rep tree_rep 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load_tree_rep load_tree_rep tree_rep vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load_tree_rep_n load_tree_rep_n tree_rep_n 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load_tree_rep_n load_tree_rep_n tree_rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load_tree_grd load_tree_grd tree_grd 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load_tree_grd load_tree_grd tree_grd vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load_tree_grd_n load_tree_grd_n tree_grd_n 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load_tree_grd_n load_tree_grd_n tree_grd_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load_tree_ref load_tree_ref tree_ref 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load_tree_ref load_tree_ref tree_ref vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load_tree_ref_n load_tree_ref_n tree_ref_n 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load_tree_ref_n load_tree_ref_n tree_ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38

* half stays low through the search and rises at the end of calibration
vhalf half 0 dc 0
xdut rep rep_n grd grd_n ref ref_n vctrl half pd_early pd_guard vdd_detector 0 phase_det

* FSM INPUT LOADS
xload_early pd_early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2
xload_guard pd_guard 0 0 vdd vdd guard_logic sky130_fd_sc_hd__buf_2

* LATCH START
* A defined start only: every decision that is read follows one that the bench placed in the
* cycle before.
.ic v(xdut.q_early)=0 v(xdut.q_guard)=0 v(xdut.q_spare)=0

.control
set num_threads=1
save v(vdd) v(ref) v(rep) v(tree_ref) v(tree_rep) v(xdut.ref_copy) v(xdut.rep_copy)
+ v(pd_early) v(pd_guard) v(xdut.clk) vdetector#branch vcopies#branch

* Every trial decides on the reference edge at two periods. It is read 200 ps after the StrongARM
* clock that this edge raised has fallen again, when the held decision is final. Each trial runs
* once after the decision before it left pd_early high and once after it left it low, and the
* bench checks that it did. The offset search and the sweep set that earlier decision in two
* ways, described with each.
let period = lo_period
let trial_edge = 2 * period
let stop = 3.1 * period
let after = trial_edge - period / 4
let window_start = trial_edge - period / 8
let window_end = trial_edge + 7 * period / 8
set period = $&period
set trial_edge = $&trial_edge
set stop = $&stop
set after = $&after
set window_start = $&window_start
set window_end = $&window_end
echo "lock_vctrl_v = $&lock_vctrl"

* TIMING REFERENCE
* The replica and reference switch together every period and the guard 3T/16 earlier, as at the
* lock, because a guard edge at the same instant kicks vctrl and moves the replica's lag stage by
* 0.3 ps. The copies and the tree stages give the carried slew, and the tree stages give each
* tap's delay as a tree stage sees it. The guard's lag stage is the replica's twin.
tran 5p $stop
let middle = v(vdd)[0] / 2
let settled = 0.9 * v(vdd)[0]
set middle = $&middle
set settled = $&settled
meas tran ref_edge when v(ref)=$middle rise=1 td=$after
meas tran rep_edge when v(rep)=$middle rise=1 td=$after
meas tran ref_seen when v(tree_ref)=$middle rise=1 td=$after
meas tran rep_seen when v(tree_rep)=$middle rise=1 td=$after
meas tran ref_copy when v(xdut.ref_copy)=$middle rise=1 td=$after
meas tran rep_copy when v(xdut.rep_copy)=$middle rise=1 td=$after
meas tran clock_fall when v(xdut.clk)=$middle fall=1 td=$trial_edge
let read = clock_fall + 200e-12
let stop = read + 10e-12
if stop lt $window_end + 10e-12
  let stop = $window_end + 10e-12
end
set read = $&read
set stop = $&stop
let rep_skew = rep_seen - ref_seen
let grd_skew = rep_skew
set rep_skew = $&rep_skew
set grd_skew = $&grd_skew
let tap_step_ps = rep_skew * 1e12
let carry_pd = (rep_copy - rep_edge) - (ref_copy - ref_edge)
let carry_tree = (rep_seen - rep_edge) - (ref_seen - ref_edge)
let carry_pd_ps = carry_pd * 1e12
let carry_tree_ps = carry_tree * 1e12
let carry_diff_ps = abs(carry_pd - carry_tree) * 1e12
echo "tap_step_ps = $&tap_step_ps"
echo "carry_pd_ps = $&carry_pd_ps"
echo "carry_tree_ps = $&carry_tree_ps"
echo "carry_diff_ps = $&carry_diff_ps"

* OFFSET
* The replica is bisected against the reference with the guard 3T/16 early, as at the lock. The
* replica's edge before the trial is placed 16 ps ahead of or behind the reference's, so the
* decision before leaves pd_early high or low while every edge keeps its period within 24 ps.
* Moving the earlier edges by a quarter period or more, as the sweep does, moved this balance by
* up to 1.5 ps at ss_cold through the tap stages and ramps. Each trial reads both edges as a tree
* stage sees them, and eleven trials over 8 ps resolve the balance to 0.004 ps.
set preset_misses = 0
let grd_td = $trial_edge - 3 * $period / 16 - $grd_skew
let grd_td = grd_td - $period * floor(grd_td / $period)
alterparam grd_phase = $&grd_td
foreach prior 1 0
  if $prior eq 1
    let rep_first = $period - 16e-12 - $rep_skew
  else
    let rep_first = $period + 16e-12 - $rep_skew
  end
  alterparam rep_first = $&rep_first
  set low = -4e-12
  set high = 4e-12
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
    meas tran ref_trial_seen when v(tree_ref)=$middle rise=1 td=$after
    meas tran rep_trial_seen when v(tree_rep)=$middle rise=1 td=$after
    let missed = (((early_before gt $middle) ne $prior) + (guard_before gt $middle)) gt 0
    let preset_misses = $preset_misses + missed
    set preset_misses = $&preset_misses
    let seen = rep_trial_seen - ref_trial_seen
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
let offset_after_high = $offset_after_high
let offset_after_low = $offset_after_low
let offset_ps = offset_after_high
if abs(offset_after_low) gt abs(offset_after_high)
  let offset_ps = offset_after_low
end
let offset_abs_ps = abs(offset_ps)
let offset_prior_diff_ps = offset_after_high - offset_after_low
* A search in which an earlier decision missed its state is void.
if $preset_misses gt 0
  let offset_abs_ps = 1e3
end
echo "offset_after_high_ps = $&offset_after_high"
echo "offset_after_low_ps = $&offset_after_low"
echo "offset_prior_diff_ps = $&offset_prior_diff_ps"
echo "offset_ps = $&offset_ps"
echo "offset_abs_ps = $&offset_abs_ps"

* SWEEP OF THE UNIT STEP AND WRAP CASE
* Delta runs from 40 ps to T/4 in 10 ps steps, plus the points where one comparator flips inside
* the other's too-large interval (T/10, T/8, 3T/16, T/5), the edges of the excluded band and the
* top of the span at T/4 - 0.1 ps. The right decision is too large exactly when Delta > T/16.
* A band of 1 ps either side of T/16 is left out: it is 8 ps in 8 Delta, 2.3 sigma of the
* offset row's 3.5 ps limit, and the detector's device noise is far below that. Each trial
* places the replica at 8 Delta and the guard at 5 Delta behind leaf 0, as a tree stage sees
* them, modulo one period. The reference edge before the trial is placed 0.75 to 1.75 periods
* earlier, where the replica and guard edges leave the latches in a chosen state. The guard's latch
* is left opposite to pd_early in one run and alike in the other, whichever the two phases allow
* with the wider margin, so each latch decides from both states. The trials lie at least 8 ps of
* replica phase from balance, well clear of what this placement does to the edges. The 40 ps
* trial after pd_early was left low also gives the latency and the current, and the 3T/16 trial
* is the wrap case (eight steps of 1.5 periods), which must read too large after either state.
let period_ps = $period * 1e12
let threshold_ps = period_ps / 16
let count = floor((period_ps / 4 - 40) / 10) + 1
set deltas = ( )
let index = 0
repeat $&count
  let grid_ps = 40 + 10 * index
  set deltas = ( $deltas $&grid_ps )
  let index = index + 1
end
let below_ps = threshold_ps - 1
let above_ps = threshold_ps + 1
let tenth_ps = period_ps / 10
let eighth_ps = period_ps / 8
let wrap_ps = 3 * period_ps / 16
let fifth_ps = period_ps / 5
let top_ps = period_ps / 4 - 0.1
set deltas = ( $deltas $&below_ps $&above_ps $&tenth_ps $&eighth_ps $&wrap_ps $&fifth_ps $&top_ps )
set threshold_ps = $&threshold_ps
set wrap_ps = $&wrap_ps
set wrong_decisions = 0
set trials = 0
set wrap_reads_large = 1
foreach delta_ps $deltas
  let delta = $delta_ps * 1e-12
  let rep_td = 8 * delta + $period / 2 - $rep_skew
  let rep_td = rep_td - $period * floor(rep_td / $period)
  if rep_td lt 1e-15
    let rep_td = rep_td + $period
  end
  let grd_td = 5 * delta + $period / 2 - $grd_skew
  let grd_td = grd_td - $period * floor(grd_td / $period)
  set rep_td = $&rep_td
  set grd_td = $&grd_td
  let rep_second = rep_td + $period
  let rep_third = rep_td + 2 * $period
  alterparam rep_first = $&rep_td
  alterparam rep_second = $&rep_second
  alterparam rep_third = $&rep_third
  alterparam grd_phase = $grd_td
  * prior states: the earlier reference edge where both taps sit furthest from their own edges
  let first = $trial_edge - (vector(33) + 24) * $period / 32
  let rep_age = first - $rep_td
  let rep_on = rep_age ge 0
  let rep_at = rep_age - $period * floor(rep_age / $period)
  let rep_high = rep_on * ($period / 4 - abs(rep_at - $period / 4)) - (1 - rep_on) * $period / 4
  let rep_low = rep_on * ($period / 4 - abs(rep_at - 3 * $period / 4)) + (1 - rep_on) * $period / 4
  let grd_age = first - $grd_td
  let grd_on = grd_age ge 0
  let grd_at = grd_age - $period * floor(grd_age / $period)
  let grd_high = grd_on * ($period / 4 - abs(grd_at - $period / 4)) - (1 - grd_on) * $period / 4
  let grd_low = grd_on * ($period / 4 - abs(grd_at - 3 * $period / 4)) + (1 - grd_on) * $period / 4
  let margin_high_high = (rep_high + grd_high - abs(rep_high - grd_high)) / 2
  let margin_low_low = (rep_low + grd_low - abs(rep_low - grd_low)) / 2
  let margin_high_low = (rep_high + grd_low - abs(rep_high - grd_low)) / 2
  let margin_low_high = (rep_low + grd_high - abs(rep_low - grd_high)) / 2
  let apart = (vecmax(margin_high_high) + vecmax(margin_low_low) - abs(vecmax(margin_high_high) - vecmax(margin_low_low))) / 2
  let together = (vecmax(margin_high_low) + vecmax(margin_low_high) - abs(vecmax(margin_high_low) - vecmax(margin_low_high))) / 2
  if apart ge together
    let first_high = vecmax((margin_high_high ge vecmax(margin_high_high)) * first)
    let first_low = vecmax((margin_low_low ge vecmax(margin_low_low)) * first)
    set guard_after_high = 0
    set guard_after_low = 1
  else
    let first_high = vecmax((margin_high_low ge vecmax(margin_high_low)) * first)
    let first_low = vecmax((margin_low_high ge vecmax(margin_low_high)) * first)
    set guard_after_high = 1
    set guard_after_low = 0
  end
  set first_high = $&first_high
  set first_low = $&first_low
  foreach prior 1 0
    if $prior eq 1
      alterparam ref_first = $first_high
      set guard_prior = $guard_after_high
    else
      alterparam ref_first = $first_low
      set guard_prior = $guard_after_low
    end
    reset
    tran 5p $stop
    meas tran early_before find v(pd_early) at=$trial_edge
    meas tran guard_before find v(pd_guard) at=$trial_edge
    meas tran early_sample find v(pd_early) at=$read
    meas tran guard_sample find v(pd_guard) at=$read
    let missed = (((early_before gt $middle) ne $prior) + ((guard_before gt $middle) ne $guard_prior)) gt 0
    let preset_misses = $preset_misses + missed
    set preset_misses = $&preset_misses
    let too_large = ((early_sample lt $middle) + (guard_sample gt $middle)) gt 0
    let expected = $delta_ps gt $threshold_ps
    let outside = abs($delta_ps - $threshold_ps) gt 0.999
    let wrong = ((too_large ne expected) * outside + missed) gt 0
    let wrong_decisions = $wrong_decisions + wrong
    let trials = $trials + outside
    set wrong_decisions = $&wrong_decisions
    set trials = $&trials
    echo "trial $delta_ps ps after $prior: early $&early_sample guard $&guard_sample too_large $&too_large wrong $&wrong"
    if abs($delta_ps - $wrap_ps) lt 1e-6
      if too_large eq 0
        set wrap_reads_large = 0
      end
    end
    let first_trial = ($delta_ps eq 40) * ($prior eq 0)
    if first_trial
      meas tran ref_crossing when v(ref)=$middle rise=1 td=$after
      meas tran early_settled when v(pd_early)=$settled rise=1 td=$trial_edge
      let latency_ns = (early_settled - ref_crossing) * 1e9
      echo "latency_ns = $&latency_ns"
      meas tran detector_current avg vdetector#branch from=$window_start to=$window_end
      meas tran copies_current avg vcopies#branch from=$window_start to=$window_end
      let idd_ua = -detector_current * 1e6
      let copies_ua = -copies_current * 1e6
      echo "idd_ua = $&idd_ua"
      echo "copies_ua = $&copies_ua"
    end
  end
end
echo "sweep_trials = $trials"
echo "preset_misses = $preset_misses"
echo "wrong_decisions = $wrong_decisions"
echo "wrap_reads_large = $wrap_reads_large"

* CURRENT AFTER CALIBRATION
let supply = v(vdd)[0]
let ref_first = $period
let rep_second = 2 * $period
let rep_third = 3 * $period
let grd_phase = 13 * $period / 16
alterparam ref_first = $&ref_first
alterparam rep_first = $&ref_first
alterparam rep_second = $&rep_second
alterparam rep_third = $&rep_third
alterparam grd_phase = $&grd_phase
reset
alter vhalf dc = $&supply
tran 5p $stop
meas tran stopped_current avg vdetector#branch from=$window_start to=$window_end
let idd_stopped_ua = -stopped_current * 1e6
echo "idd_stopped_ua = $&idd_stopped_ua"

.endc
.end
