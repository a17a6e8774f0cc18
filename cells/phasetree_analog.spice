.subckt phasetree_analog lo_p lo_n code0 code1 code2 code3 code4 code5 code6 code7 code8 half
+ pd_early pd_guard ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 vdd vss

* RECEIVER
xrx lo_p lo_n rx_p rx_n vdd vss lo_rx

* TREE
xtree rx_p rx_n vctrl leaf_p0 leaf_p1 leaf_p2 leaf_p3 leaf_p4 leaf_p5 leaf_p6 leaf_p7
+ leaf_n0 leaf_n1 leaf_n2 leaf_n3 leaf_n4 leaf_n5 leaf_n6 leaf_n7 rep rep_n grd grd_n ref ref_n vdd vss phase_tree

* TREE WIRE LOADS
* Estimates of the wires between the tree and the blocks it drives. The tree's own wires,
* vctrl along its rows too, come with its extracted netlist.
* about 300 um of metal 2 from the tree to the buffers and the detector
cw_vctrl vctrl vss 30f
* about 30 um from each leaf to its output buffer
cw_leaf_p0 leaf_p0 vss 3f
cw_leaf_n0 leaf_n0 vss 3f
cw_leaf_p1 leaf_p1 vss 3f
cw_leaf_n1 leaf_n1 vss 3f
cw_leaf_p2 leaf_p2 vss 3f
cw_leaf_n2 leaf_n2 vss 3f
cw_leaf_p3 leaf_p3 vss 3f
cw_leaf_n3 leaf_n3 vss 3f
cw_leaf_p4 leaf_p4 vss 3f
cw_leaf_n4 leaf_n4 vss 3f
cw_leaf_p5 leaf_p5 vss 3f
cw_leaf_n5 leaf_n5 vss 3f
cw_leaf_p6 leaf_p6 vss 3f
cw_leaf_n6 leaf_n6 vss 3f
cw_leaf_p7 leaf_p7 vss 3f
cw_leaf_n7 leaf_n7 vss 3f
* about 100 um to the detector inputs
cw_rep rep vss 10f
cw_rep_n rep_n vss 10f
cw_grd grd vss 10f
cw_grd_n grd_n vss 10f
cw_ref ref vss 10f
cw_ref_n ref_n vss 10f

* CALIBRATION
xpd rep rep_n grd grd_n ref ref_n vctrl half pd_early pd_guard vdd vss phase_det
xdac code0 code1 code2 code3 code4 code5 code6 code7 code8 half vctrl vdd vss trim_dac

* OUTPUTS
xbuf0 leaf_p0 leaf_n0 ph_p0 ph_n0 vctrl vdd vss out_buf
xbuf1 leaf_p1 leaf_n1 ph_p1 ph_n1 vctrl vdd vss out_buf
xbuf2 leaf_p2 leaf_n2 ph_p2 ph_n2 vctrl vdd vss out_buf
xbuf3 leaf_p3 leaf_n3 ph_p3 ph_n3 vctrl vdd vss out_buf
xbuf4 leaf_p4 leaf_n4 ph_p4 ph_n4 vctrl vdd vss out_buf
xbuf5 leaf_p5 leaf_n5 ph_p5 ph_n5 vctrl vdd vss out_buf
xbuf6 leaf_p6 leaf_n6 ph_p6 ph_n6 vctrl vdd vss out_buf
xbuf7 leaf_p7 leaf_n7 ph_p7 ph_n7 vctrl vdd vss out_buf
.ends
