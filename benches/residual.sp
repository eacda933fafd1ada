residual: one code period at zero input from a reset, whole circuit on transistors
.include circuit.inc
vdda vdda 0 {vdd}
vamp amp 0 0
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver.vvp" "+bits=1"]

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp voutn xdut.pk
tran 0.5n 2025n
let vd = v(voutp) - v(voutn)

* the period from the reset dumps ends at edge 128
let period = 15.625n
let last_edge = 7.8125n + 128 * period
let vhalf = mean(v(vdda)) / 2
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = t_pk - 50p
meas tran vdiff find vd at=$&t_read
let diff_mv = 1000 * vdiff
let abs_mv = abs(diff_mv)
echo "diff_mv = $&diff_mv"
echo "abs_mv = $&abs_mv"
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
