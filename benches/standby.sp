standby: EN low with CLK running, wake-up and two bits after it, EN falling inside p4
.include ../spice/core.spice
.include ../spice/despread.spice

* chip k starts at first + k * period. Dumps in chips 1 and 3 reset the outputs and leave a held
* sample. EN falls inside the p4 of chip 4 and rises in chip 24,
* the first dump comes in chip 56, wake after EN, and the two bits end at the dumps of chips
* 183 and 310
.param period=15.625n first=7.8125n wake=500n
.param t_fall={first + 4 * period + 4n}
.param t_rise={first + 24 * period + 0.3n}
.param t_dump1={t_rise + wake}
.param t_dump2={first + 183 * period + 0.3n}
.param t_dump3={first + 310 * period + 0.3n}
.param t_sign={first + 183 * period + 3n}
.csparam stop_time={first + 311 * period + 0.5n}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u

* chip clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {first} 100p 100p 7.7125n {period})
rclk clk_src clk 50

* logic inputs on vddd, each through a buf_2
ven en_logic 0 pwl(0 {vddd} {t_fall} {vddd} {t_fall + 50p} 0 {t_rise} 0 {t_rise + 50p} {vddd})
vdump dump_logic 0 pwl(0 0 {first + period + 0.3n} 0 {first + period + 0.35n} {vddd}
+ {first + 2 * period + 0.3n} {vddd} {first + 2 * period + 0.35n} 0
+ {first + 3 * period + 0.3n} 0 {first + 3 * period + 0.35n} {vddd}
+ {first + 4 * period + 0.3n} {vddd} {first + 4 * period + 0.35n} 0
+ {t_dump1} 0 {t_dump1 + 50p} {vddd} {t_dump1 + period} {vddd} {t_dump1 + period + 50p} 0
+ {t_dump2} 0 {t_dump2 + 50p} {vddd} {t_dump2 + period} {vddd} {t_dump2 + period + 50p} 0
+ {t_dump3} 0 {t_dump3 + 50p} {vddd} {t_dump3 + period} {vddd} {t_dump3 + period + 50p} 0)
vpn pn_logic 0 pulse(0 {vddd} {first + 0.3n} 50p 50p {period - 50p} {2 * period})
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2

* input chips follow pn, 3 ns after the clock with 1 ns edges. 100 mV in the two chips between the
* dumps of chips 1 and 3 leave a held sample of a few mV for standby, then +25 mV for bit 1 and
* -25 mV for bit 2
vchip chip 0 pulse(0 1 {first + 3n} 1n 1n {period - 1n} {2 * period})
vamp amp 0 pwl(0 0.1 {first + 3 * period + 3n} 0.1 {first + 3 * period + 4n} 0.025
+ {t_sign} 0.025 {t_sign + 1n} -0.025)
bip vinp_src 0 v = 0.4 + 0.5 * v(amp) * (2 * v(chip) - 1)
bin vinn_src 0 v = 0.4 - 0.5 * v(amp) * (2 * v(chip) - 1)
rip vinp_src vinp 500
rin vinn_src vinn 500

xdut vdda 0 vinp vinn vcm ibias clk pn dump en voutp voutn vhp vhn dout despread

* the adc's 100 fF a side on the held output
cadcp vhp 0 100f
cadcn vhn 0 100f

.ic v(voutp)=0.4 v(voutn)=0.4 v(vhp)=0.4 v(vhn)=0.4

.control
set num_threads=1
save vdda i(vdda) en dump pn voutp voutn vhp vhn dout xdut.vbp xdut.xclock.enq
+ xdut.p1 xdut.p2 xdut.ps xdut.pe xdut.p3 xdut.p4 xdut.pk xdut.pr xdut.hr xdut.hs
* the supply current of standby is a train of short spikes on the clock edges, and a 0.5 ns step
* reads it 10% high at tt, so standby is run first with a 0.1 ns step, up to the rise of en
tran 0.1n 400n
let vhalf = mean(v(vdda)) / 2
echo "vhalf = $&vhalf"

let period = 15.625n
let first_edge = 7.8125n

* edges of en at the pin
let t_en_fall = -1
let t_en_rise = -1
meas tran t_en_fall when v(en)=$&vhalf fall=1
meas tran t_en_rise when v(en)=$&vhalf rise=1
echo "en_fall = $&t_en_fall"
echo "en_rise = $&t_en_rise"

