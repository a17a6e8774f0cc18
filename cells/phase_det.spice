.subckt phase_det rep grd ref pd_early pd_guard vdd vss

* INPUT PATHS
* Each input takes a tree-stage copy under a tree-stage load, then a ramp buffer and a clock buffer.
* The three paths are identical so the copies' delay and the carried slew cancel in the comparison.
* rep
* 0.42u / 0.84u: complement for the copy's N side, small so the input sees close to one stage input
xn_rep_b rep_b rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_rep_b rep_b rep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_copy rep rep_b rep_copy rep_copy_n vss vdd vss stage_lead
* 2.6u / 5.2u: the ramp and clock buffers are the copy's two stage-input loads
xn_rep_ramp rep_fall rep_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_rep_ramp rep_fall rep_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
* 4u / 8u into 200 fF: a rising ramp of about 100 ps, so the StrongARM gains current while it decides.
* Wide devices keep the ramp's own mismatch small beside the offset budget.
xn_rep_slow ramp_rep rep_fall vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_rep_slow ramp_rep rep_fall vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_rep_ramp ramp_rep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn_rep_clock clock_rep rep_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_rep_clock clock_rep rep_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
* 5.2u / 10.4u: two stage inputs on the unused side, as in the tree
xn_rep_dummy rep_dummy rep_copy_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_rep_dummy rep_dummy rep_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
* grd
xn_grd_b grd_b grd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_grd_b grd_b grd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgrd_copy grd grd_b grd_copy grd_copy_n vss vdd vss stage_lead
xn_grd_ramp grd_fall grd_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_grd_ramp grd_fall grd_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_grd_slow ramp_grd grd_fall vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_grd_slow ramp_grd grd_fall vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_grd_ramp ramp_grd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn_grd_clock clock_grd grd_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_grd_clock clock_grd grd_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_grd_dummy grd_dummy grd_copy_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_grd_dummy grd_dummy grd_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38
* ref
xn_ref_b ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ref_b ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref_copy ref ref_b ref_copy ref_copy_n vss vdd vss stage_lead
xn_ref_ramp ref_fall ref_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_ref_ramp ref_fall ref_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_ref_slow ramp_ref ref_fall vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ref_slow ramp_ref ref_fall vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc_ref_ramp ramp_ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xn_ref_clock clock_ref ref_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_ref_clock clock_ref ref_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_ref_dummy ref_dummy ref_copy_n vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xp_ref_dummy ref_dummy ref_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 ad=3.016 as=3.016 pd=21.38 ps=21.38

* SAMPLING CLOCK
* Only the reference path's clock buffer drives the latches; the other two load theirs alike.
* 3u / 6u: drives both StrongARM tails and precharge devices
xn_rep_clock2 clock2_rep clock_rep vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_rep_clock2 clock2_rep clock_rep vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_grd_clock2 clock2_grd clock_grd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_grd_clock2 clock2_grd clock_grd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_ref_clock2 clk clock_ref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp_ref_clock2 clk clock_ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pd_early: left falls when the replica's ramp is higher, i.e. its edge came first
* STRONGARM, EARLY
* 4u x 0.3u input pair: offset well under a picosecond on the ramps
xtail_early tail_early clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1_early dl_early ramp_rep tail_early vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_early dr_early ramp_ref tail_early vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1_early set_early reset_early dl_early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2_early reset_early set_early dr_early vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_early set_early reset_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_early reset_early set_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_early set_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2_early reset_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3_early dl_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4_early dr_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pd_guard: left falls when the reference ramp is higher, i.e. the guard's edge came after it
* STRONGARM, GUARD
xtail_guard tail_guard clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1_guard dl_guard ramp_ref tail_guard vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_guard dr_guard ramp_grd tail_guard vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1_guard set_guard reset_guard dl_guard vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2_guard reset_guard set_guard dr_guard vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_guard set_guard reset_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_guard reset_guard set_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_guard set_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2_guard reset_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3_guard dl_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4_guard dr_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMP LOADS
* The reference ramp drives an input of both StrongARMs, so the replica and guard ramps each
* carry one more input gate, and all three ramps see the same load.
xramp_load_rep vss ramp_rep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xramp_load_grd vss ramp_grd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HOLDING LATCHES
* NAND pairs hold each decision while the StrongARMs precharge
xna_q_early q_early set_early m_q_early vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_q_early m_q_early qb_early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa_q_early q_early set_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb_q_early q_early qb_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_qb_early qb_early reset_early m_qb_early vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_qb_early m_qb_early q_early vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa_qb_early qb_early reset_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb_qb_early qb_early q_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_q_guard q_guard set_guard m_q_guard vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_q_guard m_q_guard qb_guard vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa_q_guard q_guard set_guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb_q_guard q_guard qb_guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna_qb_guard qb_guard reset_guard m_qb_guard vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb_qb_guard m_qb_guard q_guard vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa_qb_guard qb_guard reset_guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb_qb_guard qb_guard q_guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUTS
xn_out_early pd_early qb_early vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_out_early pd_early qb_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn_out_guard pd_guard qb_guard vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_out_guard pd_guard qb_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
