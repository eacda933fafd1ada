iq_sign: two bits of opposite sign at 25 mV and a carrier phase of 60 degrees, pair on transistors
.include iq_circuit.inc
vdda vdda 0 {vdd}

* a = 25 mV at theta = 60 degrees: a cos(theta) on i, a sin(theta) on q
.param amplitude=0.025 theta_deg=60
.csparam amplitude={amplitude}
.csparam theta_deg={theta_deg}
vampi amp_i 0 {amplitude * cos(theta_deg * 3.14159265358979 / 180)}
vampq amp_q 0 {amplitude * sin(theta_deg * 3.14159265358979 / 180)}

.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver_iq.vvp" "+bits=10"]

* the power ratio is taken against the single channel's correlate power at tt, 308 uW in the
* clean-clone ci run of 9469aa5
.include iq_sign.inc
.end
