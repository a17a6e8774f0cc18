trim_dac settling into the switching varactors

.csparam supply={vdd}
vdd vdd 0 {vdd}

* CODE SOURCES
* The code holds 256, then at 5 ns bit 7 is tried with bit 8 either kept (code 384) or
* rejected (code 128), so the ladder is stepped both ways.
.param keep8 = 0
vcode0 source0 0 dc 0
vcode1 source1 0 dc 0
vcode2 source2 0 dc 0
vcode3 source3 0 dc 0
vcode4 source4 0 dc 0
vcode5 source5 0 dc 0
vcode6 source6 0 dc 0
vcode7 source7 0 dc 0 pwl(0 0 5n 0 5.1n {vdd})
vcode8 source8 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.1n {keep8*vdd})
vhalf source_half 0 dc 0
rcode0 source0 in0 50
rcode1 source1 in1 50
rcode2 source2 in2 50
rcode3 source3 in3 50
rcode4 source4 in4 50
rcode5 source5 in5 50
rcode6 source6 in6 50
rcode7 source7 in7 50
rcode8 source8 in8 50
rhalf source_half in_half 50

* CODE BUFFERS
xbuf0 in0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1 in1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2 in2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3 in3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf4 in4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf5 in5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
xbuf6 in6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_2
xbuf7 in7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_2
xbuf8 in8 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_2
xbuf_half in_half 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

xdut code0 code1 code2 code3 code4 code5 code6 code7 code8 half vctrl vdd 0 trim_dac

* VARACTOR LOAD
* Every stage with varactors on vctrl, switching at 960 MHz: the tree with its taps, the
* detector's input copies and the output buffers' copies, on their own supply so that i(vdd)
* is the DAC's alone.
.param period = {1/960e6}
.csparam period = {period}
vload vdd_load 0 {vdd}
vlo_p lo_src_p 0 pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
vlo_n lo_src_n 0 pulse({vdd} 0 0 60p 60p {period/2-60p} {period})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50
xtree lo_p lo_n vctrl leaf_p0 leaf_p1 leaf_p2 leaf_p3 leaf_p4 leaf_p5 leaf_p6 leaf_p7
+ leaf_n0 leaf_n1 leaf_n2 leaf_n3 leaf_n4 leaf_n5 leaf_n6 leaf_n7 rep rep_n grd grd_n ref ref_n vdd_load 0 phase_tree
xpd rep rep_n grd grd_n ref ref_n vctrl 0 pd_early pd_guard vdd_load 0 phase_det
xbuf0 leaf_p0 leaf_n0 ph_p0 ph_n0 vctrl vdd_load 0 out_buf
xbuf1 leaf_p1 leaf_n1 ph_p1 ph_n1 vctrl vdd_load 0 out_buf
xbuf2 leaf_p2 leaf_n2 ph_p2 ph_n2 vctrl vdd_load 0 out_buf
xbuf3 leaf_p3 leaf_n3 ph_p3 ph_n3 vctrl vdd_load 0 out_buf
xbuf4 leaf_p4 leaf_n4 ph_p4 ph_n4 vctrl vdd_load 0 out_buf
xbuf5 leaf_p5 leaf_n5 ph_p5 ph_n5 vctrl vdd_load 0 out_buf
xbuf6 leaf_p6 leaf_n6 ph_p6 ph_n6 vctrl vdd_load 0 out_buf
xbuf7 leaf_p7 leaf_n7 ph_p7 ph_n7 vctrl vdd_load 0 out_buf
.include benches/mixer_loads.spice
xloads ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 0 mixer_loads

.control
save v(vctrl) v(in7)

* STEP FROM 256 TO 384
alterparam keep8 = 1
reset
tran 10p 25n
set up_plot = $curplot

* STEP FROM 256 TO 128
alterparam keep8 = 0
reset
tran 10p 25n
set step_plot = $curplot

* LSB FROM THE ENDS OF THE SPAN
set keep = $curplot
alter vcode7 dc = 0
alter vcode8 dc = 0
op
set result = $curplot
setplot $keep
let level_0 = {$result}.v(vctrl)
destroy $result
foreach bit 0 1 2 3 4 5 6 7 8
  alter vcode$bit dc = $&supply
end
op
set result = $curplot
setplot $keep
let level_511 = {$result}.v(vctrl)
destroy $result
let lsb = (level_0 - level_511)/511

* SETTLING
* vctrl carries a ripple from the varactors at every LO edge, so its average over one LO period,
* slid in quarter periods, is compared with its average over the last two periods of the run.
* settle_ns runs from the middle of the source edge to the end of the last window still more
* than half an LSB off, so it reads up to a quarter period long.
let lsb_volts = lsb
let half_supply = supply/2
set half_volts = "$&half_supply"
foreach run $up_plot $step_plot
  setplot $run
  meas tran edge_time when v(in7)=$half_volts rise=1
  let run_end = time[length(time) - 1]
  let final_from = run_end - 2*period
  meas tran final avg v(vctrl) from=$&final_from to=$&run_end
  meas tran ripple_high max v(vctrl) from=$&final_from to=$&run_end
  meas tran ripple_low min v(vctrl) from=$&final_from to=$&run_end
  let windows = floor((final_from - period - edge_time)/(period/4))
  let errors = vector(windows)
  let last_bad = -1
  let j = 0
  dowhile j < windows
    let window_from = edge_time + j*period/4
    let window_to = window_from + period
    meas tran window_mean avg v(vctrl) from=$&window_from to=$&window_to
    let errors[j] = abs(window_mean - final)/{$keep}.lsb_volts
    if errors[j] > 0.5
      let last_bad = j
    end
    let j = j + 1
  end
  let settle = ((last_bad + 1)*period/4 + period)*1e9
  let ripple = ripple_high - ripple_low

  * time constant from two windows, 1 ns and 4 ns after the edge
  let early_window = floor(1n/(period/4))
  let late_window = floor(4n/(period/4))
  let tau = (late_window - early_window)*period/4/ln(errors[early_window]/errors[late_window])*1e9
end

let settle_up_ns = {$up_plot}.settle
let settle_down_ns = {$step_plot}.settle
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
let tau_ns = {$step_plot}.tau
let ripple_384 = {$up_plot}.ripple
let ripple_128 = {$step_plot}.ripple
let ripple_lsb = ripple_384/{$keep}.lsb_volts
let ripple_mv = 1e3*ripple_384
let ripple_128_mv = 1e3*ripple_128
if ripple_128 > ripple_384
  let ripple_lsb = ripple_128/{$keep}.lsb_volts
  let ripple_mv = 1e3*ripple_128
end
let ripple_384_mv = 1e3*ripple_384

echo "settle_ns = $&settle_ns"
echo "tau_ns = $&tau_ns"
echo "ripple_lsb = $&ripple_lsb"
echo "ripple_mv = $&ripple_mv"
echo "ripple_code_128_mv = $&ripple_128_mv"
echo "ripple_code_384_mv = $&ripple_384_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
