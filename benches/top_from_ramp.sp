Phasetree top from a supply step: reset held for the datasheet's minimum, then calibration and the sixteen phases
.param period={1e-6/flo_mhz}
.param clock={8e-6/flo_mhz}
.param tsupply=10n
* rst_n rises on the first cal_clk falling edge at least 100 ns after vdd is valid, which is
* the phase to cal_clk that top releases on
.param release={max(3, ceil((tsupply+100n)/clock))*clock}

* SUPPLIES
* Both supplies rise from 0 in 10 ns, as in startup. The IP's own supply is kept apart from
* the logic bridges so that idd_ma is the IP's alone.
vdd_ip vdd_a 0 pwl(0 0 {tsupply} {vdd})
vdd_logic vdd_d 0 pwl(0 0 {tsupply} {vdd})

* LO
* running from the start
vlo_p lo_src_p 0 sin(0 0.3 {flo_mhz*1e6})
vlo_n lo_src_n 0 sin(0 -0.3 {flo_mhz*1e6})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* DEVICE UNDER TEST
* The DUT comes first, so a sample's mismatch draws fall on the same devices in top and mismatch.
.include cells/phasetree_analog.spice
xdut lo_p lo_n code0 code1 code2 code3 code4 code5 code6 code7 code8 half pd_early pd_guard
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 vdd_a 0 phasetree_analog

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} {clock/2} 100p 100p {clock/2-100p} {clock})
rclk clk_src clk_in 50
vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_src rst_in 50
xbuf_clk clk_in 0 0 vdd_d vdd_d cal_clk sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vdd_d vdd_d rst_n sky130_fd_sc_hd__buf_2
xbuf_early pd_early 0 0 vdd_d vdd_d early_logic sky130_fd_sc_hd__buf_2
xbuf_guard pd_guard 0 0 vdd_d vdd_d guard_logic sky130_fd_sc_hd__buf_2

* CALIBRATION FSM
aadc [cal_clk rst_n early_logic guard_logic] [d_clk d_rst d_early d_guard] fsm_in
.model fsm_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
afsm [d_clk d_rst d_early d_guard] [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_done] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=300p
adac [d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_half d_done]
+ [code8_bridge code7_bridge code6_bridge code5_bridge code4_bridge code3_bridge code2_bridge code1_bridge code0_bridge half_bridge done_bridge] fsm_out
.model fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
xcode0 code0_bridge 0 0 vdd_d vdd_d code0 sky130_fd_sc_hd__buf_2
xcode1 code1_bridge 0 0 vdd_d vdd_d code1 sky130_fd_sc_hd__buf_2
xcode2 code2_bridge 0 0 vdd_d vdd_d code2 sky130_fd_sc_hd__buf_2
xcode3 code3_bridge 0 0 vdd_d vdd_d code3 sky130_fd_sc_hd__buf_2
xcode4 code4_bridge 0 0 vdd_d vdd_d code4 sky130_fd_sc_hd__buf_2
xcode5 code5_bridge 0 0 vdd_d vdd_d code5 sky130_fd_sc_hd__buf_2
xcode6 code6_bridge 0 0 vdd_d vdd_d code6 sky130_fd_sc_hd__buf_2
xcode7 code7_bridge 0 0 vdd_d vdd_d code7 sky130_fd_sc_hd__buf_2
xcode8 code8_bridge 0 0 vdd_d vdd_d code8 sky130_fd_sc_hd__buf_2
xhalf half_bridge 0 0 vdd_d vdd_d half sky130_fd_sc_hd__buf_2
xdone done_bridge 0 0 vdd_d vdd_d cal_done sky130_fd_sc_hd__buf_2

* MIXER-SWITCH LOADS
.include benches/mixer_loads.spice
xloads ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 0 mixer_loads

.save cal_clk rst_n cal_done half code0 code1 code2 code3 code4 code5 code6 code7 code8 i(vdd_ip)
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
* reset, 23 clocks of search, then 8 LO cycles to settle, 8 to measure and 2 to spare
* KLU gives the same edges as the default solver in about two thirds of the time
.options klu
.tran 5p {release+23*clock+15*period}

.control
set num_threads=1
run
let i_vdd_ip = i(vdd_ip)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata top.data cal_clk rst_n cal_done half code0 code1 code2 code3 code4 code5 code6 code7 code8 i_vdd_ip ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7
.endc
.end
