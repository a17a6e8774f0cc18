Phasetree mismatch: trim search on one sample, then the sixteen phases

* SUPPLY AND LO
vdd_ip vdd_a 0 {vdd}
vlo_p lo_src_p 0 sin(0 0.3 {flo_mhz*1e6})
vlo_n lo_src_n 0 sin(0 -0.3 {flo_mhz*1e6})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50
* carries the LO period into the control block
vperiod period 0 {1e-6/flo_mhz}

* TRIM CODE
* The search sets the code between runs, so every trial starts from an operating point with vctrl settled.
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
vcode5 code5 0 dc 0
vcode6 code6 0 dc 0
vcode7 code7 0 dc 0
vcode8 code8 0 dc 0
vhalf half 0 dc 0

* DEVICE UNDER TEST
.include cells/phasetree_analog.spice
xdut lo_p lo_n code0 code1 code2 code3 code4 code5 code6 code7 code8 half pd_early pd_guard
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 vdd_a 0 phasetree_analog

* MIXER-SWITCH LOADS
xload_p0 0 ph_p0 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p1 0 ph_p1 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p2 0 ph_p2 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p3 0 ph_p3 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p4 0 ph_p4 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p5 0 ph_p5 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p6 0 ph_p6 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p7 0 ph_p7 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n0 0 ph_n0 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n1 0 ph_n1 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n2 0 ph_n2 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n3 0 ph_n3 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n4 0 ph_n4 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n5 0 ph_n5 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n6 0 ph_n6 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n7 0 ph_n7 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58

.save vdd_a period pd_early pd_guard ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
* reltol is relaxed from 1e-3 to keep the run near its CPU budget
.options reltol=3e-3
.tran 2p {6e-6/flo_mhz}

.control
set num_threads=1
op
let supply = v(vdd_a)
let middle = supply / 2
let trial_end = 5.9 * v(period)
let final_end = 13 * v(period)
set high = $&supply
set middle = $&middle
set trial_end = $&trial_end
set final_end = $&final_end
set code = 0

* SEARCH
* Same rule as the FSM: keep the bit only when the replica is early and the guard is not late.
foreach bit 8 7 6 5 4 3 2 1 0
  alter vcode$bit dc = $high
  run
  meas tran early find v(pd_early) at=$trial_end
  meas tran guard find v(pd_guard) at=$trial_end
  if (early gt $middle) * (guard lt $middle)
    let next = $code + 2^$bit
    set code = $&next
  else
    alter vcode$bit dc = 0
  end
end
echo "trim search ended at code $code"
echo "final_code = $code"

* PHASES AT THE FINAL CODE
alter vhalf dc = $high
tran 2p $final_end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata mismatch.data v(ph_p0) v(ph_p1) v(ph_p2) v(ph_p3) v(ph_p4) v(ph_p5) v(ph_p6) v(ph_p7) v(ph_n0) v(ph_n1) v(ph_n2) v(ph_n3) v(ph_n4) v(ph_n5) v(ph_n6) v(ph_n7)
.endc
.end
