* MIXER-SWITCH LOADS
* 23.5u x 0.15u takes 30 fF of gate charge over the swing at tt
.subckt mixer_loads ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 vss
xload_p0 vss ph_p0 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p1 vss ph_p1 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p2 vss ph_p2 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p3 vss ph_p3 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p4 vss ph_p4 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p5 vss ph_p5 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p6 vss ph_p6 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_p7 vss ph_p7 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n0 vss ph_n0 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n1 vss ph_n1 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n2 vss ph_n2 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n3 vss ph_n3 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n4 vss ph_n4 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n5 vss ph_n5 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n6 vss ph_n6 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xload_n7 vss ph_n7 vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
.ends
