.subckt phase_tree in_p in_n vctrl leaf_p0 leaf_p1 leaf_p2 leaf_p3 leaf_p4 leaf_p5 leaf_p6 leaf_p7 leaf_n0 leaf_n1 leaf_n2 leaf_n3 leaf_n4 leaf_n5 leaf_n6 leaf_n7 rep rep_n grd grd_n ref ref_n vdd vss

* INPUT STAGE
* The first lag stage's step depends on the edge that drives it, and the receiver's edge is
* unlike a tree stage's, so a lead stage drives the tree.
xinput in_p in_n root_p root_n vctrl vdd vss stage_lead

* LEVEL 1, FOUR STAGES A CHAIN
xbranch0_1 root_p root_n branch0_1_p branch0_1_n vctrl vdd vss stage_lead
xbranch0_2 branch0_1_p branch0_1_n branch0_2_p branch0_2_n vctrl vdd vss stage_lead
xbranch0_3 branch0_2_p branch0_2_n branch0_3_p branch0_3_n vctrl vdd vss stage_lead
xbranch0_4 branch0_3_p branch0_3_n branch0_4_p branch0_4_n vctrl vdd vss stage_lead

xbranch1_1 root_p root_n branch1_1_p branch1_1_n vctrl vdd vss stage_lag
xbranch1_2 branch1_1_p branch1_1_n branch1_2_p branch1_2_n vctrl vdd vss stage_lag
xbranch1_3 branch1_2_p branch1_2_n branch1_3_p branch1_3_n vctrl vdd vss stage_lag
xbranch1_4 branch1_3_p branch1_3_n branch1_4_p branch1_4_n vctrl vdd vss stage_lag

* LEVEL 2, TWO STAGES A CHAIN
xbranch00_1 branch0_4_p branch0_4_n branch00_1_p branch00_1_n vctrl vdd vss stage_lead
xbranch00_2 branch00_1_p branch00_1_n branch00_2_p branch00_2_n vctrl vdd vss stage_lead
xbranch01_1 branch0_4_p branch0_4_n branch01_1_p branch01_1_n vctrl vdd vss stage_lag
xbranch01_2 branch01_1_p branch01_1_n branch01_2_p branch01_2_n vctrl vdd vss stage_lag

xbranch10_1 branch1_4_p branch1_4_n branch10_1_p branch10_1_n vctrl vdd vss stage_lead
xbranch10_2 branch10_1_p branch10_1_n branch10_2_p branch10_2_n vctrl vdd vss stage_lead
xbranch11_1 branch1_4_p branch1_4_n branch11_1_p branch11_1_n vctrl vdd vss stage_lag
xbranch11_2 branch11_1_p branch11_1_n branch11_2_p branch11_2_n vctrl vdd vss stage_lag

* LEVEL 3, ONE STAGE TO EACH LEAF
xleaf0 branch00_2_p branch00_2_n leaf_p0 leaf_n0 vctrl vdd vss stage_lead
xleaf1 branch00_2_p branch00_2_n leaf_p1 leaf_n1 vctrl vdd vss stage_lag
xleaf2 branch01_2_p branch01_2_n leaf_p2 leaf_n2 vctrl vdd vss stage_lead
xleaf3 branch01_2_p branch01_2_n leaf_p3 leaf_n3 vctrl vdd vss stage_lag
xleaf4 branch10_2_p branch10_2_n leaf_p4 leaf_n4 vctrl vdd vss stage_lead
xleaf5 branch10_2_p branch10_2_n leaf_p5 leaf_n5 vctrl vdd vss stage_lag
xleaf6 branch11_2_p branch11_2_n leaf_p6 leaf_n6 vctrl vdd vss stage_lead
xleaf7 branch11_2_p branch11_2_n leaf_p7 leaf_n7 vctrl vdd vss stage_lag

* CALIBRATION TAPS
xreplica leaf_p7 leaf_n7 rep rep_n vctrl vdd vss stage_lag
* The guard sits on leaf 4, at 5 steps, where no threshold of it meets one of pd_early.
xguard leaf_p4 leaf_n4 grd grd_n vctrl vdd vss stage_lag
* The reference takes leaf 0 with P and N swapped, so its rising edge follows the falling edge of leaf_p0.
xreference leaf_n0 leaf_p0 ref ref_n vctrl vdd vss stage_lead

