Phase detector: timing offset of the replica against the reference
.param period={1/960e6}
.param td_ref={period/2}
.param td_rep={period/2}
.param td_grd={period/4}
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
xdrive_ref ref_in_p ref_in_n ref ref_n vmid vdd 0 stage_lead
xdrive_rep rep_in_p rep_in_n rep rep_n vmid vdd 0 stage_lead
xdrive_grd grd_in_p grd_in_n grd grd_n vmid vdd 0 stage_lead
xtree_ref ref ref_n tree_ref tree_ref_n vmid vdd 0 stage_lead
xtree_rep rep rep_n tree_rep tree_rep_n vmid vdd 0 stage_lead
xtree_grd grd grd_n tree_grd tree_grd_n vmid vdd 0 stage_lead

xdut rep grd ref pd_early pd_guard vdd 0 phase_det

xload_early pd_early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_2
xload_guard pd_guard 0 0 vdd vdd guard_logic sky130_fd_sc_hd__buf_2

.tran 1p {5*period}

.control
set num_threads=1
op
let supply = v(vdd)
let middle = supply / 2
set middle = $&middle
let period = 1/960e6
let stop = 5 * period
let sample = 4.9 * period
let low = period / 2 - 60p
let high = period / 2 + 60p
set stop = $&stop
set sample = $&sample
set low = $&low
set high = $&high

* SEARCH
* The replica's delay is bisected to where pd_early flips, with the guard a quarter period early.
repeat 13
  let trial = ($low + $high) / 2
  set trial = $&trial
  alterparam td_rep = $trial
  reset
  tran 1p $stop
  meas tran early_trial find v(pd_early) at=$sample
  if early_trial gt $middle
    set low = $trial
  else
    set high = $trial
  end
end
let offset_ps = (($low + $high) / 2 - 1 / 1.92e9) * 1e12
echo "offset_ps = $&offset_ps"
.endc
.end
