Phasetree mismatch: trim search on one sample, then the sixteen phases
.param period={1e-6/flo_mhz}
.csparam period={1e-6/flo_mhz}
.csparam supply={vdd}

* SUPPLIES
vdd_ip vdd_a 0 {vdd}
vdd_logic vdd_d 0 {vdd}

* LO
vlo_p lo_src_p 0 sin(0 0.3 {flo_mhz*1e6})
vlo_n lo_src_n 0 sin(0 -0.3 {flo_mhz*1e6})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* DEVICE UNDER TEST
* The DUT comes first, so a sample's mismatch draws fall on the same devices in top and mismatch.
.include cells/phasetree_analog.spice
xdut lo_p lo_n code0 code1 code2 code3 code4 code5 code6 code7 code8 half pd_early pd_guard
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 vdd_a 0 phasetree_analog

* TRIM CODE
* The search alters these sources at stops of one transient, so the receiver's bias and vctrl carry
* over from trial to trial as they do under the FSM.
vcode0 code_src0 0 dc 0
vcode1 code_src1 0 dc 0
vcode2 code_src2 0 dc 0
vcode3 code_src3 0 dc 0
vcode4 code_src4 0 dc 0
vcode5 code_src5 0 dc 0
vcode6 code_src6 0 dc 0
vcode7 code_src7 0 dc 0
vcode8 code_src8 0 dc 0
vhalf code_src9 0 dc 0
rcode0 code_src0 code_in0 50
rcode1 code_src1 code_in1 50
rcode2 code_src2 code_in2 50
rcode3 code_src3 code_in3 50
rcode4 code_src4 code_in4 50
rcode5 code_src5 code_in5 50
rcode6 code_src6 code_in6 50
rcode7 code_src7 code_in7 50
rcode8 code_src8 code_in8 50
rcode9 code_src9 code_in9 50
xcode0 code_in0 0 0 vdd_d vdd_d code0 sky130_fd_sc_hd__buf_2
xcode1 code_in1 0 0 vdd_d vdd_d code1 sky130_fd_sc_hd__buf_2
xcode2 code_in2 0 0 vdd_d vdd_d code2 sky130_fd_sc_hd__buf_2
xcode3 code_in3 0 0 vdd_d vdd_d code3 sky130_fd_sc_hd__buf_2
xcode4 code_in4 0 0 vdd_d vdd_d code4 sky130_fd_sc_hd__buf_2
xcode5 code_in5 0 0 vdd_d vdd_d code5 sky130_fd_sc_hd__buf_2
xcode6 code_in6 0 0 vdd_d vdd_d code6 sky130_fd_sc_hd__buf_2
xcode7 code_in7 0 0 vdd_d vdd_d code7 sky130_fd_sc_hd__buf_2
xcode8 code_in8 0 0 vdd_d vdd_d code8 sky130_fd_sc_hd__buf_2
xhalf code_in9 0 0 vdd_d vdd_d half sky130_fd_sc_hd__buf_2

* MIXER-SWITCH LOADS
.include benches/mixer_loads.spice
xloads ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 0 mixer_loads

.save pd_early pd_guard ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
.options klu

.control
set num_threads=1
let middle = supply/2
set high = $&supply

* SCHEDULE
* The receiver gets 15 LO periods, and its bias settles on through the early bits, whose margins
* are wide. At tt it comes within 1 mV about 54 ns after the operating point, and 96 periods here
* gave the same search. Bit b then has 5 + b LO periods, enough for vctrl to come
* within an eighth of an LSB of its step and for the detector to take two reference edges.
* After the half-LSB section turns on, 8 periods settle and 8 more are measured.
let lead_in = 15
let stop_at = lead_in*period
stop when time = $&stop_at
foreach bit 8 7 6 5 4 3 2 1 0
  let stop_at = stop_at + (5 + $bit)*period
  stop when time = $&stop_at
end
let window_start = stop_at + 8*period
let run_end = window_start + 10*period
tran 5p $&run_end

* SEARCH
* Same rule as the FSM: keep the bit only when the replica is early and the guard is not late.
set code = 0
alter vcode8 dc = $high
set trial = 8
foreach next 7 6 5 4 3 2 1 0 -1
  resume
  let last = length(time) - 1
  let early = v(pd_early)[last]
  let guard = v(pd_guard)[last]
  if (early gt middle) & (guard lt middle)
    let kept = $code + 2^$trial
    set code = $&kept
  else
    alter vcode$trial dc = 0
  end
  if $next lt 0
    alter vhalf dc = $high
  else
    alter vcode$next dc = $high
    set trial = $next
  end
end
echo "trim search ended at code $code"
echo "final_code = $code"

* PHASES AT THE FINAL CODE
resume
let window = 0*time + window_start
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mismatch.data window v(ph_p0) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p4) v(ph_p5) v(ph_p6) v(ph_p7) v(ph_n0) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n4) v(ph_n5) v(ph_n6) v(ph_n7)
.endc
.end
