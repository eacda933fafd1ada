* sign readout shared by correlate and sign10: bits 1 then 0 from a reset
.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp voutn vhp vhn adcp adcn dout xdut.pk xdut.p4 xdut.hr xdut.hs xdut.xclock.dh i(vdda)
tran 0.5n $&stop_time
let vd = v(voutp) - v(voutn)

* bit 1 ends at edge 128 and bit 2 at edge 255. each strobe must follow the last p4
let period = 15.625n
let first_edge = 7.8125n
let vhalf = mean(v(vdda)) / 2
echo "vhalf = $&vhalf"

let last_edge = first_edge + 128 * period
let next_edge = last_edge + period
let t_p4 = -1
let t_pk = -1
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_hs = -1
meas tran t_hs when v(xdut.hs)=$&vhalf fall=1 from=$&last_edge
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = next_edge - 0.2n
meas tran dout_v find v(dout) at=$&t_read
let t_out = t_p4 + 0.2n
meas tran vout find vd at=$&t_out
echo "bit1_p4 = $&t_p4"
let hs_p4 = t_p4 - t_hs
echo "bit1_hs = $&t_hs"
echo "bit1_hs_p4 = $&hs_p4"
echo "bit1_pk = $&t_pk"
echo "bit1_end = $&next_edge"
echo "bit1_dout = $&dout_v"
echo "bit1_vout = $&vout"

let last_edge = first_edge + 255 * period
let next_edge = last_edge + period
let t_p4 = -1
let t_pk = -1
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_hs = -1
meas tran t_hs when v(xdut.hs)=$&vhalf fall=1 from=$&last_edge
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = next_edge - 0.2n
meas tran dout_v find v(dout) at=$&t_read
let t_out = t_p4 + 0.2n
meas tran vout find vd at=$&t_out
echo "bit2_p4 = $&t_p4"
let hs_p4 = t_p4 - t_hs
echo "bit2_hs = $&t_hs"
echo "bit2_hs_p4 = $&hs_p4"
echo "bit2_pk = $&t_pk"
echo "bit2_end = $&next_edge"
echo "bit2_dout = $&dout_v"
echo "bit2_vout = $&vout"

let t_start = first_edge + period
let t_stop = first_edge + 255 * period
let vdda_watts = -v(vdda) * i(vdda)
meas tran vdda_power avg vdda_watts from=$&t_start to=$&t_stop
echo "supply_w = $&vdda_power"
* time of the whole run, for the ci budget
rusage totalcputime
.endc
