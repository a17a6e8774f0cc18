Phase detector: wrap case and carried slew
.param period={1/960e6}
.param unit={1.5*period/8}
.param td_ref={period/2}
.param td_rep={8*unit}
.param td_grd={4*unit}
.param edge=100p

* SOURCES
* Each input comes through a lead stage from a pulse pair, so its edges are tree edges.
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/4}
vref_p ref_src_p 0 pulse(0 {vdd} {td_ref} {edge} {edge} {period/2-edge} {period})
vref_n ref_src_n 0 pulse({vdd} 0 {td_ref} {edge} {edge} {period/2-edge} {period})
vrep_p rep_src_p 0 pulse(0 {vdd} {td_rep} {edge} {edge} {period/2-edge} {period})
vrep_n rep_src_n 0 pulse({vdd} 0 {td_rep} {edge} {edge} {period/2-edge} {period})
vgrd_p grd_src_p 0 pulse(0 {vdd} {td_grd} {edge} {edge} {period/2-edge} {period})
vgrd_n grd_src_n 0 pulse({vdd} 0 {td_grd} {edge} {edge} {period/2-edge} {period})
rref_p ref_src_p ref_in_p 50
rref_n ref_src_n ref_in_n 50
rrep_p rep_src_p rep_in_p 50
rrep_n rep_src_n rep_in_n 50
rgrd_p grd_src_p grd_in_p 50
rgrd_n grd_src_n grd_in_n 50

* DRIVERS
* For the carry case the replica input comes through a lag stage and the guard input through a lead
* stage from the same source, each beside a tree stage that takes the same edge.
xdrive_ref ref_in_p ref_in_n ref ref_n vmid vdd 0 stage_lead
xdrive_rep rep_in_p rep_in_n rep rep_n vmid vdd 0 stage_lead
xdrive_grd grd_in_p grd_in_n grd grd_n vmid vdd 0 stage_lead
xtree_ref ref ref_n tree_ref tree_ref_n vmid vdd 0 stage_lead
xtree_rep rep rep_n tree_rep tree_rep_n vmid vdd 0 stage_lead
xtree_grd grd grd_n tree_grd tree_grd_n vmid vdd 0 stage_lead

xdut rep grd ref pd_early pd_guard vdd 0 phase_det

* CARRY CASE
vc_p c_src_p 0 pulse(0 {vdd} {period/10} {edge} {edge} {period/2-edge} {period})
vc_n c_src_n 0 pulse({vdd} 0 {period/10} {edge} {edge} {period/2-edge} {period})
rc_p c_src_p c_in_p 50
rc_n c_src_n c_in_n 50
xcarry_lag c_in_p c_in_n c_lag c_lag_n vmid vdd 0 stage_lag
xcarry_lead c_in_p c_in_n c_lead c_lead_n vmid vdd 0 stage_lead
xcarry_pd c_lag c_lead ref carry_early carry_guard vdd 0 phase_det
xtree_lag c_lag c_lag_n tree_lag tree_lag_n vmid vdd 0 stage_lead
xtree_lead c_lead c_lead_n tree_lead tree_lead_n vmid vdd 0 stage_lead
* second stage input on each complement, as the tree gives it
xn_lag_n dummy_lag c_lag_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_lag_n dummy_lag c_lag_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_lead_n dummy_lead c_lead_n 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_lead_n dummy_lead c_lead_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xload_early pd_early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2
xload_guard pd_guard 0 0 vdd vdd guard_logic sky130_fd_sc_hd__buf_2

.tran 1p {6*period}

.control
set num_threads=1
op
let supply = v(vdd)
let middle = supply / 2
set middle = $&middle
let period = 1/960e6
let unit = 1.5 * period / 8
let stop = 6 * period
let sample = 5.9 * period
set sample = $&sample

* WRAP CASE, 8 STEPS = 1.5 PERIODS
tran 1p $&stop
meas tran early_wrap find v(pd_early) at=$sample
meas tran guard_wrap find v(pd_guard) at=$sample
let wrap_reads_large = ((guard_wrap gt $middle) + (early_wrap lt $middle)) gt 0
echo "wrap_reads_large = $&wrap_reads_large"

* CARRIED SLEW
* A lag and a lead stage take one edge. Each drives a detector input and a tree stage, and the
* carry is the extra delay after the lag edge, in the detector's copy less that in the tree stage.
meas tran lag_edge when v(c_lag)=$middle rise=4
meas tran lead_edge when v(c_lead)=$middle rise=4
meas tran copy_after_lag when v(xcarry_pd.rep_copy)=$middle rise=4
meas tran copy_after_lead when v(xcarry_pd.grd_copy)=$middle rise=4
meas tran tree_after_lag when v(tree_lag)=$middle rise=4
meas tran tree_after_lead when v(tree_lead)=$middle rise=4
let carry_pd = (copy_after_lag - lag_edge) - (copy_after_lead - lead_edge)
let carry_tree = (tree_after_lag - lag_edge) - (tree_after_lead - lead_edge)
let carry_pd_ps = carry_pd * 1e12
let carry_tree_ps = carry_tree * 1e12
let carry_diff_ps = abs(carry_pd - carry_tree) * 1e12
echo "carry_pd_ps = $&carry_pd_ps"
echo "carry_tree_ps = $&carry_tree_ps"
echo "carry_diff_ps = $&carry_diff_ps"
.endc
.end
