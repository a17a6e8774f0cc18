.subckt lo_rx lo_p lo_n out_p out_n vdd vss

* INPUT COUPLING
* 16u x 16u: 0.52 pF, large against the first inverter's input
xcc_p lo_p g_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc_n lo_n g_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SELF-BIASED INVERTERS
* 20u: 21 kohm settles the bias to 1 mV within 14 ns of an operating point, with a phase margin
* of 73 degrees or more at every corner
xrf_p a1_p g_p vss sky130_fd_pr__res_high_po w=0.35 l=20
xrf_n a1_n g_n vss sky130_fd_pr__res_high_po w=0.35 l=20
* 16u / 24u: P/N skew from mismatch. With the LO running the bias follows only about two thirds
* of this inverter's trip-point offset, so its area sets most of the skew.
xn1_p a1_p g_p vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1_p a1_p g_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xn1_n a1_n g_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1_n a1_n g_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* SQUARING INVERTERS
* 12u / 18u, then 2u / 3u: same ratio and length as the first inverter, so the trip points track
xn2_p a2_p a1_p vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_p a2_p a1_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn2_n a2_n a1_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp2_n a2_n a1_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn3_p a3_p a2_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3_p a3_p a2_p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3_n a3_n a2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3_n a3_n a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P/N CROSS-COUPLING
* 0.42u / 0.63u: weak, so the LO always overrides it. With no LO the pair latches.
xnx_p a2_n a2_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_p a2_n a2_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xnx_n a2_p a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx_n a2_p a2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* OUTPUT DRIVERS
* 3.1u / 3.3u: tree-stage drive, and the ratio centres the output duty cycle at vdd/2
xn4_p out_p a3_p vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xp4_p out_p a3_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xn4_n out_n a3_n vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
xp4_n out_n a3_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18

.ends
