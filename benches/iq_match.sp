iq_match: gains of both cores from 16 chips at +100 mV and 16 at -100 mV, pair on transistors
.include ../spice/core.spice
.include ../spice/despread.spice
.include ../spice/despread_iq.spice

.param vin_cm=0.4 period=15.625n first=7.8125n amplitude=0.100
.csparam amplitude={amplitude}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u
vclk clk_src 0 pulse(0 {vdd} {first} 100p 100p {period / 2 - 100p} {period})
rclk clk_src clk 50

* code and dumps without the sequencer, 0.2 ns after each clock rise as it drives them
* pn alternates so that both sampling switches of each core take part. dump is high in periods
* 0 and 1 from the reset, in period 17 after 16 chips at +a and in period 33 after 16 at -a
vpn pn_logic 0 pulse(0 {vddd} {first + 0.2n} 50p 50p {period - 50p} {2 * period})
vdump dump_logic 0 pwl(0 {vddd} {first + 2 * period + 0.2n} {vddd} {first + 2 * period + 0.25n} 0
+ {first + 17 * period + 0.2n} 0 {first + 17 * period + 0.25n} {vddd}
+ {first + 18 * period + 0.2n} {vddd} {first + 18 * period + 0.25n} 0
+ {first + 33 * period + 0.2n} 0 {first + 33 * period + 0.25n} {vddd})
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2
ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* chips follow pn 3 ns after the clock with 1 ns edges, the sign turns with the chip of period 17
vchip chip 0 pulse(0 1 {first + 3n} 1n 1n {period - 1n} {2 * period})
vamp amp 0 pwl(0 {amplitude} {first + 17 * period + 3n} {amplitude} {first + 17 * period + 4n} {-amplitude})
bip vinp_src 0 v = {vin_cm} + 0.5 * v(amp) * (2 * v(chip) - 1)
bin vinn_src 0 v = {vin_cm} - 0.5 * v(amp) * (2 * v(chip) - 1)
ripi vinp_src vinp_i 500
rini vinn_src vinn_i 500
ripq vinp_src vinp_q 500
rinq vinn_src vinn_q 500

xdut vdda 0 vinp_i vinn_i vinp_q vinn_q vcm ibias clk pn dump en
+ voutp_i voutn_i voutp_q voutn_q vhp_i vhn_i vhp_q vhn_q dout_i dout_q despread_iq
xbdouti dout_i 0 0 vddd vddd dout_i_buf sky130_fd_sc_hd__buf_2
xbdoutq dout_q 0 0 vddd vddd dout_q_buf sky130_fd_sc_hd__buf_2

.ic v(voutp_i)=0.4 v(voutn_i)=0.4 v(voutp_q)=0.4 v(voutn_q)=0.4
+ v(vhp_i)=0.4 v(vhn_i)=0.4 v(vhp_q)=0.4 v(vhn_q)=0.4

.control
set num_threads=1
save vdda voutp_i voutn_i voutp_q voutn_q dout_i dout_q xdut.p4 xdut.pk
tran 0.5n 532.5n
let vd_i = v(voutp_i) - v(voutn_i)
let vd_q = v(voutp_q) - v(voutn_q)
echo "amplitude = $&amplitude"

* each sign is read as p4 of its dump period falls
let period = 15.625n
let vhalf = mean(v(vdda)) / 2
let last_edge = 7.8125n + 17 * period
let t_p4 = -1
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran i_plus find vd_i at=$&t_read
meas tran q_plus find vd_q at=$&t_read
echo "plus_p4 = $&t_p4"
echo "i_plus = $&i_plus"
echo "q_plus = $&q_plus"

let last_edge = 7.8125n + 33 * period
let t_p4 = -1
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran i_minus find vd_i at=$&t_read
meas tran q_minus find vd_q at=$&t_read
echo "minus_p4 = $&t_p4"
echo "i_minus = $&i_minus"
echo "q_minus = $&q_minus"

wrdata waves.txt vd_i vd_q v(dout_i) v(dout_q) v(xdut.p4) v(xdut.pk)
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
