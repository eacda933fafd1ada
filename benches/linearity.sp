linearity: nine inputs from -100 mV to +100 mV, one code period each
.include circuit.inc
vdda vdda 0 {vdd}
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver.vvp" "+bits=1"]

* period k starts at edge 1 + 127 k, and the amplitude moves with that chip's edge, 3 ns after it
.param period=15.625n first=7.8125n
.param t1={first + 128 * period + 3n} t2={first + 255 * period + 3n} t3={first + 382 * period + 3n}
.param t4={first + 509 * period + 3n} t5={first + 636 * period + 3n} t6={first + 763 * period + 3n}
.param t7={first + 890 * period + 3n} t8={first + 1017 * period + 3n}
vamp amp 0 pwl(0 -0.100 {t1} -0.100 {t1 + 1n} -0.075 {t2} -0.075 {t2 + 1n} -0.050
+ {t3} -0.050 {t3 + 1n} -0.025 {t4} -0.025 {t4 + 1n} 0 {t5} 0 {t5 + 1n} 0.025
+ {t6} 0.025 {t6 + 1n} 0.050 {t7} 0.050 {t7 + 1n} 0.075 {t8} 0.075 {t8 + 1n} 0.100)

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp voutn xdut.p4 amp
tran 0.5n 17910n
let vd = v(voutp) - v(voutn)

let period = 15.625n
let vhalf = mean(v(vdda)) / 2
let k = 1
while k <= 9
  let last_edge = 7.8125n + (1 + 127 * k) * period
  let t_p4 = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
  let t_read = t_p4 + 0.2n
  let t_amp = last_edge - period
  meas tran amp_now find v(amp) at=$&t_amp
  meas tran vout find vd at=$&t_read
  echo "in$&k = $&amp_now"
  echo "out$&k = $&vout"
  let k = k + 1
end
.endc
.end
