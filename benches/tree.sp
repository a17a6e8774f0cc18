Steps of the phase tree at a calibration lock, vctrl from trim_dac

.param flo = {flo_mhz*1e6}
.param period = {1/flo}
.csparam lo_period = {period}
.csparam supply = {vdd}

* LOCK SEARCH START
* Codes near each corner's lock on the drawn tree and the step's slope in ps per code there. The
* bench corrects the code from its own steps, so these only save runs.
.param fast = {vdd > 1.9 ? 1 : 0}
.param slow = {vdd < 1.7 ? 1 : 0}
.param low_band = {flo_mhz < 910 ? 1 : 0}
.param first_code = {slow ? (low_band ? 109 : 55) : (fast ? (low_band ? 320 : 254) : (low_band ? 234 : 181))}
.csparam first_code = {first_code}
.csparam slope_ps = {slow ? 0.16 : (fast ? 0.09 : 0.115)}
.param code = {first_code}

* SUPPLY
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* CODE
* The half-LSB section is set, as after calibration.
.func bit(c, k) = {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
vcode0 source0 0 {vdd*bit(code, 0)}
vcode1 source1 0 {vdd*bit(code, 1)}
vcode2 source2 0 {vdd*bit(code, 2)}
vcode3 source3 0 {vdd*bit(code, 3)}
vcode4 source4 0 {vdd*bit(code, 4)}
vcode5 source5 0 {vdd*bit(code, 5)}
vcode6 source6 0 {vdd*bit(code, 6)}
vcode7 source7 0 {vdd*bit(code, 7)}
vcode8 source8 0 {vdd*bit(code, 8)}
xbuf_code0 source0 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_2
xbuf_code1 source1 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_2
xbuf_code2 source2 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_2
xbuf_code3 source3 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_2
xbuf_code4 source4 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_2
xbuf_code5 source5 0 0 vdd_logic vdd_logic code5 sky130_fd_sc_hd__buf_2
xbuf_code6 source6 0 0 vdd_logic vdd_logic code6 sky130_fd_sc_hd__buf_2
xbuf_code7 source7 0 0 vdd_logic vdd_logic code7 sky130_fd_sc_hd__buf_2
xbuf_code8 source8 0 0 vdd_logic vdd_logic code8 sky130_fd_sc_hd__buf_2
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 vdd_logic vctrl vdd 0 trim_dac
.include cells/trim_dac.spice

* LO THROUGH 50 OHM
.param edge = 60p
vlo_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlo_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlo_p source_p in_p 50
rlo_n source_n in_n 50

xtree in_p in_n vctrl leaf_p0 leaf_p1 leaf_p2 leaf_p3 leaf_p4 leaf_p5 leaf_p6 leaf_p7
+ leaf_n0 leaf_n1 leaf_n2 leaf_n3 leaf_n4 leaf_n5 leaf_n6 leaf_n7
+ rep rep_n grd grd_n ref ref_n vdd 0 phase_tree

* LOADS AS IN THE IP
.include cells/stage_lead.spice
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

* WIRE TO THE BUFFERS AND THE DETECTOR
* as in phasetree_analog
cw_vctrl vctrl 0 30f
cw_leaf_p0 leaf_p0 0 3f
cw_leaf_n0 leaf_n0 0 3f
cw_leaf_p1 leaf_p1 0 3f
cw_leaf_n1 leaf_n1 0 3f
cw_leaf_p2 leaf_p2 0 3f
cw_leaf_n2 leaf_n2 0 3f
cw_leaf_p3 leaf_p3 0 3f
cw_leaf_n3 leaf_n3 0 3f
cw_leaf_p4 leaf_p4 0 3f
cw_leaf_n4 leaf_n4 0 3f
cw_leaf_p5 leaf_p5 0 3f
cw_leaf_n5 leaf_n5 0 3f
cw_leaf_p6 leaf_p6 0 3f
cw_leaf_n6 leaf_n6 0 3f
cw_leaf_p7 leaf_p7 0 3f
cw_leaf_n7 leaf_n7 0 3f
cw_rep rep 0 10f
cw_rep_n rep_n 0 10f
cw_grd grd 0 10f
cw_grd_n grd_n 0 10f
cw_ref ref 0 10f
cw_ref_n ref_n 0 10f

.control
set num_threads=1
setplot const
let target = 1e12*lo_period/16
let code_now = first_code + 0.5
let runs = 0

* LOCK
* Up to three runs, Newton from the start code and then secant, each ending on a half code
* as calibration does. The lock sets the eight P-side steps, the last through the detector's
* copies, to half a period.
dowhile runs < 3
  alterparam code = $&code_now
  reset
  save v(vctrl) v(ph_p0) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p4) v(ph_p5) v(ph_p6) v(ph_p7)
  save v(ph_n0) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n4) v(ph_n5) v(ph_n6) v(ph_n7)
  save v(xbuf0.copy_p) v(xbuf0.copy_n) v(xbuf7.copy_p) v(xbuf7.copy_n)
  save v(xdetector.rep_copy) v(xdetector.rep_copy_n) v(xdetector.ref_copy) v(xdetector.ref_copy_n)
  let stop_time = 13*lo_period
  tran 5p $&stop_time
  let half = supply/2
  let settled = 10*lo_period

  * RISING EDGES AT THE BUFFER OUTPUTS
  * Each edge is the first rise after the edge before it in phase order, so no output is
  * read a period early or late.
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
  * The eighth step is the one calibration sees: the replica's delay after leaf 7 less the
  * reference's after the opposite side of leaf 0, each after its stage_lead copy.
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

  * RIPPLE OVER THE LAST PERIOD
  let window_to = settled + lo_period
  meas tran vctrl_high max v(vctrl) from=$&settled to=$&window_to
  meas tran vctrl_low min v(vctrl) from=$&settled to=$&window_to
  meas tran vctrl_mean avg v(vctrl) from=$&settled to=$&window_to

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
  let lock_error = mean(steps_ps[0,7]) - target

  * Loop state lives in the const plot, since each run opens a plot of its own.
  set run_plot = $curplot
  setplot const
  let lock_error = {$run_plot}.lock_error
  let runs = runs + 1
  if abs(lock_error) < 0.5*slope_ps
    break
  end
  if runs = 1
    let slope_now = slope_ps
  else
    let slope_now = (lock_error - error_before)/(code_now - code_before)
    if slope_now < 0.2*slope_ps
      let slope_now = slope_ps
    end
  end
  let code_before = code_now
  let error_before = lock_error
  let code_now = floor(code_now - lock_error/slope_now) + 0.5
  if code_now > 511.5
    let code_now = 511.5
  end
  if code_now < 0.5
    let code_now = 0.5
  end
  * A half code is the residual calibration leaves, so a step between neighbours ends the search.
  if abs(code_now - code_before) < 1
    break
  end
end

setplot $run_plot
let pn = vecmax(abs(steps_ps[0,7] - steps_ps[8,15]))
let spread = vecmax(steps_ps) - vecmin(steps_ps)
let step_mean = mean(steps_ps)
let step_low = vecmin(steps_ps)
let step_high = vecmax(steps_ps)
let ripple = 1e3*(vctrl_high - vctrl_low)
echo "pn_step_diff_ps = $&pn"
echo "spread_ps = $&spread"
echo "step_mean_ps = $&step_mean"
echo "step_min_ps = $&step_low"
echo "step_max_ps = $&step_high"
echo "lock_code = $&const.code_now"
echo "lock_error_ps = $&const.lock_error"
echo "vctrl_v = $&vctrl_mean"
echo "ripple_mv = $&ripple"
echo "lock_runs = $&const.runs"
print steps_ps
.endc

.end
