Receiver P/N skew and bias settling, loaded by the input stage and the first tree pair

.param flo = 960e6
.csparam flo = {flo}

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vtrim trim 0 {0.25*vdd}
rtrim trim vctrl 50

* LO, 0.3 V PEAK ON EACH SIDE THROUGH 50 OHM
vp source_p 0 dc 0 sin(0 0.3 {flo})
vn source_n 0 dc 0 sin(0 -0.3 {flo})
rp source_p lo_p 50
rn source_n lo_n 50

xdut lo_p lo_n out_p out_n vdd 0 lo_rx

* INPUT STAGE AND FIRST TREE PAIR
* As in the IP, the receiver drives the input stage, and the tree sees the skew at its outputs.
.include benches/rx_load.spice
xload out_p out_n in_p in_n vctrl vdd_load 0 rx_load

.control
set num_threads=1
save v(vdd) v(out_p) v(out_n) v(in_p) v(in_n) v(xdut.g_p) v(xdut.g_n) i(vdd)
tran 2p 120n
let period = 1/flo
let half = v(vdd)[0]/2
let stop = time[length(time) - 1]

* P/N SKEW
* Rising edge of in_n less half a period after the rising edge of in_p, averaged over the
* last eight periods. The self-bias has settled by then (see bias_settle_ns).
let first = stop - 9*period
let skew_sum = 0
let k = 1
repeat 8
  meas tran p_edge when v(in_p)=$&half rise=$&k td=$&first
  meas tran n_edge when v(in_n)=$&half rise=1 td=$&p_edge
  let skew_sum = skew_sum + n_edge - p_edge - period/2
  let k = k + 1
end
let skew_ps = 1e12*skew_sum/8

* SKEW AT THE RECEIVER OUTPUTS
let skew_sum = 0
let k = 1
repeat 8
  meas tran rx_p_edge when v(out_p)=$&half rise=$&k td=$&first
  meas tran rx_n_edge when v(out_n)=$&half rise=1 td=$&rx_p_edge
  let skew_sum = skew_sum + rx_n_edge - rx_p_edge - period/2
  let k = k + 1
end
let rx_skew_ps = 1e12*skew_sum/8

* DUTY CYCLE AND EDGES
meas tran p_up when v(out_p)=$&half rise=1 td=$&first
meas tran p_down when v(out_p)=$&half fall=1 td=$&p_up
meas tran p_again when v(out_p)=$&half rise=1 td=$&p_down
meas tran n_up when v(out_n)=$&half rise=1 td=$&first
meas tran n_down when v(out_n)=$&half fall=1 td=$&n_up
meas tran n_again when v(out_n)=$&half rise=1 td=$&n_down
let duty_p = 100*(p_down - p_up)/(p_again - p_up) - 50
let duty_n = 100*(n_down - n_up)/(n_again - n_up) - 50
let duty_error = max(abs(duty_p), abs(duty_n))
let low_level = 0.2*v(vdd)[0]
let high_level = 0.8*v(vdd)[0]
meas tran rise_start when v(out_p)=$&low_level rise=1 td=$&first
meas tran rise_end when v(out_p)=$&high_level rise=1 td=$&rise_start
meas tran fall_start when v(out_p)=$&high_level fall=1 td=$&first
meas tran fall_end when v(out_p)=$&low_level fall=1 td=$&fall_start
let rise_ps = 1e12*(rise_end - rise_start)
let fall_ps = 1e12*(fall_end - fall_start)

* BIAS SETTLING
* The bias starts at its small-signal operating point and moves to its large-signal value.
* Each LO period's mean of g_p is compared with the last period's, and the figure is the end
* of the last period that is more than 1 mV away.
let periods = floor(stop/period)
let final_start = (periods - 1)*period
let final_end = periods*period
meas tran bias_final avg v(xdut.g_p) from=$&final_start to=$&final_end
let last_off = -1
let k = 0
repeat $&periods
  let a = k*period
  let b = (k + 1)*period
  meas tran bias_mean avg v(xdut.g_p) from=$&a to=$&b
  if abs(bias_mean - bias_final) > 1m
    let last_off = k
  end
  let k = k + 1
end
let bias_settle_ns = (last_off + 1)*period*1e9
let bias_v = bias_final

let window_start = stop - 8*period
meas tran idd_avg avg i(vdd) from=$&window_start to=$&stop
let idd_ua = -1e6*idd_avg

echo "skew_ps = $&skew_ps"
echo "rx_skew_ps = $&rx_skew_ps"
echo "duty_error_pct = $&duty_error"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_v = $&bias_v"
echo "idd_ua = $&idd_ua"
.endc
.end
