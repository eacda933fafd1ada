iq_supply: 50 mV on both channels, clean and with 16 MHz square ripple on VDDA at two timings
.include iq_circuit.inc
vampi amp_i 0 0.050
vampq amp_q 0 0.050
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver_iq.vvp" "+bits=111"]

* the single channel's supply testbench on the pair: period 0 clean, period 1 ripple edges on the
* clk rise, period 2 edges 7.8 ns later, windows switched 12 ns after edges 127 and 254
.param period=15.625n first=7.8125n ripple_shift=0
.param w1={first + 127 * period + 12n} w2={first + 254 * period + 12n}
vrise rise 0 pulse(-1 1 {first - 0.5n + ripple_shift} 1n 1n 30.25n 62.5n)
vlate late 0 pulse(-1 1 {first + 7.3n + ripple_shift} 1n 1n 30.25n 62.5n)
vwin1 win1 0 pwl(0 0 {w1} 0 {w1 + 1n} 1 {w2} 1 {w2 + 1n} 0)
vwin2 win2 0 pwl(0 0 {w2} 0 {w2 + 1n} 1)
bvdda vdda 0 v = {vdd} + 0.025 * (v(win1) * v(rise) + v(win2) * v(late))

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp_i voutn_i voutp_q voutn_q dout_i dout_q xdut.p4
tran 0.5n 5995n
let vd_i = v(voutp_i) - v(voutn_i)
let vd_q = v(voutp_q) - v(voutn_q)

let period = 15.625n
let vhalf = 0.5 * mean(v(vdda))
let last_edge = 7.8125n + 128 * period
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran i_clean find vd_i at=$&t_read
meas tran q_clean find vd_q at=$&t_read
let last_edge = 7.8125n + 255 * period
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran i_ripple_rise find vd_i at=$&t_read
meas tran q_ripple_rise find vd_q at=$&t_read
let last_edge = 7.8125n + 382 * period
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran i_ripple_late find vd_i at=$&t_read
meas tran q_ripple_late find vd_q at=$&t_read
echo "i_clean = $&i_clean"
echo "i_ripple_rise = $&i_ripple_rise"
echo "i_ripple_late = $&i_ripple_late"
echo "q_clean = $&q_clean"
echo "q_ripple_rise = $&q_ripple_rise"
echo "q_ripple_late = $&q_ripple_late"
wrdata waves.txt vd_i vd_q v(dout_i) v(dout_q) v(xdut.p4) v(vdda)
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
