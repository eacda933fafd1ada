* readout of both channels shared by iq_sign and iq_crosstalk: bits 1 then 0 from a reset
.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp_i voutn_i voutp_q voutn_q dout_i dout_q xdut.pk xdut.p4 i(vdda)
tran 0.5n 4008n
let vd_i = v(voutp_i) - v(voutn_i)
let vd_q = v(voutp_q) - v(voutn_q)

* bit 1 ends at edge 128 and bit 2 at edge 255, each read at its dump like the sequencer
let period = 15.625n
let first_edge = 7.8125n
let vhalf = mean(v(vdda)) / 2
echo "vhalf = $&vhalf"
echo "amplitude = $&amplitude"
echo "theta_deg = $&theta_deg"

let last_edge = first_edge + 128 * period
let next_edge = last_edge + period
let t_p4 = -1
let t_pk = -1
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = next_edge - 0.2n
meas tran level_i find v(dout_i) at=$&t_read
meas tran level_q find v(dout_q) at=$&t_read
let t_out = t_p4 + 0.2n
meas tran vout_i find vd_i at=$&t_out
meas tran vout_q find vd_q at=$&t_out
echo "bit1_p4 = $&t_p4"
echo "bit1_pk = $&t_pk"
echo "bit1_end = $&next_edge"
echo "i_bit1_dout = $&level_i"
echo "q_bit1_dout = $&level_q"
echo "i_bit1_vout = $&vout_i"
echo "q_bit1_vout = $&vout_q"

let last_edge = first_edge + 255 * period
let next_edge = last_edge + period
let t_p4 = -1
let t_pk = -1
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = next_edge - 0.2n
meas tran level_i find v(dout_i) at=$&t_read
meas tran level_q find v(dout_q) at=$&t_read
let t_out = t_p4 + 0.2n
meas tran vout_i find vd_i at=$&t_out
meas tran vout_q find vd_q at=$&t_out
echo "bit2_p4 = $&t_p4"
echo "bit2_pk = $&t_pk"
echo "bit2_end = $&next_edge"
echo "i_bit2_dout = $&level_i"
echo "q_bit2_dout = $&level_q"
echo "i_bit2_vout = $&vout_i"
echo "q_bit2_vout = $&vout_q"

let t_start = first_edge + period
let t_stop = first_edge + 255 * period
let vdda_watts = -v(vdda) * i(vdda)
meas tran vdda_power avg vdda_watts from=$&t_start to=$&t_stop
echo "supply_w = $&vdda_power"

* waveforms for reading, the outputs, both decisions and p4
wrdata waves.txt vd_i vd_q v(dout_i) v(dout_q) v(xdut.p4) v(xdut.pk)
* time of the whole run, for the ci budget
rusage totalcputime
.endc
