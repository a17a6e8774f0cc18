Slew carried into the output buffer, its duty cycle and its supply current

* LOCK
* vctrl sits at the lock of the corner and band edge, from the calibrations of the real-number
* model at 860 and 960 MHz (model sweeps note), on the DAC fit of each corner's parameter file:
* 0.3413 and 0.4468 V at tt, 0.5154 and 0.6011 V at ss_cold, 0.1546 and 0.3071 V at ff_hot.
* The corner is told by its supply, so a crossing reads at the lock of the corner whose supply
* it has. The drawn tree locks higher, at 0.15 to 0.443 vdd on the first drawing.
.param lock_860={vdd < 1.71 ? 0.5154 : (vdd < 1.89 ? 0.3413 : 0.1546)}
.param lock_960={vdd < 1.71 ? 0.6011 : (vdd < 1.89 ? 0.4468 : 0.3071)}
.param lock={lock_860 + (lock_960 - lock_860) * (flo_mhz - 860) / 100}

* SUPPLIES AND CONTROL
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vtrim trim 0 {lock}
rtrim trim vctrl 50

* LO SOURCE
.param period = {1e-6/flo_mhz}
.csparam lo_period = {period}
.param edge = 60p
vlo_p source_p 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlo_n source_n 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rlo_p source_p in_p 50
rlo_n source_n in_n 50

* DRIVERS
xdrive1 in_p in_n drive1_p drive1_n vctrl vdd 0 stage_lead
xdrive2 drive1_p drive1_n drive_p drive_n vctrl vdd 0 stage_lead
xdrive2_twin drive1_p drive1_n spare1_p spare1_n vctrl vdd 0 stage_lead

* LEAD AND LAG LEAVES
xlead drive_p drive_n lead_p lead_n vctrl vdd 0 stage_lead
xlag drive_p drive_n lag_p lag_n vctrl vdd 0 stage_lag

* BUFFERS ON THE LEAVES
* The buffer after the lead stage's leaf has its own supply for the current figure.
xbuffer_lead lead_p lead_n buffer_lead_p buffer_lead_n vctrl vdd_buffer 0 out_buf
xbuffer_lag lag_p lag_n buffer_lag_p buffer_lag_n vctrl vdd 0 out_buf

* TREE STAGES ON THE SAME LEAVES, THEN BUFFERS
* Each leaf drives its buffer and a tree stage. The carry into the tree stage is read at a buffer
* output too, so both carries include what a buffer adds after them.
xlead_next lead_p lead_n lead_next_p lead_next_n vctrl vdd 0 stage_lead
xlag_next lag_p lag_n lag_next_p lag_next_n vctrl vdd 0 stage_lead
xbuffer_lead_next lead_next_p lead_next_n buffer_lead_next_p buffer_lead_next_n vctrl vdd 0 out_buf
xbuffer_lag_next lag_next_p lag_next_n buffer_lag_next_p buffer_lag_next_n vctrl vdd 0 out_buf
xlead_load lead_next_p lead_next_n spare2_p spare2_n vctrl vdd 0 stage_lead
xlag_load lag_next_p lag_next_n spare3_p spare3_n vctrl vdd 0 stage_lead

* MIXER-SWITCH LOADS
* 23.5u x 0.15u takes 30 fF of gate charge over the swing at tt
xmixer1 0 buffer_lead_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer2 0 buffer_lead_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer3 0 buffer_lag_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer4 0 buffer_lag_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer5 0 buffer_lead_next_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer6 0 buffer_lead_next_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer7 0 buffer_lag_next_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer8 0 buffer_lag_next_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58

.control
set num_threads=1
save v(vdd) v(drive_p) v(lead_p) v(lead_n) v(lag_p) v(lag_n) v(buffer_lead_p) v(buffer_lead_n)
+ v(buffer_lag_p) v(buffer_lag_n) v(buffer_lead_next_p) v(buffer_lag_next_p) vbuffer#branch
let stop = 4n + 3*lo_period + 0.1n
tran 2p $&stop 2.5n
let half = v(vdd)[0]/2
let period = lo_period

* EDGE TIMES
meas tran input_rise when v(drive_p)=$&half rise=1 td=4n
meas tran input_fall when v(drive_p)=$&half fall=1 td=4n
let start_rise = input_rise
let start_fall = input_fall
meas tran lead_rise when v(lead_p)=$&half rise=1 td=$&start_rise
meas tran lag_rise when v(lag_p)=$&half rise=1 td=$&start_rise
meas tran lead_fall when v(lead_p)=$&half fall=1 td=$&start_fall
meas tran lag_fall when v(lag_p)=$&half fall=1 td=$&start_fall
meas tran buffer_lead_rise when v(buffer_lead_p)=$&half rise=1 td=$&start_rise
meas tran buffer_lag_rise when v(buffer_lag_p)=$&half rise=1 td=$&start_rise
meas tran buffer_lead_fall when v(buffer_lead_p)=$&half fall=1 td=$&start_fall
meas tran buffer_lag_fall when v(buffer_lag_p)=$&half fall=1 td=$&start_fall
meas tran next_lead_rise when v(buffer_lead_next_p)=$&half rise=1 td=$&start_rise
meas tran next_lag_rise when v(buffer_lag_next_p)=$&half rise=1 td=$&start_rise
meas tran next_lead_fall when v(buffer_lead_next_p)=$&half fall=1 td=$&start_fall
meas tran next_lag_fall when v(buffer_lag_next_p)=$&half fall=1 td=$&start_fall

