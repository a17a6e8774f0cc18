.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 code7 code8 half vctrl vdd vss
* span of vctrl as a fraction of vdd, the varactors' live range
.param k=0.5

* SWITCHES
* Wp = 4.3 Wn matches the P and N on-resistance at tt. From code4 up, Wn
* follows the conductance of the leg, so the switch is 0.52 % of every such leg
* and the P/N drift at the corners scales all the heavy weights alike.
* Inverting switches pull a leg low when its bit is set, so vctrl falls as the
* code rises and a higher code gives a larger step in the tree.
xn_half leg0 half vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xp_half leg0 half vdd vdd sky130_fd_pr__pfet_01v8 w=14.33 l=0.15 ad=4.1557 as=4.1557 pd=29.24 ps=29.24
xn_code0 leg1 code0 vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xp_code0 leg1 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=14.33 l=0.15 ad=4.1557 as=4.1557 pd=29.24 ps=29.24
xn_code1 leg2 code1 vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xp_code1 leg2 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=14.33 l=0.15 ad=4.1557 as=4.1557 pd=29.24 ps=29.24
xn_code2 leg3 code2 vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xp_code2 leg3 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=14.33 l=0.15 ad=4.1557 as=4.1557 pd=29.24 ps=29.24
xn_code3 leg4 code3 vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xp_code3 leg4 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=14.33 l=0.15 ad=4.1557 as=4.1557 pd=29.24 ps=29.24
xn_code4 leg5 code4 vss vss sky130_fd_pr__nfet_01v8 w=11.67 l=0.15 ad=3.3843 as=3.3843 pd=23.92 ps=23.92
xp_code4 leg5 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=50.17 l=0.15 ad=14.5493 as=14.5493 pd=100.92 ps=100.92
xn_code5 leg6 code5 vss vss sky130_fd_pr__nfet_01v8 w=11.67 l=0.15 ad=3.3843 as=3.3843 pd=23.92 ps=23.92
xp_code5 leg6 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=50.17 l=0.15 ad=14.5493 as=14.5493 pd=100.92 ps=100.92
xn_code6 leg7 code6 vss vss sky130_fd_pr__nfet_01v8 w=23.33 l=0.15 ad=6.7657 as=6.7657 pd=47.24 ps=47.24
xp_code6 leg7 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=100.33 l=0.15 ad=29.0957 as=29.0957 pd=201.24 ps=201.24
xn_code7 leg8 code7 vss vss sky130_fd_pr__nfet_01v8 w=46.67 l=0.15 ad=13.5343 as=13.5343 pd=93.92 ps=93.92
xp_code7 leg8 code7 vdd vdd sky130_fd_pr__pfet_01v8 w=200.67 l=0.15 ad=58.1943 as=58.1943 pd=401.92 ps=401.92
xn_code8 leg9 code8 vss vss sky130_fd_pr__nfet_01v8 w=93.33 l=0.15 ad=27.0657 as=27.0657 pd=187.24 ps=187.24
xp_code8 leg9 code8 vdd vdd sky130_fd_pr__pfet_01v8 w=401.33 l=0.15 ad=116.3857 as=116.3857 pd=803.24 ps=803.24
* termination, equal to the half-LSB switch and held low
xn_term leg_term vdd vss vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
xp_term leg_term vdd vdd vdd sky130_fd_pr__pfet_01v8 w=14.33 l=0.15 ad=4.1557 as=4.1557 pd=29.24 ps=29.24

