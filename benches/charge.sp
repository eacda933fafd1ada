charge: chip-by-chip transfer of the core at a constant 50 mV, for a, g and the shifter gain
.include ../spice/core.spice
.include ../spice/despread.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u
vclk clk_src 0 pulse(0 {vdd} 7.8125n 100p 100p 7.7125n 15.625n)
rclk clk_src clk 50

* pn held at 1, dump for the first two chips only
vpn pn_logic 0 {vddd}
vdump dump_logic 0 pwl(0 {vddd} 33n {vddd} 33.1n 0)
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2

vip vinp_src 0 0.425
vin vinn_src 0 0.375
rip vinp_src vinp 500
rin vinn_src vinn 500

xdut vdda 0 vinp vinn vcm ibias clk pn dump voutp voutn vhp vhn dout despread
cadcp voutp 0 100f
cadcn voutn 0 100f
.ic v(voutp)=0.4 v(voutn)=0.4

.control
set num_threads=1
save voutp voutn xdut.xcore.lp xdut.xcore.sp
tran 0.5n 700n
let vd = v(voutp) - v(voutn)

* chip k is integrated in the high half after edge k + 1, read 0.3 ns after clk falls
let period = 15.625n
let k = 0
while k < 40
  let t_read = 7.8125n + (k + 2) * period + period / 2 + 0.3n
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
echo "input_v = 0.05"
.endc
.end
