iq_linearity: one code period from a reset at one point of the sweep, i at the input and q at its negative
.include iq_circuit.inc
vdda vdda 0 {vdd}

* point 1 to 9 gives -100 mV to +100 mV in 25 mV steps on i, and the same sweep reversed on q
.param point=1
.param amplitude={-0.100 + 0.025 * (point - 1)}
.csparam point={point}
.csparam amplitude={amplitude}
vampi amp_i 0 {amplitude}
vampq amp_q 0 {-amplitude}
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver_iq.vvp" "+bits=1"]

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp_i voutn_i voutp_q voutn_q dout_i dout_q xdut.p4
tran 0.5n 2018n
let vd_i = v(voutp_i) - v(voutn_i)
let vd_q = v(voutp_q) - v(voutn_q)

* the period from the reset dumps ends at edge 128
let last_edge = 7.8125n + 128 * 15.625n
let vhalf = mean(v(vdda)) / 2
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran out_i find vd_i at=$&t_read
meas tran out_q find vd_q at=$&t_read
let in_q = -amplitude
echo "i_in$&point = $&amplitude"
echo "i_out$&point = $&out_i"
echo "q_in$&point = $&in_q"
echo "q_out$&point = $&out_q"
wrdata waves.txt vd_i vd_q v(dout_i) v(dout_q) v(xdut.p4)
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
