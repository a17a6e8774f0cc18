Unit step of the lead and lag delay stages over the trim span

* SUPPLY AND CONTROL
.param span = 0.5
.param fraction = 0
vsupply vdd 0 {vdd}
vtrim trim 0 {fraction*span*vdd}
rtrim trim vctrl 50

* LO SOURCE, 960 MHz
.param period = {1/960e6}
.param edge = 60p
vlo_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlo_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlo_p source_p in_p 50
rlo_n source_n in_n 50

* DRIVERS
xdrive1 in_p in_n drive1_p drive1_n vctrl vdd 0 stage_lead
xdrive2 drive1_p drive1_n drive_p drive_n vctrl vdd 0 stage_lead
xdrive2_twin drive1_p drive1_n spare1_p spare1_n vctrl vdd 0 stage_lead

* STAGES UNDER TEST
xlead drive_p drive_n lead_p lead_n vctrl vdd 0 stage_lead
xlag drive_p drive_n lag_p lag_n vctrl vdd 0 stage_lag

* FIRST STAGES AFTER THE LEAD AND THE LAG
xlead_next lead_p lead_n lead_next_p lead_next_n vctrl vdd 0 stage_lead
xlead_twin lead_p lead_n spare2_p spare2_n vctrl vdd 0 stage_lead
xlag_next lag_p lag_n lag_next_p lag_next_n vctrl vdd 0 stage_lead
xlag_twin lag_p lag_n spare3_p spare3_n vctrl vdd 0 stage_lead

* SECOND STAGES AND THEIR LOADS
xlead_far lead_next_p lead_next_n lead_far_p lead_far_n vctrl vdd 0 stage_lead
xlead_far_twin lead_next_p lead_next_n spare4_p spare4_n vctrl vdd 0 stage_lead
xlag_far lag_next_p lag_next_n lag_far_p lag_far_n vctrl vdd 0 stage_lead
xlag_far_twin lag_next_p lag_next_n spare5_p spare5_n vctrl vdd 0 stage_lead
xlead_load1 lead_far_p lead_far_n spare6_p spare6_n vctrl vdd 0 stage_lead
xlead_load2 lead_far_p lead_far_n spare7_p spare7_n vctrl vdd 0 stage_lead
xlag_load1 lag_far_p lag_far_n spare8_p spare8_n vctrl vdd 0 stage_lead
xlag_load2 lag_far_p lag_far_n spare9_p spare9_n vctrl vdd 0 stage_lead

.control
set num_threads=1
let points = 17
let step_rise = vector(points)
let step_fall = vector(points)
let output_rise = vector(points)
let output_fall = vector(points)
let carry_rise = vector(points)
let carry_fall = vector(points)
let control = vector(points)

* SWEEP OF THE TRIM SPAN
let k = 0
while k < points
  let position = k/(points-1)
  alterparam fraction = $&position
  reset
  save v(vdd) v(trim) v(drive_p) v(lead_p) v(lag_p) v(lead_next_p) v(lag_next_p) v(lead_far_p) v(lag_far_p)
  tran 2p 5.6n 2.8n
  let half = v(vdd)[0]/2
  let const.control[k] = v(trim)[0]

  meas tran input_rise when v(drive_p)=$&half rise=1 td=3n
  meas tran input_fall when v(drive_p)=$&half fall=1 td=3n
  let start_rise = input_rise
  let start_fall = input_fall
  meas tran lead_rise when v(lead_p)=$&half rise=1 td=$&start_rise
  meas tran lag_rise when v(lag_p)=$&half rise=1 td=$&start_rise
  meas tran lead_fall when v(lead_p)=$&half fall=1 td=$&start_fall
  meas tran lag_fall when v(lag_p)=$&half fall=1 td=$&start_fall
  meas tran lead_next_rise when v(lead_next_p)=$&half rise=1 td=$&start_rise
  meas tran lag_next_rise when v(lag_next_p)=$&half rise=1 td=$&start_rise
  meas tran lead_next_fall when v(lead_next_p)=$&half fall=1 td=$&start_fall
  meas tran lag_next_fall when v(lag_next_p)=$&half fall=1 td=$&start_fall
  meas tran lead_far_rise when v(lead_far_p)=$&half rise=1 td=$&start_rise
  meas tran lag_far_rise when v(lag_far_p)=$&half rise=1 td=$&start_rise
  meas tran lead_far_fall when v(lead_far_p)=$&half fall=1 td=$&start_fall
  meas tran lag_far_fall when v(lag_far_p)=$&half fall=1 td=$&start_fall

* The step is taken two stages downstream, where the slew carried past the lag stage has settled into the step as the tree sees it.
  let const.step_rise[k] = (lag_far_rise - lead_far_rise)*1e12
  let const.step_fall[k] = (lag_far_fall - lead_far_fall)*1e12
  let const.output_rise[k] = (lag_rise - lead_rise)*1e12
  let const.output_fall[k] = (lag_fall - lead_fall)*1e12
  let const.carry_rise[k] = ((lag_next_rise - lag_rise) - (lead_next_rise - lead_rise))*1e12
  let const.carry_fall[k] = ((lag_next_fall - lag_fall) - (lead_next_fall - lead_fall))*1e12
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

echo "vtop_v = $&vtop"
echo "delta_min_ps = $&delta_min"
echo "delta_max_ps = $&delta_max"
echo "rise_fall_diff_ps = $&rise_fall"
echo "dead_code_pct = $&dead_pct"
echo "slope_ratio = $&ratio"
echo "carry_ps = $&carry"
echo "carry_fall_ps = $&carry_falling"
echo "output_rise_fall_diff_ps = $&output_rise_fall"
print step step_rise step_fall output_rise output_fall
.endc

.end
