Unit step of the lead and lag delay stages over the trim span, after a lead and a lag driver

* SUPPLY AND CONTROL
.param span = 0.5
.csparam top = {span*vdd}
vsupply vdd 0 {vdd}
vmeter_lead vdd vdd_lead 0
vmeter_lag vdd vdd_lag 0
vtrim trim 0 0
rtrim trim vctrl 50
* Decoupling keeps the few stages here from moving their own vctrl at each
* edge, so the figures are the stages' own. The disturbance on the tree's vctrl
* belongs to the dac bench.
xdecouple vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* LO SOURCE, 960 MHz
.param period = {1/960e6}
.param edge = 60p
vlo_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlo_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlo_p source_p in_p 50
rlo_n source_n in_n 50

* STAGE INPUT AS A LOAD
.subckt stage_input in_p in_n vdd vss
xn_p open_p in_p vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_p open_p in_p vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn_n open_n in_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xp_n open_n in_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends

* DRIVERS
xfirst in_p in_n first_p first_n vctrl vdd 0 stage_lead
xdrive_lead first_p first_n drive_lead_p drive_lead_n vctrl vdd 0 stage_lead
xdrive_lag first_p first_n drive_lag_p drive_lag_n vctrl vdd 0 stage_lag

* STAGES UNDER TEST
* Each driver feeds a lead and a lag stage, as at a branch of the tree. The
* pair after the driving lead stage has its own supplies for the current figures.
xlead drive_lead_p drive_lead_n lead_p lead_n vctrl vdd_lead 0 stage_lead
xlag drive_lead_p drive_lead_n lag_p lag_n vctrl vdd_lag 0 stage_lag
xlead2 drive_lag_p drive_lag_n lead2_p lead2_n vctrl vdd 0 stage_lead
xlag2 drive_lag_p drive_lag_n lag2_p lag2_n vctrl vdd 0 stage_lag

* NEXT AND FAR STAGES
xlead_next lead_p lead_n lead_next_p lead_next_n vctrl vdd 0 stage_lead
xlag_next lag_p lag_n lag_next_p lag_next_n vctrl vdd 0 stage_lead
xlead2_next lead2_p lead2_n lead2_next_p lead2_next_n vctrl vdd 0 stage_lead
xlag2_next lag2_p lag2_n lag2_next_p lag2_next_n vctrl vdd 0 stage_lead
xlead_far lead_next_p lead_next_n lead_far_p lead_far_n vctrl vdd 0 stage_lead
xlag_far lag_next_p lag_next_n lag_far_p lag_far_n vctrl vdd 0 stage_lead
xlead2_far lead2_next_p lead2_next_n lead2_far_p lead2_far_n vctrl vdd 0 stage_lead
xlag2_far lag2_next_p lag2_next_n lag2_far_p lag2_far_n vctrl vdd 0 stage_lead

* SECOND INPUTS
xload_lead lead_p lead_n vdd 0 stage_input
xload_lag lag_p lag_n vdd 0 stage_input
xload_lead2 lead2_p lead2_n vdd 0 stage_input
xload_lag2 lag2_p lag2_n vdd 0 stage_input
xload_lead_next lead_next_p lead_next_n vdd 0 stage_input
xload_lag_next lag_next_p lag_next_n vdd 0 stage_input
xload_lead2_next lead2_next_p lead2_next_n vdd 0 stage_input
xload_lag2_next lag2_next_p lag2_next_n vdd 0 stage_input
xload_lead_far1 lead_far_p lead_far_n vdd 0 stage_input
xload_lead_far2 lead_far_p lead_far_n vdd 0 stage_input
xload_lag_far1 lag_far_p lag_far_n vdd 0 stage_input
xload_lag_far2 lag_far_p lag_far_n vdd 0 stage_input
xload_lead2_far1 lead2_far_p lead2_far_n vdd 0 stage_input
xload_lead2_far2 lead2_far_p lead2_far_n vdd 0 stage_input
xload_lag2_far1 lag2_far_p lag2_far_n vdd 0 stage_input
xload_lag2_far2 lag2_far_p lag2_far_n vdd 0 stage_input

.control
set num_threads=1
let points = 65
let step_rise = vector(points)
let step_fall = vector(points)
let driver_rise = vector(points)
let driver_fall = vector(points)
let output_rise = vector(points)
let output_fall = vector(points)
let carry_rise = vector(points)
let carry_fall = vector(points)
let current_lead = vector(points)
let current_lag = vector(points)
let control = vector(points)

