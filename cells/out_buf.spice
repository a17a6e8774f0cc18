.subckt out_buf in_p in_n out_p out_n vctrl vdd vss

* TREE-STAGE COPY
* A whole lead stage with its keepers and its varactors on the live vctrl, so a lag leaf's slow
* edge is carried here as it is into the next tree stage.
xcopy in_p in_n copy_p copy_n vctrl vdd vss stage_lead

* COPY LOAD
* 2.6u / 5.2u: each copy output sees two stage inputs, the driver and a dummy, as in the tree
xn_drive_p drive_p copy_p vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_drive_p drive_p copy_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_dummy_p dummy_p copy_p vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_dummy_p dummy_p copy_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_drive_n drive_n copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_drive_n drive_n copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_dummy_n dummy_n copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_dummy_n dummy_n copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* DRIVER CROSS-COUPLING
* A tree stage passes the small slew left by a lag edge on to the stage after it, and the drivers
* alone pass on less. This pair and the one at the outputs make up the rest.
* 1u: falling output edges. The match at ss_cold is steep in this width, so it must not be
* trimmed for current.
xn_drive_cross_p drive_n drive_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_drive_cross_p drive_n drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_drive_cross_n drive_p drive_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_drive_cross_n drive_p drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT DRIVERS
* 2.3u / 5.8u: 20 to 80 % edges of 42 ps falling and 64 ps rising into the 30 fF mixer switch at
* tt. The pfet is wide against the nfet to lift the duty cycle that the tree stages leave low at
* ss_cold.
xn_out_p out_p drive_p vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
xp_out_p out_p drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18
xn_out_n out_n drive_n vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
xp_out_n out_n drive_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18

* OUTPUT CROSS-COUPLING
* 1.65u: rising output edges
xn_cross_p out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
* 0.42u: a wider pfet costs current and adds little to the carry
xp_cross_p out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_cross_n out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xp_cross_n out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
