.subckt stage_lag in_p in_n out_p out_n vctrl vdd vss

* VCTRL LOW-PASS
* The varactors take vctrl through their own RC, so each stage sees its own kick, which is alike
* for every stage and calibrates out, and little of the others' ripple on the trunk.
* 1u x 6u: about 2 kohm
xfilter_r vctrl local vss sky130_fd_pr__res_high_po w=1 l=6
* 5.5u x 5.5u: about 65 fF, a corner near 0.7 GHz with the varactors; the capacitor must stay well
* above the varactors' own, or they act in series with it and lose their tuning
xfilter_c local vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* P SIDE
* 2.6u: path mismatch budget
xn1p mid_p in_p vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* 5.2u: a weaker pull-up widens the step's dependence on the driver at ss_cold
xp1p mid_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn2p out_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp2p out_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* The step is made on the inner node. The output stays loaded almost as in the
* lead stage, so the next stage sees nearly the same edge whichever type drives it.
* 10.4 um2: the 9.8 um2 that spans 62 to 76 ps at every corner, grown by the lead stage's varactor
* and 4 % more, so the span still reaches T/16 at 860 MHz at the fast, cold, high-supply crossing
* 3u long: less overlap for the area, which flattens the driver term across the span
xv1p local mid_p local vss sky130_fd_pr__nfet_01v8 w=3.47 l=3 ad=1.0063 as=1.0063 pd=7.52 ps=7.52
* The small output varactor cancels the shorter step that a heavy inner node
* shows after a slow input.
xv2p local out_p local vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N SIDE
xn1n mid_n in_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp1n mid_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn2n out_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp2n out_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xv1n local mid_n local vss sky130_fd_pr__nfet_01v8 w=3.47 l=3 ad=1.0063 as=1.0063 pd=7.52 ps=7.52
xv2n local out_n local vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CROSS-COUPLED KEEPERS
* 1u: averages the P and N edges
xkn1 out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp1 out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xkn2 out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 0.7u: the inner varactor loads the falling node more than the rising one, and
* these keepers hold the rising and falling steps together
xkn3 mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xkp3 mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xkn4 mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xkp4 mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
.ends
