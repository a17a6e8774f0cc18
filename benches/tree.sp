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
rlo_p source_p drive_p 50
rlo_n source_n drive_n 50

* TREE
* A stage_lead drives the tree, as in the IP.
.include cells/stage_lead.spice
xinput drive_p drive_n in_p in_n vctrl vdd 0 stage_lead

xtree in_p in_n vctrl leaf_p0 leaf_p1 leaf_p2 leaf_p3 leaf_p4 leaf_p5 leaf_p6 leaf_p7
+ leaf_n0 leaf_n1 leaf_n2 leaf_n3 leaf_n4 leaf_n5 leaf_n6 leaf_n7
+ rep rep_n grd grd_n ref ref_n vdd 0 phase_tree

* OUTPUT LOADS
* Each leaf pair drives its output buffer and the taps drive the detector, the stages
* that follow them in the IP, so that every leaf sees the load it has there.
.include cells/out_buf.spice
.include benches/mixer_loads.spice
xbuf0 leaf_p0 leaf_n0 ph_p0 ph_n0 vctrl vdd 0 out_buf
xbuf1 leaf_p1 leaf_n1 ph_p1 ph_n1 vctrl vdd 0 out_buf
xbuf2 leaf_p2 leaf_n2 ph_p2 ph_n2 vctrl vdd 0 out_buf
xbuf3 leaf_p3 leaf_n3 ph_p3 ph_n3 vctrl vdd 0 out_buf
xbuf4 leaf_p4 leaf_n4 ph_p4 ph_n4 vctrl vdd 0 out_buf
xbuf5 leaf_p5 leaf_n5 ph_p5 ph_n5 vctrl vdd 0 out_buf
xbuf6 leaf_p6 leaf_n6 ph_p6 ph_n6 vctrl vdd 0 out_buf
xbuf7 leaf_p7 leaf_n7 ph_p7 ph_n7 vctrl vdd 0 out_buf
xmixers ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 0 mixer_loads

* The detector is held as after calibration (half high), with its ramps stopped.
.include cells/phase_det.spice
xdetector rep rep_n grd grd_n ref ref_n vctrl vdd pd_early pd_guard vdd 0 phase_det

.control
set num_threads=1
save v(vdd) v(ph_p0) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p4) v(ph_p5) v(ph_p6) v(ph_p7)
save v(ph_n0) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n4) v(ph_n5) v(ph_n6) v(ph_n7)
save v(xbuf0.copy_p) v(xbuf0.copy_n) v(xbuf7.copy_p) v(xbuf7.copy_n)
save v(xdetector.rep_copy) v(xdetector.rep_copy_n) v(xdetector.ref_copy) v(xdetector.ref_copy_n)
tran 5p 5.6n
let half = v(vdd)[0]/2
let settled = 2*lo_period

* RISING EDGES AT THE BUFFER OUTPUTS, ONE PERIOD AFTER SETTLING
* Each edge is taken as the first rise after the edge before it in phase order,
* so no output is read one period early or late.
meas tran p0 when v(ph_p0)=$&half rise=1 td=$&settled
let after = p0 - 20e-12
meas tran p1 when v(ph_p1)=$&half rise=1 td=$&after
meas tran p2 when v(ph_p2)=$&half rise=1 td=$&after
meas tran p3 when v(ph_p3)=$&half rise=1 td=$&after
meas tran p4 when v(ph_p4)=$&half rise=1 td=$&after
meas tran p5 when v(ph_p5)=$&half rise=1 td=$&after
meas tran p6 when v(ph_p6)=$&half rise=1 td=$&after
meas tran p7 when v(ph_p7)=$&half rise=1 td=$&after
meas tran n0 when v(ph_n0)=$&half rise=1 td=$&after
let after = n0 - 20e-12
meas tran n1 when v(ph_n1)=$&half rise=1 td=$&after
meas tran n2 when v(ph_n2)=$&half rise=1 td=$&after
meas tran n3 when v(ph_n3)=$&half rise=1 td=$&after
meas tran n4 when v(ph_n4)=$&half rise=1 td=$&after
meas tran n5 when v(ph_n5)=$&half rise=1 td=$&after
meas tran n6 when v(ph_n6)=$&half rise=1 td=$&after
meas tran n7 when v(ph_n7)=$&half rise=1 td=$&after

* TAP EDGES
* The eighth step is the one that calibration sees: the replica's delay after leaf 7 less
* the reference's after the opposite side of leaf 0, each read after its stage_lead copy in
* the detector and the output buffers.
let before = p0 - 200e-12
meas tran copy0_p when v(xbuf0.copy_p)=$&half rise=1 td=$&before
meas tran ref_n_copy when v(xdetector.ref_copy_n)=$&half rise=1 td=$&copy0_p
let before = n0 - 200e-12
meas tran copy0_n when v(xbuf0.copy_n)=$&half rise=1 td=$&before
meas tran ref_copy when v(xdetector.ref_copy)=$&half rise=1 td=$&copy0_n
let before = p7 - 200e-12
meas tran copy7_p when v(xbuf7.copy_p)=$&half rise=1 td=$&before
meas tran rep_copy when v(xdetector.rep_copy)=$&half rise=1 td=$&copy7_p
let before = n7 - 200e-12
meas tran copy7_n when v(xbuf7.copy_n)=$&half rise=1 td=$&before
meas tran rep_n_copy when v(xdetector.rep_copy_n)=$&half rise=1 td=$&copy7_n

* SIXTEEN STEPS
let steps = vector(16)
let steps[0] = p1 - p0
let steps[1] = p2 - p1
let steps[2] = p3 - p2
let steps[3] = p4 - p3
let steps[4] = p5 - p4
let steps[5] = p6 - p5
let steps[6] = p7 - p6
let steps[7] = (rep_copy - copy7_p) - (ref_copy - copy0_n)
let steps[8] = n1 - n0
let steps[9] = n2 - n1
let steps[10] = n3 - n2
let steps[11] = n4 - n3
let steps[12] = n5 - n4
let steps[13] = n6 - n5
let steps[14] = n7 - n6
let steps[15] = (rep_n_copy - copy7_n) - (ref_n_copy - copy0_p)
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
