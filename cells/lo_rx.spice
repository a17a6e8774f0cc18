.subckt lo_rx lo_p lo_n out_p out_n vdd vss

* INPUT COUPLING
* 32.6u x 32.6u: 2.15 pF, several times the first inverter's gate capacitance, so the gates keep
* most of the LO swing
xcc_p lo_p g_p sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6
xcc_n lo_n g_n sky130_fd_pr__cap_mim_m3_1 w=32.6 l=32.6

* SELF-BIASED INVERTERS
* 20u: 21 kohm, phase margin 72 degrees at ss_cold and more at tt and ff_hot
xrf_p a1_p g_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf_n a1_n g_n vss sky130_fd_pr__res_high_po w=0.35 l=20
* 40u / 0.5u: this nfet times the rising output and sets most of the P/N skew, so it gets the area
xn1_p a1_p g_p vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 96u / 0.2u: at 0.15 um the pfet's lower threshold sets the trip-point current, and 0.2 um buys
* area at no extra current
xp1_p a1_p g_p vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xn1_n a1_n g_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp1_n a1_n g_n vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* SQUARING INVERTERS
* 12u / 18u at 0.15 um: a longer second inverter moved the duty cycle by 2 % and cut no skew
xn2_p a2_p a1_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_p a2_p a1_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn2_n a2_n a1_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_n a2_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 8u / 0.3u: this nfet times the rising output, so it gets the area
xn3_p a3_p a2_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10u: centres the output duty cycle across the corners
xp3_p a3_p a2_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn3_n a3_n a2_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3_n a3_n a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P/N CROSS-COUPLING
* 0.42u / 0.63u: weak, so the LO always overrides it. With no LO the pair latches.
xnx_p a2_n a2_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_p a2_n a2_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xnx_n a2_p a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_n a2_p a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* OUTPUT DRIVERS
* 6.2u / 6.6u: the pfet times the rising output, and at 6.6u its share of the skew is 0.29 ps.
* The ratio centres the output duty cycle at vdd/2.
xn4_p out_p a3_p vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xp4_p out_p a3_p vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xn4_n out_n a3_n vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
xp4_n out_n a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

.ends
