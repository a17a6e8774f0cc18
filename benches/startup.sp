lo_rx start-up from a supply step, with the LO running and with the LO arriving late

.param flo = 960e6
.param tsupply = 10n
.param tlate = {tsupply + 200n}
.param tstop = {tlate + 200n}
.csparam flo = {flo}
.csparam tsupply = {tsupply}
.csparam tlate = {tlate}
.csparam tstop = {tstop}

* SUPPLY STEP
* Both receivers and their loads share one supply, which rises from 0 in 10 ns.
vdd vdd 0 pwl(0 0 {tsupply} {vdd})
vdd_late vdd_late 0 pwl(0 0 {tsupply} {vdd})
vdd_load vdd_load 0 pwl(0 0 {tsupply} {vdd})
vtrim trim 0 pwl(0 0 {tsupply} {0.25*vdd})
rtrim trim vctrl 50

* RECEIVER LOADS
* Each receiver drives an input stage and the tree's first pair behind it, as in the IP.
.include benches/rx_load.spice

* CASE 1: LO RUNNING FROM THE START
vp source_p 0 dc 0 sin(0 0.3 {flo})
vn source_n 0 dc 0 sin(0 -0.3 {flo})
rp source_p lo_p 50
rn source_n lo_n 50
xdut lo_p lo_n out_p out_n vdd 0 lo_rx
xload out_p out_n in_p in_n vctrl vdd_load 0 rx_load

* CASE 2: LO ARRIVING 200 NS AFTER THE SUPPLY
vp_late late_source_p 0 dc 0 sin(0 0.3 {flo} {tlate})
vn_late late_source_n 0 dc 0 sin(0 -0.3 {flo} {tlate})
rp_late late_source_p late_lo_p 50
rn_late late_source_n late_lo_n 50
xdut_late late_lo_p late_lo_n late_out_p late_out_n vdd_late 0 lo_rx
xload_late late_out_p late_out_n late_in_p late_in_n vctrl vdd_load 0 rx_load

.control
set num_threads=1
save v(vdd) v(out_p) v(out_n) v(xdut.g_p) v(xdut.g_n) v(late_out_p) v(late_out_n) v(xdut_late.g_p) v(xdut_late.g_n) i(vdd)
tran 10p $&tstop

* receiver supply current over the last 20 LO periods
let tail_start = tstop - 20/flo
meas tran idd_avg avg i(vdd) from=$&tail_start to=$&tstop
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"

linearize v(vdd) v(out_p) v(out_n) v(xdut.g_p) v(xdut.g_n) v(late_out_p) v(late_out_n) v(xdut_late.g_p) v(xdut_late.g_n)

* LO-PERIOD WINDOWS
* A window passes when both outputs reach within 10 % of each rail and the mean of each
* self-biased input over the window is within 20 mV of its mean over the last window. settle_ns
* runs from the moment both supply and LO are valid to the end of the last failing window, and
* is not clamped at zero. The same windows give the time for the bias to come within 1 mV.
let period = 1/flo
let step = time[1] - time[0]
let width = floor(period/step)
let windows = floor(length(time)/width)
let high = 0.9*v(vdd)[length(time) - 1]
let low = 0.1*v(vdd)[length(time) - 1]
let final_a = (windows - 1)*width
let final_b = windows*width - 1
let final_p = mean(v(xdut.g_p)[$&final_a,$&final_b])
let final_n = mean(v(xdut.g_n)[$&final_a,$&final_b])
let late_final_p = mean(v(xdut_late.g_p)[$&final_a,$&final_b])
let late_final_n = mean(v(xdut_late.g_n)[$&final_a,$&final_b])
let last_bad = -1
let late_last_bad = -1
let last_off = -1
let late_last_off = -1
let k = 0
repeat $&windows
  let a = k*width
  let b = (k + 1)*width - 1
  let bias_p = mean(v(xdut.g_p)[$&a,$&b]) - final_p
  let bias_n = mean(v(xdut.g_n)[$&a,$&b]) - final_n
  let p_max = vecmax(v(out_p)[$&a,$&b])
  let p_min = vecmin(v(out_p)[$&a,$&b])
  let n_max = vecmax(v(out_n)[$&a,$&b])
  let n_min = vecmin(v(out_n)[$&a,$&b])
  if (p_max < high) | (p_min > low) | (n_max < high) | (n_min > low) | (abs(bias_p) > 20m) | (abs(bias_n) > 20m)
    let last_bad = k
  end
  if (abs(bias_p) > 1m) | (abs(bias_n) > 1m)
    let last_off = k
  end
  let late_bias_p = mean(v(xdut_late.g_p)[$&a,$&b]) - late_final_p
  let late_bias_n = mean(v(xdut_late.g_n)[$&a,$&b]) - late_final_n
  let p_max = vecmax(v(late_out_p)[$&a,$&b])
  let p_min = vecmin(v(late_out_p)[$&a,$&b])
  let n_max = vecmax(v(late_out_n)[$&a,$&b])
  let n_min = vecmin(v(late_out_n)[$&a,$&b])
  if (p_max < high) | (p_min > low) | (n_max < high) | (n_min > low) | (abs(late_bias_p) > 20m) | (abs(late_bias_n) > 20m)
    let late_last_bad = k
  end
  if (abs(late_bias_p) > 1m) | (abs(late_bias_n) > 1m)
    let late_last_off = k
  end
  let k = k + 1
end

let settle_running_ns = ((last_bad + 1)*width*step - tsupply)*1e9
let settle_late_ns = ((late_last_bad + 1)*width*step - tlate)*1e9
let settle_ns = max(settle_running_ns, settle_late_ns)
let bias_1mv_running_ns = ((last_off + 1)*width*step - tsupply)*1e9
let bias_1mv_late_ns = ((late_last_off + 1)*width*step - tlate)*1e9
let bias_final_v = final_p
echo "settle_ns = $&settle_ns"
echo "settle_running_ns = $&settle_running_ns"
echo "settle_late_ns = $&settle_late_ns"
echo "bias_1mv_running_ns = $&bias_1mv_running_ns"
echo "bias_1mv_late_ns = $&bias_1mv_late_ns"
echo "bias_final_v = $&bias_final_v"
.endc
.end
