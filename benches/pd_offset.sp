Phase detector: timing offset of the replica against the reference
.param period={1/960e6}
.param edge=100p
.param trim=0.25
.param td_ref={period}
.param rep_phase={period}
.param grd_phase={period*13/16}

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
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
.ic v(xdut.q_early)=0 v(xdut.q_guard)=0 v(xdut.q_spare)=0

.control
set num_threads=1
save v(vdd) v(ref) v(rep) v(pd_early)

* Each trial decides on the first reference edge, at one period, and is read before the next.
let period = 1/960e6
let stop = 2.25 * period
let read = 2.2 * period
set period = $&period
set stop = $&stop
set read = $&read

* SKEW OF THE TAP STAGES
* The offset is taken between the edges at the detector's inputs, so the tap stages' own
* delay difference, mismatch included, is measured first with the replica and reference
* together and the guard 3T/16 early, as in the search.
tran 5p $stop
let middle = v(vdd)[0] / 2
set middle = $&middle
meas tran ref_edge when v(ref)=$middle rise=1
meas tran rep_edge when v(rep)=$middle rise=1
let rep_skew = rep_edge - ref_edge
set rep_skew = $&rep_skew

* SEARCH
* The replica is bisected against the reference, with the guard 3T/16 early as at the lock.
set low = -32e-12
set high = 32e-12
let grd_phase = $period - 3 * $period / 16
alterparam grd_phase = $&grd_phase
repeat 11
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
echo "offset_ps = $&offset_ps"
.endc
.end
