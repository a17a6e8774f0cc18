lo_rx feedback loop gain by Tian's method

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vtrim trim 0 {0.25*vdd}
rtrim trim vctrl 50

* LO PORTS AT BIAS
vp source_p 0 dc 0
vn source_n 0 dc 0
rp source_p lo_p 50
rn source_n lo_n 50

xdut lo_p lo_n out_p out_n vdd 0 lo_rx

* With no LO the weak cross-coupled pair latches. The operating point is
* started latched, so that it is a stable one and not the pair's balanced,
* unstable point.
.nodeset v(xdut.a2_p)=0 v(xdut.a2_n)={vdd}

* INPUT STAGE AND FIRST TREE PAIR
.include benches/rx_load.spice
xload out_p out_n in_p in_n vctrl vdd_load 0 rx_load

* INJECTION AT THE FEEDBACK RESISTOR
* The loop is broken in series with the resistive path of xrf_p, at its gate end.
* A series source cannot be placed inside the cell, so the 1 V test voltage is
* applied as its Norton equivalent across the resistor, 1/R into the gate node.
* Both ends of a res_high_po carry their own shunt capacitance and the path
* between them is purely resistive, so the equivalence is exact.
inorton xdut.a1_p xdut.g_p dc 0 ac 0
ishunt 0 xdut.g_p dc 0 ac 0

.control
* SHUNT CURRENT RUN
* At 1 Hz the whole injected current flows through the resistor, which gives R.
alter ishunt acmag=1
ac dec 20 1 100g
set shunt_run = $curplot
let rf = real(v(xdut.g_p)[0] - v(xdut.a1_p)[0])
let gn = 1/rf

* SERIES VOLTAGE RUN
* The test voltage's positive side faces the gate, and I is the resistive
* path's current leaving the gate node.
alter ishunt acmag=0
alter inorton acmag=$&gn
ac dec 20 1 100g
let rf = {$shunt_run}.rf
let v1 = v(xdut.g_p)
let i1 = (v(xdut.g_p) - v(xdut.a1_p) - 1)/rf
let v2 = {$shunt_run}.v(xdut.g_p)
let i2 = ({$shunt_run}.v(xdut.g_p) - {$shunt_run}.v(xdut.a1_p))/rf

* LOOP GAIN
* Positive at dc for negative feedback, so the margin is 180 degrees plus its phase.
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_at_ugf find tphase at=$&ugf_hz

let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz/1e6
let dc_loop_gain = tmag[0]
let feedback_kohm = rf/1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain = $&dc_loop_gain"
echo "feedback_kohm = $&feedback_kohm"
.endc
.end
