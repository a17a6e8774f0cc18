.subckt phase_det rep rep_n grd grd_n ref ref_n vctrl half pd_early pd_guard vdd vss

* INPUT COPIES
* Each tap pair enters a tree stage on the live vctrl, and each copy output carries two stage inputs,
* so the slew carried past a lag edge matches the tree's.
xrep_copy rep rep_n rep_copy rep_copy_n vctrl vdd vss stage_lead
xgrd_copy grd grd_n grd_copy grd_copy_n vctrl vdd vss stage_lead
xref_copy ref ref_n ref_copy ref_copy_n vctrl vdd vss stage_lead

* COPY LOADS
* 2.6u / 5.2u: one tree-stage input each
xn_rep_ramp rep_fall rep_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_rep_ramp rep_fall rep_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_rep_clock rep_clock_b rep_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_rep_clock rep_clock_b rep_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_rep_dummy1 rep_dummy1 rep_copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_rep_dummy1 rep_dummy1 rep_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_rep_dummy2 rep_dummy2 rep_copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_rep_dummy2 rep_dummy2 rep_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_grd_ramp grd_fall grd_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_grd_ramp grd_fall grd_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_grd_clock grd_clock_b grd_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_grd_clock grd_clock_b grd_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_grd_dummy1 grd_dummy1 grd_copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_grd_dummy1 grd_dummy1 grd_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_grd_dummy2 grd_dummy2 grd_copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_grd_dummy2 grd_dummy2 grd_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_ref_ramp ref_fall ref_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_ref_ramp ref_fall ref_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_ref_clock ref_clock_b ref_copy vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_ref_clock ref_clock_b ref_copy vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_ref_dummy1 ref_dummy1 ref_copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_ref_dummy1 ref_dummy1 ref_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_ref_dummy2 ref_dummy2 ref_copy_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_ref_dummy2 ref_dummy2 ref_copy_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98

