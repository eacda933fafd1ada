sign10: two bits of opposite sign at 10 mV, whole circuit on transistors
.include circuit.inc
vdda vdda 0 {vdd}
vamp amp 0 0.010
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver.vvp" "+bits=10"]

.csparam stop_time = 4010n
.include sign.inc
.end
