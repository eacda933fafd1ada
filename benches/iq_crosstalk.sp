iq_crosstalk: i at +100 mV then -100 mV, q's input at the common mode, pair on transistors
.include iq_circuit.inc
vdda vdda 0 {vdd}

* a = 100 mV at theta = 0: all on i, q's input at the common mode
.param amplitude=0.100 theta_deg=0
.csparam amplitude={amplitude}
.csparam theta_deg={theta_deg}
vampi amp_i 0 {amplitude * cos(theta_deg * 3.14159265358979 / 180)}
vampq amp_q 0 {amplitude * sin(theta_deg * 3.14159265358979 / 180)}
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver_iq.vvp" "+bits=10"]

.include iq_sign.inc
.end