* SWEEP OF THE TRIM SPAN
* Both edges are read at the second LO edge, the falling one on the P side and
* the rising one on the N side. The first LO edge sets every node as in steady
* state, and the stage is symmetric, so this pair stands for both edges of a
* period at half the run length. The first edge after the operating point reads
* the rising step up to 0.7 ps off.
let k = 0
while k < points
  let level = top*k/(points-1)
  alter vtrim dc = $&level
  save v(vdd) v(trim) i(vmeter_lead) i(vmeter_lag)
  save v(drive_lead_p) v(drive_lag_p) v(lead_p) v(lag_p) v(lead_next_p) v(lag_next_p) v(lead_far_p) v(lag_far_p) v(lead2_far_p) v(lag2_far_p)
  save v(drive_lead_n) v(drive_lag_n) v(lead_n) v(lag_n) v(lead_next_n) v(lag_next_n) v(lead_far_n) v(lag_far_n) v(lead2_far_n) v(lag2_far_n)
  tran 5p 1.45n
  let half = v(vdd)[0]/2
  let const.control[k] = v(trim)[0]

  meas tran input_rise when v(drive_lead_n)=$&half rise=1
  meas tran input_fall when v(drive_lead_p)=$&half fall=1
  meas tran input2_rise when v(drive_lag_n)=$&half rise=1
  meas tran input2_fall when v(drive_lag_p)=$&half fall=1
  let start_rise = input_rise
  let start_fall = input_fall
  let start2_rise = input2_rise
  let start2_fall = input2_fall
  meas tran lead_rise when v(lead_n)=$&half rise=1 td=$&start_rise
  meas tran lag_rise when v(lag_n)=$&half rise=1 td=$&start_rise
  meas tran lead_fall when v(lead_p)=$&half fall=1 td=$&start_fall
  meas tran lag_fall when v(lag_p)=$&half fall=1 td=$&start_fall
  meas tran lead_next_rise when v(lead_next_n)=$&half rise=1 td=$&start_rise
  meas tran lag_next_rise when v(lag_next_n)=$&half rise=1 td=$&start_rise
  meas tran lead_next_fall when v(lead_next_p)=$&half fall=1 td=$&start_fall
  meas tran lag_next_fall when v(lag_next_p)=$&half fall=1 td=$&start_fall
  meas tran lead_far_rise when v(lead_far_n)=$&half rise=1 td=$&start_rise
  meas tran lag_far_rise when v(lag_far_n)=$&half rise=1 td=$&start_rise
  meas tran lead_far_fall when v(lead_far_p)=$&half fall=1 td=$&start_fall
  meas tran lag_far_fall when v(lag_far_p)=$&half fall=1 td=$&start_fall
  meas tran lead2_far_rise when v(lead2_far_n)=$&half rise=1 td=$&start2_rise
  meas tran lag2_far_rise when v(lag2_far_n)=$&half rise=1 td=$&start2_rise
  meas tran lead2_far_fall when v(lead2_far_p)=$&half fall=1 td=$&start2_fall
  meas tran lag2_far_fall when v(lag2_far_p)=$&half fall=1 td=$&start2_fall
  meas tran window_start when v(drive_lead_p)=$&half rise=1
  let window_begin = window_start
  let window_end = window_start + 1/960e6
  meas tran supply_lead avg i(vmeter_lead) from=$&window_begin to=$&window_end
  meas tran supply_lag avg i(vmeter_lag) from=$&window_begin to=$&window_end

* The step is taken two stages downstream, where the slew carried past the lag stage has settled into the step as the tree sees it.
  let const.step_rise[k] = (lag_far_rise - lead_far_rise)*1e12
  let const.step_fall[k] = (lag_far_fall - lead_far_fall)*1e12
  let const.driver_rise[k] = (lag2_far_rise - lead2_far_rise)*1e12
  let const.driver_fall[k] = (lag2_far_fall - lead2_far_fall)*1e12
  let const.output_rise[k] = (lag_rise - lead_rise)*1e12
  let const.output_fall[k] = (lag_fall - lead_fall)*1e12
  let const.carry_rise[k] = ((lag_next_rise - lag_rise) - (lead_next_rise - lead_rise))*1e12
  let const.carry_fall[k] = ((lag_next_fall - lag_fall) - (lead_next_fall - lead_fall))*1e12
  let const.current_lead[k] = supply_lead*1e6
  let const.current_lag[k] = supply_lag*1e6
  destroy all
  let k = k + 1
end

* FIGURES
setplot const
let step = (step_rise + step_fall)/2
let vtop = control[points-1]
let spacing = vtop/(points-1)
let local = abs(step[1,points-1] - step[0,points-2])/spacing
let average = abs(step[points-1] - step[0])/vtop
let dead = local lt average/10
let middle = floor((points-1)/2)

let delta_min = step[points-1]
let delta_max = step[0]
let rise_fall = vecmax(abs(step_rise - step_fall))
let output_rise_fall = vecmax(abs(output_rise - output_fall))
let dead_pct = 100*mean(dead)
let ratio = vecmax(local)/average
let carry = carry_rise[middle]
let carry_falling = carry_fall[middle]
let driver_rise_diff = vecmax(abs(driver_rise - step_rise))
let driver_fall_diff = vecmax(abs(driver_fall - step_fall))
let driver_diff = driver_rise_diff
if driver_fall_diff > driver_diff
  let driver_diff = driver_fall_diff
end
let idd_lead = vecmax(current_lead)
let idd_lag = vecmax(current_lag)

echo "vtop_v = $&vtop"
echo "delta_min_ps = $&delta_min"
echo "delta_max_ps = $&delta_max"
echo "rise_fall_diff_ps = $&rise_fall"
echo "dead_code_pct = $&dead_pct"
echo "slope_ratio = $&ratio"
echo "driver_diff_ps = $&driver_diff"
echo "idd_lead_ua = $&idd_lead"
echo "idd_lag_ua = $&idd_lag"
echo "carry_ps = $&carry"
echo "carry_fall_ps = $&carry_falling"
echo "output_rise_fall_diff_ps = $&output_rise_fall"
print control step step_rise step_fall driver_rise driver_fall current_lead current_lag
.endc

.end
