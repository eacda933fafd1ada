settling: shifter settling in p4 against the p4 width, from the real clock generator
.include ../spice/core.spice
.include ../spice/despread.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u

* six chips at 64 MHz, one chip whose high half lasts 100 ns, then two more
* the long p4 gives each shifter's settled level after the same step
vclk clk_src 0 pwl(0 0 7.8125n 0 7.9125n {vdd} 15.6250n {vdd} 15.7250n 0 23.4375n 0
+ 23.5375n {vdd} 31.2500n {vdd} 31.3500n 0 39.0625n 0 39.1625n {vdd} 46.8750n {vdd} 46.9750n 0
+ 54.6875n 0 54.7875n {vdd} 62.5000n {vdd} 62.6000n 0 70.3125n 0 70.4125n {vdd} 78.1250n {vdd}
+ 78.2250n 0 85.9375n 0 86.0375n {vdd} 93.7500n {vdd} 93.8500n 0 101.5625n 0 101.6625n {vdd}
+ 201.5625n {vdd} 201.6625n 0 209.3750n 0 209.4750n {vdd} 217.1875n {vdd} 217.2875n 0
+ 225.0000n 0 225.1000n {vdd} 232.8125n {vdd} 232.9125n 0)
rclk clk_src clk 50

* pn held at 1, no dump
vpn pn_logic 0 {vddd}
vdump dump_logic 0 0
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2
ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

* 100 mV input and outputs held at 0.55 V and 0.25 V, so the shifters step 0.35 V
* to 0.55 V (up, the slow direction) and 0.45 V to 0.25 V from sampling to p4
vip vinp_src 0 0.45
vin vinn_src 0 0.35
rip vinp_src vinp 500
rin vinn_src vinn 500
vop voutp_src 0 0.55
von voutn_src 0 0.25
rop voutp_src voutp 1
ron voutn_src voutn 1

xdut vdda 0 vinp vinn vcm ibias clk pn dump en voutp voutn vhp vhn dout despread

.control
set num_threads=1
save xdut.p4 xdut.peb xdut.xcore.lp xdut.xcore.ln xdut.xcore.yp xdut.xcore.yn vdda
tran 0.1n 242n
let vh = 0.5 * mean(v(vdda))

* p4 widths of the normal chips, at half supply
let p4_min = 1
let k = 2
while k < 9
  if k <> 6
    let from = 7.8125n + k * 15.625n - 1n
    if k > 6
      let from = from + 92.1875n
    end
    let t_on = -1
    let t_off = -1
    meas tran t_on when v(xdut.p4)=$&vh rise=1 td=$&from
    meas tran t_off when v(xdut.p4)=$&vh fall=1 td=$&from
    if t_on > from
      if t_off > t_on
        let width = t_off - t_on
        if width < p4_min
          let p4_min = width
        end
      end
    end
  end
  let k = k + 1
end
if p4_min < 1
  let p4_width_ns = p4_min * 1e9
  echo "p4_width_ns = $&p4_width_ns"
end

* settling in the long p4, from p4 rising until the node stays within 0.1% of its step. the
* step starts from the sampling level, read 0.1 ns before pe begins to open, and both shifters
* and both y nodes are taken as differences. the bias line drifts about 0.4 mV over the 95 ns
* window as it relaxes from the chip-rate kicks, which moves both sides alike and only a p4
* this long shows
let from = 7.8125n + 6 * 15.625n - 1n
let v_lo = 0.02 * mean(v(vdda))
let t_pe = -1
let t_start = -1
meas tran t_pe when v(xdut.peb)=$&v_lo rise=1 td=$&from
meas tran t_start when v(xdut.p4)=$&vh rise=1 td=$&from
let t_begin = t_pe - 0.1n
let t_final = t_start + 95n
let shifter = v(xdut.xcore.lp) - v(xdut.xcore.ln)
let y = v(xdut.xcore.yp) - v(xdut.xcore.yn)
foreach node shifter y
  let begin = -10
  let final = -10
  meas tran begin find $node at=$&t_begin
  meas tran final find $node at=$&t_final
  let band = 1e-3 * abs(final - begin)
  let upper = final + band
  let lower = final - band
  let t_upper = 0
  let t_lower = 0
  meas tran t_upper when $node=$&upper cross=last from=$&t_start to=$&t_final
  meas tran t_lower when $node=$&lower cross=last from=$&t_start to=$&t_final
  let settle = (max(t_upper, t_lower) - t_start) * 1e9
  let step = (final - begin) * 1e3
  echo "step_mv_$node = $&step"
  echo "settle_ns_$node = $&settle"
end

* the shifter's error where a normal p4 ends, and the time constant of its tail, from the first
* crossings of 10% and 2% of the step left. two readings near the end of p4 will not do, because at
* ss_cold the error changes sign about 1 ns before p4 ends
let t_end = t_start + p4_min
let begin_shifter = -10
let final_shifter = -10
let p4_end_shifter = -10
meas tran begin_shifter find shifter at=$&t_begin
meas tran final_shifter find shifter at=$&t_final
meas tran p4_end_shifter find shifter at=$&t_end
let tail_shifter_1 = final_shifter - 0.1 * (final_shifter - begin_shifter)
let tail_shifter_2 = final_shifter - 0.02 * (final_shifter - begin_shifter)
let tail_time_1 = -1
let tail_time_2 = -1
meas tran tail_time_1 when shifter=$&tail_shifter_1 cross=1 from=$&t_start to=$&t_final
meas tran tail_time_2 when shifter=$&tail_shifter_2 cross=1 from=$&t_start to=$&t_final
echo "begin_shifter = $&begin_shifter"
echo "final_shifter = $&final_shifter"
echo "p4_end_shifter = $&p4_end_shifter"
echo "tail_time_1 = $&tail_time_1"
echo "tail_shifter_1 = $&tail_shifter_1"
echo "tail_time_2 = $&tail_time_2"
echo "tail_shifter_2 = $&tail_shifter_2"

* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
