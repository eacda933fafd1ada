kick: the slicer's differential kick on the load capacitors, short enough for mismatch samples

* supplies
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* 5 mV at the 0.4 V common mode, through 10 k onto the core's load capacitors
vsp srcp 0 0.4025
vsn srcn 0 0.3975
rp srcp inp 10k
rn srcn inn 10k
cp inp 0 {cload}
cn inn 0 {cload}
.param cload=32.8p
.ic v(inp)=0.4025 v(inn)=0.3975

* three strobes, 50 ns apart
vck ck 0 pulse(0 {vdd} 20n 100p 100p 1.5n 50n)

xdut inp inn ck dout vdda 0 slicer
xload dout 0 0 vdd vdd nc sky130_fd_sc_hd__buf_2
cload dout 0 10f

.control
set num_threads=1
save v(ck) v(dout) v(inp) v(inn) v(vdda)
tran 10p 170n

let vd = v(inp) - v(inn)
let vc = 0.5 * (v(inp) + v(inn))
let vh = 0.5 * v(vdda)[0]
let kick = 0
let kick_cm = 0
let wrong = 0
let k = 0
while k < 3
  let edge = 20n + k * 50n
  let ahead = edge - 50p
  let strobe_end = edge + 1.6n
  let sample = edge + 1.2n
  meas tran vd_before find vd at=$&ahead
  meas tran vd_top max vd from=$&edge to=$&strobe_end
  meas tran vd_bottom min vd from=$&edge to=$&strobe_end
  meas tran vc_before find vc at=$&ahead
  meas tran vc_top max vc from=$&edge to=$&strobe_end
  meas tran level find v(dout) at=$&sample
  let kick = max(kick, max(abs(vd_top - vd_before), abs(vd_bottom - vd_before)))
  let kick_cm = max(kick_cm, abs(vc_top - vc_before))
  let wrong = wrong + (level lt vh)
  let k = k + 1
end
let kick_mv = 1e3 * kick
let kick_cm_mv = 1e3 * kick_cm
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_errors = $&wrong"
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