* DUTY CYCLES
* Each output's high time over the period that starts at its first rising edge after 4 ns.
meas tran lead_p_up when v(buffer_lead_p)=$&half rise=1 td=4n
meas tran lead_p_down when v(buffer_lead_p)=$&half fall=1 td=$&lead_p_up
meas tran lead_p_again when v(buffer_lead_p)=$&half rise=1 td=$&lead_p_down
meas tran lead_n_up when v(buffer_lead_n)=$&half rise=1 td=4n
meas tran lead_n_down when v(buffer_lead_n)=$&half fall=1 td=$&lead_n_up
meas tran lead_n_again when v(buffer_lead_n)=$&half rise=1 td=$&lead_n_down
meas tran lag_p_up when v(buffer_lag_p)=$&half rise=1 td=4n
meas tran lag_p_down when v(buffer_lag_p)=$&half fall=1 td=$&lag_p_up
meas tran lag_p_again when v(buffer_lag_p)=$&half rise=1 td=$&lag_p_down
meas tran lag_n_up when v(buffer_lag_n)=$&half rise=1 td=4n
meas tran lag_n_down when v(buffer_lag_n)=$&half fall=1 td=$&lag_n_up
meas tran lag_n_again when v(buffer_lag_n)=$&half rise=1 td=$&lag_n_down
meas tran lead_leaf_up when v(lead_p)=$&half rise=1 td=4n
meas tran lead_leaf_down when v(lead_p)=$&half fall=1 td=$&lead_leaf_up
meas tran lead_leaf_again when v(lead_p)=$&half rise=1 td=$&lead_leaf_down
meas tran lag_leaf_up when v(lag_p)=$&half rise=1 td=4n
meas tran lag_leaf_down when v(lag_p)=$&half fall=1 td=$&lag_leaf_up
meas tran lag_leaf_again when v(lag_p)=$&half rise=1 td=$&lag_leaf_down
let duty_lead_p = 100*(lead_p_down - lead_p_up)/(lead_p_again - lead_p_up) - 50
let duty_lead_n = 100*(lead_n_down - lead_n_up)/(lead_n_again - lead_n_up) - 50
let duty_lag_p = 100*(lag_p_down - lag_p_up)/(lag_p_again - lag_p_up) - 50
let duty_lag_n = 100*(lag_n_down - lag_n_up)/(lag_n_again - lag_n_up) - 50
let duty_lead_leaf = 100*(lead_leaf_down - lead_leaf_up)/(lead_leaf_again - lead_leaf_up) - 50
let duty_lag_leaf = 100*(lag_leaf_down - lag_leaf_up)/(lag_leaf_again - lag_leaf_up) - 50
let duty_error = max(max(abs(duty_lead_p), abs(duty_lead_n)), max(abs(duty_lag_p), abs(duty_lag_n)))
let duty_leaf_error = max(abs(duty_lead_leaf), abs(duty_lag_leaf))

* The driving stages already bend the duty cycle at the leaves, so the buffer's own share is
* the growth of the error from its leaf to its outputs, negative where the buffer reduces it.
let added_lead = max(abs(duty_lead_p), abs(duty_lead_n)) - abs(duty_lead_leaf)
let added_lag = max(abs(duty_lag_p), abs(duty_lag_n)) - abs(duty_lag_leaf)
let duty_added = max(added_lead, added_lag)

* CURRENT OF ONE BUFFER
* Averaged over exactly three periods.
let window_end = 4n + 3*period
meas tran buffer_current avg vbuffer#branch from=4n to=$&window_end

* FIGURES
let carry_buffer_rise = (buffer_lag_rise - lag_rise) - (buffer_lead_rise - lead_rise)
let carry_stage_rise = (next_lag_rise - lag_rise) - (next_lead_rise - lead_rise)
let carry_buffer_fall = (buffer_lag_fall - lag_fall) - (buffer_lead_fall - lead_fall)
let carry_stage_fall = (next_lag_fall - lag_fall) - (next_lead_fall - lead_fall)
let carry_diff_rise = abs(carry_buffer_rise - carry_stage_rise)*1e12
let carry_diff_fall = abs(carry_buffer_fall - carry_stage_fall)*1e12
let carry_diff = max(carry_diff_rise, carry_diff_fall)
let carry_buffer = carry_buffer_rise*1e12
let carry_stage = carry_stage_rise*1e12
let idd = -buffer_current*1e6

echo "carry_diff_ps = $&carry_diff"
echo "carry_diff_rise_ps = $&carry_diff_rise"
echo "carry_diff_fall_ps = $&carry_diff_fall"
echo "carry_buffer_ps = $&carry_buffer"
echo "carry_stage_ps = $&carry_stage"
echo "duty_error_pct = $&duty_error"
echo "duty_leaf_error_pct = $&duty_leaf_error"
echo "duty_added_pct = $&duty_added"
echo "idd_ua = $&idd"
.endc

.end
