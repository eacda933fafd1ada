shifted: matched bits, then the code one chip off at the worst phase, at 50 mV
.include circuit.inc
vdda vdda 0 {vdd}
vamp amp 0 0.050

* phase 7e, bits 1 and 2 matched, then the transmitter one chip early from bit 3.
* bits 3 and 4 take both data signs, each with the opposite bit after it (the
* worst case kept in tests/cases/worst_phase.txt)
.model driver d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sim/bench_driver_7e.vvp" "+bits=010101" "+shift=1" "+slip=3"]

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp voutn xdut.p4 amp
tran 0.5n 9965n
let vd = v(voutp) - v(voutn)

* bit k ends at edge 128 + 127 k, and is read just after that chip's p4
let period = 15.625n
let vhalf = mean(v(vdda)) / 2
* vread is cleared on every pass, so that a failed reading prints no value rather than the last
let bit = 1
let vread = 0
foreach name matched_pos matched_neg shifted_pos shifted_neg
  unlet vread
  let last_edge = 7.8125n + (128 + 127 * bit) * period
  let t_p4 = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
  let t_read = t_p4 + 0.2n
  meas tran vread find vd at=$&t_read
  echo "$name = $&vread"
  let bit = bit + 1
end
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
