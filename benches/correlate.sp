correlate: two bits of opposite sign at 25 mV, whole circuit on transistors
.include circuit.inc
vdda vdda 0 {vdd}
vamp amp 0 0.025
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/bench_driver.vvp" "+bits=10"]

* long enough for the adc to take the second bit's held sample
.csparam stop_time = 5040n
.include sign.inc

.control
let vh = v(vhp) - v(vhn)
let period = 15.625n
let first_edge = 7.8125n
let bit_period = 127 * period

* each bit's held sample, read once the adc's join switch has opened
let t_held = 1000n + bit_period + 70n
meas tran held find vh at=$&t_held
echo "bit1_held = $&held"
let t_held = 1000n + 2 * bit_period + 70n
meas tran held find vh at=$&t_held
echo "bit2_held = $&held"

* bit 1's held sample from hs open to the next hr, with the adc's step left out
let t_open = first_edge + 128 * period + period / 2 + 2n
let t_before = 1000n + bit_period + 20n
let t_after = 1000n + bit_period + 70n
let t_end = first_edge + 255 * period - 0.5n
meas tran hold_open find vh at=$&t_open
meas tran hold_before find vh at=$&t_before
meas tran hold_after find vh at=$&t_after
meas tran hold_end find vh at=$&t_end
echo "hold_open = $&hold_open"
echo "hold_before = $&hold_before"
echo "hold_after = $&hold_after"
echo "hold_end = $&hold_end"
.endc
.end