* LADDER
* Every ladder resistor is a 3.12 kohm unit, 2u x 17.93u, so that heads, width
* bias and temperature coefficient cancel in every ratio. The unit sets the output
* resistance, 0.39 kohm, low enough for the 128-code step to settle into the lag
* stages' low-pass capacitors within two decisions at ss_cold. code8 to code5 drive
* binary-weighted legs straight onto vctrl, and only code4 down to the half-LSB
* section form an R-2R. An R-2R over all nine bits with the same output
* output draws nearly three times the supply current, passed from high legs to
* low legs through its low series resistors.
* The last unit of a branch is shortened by the branch's share of its switch's
* on-resistance at tt (761 ohm um), so each leg is exact with its switch.
* weighted legs, 8, 4 and 2 branches of four units
xrleg9_0a vctrl mid9_0a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_0b mid9_0a mid9_0b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_0c mid9_0b mid9_0c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_0d mid9_0c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_1a vctrl mid9_1a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_1b mid9_1a mid9_1b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_1c mid9_1b mid9_1c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_1d mid9_1c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_2a vctrl mid9_2a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_2b mid9_2a mid9_2b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_2c mid9_2b mid9_2c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_2d mid9_2c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_3a vctrl mid9_3a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_3b mid9_3a mid9_3b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_3c mid9_3b mid9_3c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_3d mid9_3c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_4a vctrl mid9_4a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_4b mid9_4a mid9_4b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_4c mid9_4b mid9_4c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_4d mid9_4c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_5a vctrl mid9_5a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_5b mid9_5a mid9_5b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_5c mid9_5b mid9_5c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_5d mid9_5c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_6a vctrl mid9_6a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_6b mid9_6a mid9_6b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_6c mid9_6b mid9_6c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_6d mid9_6c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg9_7a vctrl mid9_7a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_7b mid9_7a mid9_7b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_7c mid9_7b mid9_7c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg9_7d mid9_7c leg9 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg8_0a vctrl mid8_0a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_0b mid8_0a mid8_0b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_0c mid8_0b mid8_0c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_0d mid8_0c leg8 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg8_1a vctrl mid8_1a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_1b mid8_1a mid8_1b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_1c mid8_1b mid8_1c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_1d mid8_1c leg8 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg8_2a vctrl mid8_2a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_2b mid8_2a mid8_2b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_2c mid8_2b mid8_2c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_2d mid8_2c leg8 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg8_3a vctrl mid8_3a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_3b mid8_3a mid8_3b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_3c mid8_3b mid8_3c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg8_3d mid8_3c leg8 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg7_0a vctrl mid7_0a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg7_0b mid7_0a mid7_0b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg7_0c mid7_0b mid7_0c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg7_0d mid7_0c leg7 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg7_1a vctrl mid7_1a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg7_1b mid7_1a mid7_1b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg7_1c mid7_1b mid7_1c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg7_1d mid7_1c leg7 vss sky130_fd_pr__res_high_po w=2 l=17.53
* R-2R section, code5's leg on vctrl at its top
xrleg6a vctrl mid6a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg6b mid6a mid6b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg6c mid6b mid6c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg6d mid6c leg6 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg5a node5 mid5a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg5b mid5a mid5b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg5c mid5b mid5c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg5d mid5c leg5 vss sky130_fd_pr__res_high_po w=2 l=17.53
xrleg4a node4 mid4a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg4b mid4a mid4b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg4c mid4b mid4c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg4d mid4c leg4 vss sky130_fd_pr__res_high_po w=2 l=16.53
xrleg3a node3 mid3a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg3b mid3a mid3b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg3c mid3b mid3c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg3d mid3c leg3 vss sky130_fd_pr__res_high_po w=2 l=16.53
xrleg2a node2 mid2a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg2b mid2a mid2b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg2c mid2b mid2c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg2d mid2c leg2 vss sky130_fd_pr__res_high_po w=2 l=16.53
xrleg1a node1 mid1a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg1b mid1a mid1b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg1c mid1b mid1c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg1d mid1c leg1 vss sky130_fd_pr__res_high_po w=2 l=16.53
xrleg0a node0 mid0a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg0b mid0a mid0b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg0c mid0b mid0c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg0d mid0c leg0 vss sky130_fd_pr__res_high_po w=2 l=16.53
xrleg_terma node0 mid_term_a vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg_termb mid_term_a mid_term_b vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg_termc mid_term_b mid_term_c vss sky130_fd_pr__res_high_po w=2 l=17.93
xrleg_termd mid_term_c leg_term vss sky130_fd_pr__res_high_po w=2 l=16.53
* series elements, two units each
xrser1a node0 ser1 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser1b ser1 node1 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser2a node1 ser2 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser2b ser2 node2 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser3a node2 ser3 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser3b ser3 node3 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser4a node3 ser4 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser4b ser4 node4 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser5a node4 ser5 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser5b ser5 node5 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser6a node5 ser6 vss sky130_fd_pr__res_high_po w=2 l=17.93
xrser6b ser6 vctrl vss sky130_fd_pr__res_high_po w=2 l=17.93

* SPAN AND FILTER
* The span resistor scales the ladder to k vdd and sets the output resistance
* to k times 0.78 kohm, 0.39 kohm. It sets no ratio between codes, so it stays
* one 8u resistor. Its length uses 40.568 ohm/um and 52.43 ohm of heads at w = 8u.
xrspan vctrl vss vss sky130_fd_pr__res_high_po w=8 l={(780*k/(1 - k) - 52.43)/40.568}
* 6.92u x 6.92u: 100 fF, small beside the varactors and the lag stages' low-pass capacitors, which set tau
xcfilter vctrl vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* about 100 um of metal 2 from the ladder to the tree
cw_vctrl vctrl vss 10f

.ends