* RAMPS
* 5.6u pull-up into 70 fF: a rising ramp of about 50 ps at tt and 200 ps at ss_cold, so the StrongARM
* still sees the ramps apart while it decides, and decides within half a period at ss_cold
* 10.5u pull-down over a 42u foot: about the strength of one 8.4u device, so a falling replica or
* guard edge just ahead of the reference reads as late
* The feet open once half is set at the end of calibration, so the ramps and the StrongARMs stop
* while the input copies keep switching and the taps stay loaded as during the search.
xn_rep_slow ramp_rep rep_fall foot_rep vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xn_rep_foot foot_rep run vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
xp_rep_slow ramp_rep rep_fall vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xc_rep_ramp ramp_rep vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xn_grd_slow ramp_grd grd_fall foot_grd vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xn_grd_foot foot_grd run vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
xp_grd_slow ramp_grd grd_fall vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xc_grd_ramp ramp_grd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xn_ref_slow ramp_ref ref_fall foot_ref vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xn_ref_foot foot_ref run vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58
xp_ref_slow ramp_ref ref_fall vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xc_ref_ramp ramp_ref vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* RUN ENABLE
xn_run run half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_run run half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SAMPLING CLOCK
* Only the reference path's buffer drives the StrongARMs. The other two are loaded alike at their inputs.
* 3u / 6u: three tails and twelve precharge devices. The 6u foot holds clk high after calibration,
* with every StrongARM resolved and drawing no current.
xn_rep_clock2 rep_clock_spare rep_clock_b clock_foot_rep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_rep_clock_foot clock_foot_rep run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_rep_clock2 rep_clock_spare rep_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_grd_clock2 grd_clock_spare grd_clock_b clock_foot_grd vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_grd_clock_foot clock_foot_grd run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_grd_clock2 grd_clock_spare grd_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn_ref_clock2 clk ref_clock_b clock_foot_ref vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn_ref_clock_foot clock_foot_ref run vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp_ref_clock2 clk ref_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STRONGARMS
* Three StrongARMs in a ring (rep against ref, ref against grd, grd against rep), so every ramp drives
* one left and one right clocked input. The third decision is not used.
* early: set_early falls when ramp_rep is higher, that is when rep's edge came first
* 4u x 0.3u input pair: offset well under a picosecond on the ramps
* LVT latch pairs (pMOS at their 0.35u minimum length): with standard devices a pair near balance sits
* close to both thresholds at ss_cold and regenerates too slowly to resolve before precharge, so the
* latch kept its previous decision over a window of about 0.3 ps.
xtail_early tail_early clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1_early left_early ramp_rep tail_early vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_early right_early ramp_ref tail_early vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1_early set_early reset_early left_early vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2_early reset_early set_early right_early vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_early set_early reset_early vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_early reset_early set_early vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_early set_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2_early reset_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3_early left_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4_early right_early clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* guard: set_guard falls when ramp_ref is higher, that is when ref's edge came first
xtail_guard tail_guard clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1_guard left_guard ramp_ref tail_guard vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_guard right_guard ramp_grd tail_guard vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1_guard set_guard reset_guard left_guard vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2_guard reset_guard set_guard right_guard vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_guard set_guard reset_guard vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_guard reset_guard set_guard vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_guard set_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2_guard reset_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3_guard left_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4_guard right_guard clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* spare: set_spare falls when ramp_grd is higher, that is when grd's edge came first
xtail_spare tail_spare clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin1_spare left_spare ramp_grd tail_spare vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2_spare right_spare ramp_rep tail_spare vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1_spare set_spare reset_spare left_spare vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2_spare reset_spare set_spare right_spare vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1_spare set_spare reset_spare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2_spare reset_spare set_spare vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_spare set_spare clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre2_spare reset_spare clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre3_spare left_spare clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre4_spare right_spare clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ISOLATION
* An inverter after each StrongARM output keeps the held decision off the regenerating nodes, which
* otherwise see the latch's state-dependent load and favour the previous decision.
xn_set_early set_b_early set_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_set_early set_b_early set_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_reset_early reset_b_early reset_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_reset_early reset_b_early reset_early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_set_guard set_b_guard set_guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_set_guard set_b_guard set_guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_reset_guard reset_b_guard reset_guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_reset_guard reset_b_guard reset_guard vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_set_spare set_b_spare set_spare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_set_spare set_b_spare set_spare vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_reset_spare reset_b_spare reset_spare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_reset_spare reset_b_spare reset_spare vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLDING LATCHES
* NOR pairs hold each decision while the StrongARMs precharge
xna_q_early q_early reset_b_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_q_early q_early qb_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_q_early m_q_early reset_b_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb_q_early q_early qb_early m_q_early vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna_qb_early qb_early set_b_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_qb_early qb_early q_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_qb_early m_qb_early set_b_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb_qb_early qb_early q_early m_qb_early vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna_q_guard q_guard reset_b_guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_q_guard q_guard qb_guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_q_guard m_q_guard reset_b_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb_q_guard q_guard qb_guard m_q_guard vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna_qb_guard qb_guard set_b_guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_qb_guard qb_guard q_guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_qb_guard m_qb_guard set_b_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb_qb_guard qb_guard q_guard m_qb_guard vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna_q_spare q_spare reset_b_spare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_q_spare q_spare qb_spare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_q_spare m_q_spare reset_b_spare vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb_q_spare q_spare qb_spare m_q_spare vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna_qb_spare qb_spare set_b_spare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb_qb_spare qb_spare q_spare vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa_qb_spare m_qb_spare set_b_spare vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb_qb_spare qb_spare q_spare m_qb_spare vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* OUTPUTS
xn_out_early pd_early qb_early vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_out_early pd_early qb_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn_out_guard pd_guard qb_guard vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_out_guard pd_guard qb_guard vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn_out_spare pd_spare qb_spare vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_out_spare pd_spare qb_spare vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
