slicer decisions, hold, energy and trip point
.param period=1.984u

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* common mode and difference, one strobe per period
* values change 10 ns after each strobe, away from the clock and reset edges,
* because nearly coincident breakpoints stalled the time step
vcm cm 0 pwl
+ 0u 0.4  1.994u 0.4  1.995u 0.25  11.914u 0.25
+ 11.915u 0.4  21.834u 0.4  21.835u 0.55  31.754u 0.55
+ 31.755u 0.4

vdif dif 0 pwl
+ 0u -5m  1.994u -5m  1.995u 5m  3.978u 5m
+ 3.979u -5m  5.962u -5m  5.963u 1m  7.946u 1m
+ 7.947u -5m  9.93u -5m  9.931u 5m  11.914u 5m
+ 11.915u -5m  13.898u -5m  13.899u 5m  15.882u 5m
+ 15.883u -1m  17.866u -1m  17.867u 5m  19.85u 5m
+ 19.851u -5m  21.834u -5m  21.835u 5m  23.818u 5m
+ 23.819u -5m  25.802u -5m  25.803u 1m  27.786u 1m
+ 27.787u -5m  29.77u -5m  29.771u 5m  31.754u 5m
+ 31.755u -8m  33.738u -8m  33.739u -7m  35.722u -7m
+ 35.723u -6m  37.706u -6m  37.707u -5m  39.69u -5m
+ 39.691u -4m  41.674u -4m  41.675u -3m  43.658u -3m
+ 43.659u -2m  45.642u -2m  45.643u -1m  47.626u -1m
+ 47.627u 0  49.61u 0  49.611u 1m  51.594u 1m
+ 51.595u 2m  53.578u 2m  53.579u 3m  55.562u 3m
+ 55.563u 4m  57.546u 4m  57.547u 5m  59.53u 5m
+ 59.531u 6m  61.514u 6m  61.515u 7m  63.498u 7m
+ 63.499u 8m

ep srcp 0 vol='v(cm) + 0.5 * v(dif)'
en srcn 0 vol='v(cm) - 0.5 * v(dif)'

* load capacitors of the core, charged through 10 k, which is open for the kick
rp srcp inp 10k
rn srcn inn 10k
cp inp 0 32.8p
cn inn 0 32.8p

* output reset shorts the inputs for 100 ns after each strobe
vrst rst 0 pulse(0 1 {period + 3n} 1n 1n 100n {period})
breset inp inn i='v(rst) * (v(inp) - v(inn)) / 100'

vck ck 0 pulse(0 {vdd} {period} 100p 100p 1.5n {period})

xdut inp inn ck dout vdda 0 slicer
xload dout 0 0 vdd vdd nc sky130_fd_sc_hd__buf_2
cload dout 0 10f

.control
set num_threads=1
save v(ck) v(dout) v(vdda) i(vdda) v(inp) v(inn)
* the step may grow to 2 ns between strobes, where nothing moves: at tt the run took 10.6 s
* against 160.7 s with the 0.1 ns limit, and the decision time moved 686.1 to 691.7 ps (row
* 1000 ps), the energy 1294.9 to 1295.3 fJ, the trip point stayed at -0.5 mV
tran 0.1n 67.46u 0 2n

let period = 1.984e-6
let vh = 0.5 * mean(v(vdda))
let vdd = 2 * vh

* strobe differences in mV, the main sequence then the trip point search
compose dif values (-5) 5 (-5) 1 (-5) 5 (-5) 5 (-1) 5 (-5) 5 (-5) 1 (-5) 5
+ (-8) (-7) (-6) (-5) (-4) (-3) (-2) (-1) 0 1 2 3 4 5 6 7 8
let strobes = length(dif)
let main = 16

let vd = v(inp) - v(inn)
let vc = 0.5 * (v(inp) + v(inn))
let kick = 0
let kick_cm = 0

let errors = 0
let hold_errors = 0
let worst = 0
let timed = 0
let last_low = -99
let first_high = 99
let k = 0
while k < strobes
  let edge = (k + 1) * period
  let sample = edge + 50n
  let settle = edge + 2.1n
  let before = edge + period - 0.1n
  let start = edge - 1n
  let difference = dif[k]

  * kick on the inputs from just before the strobe to its end
  let ahead = edge - 50p
  let strobe_end = edge + 1.6n
  let vd_before = 1
  let vd_top = 1
  let vd_bottom = 1
  let vc_before = 1
  let vc_top = 1
  meas tran vd_before find vd at=$&ahead
  meas tran vd_top max vd from=$&edge to=$&strobe_end
  meas tran vd_bottom min vd from=$&edge to=$&strobe_end
  meas tran vc_before find vc at=$&ahead
  meas tran vc_top max vc from=$&edge to=$&strobe_end
  let kick = max(kick, max(abs(vd_top - vd_before), abs(vd_bottom - vd_before)))
  let kick_cm = max(kick_cm, abs(vc_top - vc_before))

  * decision, read after the input reset has begun
  let level = -1
  meas tran level find v(dout) at=$&sample

  * hold while the clock is low
  let top = -1
  let bottom = -1
  meas tran top max v(dout) from=$&settle to=$&before
  meas tran bottom min v(dout) from=$&settle to=$&before
  if top < 0
    let hold_errors = hold_errors + 1
  else
    if top - bottom > 0.1 * vdd
      let hold_errors = hold_errors + 1
    end
  end

  if k < main
    if abs(difference) > 2
      if level < 0
        let errors = errors + 1
      else
        * gt and lt, since a let line takes > and < as redirection
        let errors = errors + (difference gt 0) * (level lt vh) + (difference lt 0) * (level gt vh)
      end

      * delay only where dout toggles, so a later edge is never taken
      let delay = -1
      meas tran delay trig v(ck) val=$&vh td=$&start rise=1 targ v(dout) val=$&vh td=$&start cross=1
      if delay > 0
        if delay < 100n
          let timed = timed + 1
          if delay > worst
            let worst = delay
          end
        end
      end
    end
  else
    if level > vh
      if difference < first_high
        let first_high = difference
      end
    else
      if difference > last_low
        let last_low = difference
      end
    end
  end
  let k = k + 1
end

* energy over the fourteen periods after the first decision
let from = period + 5n
let to = 15 * period + 5n
let charge = 0
meas tran charge integ i(vdda) from=$&from to=$&to
let energy_fj = -1e15 * charge * vdd / 14
let power_uw = 1e6 * energy_fj * 1e-15 / period

* supply current while idle, inputs settled and clock low
let quiet = 3 * period + 1.2u
let quiet_end = 3 * period + 1.9u
let idle = 1
meas tran idle avg i(vdda) from=$&quiet to=$&quiet_end
let idle_na = -1e9 * idle

let decide_ps = 1e12 * worst
echo "errors = $&errors"
echo "hold_errors = $&hold_errors"
echo "timed_decisions = $&timed"
if timed > 0
  echo "decide_ps = $&decide_ps"
end
if charge < 0
  echo "energy_fj = $&energy_fj"
  echo "power_uw = $&power_uw"
end
if idle < 1
  echo "idle_na = $&idle_na"
end
let kick_mv = 1e3 * kick
let kick_cm_mv = 1e3 * kick_cm
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
if first_high < 99
  if last_low > -99
    let offset_mv = 0.5 * (first_high + last_low)
    echo "offset_mv = $&offset_mv"
  end
end
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
