trim_dac linearity, span, half-LSB step and output resistance

.csparam supply={vdd}
vdd vdd 0 {vdd}

* CODE SOURCES
vcode0 source0 0 dc 0
vcode1 source1 0 dc 0
vcode2 source2 0 dc 0
vcode3 source3 0 dc 0
vcode4 source4 0 dc 0
vcode5 source5 0 dc 0
vcode6 source6 0 dc 0
vcode7 source7 0 dc 0
vcode8 source8 0 dc {vdd}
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

* output resistance probe, off except for one operating point
iprobe 0 vctrl dc 0

.control
save v(vctrl) i(vdd)

* LINEARITY FROM OPERATING POINTS
* Every code is set on the sources' dc values. vctrl falls as the code rises,
* so that a higher code gives a larger step in the tree.
let level = vector(512)
let supply_ua = vector(512)
set keep = $curplot
let code = 0
repeat 512
  let bit = code - 2*floor(code/2)
  let drive = bit*supply
  alter vcode0 dc = $&drive
  let bit = floor(code/2) - 2*floor(code/4)
  let drive = bit*supply
  alter vcode1 dc = $&drive
  let bit = floor(code/4) - 2*floor(code/8)
  let drive = bit*supply
  alter vcode2 dc = $&drive
  let bit = floor(code/8) - 2*floor(code/16)
  let drive = bit*supply
  alter vcode3 dc = $&drive
  let bit = floor(code/16) - 2*floor(code/32)
  let drive = bit*supply
  alter vcode4 dc = $&drive
  let bit = floor(code/32) - 2*floor(code/64)
  let drive = bit*supply
  alter vcode5 dc = $&drive
  let bit = floor(code/64) - 2*floor(code/128)
  let drive = bit*supply
  alter vcode6 dc = $&drive
  let bit = floor(code/128) - 2*floor(code/256)
  let drive = bit*supply
  alter vcode7 dc = $&drive
  let bit = floor(code/256)
  let drive = bit*supply
  alter vcode8 dc = $&drive
  op
  set result = $curplot
  setplot $keep
  let level[code] = {$result}.v(vctrl)
  let supply_ua[code] = -1e6*{$result}.i(vdd)
  destroy $result
  let code = code + 1
end

let lsb = (level[0] - level[511])/511
let steps = (level[0,510] - level[1,511])/lsb - 1
let dnl_max_lsb = vecmax(abs(steps))
let lsb_mv = lsb*1e3
let vtop_v = level[0]
let vbottom_v = level[511]
let idd_max_ua = vecmax(supply_ua)
let idd_mean_ua = mean(supply_ua)

* HALF-LSB SECTION AND OUTPUT RESISTANCE AT CODE 256
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = 0
alter vcode6 dc = 0
alter vcode7 dc = 0
alter vcode8 dc = $&supply
op
set result = $curplot
setplot $keep
let level_256 = {$result}.v(vctrl)
destroy $result

alter vhalf dc = $&supply
op
set result = $curplot
setplot $keep
let level_256_half = {$result}.v(vctrl)
destroy $result
alter vhalf dc = 0

alter iprobe dc = 10u
op
set result = $curplot
setplot $keep
let level_256_probe = {$result}.v(vctrl)
destroy $result
alter iprobe dc = 0

let half_step_lsb = (level_256 - level_256_half)/lsb
let rout_ohm = (level_256_probe - level_256)/10u

echo "half_step_lsb = $&half_step_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "lsb_mv = $&lsb_mv"
echo "vtop_v = $&vtop_v"
echo "vbottom_v = $&vbottom_v"
echo "rout_ohm = $&rout_ohm"
echo "idd_mean_ua = $&idd_mean_ua"
echo "idd_max_ua = $&idd_max_ua"
.endc
.end
