Slew carried into the output buffer, its duty cycle and its supply current

* SUPPLIES AND CONTROL
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vtrim trim 0 {0.25*vdd}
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

* LEAD AND LAG LEAVES
xlead drive_p drive_n lead_p lead_n vctrl vdd 0 stage_lead
xlag drive_p drive_n lag_p lag_n vctrl vdd 0 stage_lag

* BUFFERS ON THE LEAVES
xbuffer_lead_p lead_p buffer_lead_p vdd_buffer 0 out_buf
xbuffer_lead_n lead_n buffer_lead_n vdd 0 out_buf
xbuffer_lag_p lag_p buffer_lag_p vdd 0 out_buf
xbuffer_lag_n lag_n buffer_lag_n vdd 0 out_buf

* MIXER-SWITCH LOADS
* 23.5u x 0.15u takes 30 fF of gate charge over the swing at tt
xmixer_lead_p 0 buffer_lead_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer_lead_n 0 buffer_lead_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer_lag_p 0 buffer_lag_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer_lag_n 0 buffer_lag_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58

* TREE STAGES ON THE SAME LEAVES, THEN BUFFERS
* The carry into a tree stage is read at a buffer output too, so both carries include what the buffer adds after them.
xlead_next lead_p lead_n lead_next_p lead_next_n vctrl vdd 0 stage_lead
xlag_next lag_p lag_n lag_next_p lag_next_n vctrl vdd 0 stage_lead
xbuffer_lead_next_p lead_next_p buffer_lead_next_p vdd 0 out_buf
xbuffer_lead_next_n lead_next_n buffer_lead_next_n vdd 0 out_buf
xbuffer_lag_next_p lag_next_p buffer_lag_next_p vdd 0 out_buf
xbuffer_lag_next_n lag_next_n buffer_lag_next_n vdd 0 out_buf
xlead_load lead_next_p lead_next_n spare2_p spare2_n vctrl vdd 0 stage_lead
xlag_load lag_next_p lag_next_n spare3_p spare3_n vctrl vdd 0 stage_lead
xmixer_lead_next_p 0 buffer_lead_next_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer_lead_next_n 0 buffer_lead_next_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer_lag_next_p 0 buffer_lag_next_p 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58
xmixer_lag_next_n 0 buffer_lag_next_n 0 0 sky130_fd_pr__nfet_01v8 w=23.5 l=0.15 ad=6.815 as=6.815 pd=47.58 ps=47.58

.control
set num_threads=1
save v(vdd) v(drive_p) v(lead_p) v(lag_p) v(buffer_lead_next_p) v(buffer_lag_next_p) v(buffer_lead_p) v(buffer_lag_p) vbuffer#branch
tran 2p 6.5n 2.5n
let half = v(vdd)[0]/2

* EDGE TIMES
meas tran input_rise when v(drive_p)=$&half rise=1 td=3n
meas tran input_fall when v(drive_p)=$&half fall=1 td=3n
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

* DUTY CYCLE AND CURRENT OF ONE BUFFER
let rise_time = buffer_lead_rise
meas tran high_end when v(buffer_lead_p)=$&half fall=1 td=$&rise_time
meas tran next_rise when v(buffer_lead_p)=$&half rise=1 td=$&high_end
meas tran buffer_current avg vbuffer#branch from=3n to=6.125n

* FIGURES
let carry_buffer_rise = (buffer_lag_rise - lag_rise) - (buffer_lead_rise - lead_rise)
let carry_stage_rise = (next_lag_rise - lag_rise) - (next_lead_rise - lead_rise)
let carry_buffer_fall = (buffer_lag_fall - lag_fall) - (buffer_lead_fall - lead_fall)
let carry_stage_fall = (next_lag_fall - lag_fall) - (next_lead_fall - lead_fall)
let carry_diff = abs(carry_buffer_rise - carry_stage_rise)*1e12
let carry_diff_fall = abs(carry_buffer_fall - carry_stage_fall)*1e12
let carry_buffer = carry_buffer_rise*1e12
let carry_stage = carry_stage_rise*1e12
let duty_error = abs(100*(high_end - rise_time)/(next_rise - rise_time) - 50)
let idd = -buffer_current*1e6

echo "carry_diff_ps = $&carry_diff"
echo "carry_diff_fall_ps = $&carry_diff_fall"
echo "carry_buffer_ps = $&carry_buffer"
echo "carry_stage_ps = $&carry_stage"
echo "duty_error_pct = $&duty_error"
echo "idd_ua = $&idd"
.endc

.end
