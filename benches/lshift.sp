level shifter and bias mirror

* supplies, one per block for the currents
vbias vdd_bias 0 {vdd}
vsup_a vdd_a 0 {vdd}
vsup_b vdd_b 0 {vdd}
ibias ibias 0 5u

* shifter a steps, shifter b holds on the shared bias
vin_a src_a 0 pwl(0 0.4 150n 0.4 150.1n 0.41 250n 0.41 260n 0.57 350n 0.57 360n 0.25
+ 500n 0.25 500.1n 0.55 700n 0.55 700.1n 0.25 900n 0.25)
vin_b src_b 0 pwl(0 0.4 250n 0.4 260n 0.57 350n 0.57 360n 0.4 900n 0.4)
rin_a src_a in_a 1k
rin_b src_b in_b 1k

xbias ibias vbp vdd_bias vdd_bias 0 bias
xa in_a out_a vbp vdd_a 0 lshift
xb in_b out_b vbp vdd_b 0 lshift
cload_a out_a 0 200f
cload_b out_b 0 200f

* tight tolerances, because the input charge of a 10 mV step is only tens of aC
.option reltol=1e-5 abstol=1e-14 chgtol=1e-18

.control
set num_threads=1
save v(in_a) v(out_a) v(vdd_a) i(vin_a) i(vbias) i(vsup_a) i(vsup_b)
tran 10p 900n 0 10p

* operating point at 0.4 V
let out_lo = -1
let in_lo = -1
let i_a = 0
let i_b = 0
let i_bias = 0
meas tran out_lo find v(out_a) at=145n
meas tran in_lo find v(in_a) at=145n
meas tran i_a avg i(vsup_a) from=100n to=145n
meas tran i_b avg i(vsup_b) from=100n to=145n
meas tran i_bias avg i(vbias) from=100n to=145n
meas tran v_supply find v(vdd_a) at=145n
if out_lo > 0
  let vgs_mv = (out_lo - in_lo) * 1e3
  let ishift_ua = -i_a * 1e6
  let ishift_b_ua = -i_b * 1e6
  let power_uw = -(i_a + i_b + i_bias) * v_supply * 1e6
  echo "vgs_mv = $&vgs_mv"
  echo "ishift_ua = $&ishift_ua"
  echo "ishift_b_ua = $&ishift_b_ua"
  echo "power_uw = $&power_uw"
end

* gain and input charge from the 10 mV step
let out_step = -1
let in_step = -1
let charge = 1
meas tran out_step find v(out_a) at=245n
meas tran in_step find v(in_a) at=245n
meas tran charge integ i(vin_a) from=145n to=245n
if out_step > 0
  let gain_g = (out_step - out_lo) / (in_step - in_lo)
  echo "gain_g = $&gain_g"
end
if charge < 1
  let cin_ff = -charge / (in_step - in_lo) * 1e15
  echo "cin_ff = $&cin_ff"
end

* headroom at 0.57 V
let out_hi = -1
let in_hi = -1
meas tran out_hi find v(out_a) at=345n
meas tran in_hi find v(in_a) at=345n
if out_hi > 0
  let vgs_hi_mv = (out_hi - in_hi) * 1e3
  let vsd_cs_mv = (v_supply - out_hi) * 1e3
  echo "vgs_hi_mv = $&vgs_hi_mv"
  echo "vsd_cs_mv = $&vsd_cs_mv"
end

* settling to 0.1% of the 0.3 V steps
* the final value is taken 200 ns after each step, so the tail of the bias kick has died out
let out_bottom = -1
let out_top = -1
meas tran out_bottom find v(out_a) at=499n
meas tran out_top find v(out_a) at=699n
meas tran out_end find v(out_a) at=899n
let band = 1e-3 * (out_top - out_bottom)
let rise_low = out_top - band
let rise_high = out_top + band
let fall_low = out_end - band
let fall_high = out_end + band
let t_rise_low = -1
let t_rise_high = 0
let t_fall_low = 0
let t_fall_high = -1
let peak = 0
let dip = 0
meas tran t_rise_low when v(out_a)=rise_low cross=last from=500n to=699n
meas tran t_fall_high when v(out_a)=fall_high cross=last from=700n to=899n
meas tran peak max v(out_a) from=500n to=699n
meas tran dip min v(out_a) from=700n to=899n

* overshoot, if any, leaves the band on the far side
if peak > rise_high
  meas tran t_rise_high when v(out_a)=rise_high cross=last from=500n to=699n
end
if dip < fall_low
  meas tran t_fall_low when v(out_a)=fall_low cross=last from=700n to=899n
end
if t_rise_low > 0
  let settle_up_ns = (max(t_rise_low, t_rise_high) - 500n) * 1e9
  echo "settle_up_ns = $&settle_up_ns"
end
if t_fall_high > 0
  let settle_down_ns = (max(t_fall_low, t_fall_high) - 700n) * 1e9
  echo "settle_down_ns = $&settle_down_ns"
end
if t_rise_low > 0
  if t_fall_high > 0
    let settle_ns = max(settle_up_ns, settle_down_ns)
    echo "settle_ns = $&settle_ns"
  end
end
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
