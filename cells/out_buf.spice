.subckt out_buf in out vdd vss

* TREE-STAGE COPY
* 2.6u and 5.2u: the input side of a tree stage, so a lag edge is carried as in the tree
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn2 copy mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp2 copy mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
* 2.1u, not the lead stage's 0.5u: the copy has no N side and no keepers, and this load brings its carry
* closest to a tree stage's over the corners
xv1 vss mid vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xv2 vss copy vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78

* TREE-STAGE LOAD ON THE COPY
xn3 drive copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp3 drive copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_dummy open copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_dummy open copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* OUTPUT DRIVER
* 2.6u and 5.2u: about 40 ps edges into the 30 fF mixer switch at the least current
xn4 out drive vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp4 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends
