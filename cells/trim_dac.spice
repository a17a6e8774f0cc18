.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 half vctrl vdd vss
* span of vctrl as a fraction of vdd, the varactors' live range
.param k=0.5

* SWITCHES
* Wp = 4.3 Wn matches the P and N on-resistance at tt. The widths grow toward the
* MSB, whose leg weighs most in the DNL, so that the P/N drift at the corners
* stays under a fifth of an LSB.
* Inverting switches pull a leg low when its bit is set, so vctrl falls as the
* code rises and a higher code gives a larger step in the tree.
xn_half leg0 half vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_half leg0 half vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.49 as=2.49 pd=17.78 ps=17.78
xn_code0 leg1 code0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_code0 leg1 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.49 as=2.49 pd=17.78 ps=17.78
xn_code1 leg2 code1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_code1 leg2 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.49 as=2.49 pd=17.78 ps=17.78
xn_code2 leg3 code2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_code2 leg3 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=12.9 l=0.15 ad=3.74 as=3.74 pd=26.38 ps=26.38
xn_code3 leg4 code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_code3 leg4 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=17.2 l=0.15 ad=4.99 as=4.99 pd=34.98 ps=34.98
xn_code4 leg5 code4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_code4 leg5 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 ad=7.48 as=7.48 pd=52.18 ps=52.18
xn_code5 leg6 code5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp_code5 leg6 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 ad=12.47 as=12.47 pd=86.58 ps=86.58
xn_code6 leg7 code6 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xp_code6 leg7 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=73.1 l=0.15 ad=21.2 as=21.2 pd=146.78 ps=146.78
xn_code7 leg8 code7 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp_code7 leg8 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=129 l=0.15 ad=37.41 as=37.41 pd=258.58 ps=258.58
xn_code8 leg9 code8 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.58 ps=112.58
xp_code8 leg9 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=240.8 l=0.15 ad=69.83 as=69.83 pd=482.18 ps=482.18
* termination, equal to the half-LSB switch and held low
xn_term leg_term vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_term leg_term vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=0.15 ad=2.49 as=2.49 pd=17.78 ps=17.78

* LADDER
* R is a 1.3 kohm unit, 8u wide so that mismatch leaves a DNL sigma near
* 0.17 LSB. Each 2R leg is one unit and one unit shortened by its switch's
* on-resistance at tt (761 ohm um), so the leg is 2R with the switch included.
* Series elements carry no switch and are plain units.
xrleg0a node0 mid0 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg0b mid0 leg0 vss sky130_fd_pr__res_high_po w=8 l=21.37
xrleg1a node1 mid1 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg1b mid1 leg1 vss sky130_fd_pr__res_high_po w=8 l=21.37
xrleg2a node2 mid2 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg2b mid2 leg2 vss sky130_fd_pr__res_high_po w=8 l=21.37
xrleg3a node3 mid3 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg3b mid3 leg3 vss sky130_fd_pr__res_high_po w=8 l=24.5
xrleg4a node4 mid4 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg4b mid4 leg4 vss sky130_fd_pr__res_high_po w=8 l=26.06
xrleg5a node5 mid5 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg5b mid5 leg5 vss sky130_fd_pr__res_high_po w=8 l=27.62
xrleg6a node6 mid6 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg6b mid6 leg6 vss sky130_fd_pr__res_high_po w=8 l=28.88
xrleg7a node7 mid7 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg7b mid7 leg7 vss sky130_fd_pr__res_high_po w=8 l=29.65
xrleg8a node8 mid8 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg8b mid8 leg8 vss sky130_fd_pr__res_high_po w=8 l=30.13
xrleg9a vctrl mid9 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrleg9b mid9 leg9 vss sky130_fd_pr__res_high_po w=8 l=30.42
xrterm_a node0 mid_term vss sky130_fd_pr__res_high_po w=8 l=30.75
xrterm_b mid_term leg_term vss sky130_fd_pr__res_high_po w=8 l=21.37
xrser1 node0 node1 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser2 node1 node2 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser3 node2 node3 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser4 node3 node4 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser5 node4 node5 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser6 node5 node6 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser7 node6 node7 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser8 node7 node8 vss sky130_fd_pr__res_high_po w=8 l=30.75
xrser9 node8 vctrl vss sky130_fd_pr__res_high_po w=8 l=30.75

* SPAN AND FILTER
* The span resistor scales the ladder to k vdd and sets the output resistance
* to k R, 0.65 kohm. Its length uses 40.568 ohm/um and 52.43 ohm of heads at w = 8u.
xrspan vctrl vss vss sky130_fd_pr__res_high_po w=8 l={(1300*k/(1 - k) - 52.43)/40.568}
* 6.92u x 6.92u: 100 fF, small beside the 2.2 pF of varactors, which set tau
xcfilter vctrl vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* about 100 um of metal 2 from the ladder to the tree
cw_vctrl vctrl vss 10f

.ends
