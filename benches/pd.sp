Phase detector: decisions over the trim span, offset, latency, carried slew and current
.param period={1/960e6}
.param edge=100p
.param trim=0.25
.param td_ref={period}
.param rep_phase={period}
.param grd_phase={period*13/16}

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
vdetector vdd_detector 0 {vdd}
vcopies vdd_copies 0 {vdd}
vtrim trim 0 {trim*vdd}
rtrim trim vctrl 50
* 2.2 pF: the tree's varactors, which hold vctrl against the lag stages' charge kicks
xc_vctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* SOURCES
vref_p ref_src_p 0 pulse(0 {vdd} {td_ref} {edge} {edge} {period/2-edge} {period})
vref_n ref_src_n 0 pulse({vdd} 0 {td_ref} {edge} {edge} {period/2-edge} {period})
vrep_p rep_src_p 0 pulse(0 {vdd} {rep_phase} {edge} {edge} {period/2-edge} {period})
vrep_n rep_src_n 0 pulse({vdd} 0 {rep_phase} {edge} {edge} {period/2-edge} {period})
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
* Both decisions start low, so the first reference edge that finds the replica early shows the latency.
.ic v(xdut.q_early)=0 v(xdut.q_guard)=0 v(xdut.q_spare)=0

.control
set num_threads=1
save v(vdd) v(ref) v(rep) v(tree_ref) v(tree_rep) v(xdut.ref_copy) v(xdut.rep_copy)
+ v(pd_early) v(pd_guard) vdetector#branch vcopies#branch

* Every trial decides on the first reference edge, at one period. The replica and guard phases
* lie within the period before it, so each decision sees one rising edge of theirs (and, where it
* matters, the falling edge after it). The latches are read just before the next decision.
let period = 1/960e6
let stop = 2.25 * period
let read = 2.2 * period
let from = 1.25 * period
set period = $&period
set stop = $&stop
set read = $&read
set from = $&from

* TIMING REFERENCE
* The replica and reference switch together and the guard 3T/16 earlier, as at the lock, because
* a guard edge at the same instant kicks vctrl and moves the replica's lag stage by 0.3 ps.
* The copies and the tree stages give the carried slew, and the tree stages give each tap's
* delay as a tree stage sees it. The guard's lag stage is the replica's twin.
tran 5p $stop
let middle = v(vdd)[0] / 2
let settled = 0.9 * v(vdd)[0]
set middle = $&middle
set settled = $&settled
meas tran ref_edge when v(ref)=$middle rise=1
meas tran rep_edge when v(rep)=$middle rise=1
meas tran ref_seen when v(tree_ref)=$middle rise=1
meas tran rep_seen when v(tree_rep)=$middle rise=1
meas tran ref_copy when v(xdut.ref_copy)=$middle rise=1
meas tran rep_copy when v(xdut.rep_copy)=$middle rise=1
let rep_skew = rep_seen - ref_seen
let grd_skew = rep_skew
set rep_skew = $&rep_skew
set grd_skew = $&grd_skew
let carry_pd = (rep_copy - rep_edge) - (ref_copy - ref_edge)
let carry_tree = (rep_seen - rep_edge) - (ref_seen - ref_edge)
let carry_pd_ps = carry_pd * 1e12
let carry_tree_ps = carry_tree * 1e12
let carry_diff_ps = abs(carry_pd - carry_tree) * 1e12
echo "carry_pd_ps = $&carry_pd_ps"
echo "carry_tree_ps = $&carry_tree_ps"
echo "carry_diff_ps = $&carry_diff_ps"

* OFFSET
* The replica is bisected against the reference, both as a tree stage sees them, with the guard
* 3T/16 early as at the lock.
set low = -8e-12
set high = 8e-12
let grd_phase = $period - 3 * $period / 16 - $grd_skew
alterparam grd_phase = $&grd_phase
repeat 9
  let trial = ($low + $high) / 2
  set trial = $&trial
  let rep_phase = $period + $trial - $rep_skew
  alterparam rep_phase = $&rep_phase
  reset
  tran 5p $stop
  meas tran early_trial find v(pd_early) at=$read
  if early_trial gt $middle
    set low = $trial
  else
    set high = $trial
  end
