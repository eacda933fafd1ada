charge: chip-by-chip transfer of the core at a constant 100 mV, for a, g, the shifter gain and the y error
.include ../spice/core.spice
.include ../spice/despread.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u
* clock duty, 50% first, then 45% for the gain against the p4 width
.param clock_duty=0.5
vclk clk_src 0 pulse(0 {vdd} 7.8125n 100p 100p {clock_duty * 15.625n - 100p} 15.625n)
rclk clk_src clk 50

* pn held at 1, dump for the first two chips only
vpn pn_logic 0 {vddd}
vdump dump_logic 0 pwl(0 {vddd} 33n {vddd} 33.1n 0)
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2
ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

vip vinp_src 0 0.45
vin vinn_src 0 0.35
rip vinp_src vinp 500
rin vinn_src vinn 500

xdut vdda 0 vinp vinn vcm ibias clk pn dump en voutp voutn vhp vhn dout despread
cadcp voutp 0 100f
cadcn voutn 0 100f
.ic v(voutp)=0.4 v(voutn)=0.4

.control
set num_threads=1
save voutp voutn xdut.xcore.lp xdut.xcore.sp xdut.xcore.ln xdut.xcore.yp xdut.xcore.yn
+ xdut.peb xdut.p4 vdda
tran 0.5n 660n
let vd = v(voutp) - v(voutn)

* chip k is integrated in the high half after edge k + 1, read 0.2 ns after p4 falls through half
* supply. clk falling is too early, because p4 follows it by 0.4 ns at tt and 0.6 ns at ss_cold
let period = 15.625n
let vhalf = 0.5 * mean(v(vdda))
let k = 0
while k < 40
  let edge = 7.8125n + (k + 2) * period
  let t_p4 = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 td=$&edge
  let t_read = t_p4 + 0.2n
  meas tran vout find vd at=$&t_read
  echo "chip$&k = $&vout"
  let k = k + 1
end

* shifter gain from the p4 levels of chips 2 and 39
let t_a = 7.8125n + 4 * period + period / 2 - 0.3n
let t_b = 7.8125n + 41 * period + period / 2 - 0.3n
meas tran in_a find v(xdut.xcore.sp) at=$&t_a
meas tran in_b find v(xdut.xcore.sp) at=$&t_b
meas tran out_a find v(xdut.xcore.lp) at=$&t_a
meas tran out_b find v(xdut.xcore.lp) at=$&t_b
let shifter_gain = (out_b - out_a) / (in_b - in_a)
echo "shifter_gain = $&shifter_gain"
echo "input_v = 0.1"

* y against the shifter output when pe and p4 begin to open, both sides
* read 0.1 ns before the gate has moved 2% of its swing. the 48 um y switch couples the edge
* onto y and, through cs and the shifter input, onto the shifter output, so a reading inside
* the edge gives that feedthrough rather than the settling of y
let v_lo = 0.02 * mean(v(vdda))
let v_hi = 0.98 * mean(v(vdda))
let e = 4
while e < 42
  let edge = 7.8125n + e * period
  let before = edge - 1n
  let t_pe = -1
  let t_p4 = -1
  meas tran t_pe when v(xdut.peb)=$&v_lo rise=1 td=$&before
  meas tran t_p4 when v(xdut.p4)=$&v_hi fall=1 td=$&edge
  if t_pe > before
    let t_read = t_pe - 0.1n
    meas tran ysp find v(xdut.xcore.yp) at=$&t_read
    meas tran lsp find v(xdut.xcore.lp) at=$&t_read
    meas tran ysn find v(xdut.xcore.yn) at=$&t_read
    meas tran lsn find v(xdut.xcore.ln) at=$&t_read
    let error_p = (ysp - lsp) * 1e3
    let error_n = (ysn - lsn) * 1e3
    echo "y_sample_p$&e = $&error_p"
    echo "y_sample_n$&e = $&error_n"
  end
  if t_p4 > edge
    let t_read = t_p4 - 0.1n
    meas tran yip find v(xdut.xcore.yp) at=$&t_read
    meas tran lip find v(xdut.xcore.lp) at=$&t_read
    meas tran yin find v(xdut.xcore.yn) at=$&t_read
    meas tran lin find v(xdut.xcore.ln) at=$&t_read
    let error_p = (yip - lip) * 1e3
    let error_n = (yin - lin) * 1e3
    echo "y_p4_p$&e = $&error_p"
    echo "y_p4_n$&e = $&error_n"
  end
  let e = e + 1
end

* the same chips at 45% duty, read the same way
alterparam clock_duty = 0.45
reset
tran 0.5n 660n
let period = 15.625n
let vhalf = 0.5 * mean(v(vdda))
let vd = v(voutp) - v(voutn)
let k = 0
while k < 40
  let edge = 7.8125n + (k + 2) * period
  let t_p4 = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 td=$&edge
  let t_read = t_p4 + 0.2n
  meas tran vout find vd at=$&t_read
  echo "duty45_chip$&k = $&vout"
  let k = k + 1
end

* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
