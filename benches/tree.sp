Step spread of the sixteen leaf phases of the phase tree at a fixed vctrl

* SUPPLY AND CONTROL
vsupply vdd 0 {vdd}
* The middle of the trim span, which runs from 0 to vdd/2.
vtrim trim 0 {0.25*vdd}
rtrim trim vctrl 50
xdecouple vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* LO SOURCE, 960 MHz
.param period = {1/960e6}
.csparam lo_period = {period}
.param edge = 60p
vlo_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlo_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlo_p source_p in_p 50
rlo_n source_n in_n 50

* TREE
xtree in_p in_n vctrl leaf_p0 leaf_p1 leaf_p2 leaf_p3 leaf_p4 leaf_p5 leaf_p6 leaf_p7
+ leaf_n0 leaf_n1 leaf_n2 leaf_n3 leaf_n4 leaf_n5 leaf_n6 leaf_n7
+ rep rep_n grd grd_n ref ref_n vdd 0 phase_tree

* OUTPUT LOADS
* The tree already carries one stage input on every leaf and tap, so one more
* here makes the two that a tree stage output sees.
.subckt output_load in vdd vss
xn open in vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp open in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends
xload_p0 leaf_p0 vdd 0 output_load
xload_p1 leaf_p1 vdd 0 output_load
xload_p2 leaf_p2 vdd 0 output_load
xload_p3 leaf_p3 vdd 0 output_load
xload_p4 leaf_p4 vdd 0 output_load
xload_p5 leaf_p5 vdd 0 output_load
xload_p6 leaf_p6 vdd 0 output_load
xload_p7 leaf_p7 vdd 0 output_load
xload_n0 leaf_n0 vdd 0 output_load
xload_n1 leaf_n1 vdd 0 output_load
xload_n2 leaf_n2 vdd 0 output_load
xload_n3 leaf_n3 vdd 0 output_load
xload_n4 leaf_n4 vdd 0 output_load
xload_n5 leaf_n5 vdd 0 output_load
xload_n6 leaf_n6 vdd 0 output_load
xload_n7 leaf_n7 vdd 0 output_load
xload_rep rep vdd 0 output_load
xload_rep_n rep_n vdd 0 output_load
xload_grd grd vdd 0 output_load
xload_grd_n grd_n vdd 0 output_load
xload_ref ref vdd 0 output_load
xload_ref_n ref_n vdd 0 output_load

.control
set num_threads=1
save v(vdd) v(in_p) v(leaf_p0) v(leaf_p1) v(leaf_p2) v(leaf_p3) v(leaf_p4) v(leaf_p5) v(leaf_p6) v(leaf_p7)
save v(leaf_n0) v(leaf_n1) v(leaf_n2) v(leaf_n3) v(leaf_n4) v(leaf_n5) v(leaf_n6) v(leaf_n7)
save v(rep) v(rep_n) v(ref) v(ref_n)
tran 5p 4.6n
let half = v(vdd)[0]/2
let settled = 2*lo_period

* RISING EDGES, ONE PERIOD AFTER SETTLING
* Each edge is taken as the first rise after the edge before it in phase order,
* so no leaf is read one period early or late.
meas tran p0 when v(leaf_p0)=$&half rise=1 td=$&settled
let after = p0 - 20e-12
meas tran p1 when v(leaf_p1)=$&half rise=1 td=$&after
meas tran p2 when v(leaf_p2)=$&half rise=1 td=$&after
meas tran p3 when v(leaf_p3)=$&half rise=1 td=$&after
meas tran p4 when v(leaf_p4)=$&half rise=1 td=$&after
meas tran p5 when v(leaf_p5)=$&half rise=1 td=$&after
meas tran p6 when v(leaf_p6)=$&half rise=1 td=$&after
meas tran p7 when v(leaf_p7)=$&half rise=1 td=$&after
meas tran n0 when v(leaf_n0)=$&half rise=1 td=$&after
meas tran ref_n_edge when v(ref_n)=$&half rise=1 td=$&after
let after = n0 - 20e-12
meas tran n1 when v(leaf_n1)=$&half rise=1 td=$&after
meas tran n2 when v(leaf_n2)=$&half rise=1 td=$&after
meas tran n3 when v(leaf_n3)=$&half rise=1 td=$&after
meas tran n4 when v(leaf_n4)=$&half rise=1 td=$&after
meas tran n5 when v(leaf_n5)=$&half rise=1 td=$&after
meas tran n6 when v(leaf_n6)=$&half rise=1 td=$&after
meas tran n7 when v(leaf_n7)=$&half rise=1 td=$&after
meas tran ref_edge when v(ref)=$&half rise=1 td=$&after
let after = p7 - 20e-12
meas tran rep_edge when v(rep)=$&half rise=1 td=$&after
let after = n7 - 20e-12
meas tran rep_n_edge when v(rep_n)=$&half rise=1 td=$&after

* SIXTEEN STEPS
* The eighth step of each side is the one that calibration sees, the replica's
* delay after leaf 7 less the reference's after the opposite leaf 0.
let steps = vector(16)
let steps[0] = p1 - p0
let steps[1] = p2 - p1
let steps[2] = p3 - p2
let steps[3] = p4 - p3
let steps[4] = p5 - p4
let steps[5] = p6 - p5
let steps[6] = p7 - p6
let steps[7] = (rep_edge - p7) - (ref_edge - n0)
let steps[8] = n1 - n0
let steps[9] = n2 - n1
let steps[10] = n3 - n2
let steps[11] = n4 - n3
let steps[12] = n5 - n4
let steps[13] = n6 - n5
let steps[14] = n7 - n6
let steps[15] = (rep_n_edge - n7) - (ref_n_edge - p0)
let steps_ps = steps*1e12
let pn = vecmax(abs(steps_ps[0,7] - steps_ps[8,15]))
let spread = vecmax(steps_ps) - vecmin(steps_ps)
let step_mean = mean(steps_ps)
let step_low = vecmin(steps_ps)
let step_high = vecmax(steps_ps)
echo "pn_step_diff_ps = $&pn"
echo "spread_ps = $&spread"
echo "step_mean_ps = $&step_mean"
echo "step_min_ps = $&step_low"
echo "step_max_ps = $&step_high"
print steps_ps
.endc

.end