* DUMMY INPUTS
* Every stage output carries two stage inputs. Where the tree has fewer, an input inverter of the stage's size fills in.
* An open inverter draws more Miller charge than a stage input, and a lag stage's input the least, because
* its inner node barely moves while the edge passes. The dummies inside the level-1 lead chain are therefore
* narrower, so that its nodes carry the load of the lag chain's, and so are those on the leaves, so that the
* leaves without a tap match the guard's and the replica's leaves. The taps' outputs take no dummy: each drives its copy in the detector and about 100 um of
* wire to it, the load of a second stage input, and a dummy there made the replica's step 0.7 to 1.8 ps long.
xdummy_branch0_1_p branch0_1_p vdd vss tree_input_level1
xdummy_branch0_1_n branch0_1_n vdd vss tree_input_level1
xdummy_branch0_2_p branch0_2_p vdd vss tree_input_level1
xdummy_branch0_2_n branch0_2_n vdd vss tree_input_level1
xdummy_branch0_3_p branch0_3_p vdd vss tree_input_level1
xdummy_branch0_3_n branch0_3_n vdd vss tree_input_level1
xdummy_branch1_1_p branch1_1_p vdd vss tree_input
xdummy_branch1_1_n branch1_1_n vdd vss tree_input
xdummy_branch1_2_p branch1_2_p vdd vss tree_input
xdummy_branch1_2_n branch1_2_n vdd vss tree_input
xdummy_branch1_3_p branch1_3_p vdd vss tree_input
xdummy_branch1_3_n branch1_3_n vdd vss tree_input
xdummy_branch00_1_p branch00_1_p vdd vss tree_input
xdummy_branch00_1_n branch00_1_n vdd vss tree_input
xdummy_branch01_1_p branch01_1_p vdd vss tree_input
xdummy_branch01_1_n branch01_1_n vdd vss tree_input
xdummy_branch10_1_p branch10_1_p vdd vss tree_input
xdummy_branch10_1_n branch10_1_n vdd vss tree_input
xdummy_branch11_1_p branch11_1_p vdd vss tree_input
xdummy_branch11_1_n branch11_1_n vdd vss tree_input
xdummy_leaf1_p leaf_p1 vdd vss tree_input_leaf
xdummy_leaf1_n leaf_n1 vdd vss tree_input_leaf
xdummy_leaf2_p leaf_p2 vdd vss tree_input_leaf
xdummy_leaf2_n leaf_n2 vdd vss tree_input_leaf
xdummy_leaf3_p leaf_p3 vdd vss tree_input_leaf
xdummy_leaf3_n leaf_n3 vdd vss tree_input_leaf
xdummy_leaf5_p leaf_p5 vdd vss tree_input_leaf
xdummy_leaf5_n leaf_n5 vdd vss tree_input_leaf
xdummy_leaf6_p leaf_p6 vdd vss tree_input_leaf
xdummy_leaf6_n leaf_n6 vdd vss tree_input_leaf

.ends

* INPUT INVERTER OF A TREE STAGE, OUTPUT OPEN
.subckt tree_input in vdd vss
xn open in vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp open in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends

* 0.94 times the width: the level-1 lead chain, beside three lag-driven nodes in a row
.subckt tree_input_level1 in vdd vss
xn open in vss vss sky130_fd_pr__nfet_01v8 w=2.44 l=0.15 ad=0.7076 as=0.7076 pd=5.46 ps=5.46
xp open in vdd vdd sky130_fd_pr__pfet_01v8 w=4.89 l=0.15 ad=1.4181 as=1.4181 pd=10.36 ps=10.36
.ends

* 0.95 times the width: a leaf without a tap stage
.subckt tree_input_leaf in vdd vss
xn open in vss vss sky130_fd_pr__nfet_01v8 w=2.47 l=0.15 ad=0.7163 as=0.7163 pd=5.52 ps=5.52
xp open in vdd vdd sky130_fd_pr__pfet_01v8 w=4.94 l=0.15 ad=1.4326 as=1.4326 pd=10.46 ps=10.46
.ends