* the p4 that en falls inside
let t_p4_open = -1
let t_p4_close = -1
let before = t_en_fall - period
meas tran t_p4_open when v(xdut.p4)=$&vhalf rise=last from=$&before to=$&t_en_fall
meas tran t_p4_close when v(xdut.p4)=$&vhalf fall=1 from=$&t_en_fall
echo "p4_open = $&t_p4_open"
echo "p4_close = $&t_p4_close"

* from the close of that p4 to the rise of en no phase may open, and none may stay open in the
* middle of standby. rising edges are counted on the vectors, because a meas that finds no edge
* counts as a failed run
let t_quiet = t_p4_close
let t_wake = t_en_rise
let t_middle = (t_quiet + t_wake) / 2
let last = length(time) - 1
let before_last = last - 1
let inside = (time gt t_quiet) * (time lt t_wake)
let edges = 0
foreach phase p1 p2 ps pe p3 p4 pk hr hs
  let high = v(xdut.$phase) gt vhalf
  let rises = high[1,$&last] * (1 - high[0,$&before_last]) * inside[1,$&last]
  let count = mean(rises) * last
  let level = 2 * vhalf
  meas tran level find v(xdut.$phase) at=$&t_middle
  if count > 0.5 | level > vhalf
    let edges = edges + 1
    echo "standby: $phase opens"
  end
end

* pr stays closed from two chips after the fall
let t_quiet = first_edge + 6 * period
let bottom = 0
meas tran bottom min v(xdut.pr) from=$&t_quiet to=$&t_wake
if bottom < vhalf
  let edges = edges + 1
  echo "standby: pr opens"
end
echo "standby_edges = $&edges"

* standby current over twelve whole chips once the bias has settled
let t_from = first_edge + 12 * period
let t_to = first_edge + 24 * period
let i_standby = 1
meas tran i_standby avg i(vdda) from=$&t_from to=$&t_to
let i_standby = -i_standby
echo "standby_a = $&i_standby"

* held sample kept through standby
let vh = v(vhp) - v(vhn)
let t_read = first_edge + 4 * period
let vh_before = 0
let vh_after = 0
meas tran vh_before find vh at=$&t_read
meas tran vh_after find vh at=$&t_wake
echo "vh_before = $&vh_before"
echo "vh_after = $&vh_after"

* wake-up and the two bits at the 0.5 ns step of the other whole-circuit testbenches
tran 0.5n $&stop_time
let vhalf = mean(v(vdda)) / 2
let period = 15.625n
let first_edge = 7.8125n
let t_en_rise = -1
meas tran t_en_rise when v(en)=$&vhalf rise=1

* vbp once a chip, 0.5 ns before the rising edge, from the chip after the rise of en
let k = 25
while k < 311
  let t_read = first_edge + k * period - 0.5n
  let vbp = -1
  meas tran vbp find v(xdut.vbp) at=$&t_read
  echo "vbp_t$&k = $&t_read"
  echo "vbp_v$&k = $&vbp"
  let k = k + 1
end

* the wake time is read up to the first dump, and the final value from chip 200 on, after the
* kick of the second dump has died out
let t_dump = -1
meas tran t_dump when v(dump)=$&vhalf rise=1 from=$&t_en_rise
echo "wake_end = $&t_dump"
let final_from = first_edge + 200 * period
echo "final_from = $&final_from"

* bits 1 and 2 end at the dumps of chips 183 and 310, each strobe must follow the last p4
let vd = v(voutp) - v(voutn)
let last_edge = first_edge + 183 * period
let next_edge = last_edge + period
let t_p4 = -1
let t_pk = -1
let dout_v = -1
let vout = 0
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = next_edge - 0.2n
meas tran dout_v find v(dout) at=$&t_read
let t_out = t_p4 + 0.2n
meas tran vout find vd at=$&t_out
echo "bit1_p4 = $&t_p4"
echo "bit1_pk = $&t_pk"
echo "bit1_end = $&next_edge"
echo "bit1_dout = $&dout_v"
echo "bit1_vout = $&vout"

let last_edge = first_edge + 310 * period
let next_edge = last_edge + period
let t_p4 = -1
let t_pk = -1
let dout_v = -1
let vout = 0
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
meas tran t_pk when v(xdut.pk)=$&vhalf rise=1 from=$&last_edge
let t_read = next_edge - 0.2n
meas tran dout_v find v(dout) at=$&t_read
let t_out = t_p4 + 0.2n
meas tran vout find vd at=$&t_out
echo "bit2_p4 = $&t_p4"
echo "bit2_pk = $&t_pk"
echo "bit2_end = $&next_edge"
echo "bit2_dout = $&dout_v"
echo "bit2_vout = $&vout"
rusage totalcputime
.endc
.end
