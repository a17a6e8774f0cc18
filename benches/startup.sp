lo_rx start-up on the supply ramp

.param flo=960e6
.param tramp=1u
.csparam flo={flo}
.csparam tramp={tramp}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdd_load vdd_load 0 pwl(0 0 {tramp} {vdd})

* LO, RUNNING FROM THE START
vp source_p 0 dc 0 sin(0 0.3 {flo})
vn source_n 0 dc 0 sin(0 -0.3 {flo})
rp source_p lo_p 50
rn source_n lo_n 50

xdut lo_p lo_n out_p out_n vdd 0 lo_rx

* TREE INPUT LOAD
* Two tree-stage input inverters (Wn 2.6u, Wp 5.2u) on each output, each driving a copy of itself,
* on their own supply so that i(vdd) is the receiver's alone.
xload_n1 load_p1 out_p 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xload_p1 load_p1 out_p vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n2 load_p2 out_p 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xload_p2 load_p2 out_p vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n3 load_n1 out_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xload_p3 load_n1 out_n vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_n4 load_n2 out_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xload_p4 load_n2 out_n vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnext_n1 next_p1 load_p1 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnext_p1 next_p1 load_p1 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnext_n2 next_p2 load_p2 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnext_p2 next_p2 load_p2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnext_n3 next_n1 load_n1 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnext_p3 next_n1 load_n1 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xnext_n4 next_n2 load_n2 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnext_p4 next_n2 load_n2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

.control
save v(vdd) v(out_p) v(out_n) i(vdd)
tran 10p 1.21u

* receiver supply current over the last 100 LO periods
let tail_start = time[length(time) - 1] - 100/flo
meas tran idd_avg avg i(vdd) from=$&tail_start
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"

linearize v(vdd) v(out_p) v(out_n)

* CYCLE WINDOWS
* Every LO period from the start is checked for a swing to within 10 % of each
* rail on both outputs, against the supply at the end of the window. settle_ns is
* the end of the last failing window after the ramp, and zero when none fails.
let period = 1/flo
let step = time[1] - time[0]
let width = period/step
let windows = floor((time[length(time) - 1] - time[0])/period) - 1
let last_bad = -1
let k = 0
repeat $&windows
  let a = floor(k*width)
  let b = floor((k + 1)*width)
  let high = 0.9*v(vdd)[b]
  let low = 0.1*v(vdd)[b]
  let p_max = vecmax(v(out_p)[$&a,$&b])
  let p_min = vecmin(v(out_p)[$&a,$&b])
  let n_max = vecmax(v(out_n)[$&a,$&b])
  let n_min = vecmin(v(out_n)[$&a,$&b])
  if (p_max < high) | (p_min > low) | (n_max < high) | (n_min > low)
    let last_bad = k
  end
  let k = k + 1
end

let settle_ns = (last_bad + 1)*period*1e9 - tramp*1e9
if settle_ns < 0
  let settle_ns = 0
end
let good_from = floor((last_bad + 1)*width)
let start_vdd_v = v(vdd)[good_from]
echo "settle_ns = $&settle_ns"
echo "start_vdd_v = $&start_vdd_v"
.endc
.end
