.subckt rx_load rx_p rx_n in_p in_n vctrl vdd vss

* INPUT STAGE
xinput rx_p rx_n in_p in_n vctrl vdd vss stage_lead

* FIRST TREE PAIR
xlead in_p in_n lead_p lead_n vctrl vdd vss stage_lead
xlag in_p in_n lag_p lag_n vctrl vdd vss stage_lag

* STAGE LOADS
* Each output of the pair takes two stage inputs (5.2u / 10.4u), as in the tree.
xn_load1 load1 lead_p vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load1 load1 lead_p vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load2 load2 lead_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load2 load2 lead_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load3 load3 lag_p vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load3 load3 lag_p vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
xn_load4 load4 lag_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_load4 load4 lag_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
.ends
