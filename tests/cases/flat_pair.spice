* Two lag stages in a chain, flat, with inner nets named as an extractor writes them
.subckt pair in_p in_n out_p out_n vctrl vdd vss
X0 xfirst_mid_p in_p vss vss sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=0.15
X1 xfirst_mid_p in_p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.508 pd=10.98 as=1.508 ps=10.98 w=5.2 l=0.15
X2 vss xfirst_mid_p first_p vss sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=0.15
X3 first_p xfirst_mid_p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.508 pd=10.98 as=1.508 ps=10.98 w=5.2 l=0.15
X4 vss xfirst_mid_p xfirst_mid_n vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=0.15
X5 vctrl xfirst_mid_p vctrl vss sky130_fd_pr__nfet_01v8 ad=0.9483 pd=7.12 as=0.9483 ps=7.12 w=3.27 l=3
X6 xsecond_mid_p first_p vss vss sky130_fd_pr__nfet_01v8 ad=0.377 pd=3.18 as=0.377 ps=3.18 w=1.3 l=0.15
X7 vss first_p xsecond_mid_p vss sky130_fd_pr__nfet_01v8 ad=0.377 pd=3.18 as=0.377 ps=3.18 w=1.3 l=0.15
X8 xsecond_mid_p first_p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.508 pd=10.98 as=1.508 ps=10.98 w=5.2 l=0.15
X9 xsecond_mid_n xsecond_mid_p vss vss sky130_fd_pr__nfet_01v8 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=0.15
X10 out_p xsecond_mid_p vss vss sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=0.15
X11 vdd xsecond_mid_p out_p vdd sky130_fd_pr__pfet_01v8 ad=1.508 pd=10.98 as=1.508 ps=10.98 w=5.2 l=0.15
C0 xfirst_mid_p vss 2.1e-15
C1 first_p xsecond_mid_p 3.4e-16
.ends pair