end
let offset_ps = ($low + $high) / 2 * 1e12
let offset_abs_ps = abs(offset_ps)
echo "offset_ps = $&offset_ps"
echo "offset_abs_ps = $&offset_abs_ps"

* SWEEP OF THE UNIT STEP AND WRAP CASE
* Delta runs from 40 to 260 ps in 10 ps steps, plus the points where one comparator flips inside
* the other's too-large interval (T/10, T/8, 3T/16, T/5), the edges of the excluded band and the
* top of the span at T/4 - 0.1 ps. The right decision is too large exactly when Delta > T/16.
* A band of 1 ps either side of T/16 is left out: it is 8 ps in 8 Delta, 2.3 sigma of the
* offset row's 3.5 ps limit, and the detector's device noise is far below that. Each trial
* places the replica at 8 Delta and the guard at 5 Delta behind leaf 0, as a tree stage sees
* them, modulo one period. The 40 ps trial also gives the latency and the current, and the
* 3T/16 trial is the wrap case (eight steps of 1.5 periods), which must read too large.
set wrong_decisions = 0
set trials = 0
let threshold = $period / 16
set threshold = $&threshold
foreach delta_ps 40 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 64.1042 66.1042 104.1667 130.2083 195.3125 208.3333 260.3167
  let delta = $delta_ps * 1e-12
  set delta = $&delta
  let rep_phase = 8 * delta + $period / 2 - $rep_skew
  let rep_phase = rep_phase - $period * floor(rep_phase / $period)
  let grd_phase = 5 * delta + $period / 2 - $grd_skew
  let grd_phase = grd_phase - $period * floor(grd_phase / $period)
  alterparam rep_phase = $&rep_phase
  alterparam grd_phase = $&grd_phase
  reset
  tran 5p $stop
  meas tran early_sample find v(pd_early) at=$read
  meas tran guard_sample find v(pd_guard) at=$read
  let too_large = ((early_sample lt $middle) + (guard_sample gt $middle)) gt 0
  let expected = $delta gt $threshold
  let outside = abs($delta - $threshold) gt 1e-12
  let wrong = (too_large ne expected) * outside
  let wrong_decisions = $wrong_decisions + wrong
  let trials = $trials + outside
  set wrong_decisions = $&wrong_decisions
  set trials = $&trials
  echo "trial $delta_ps ps: early $&early_sample guard $&guard_sample too_large $&too_large wrong $&wrong"
  if $delta_ps eq 195.3125
    set wrap_reads_large = $&too_large
  end
  if $delta_ps eq 40
    meas tran ref_first when v(ref)=$middle rise=1
    meas tran early_settled when v(pd_early)=$settled rise=1
    let latency_ns = (early_settled - ref_first) * 1e9
    echo "latency_ns = $&latency_ns"
    meas tran detector_current avg vdetector#branch from=$from to=$stop
    meas tran copies_current avg vcopies#branch from=$from to=$stop
    let idd_ua = -detector_current * 1e6
    let copies_ua = -copies_current * 1e6
    echo "idd_ua = $&idd_ua"
    echo "copies_ua = $&copies_ua"
  end
end
echo "sweep_trials = $trials"
echo "wrong_decisions = $wrong_decisions"
echo "wrap_reads_large = $wrap_reads_large"

* CURRENT AFTER CALIBRATION
let supply = v(vdd)[0]
reset
alter vhalf dc = $&supply
tran 5p $stop
meas tran stopped_current avg vdetector#branch from=$from to=$stop
let idd_stopped_ua = -stopped_current * 1e6
echo "idd_stopped_ua = $&idd_stopped_ua"

.endc
.end
