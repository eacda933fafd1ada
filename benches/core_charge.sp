core_charge: chip-by-chip transfer of the core alone at a constant 50 mV, phases from the bench
.include ../spice/core.spice
.include ../build/xschem/bias.spice

.param period = 15.625n
.param start = 8n
vdda vdda 0 {vdd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u
xbias ibias vbp vdda vdda 0 bias

* phases of a chip with the code bit held at 1, 100 ps edges through 50 ohm
* pe opens at the chip's start, then sampling ends, p3 shorts x, p4 integrates with pe closed
vp1 p1_src 0 pulse(0 {vdd} {start + 8.1n - period} 100p 100p 7.775n {period})
vp1b p1b_src 0 pulse({vdd} 0 {start + 8.1n - period} 100p 100p 7.775n {period})
vps ps_src 0 pulse(0 {vdd} {start + 8.1n - period} 100p 100p 7.775n {period})
vpsb psb_src 0 pulse({vdd} 0 {start + 8.1n - period} 100p 100p 7.775n {period})
vp2 p2_src 0 0
vp2b p2b_src 0 {vdd}
vpe pe_src 0 pulse({vdd} 0 {start} 100p 100p 1.6n {period})
vpeb peb_src 0 pulse(0 {vdd} {start} 100p 100p 1.6n {period})
vp3 p3_src 0 pulse(0 {vdd} {start + 0.6n} 100p 100p 0.7n {period})
vp3b p3b_src 0 pulse({vdd} 0 {start + 0.6n} 100p 100p 0.7n {period})
vp4 p4_src 0 pulse(0 {vdd} {start + 1.7n} 100p 100p 6n {period})
vp4b p4b_src 0 pulse({vdd} 0 {start + 1.7n} 100p 100p 6n {period})
vpr pr_src 0 pwl(0 {vdd} 7.4n {vdd} 7.5n 0)
vprb prb_src 0 pwl(0 0 7.4n 0 7.5n {vdd})
rp1 p1_src p1 50
rp1b p1b_src p1b 50
rps ps_src ps 50
rpsb psb_src psb 50
rp2 p2_src p2 50
rp2b p2b_src p2b 50
rpe pe_src pe 50
rpeb peb_src peb 50
rp3 p3_src p3 50
rp3b p3b_src p3b 50
rp4 p4_src p4 50
rp4b p4b_src p4b 50
rpr pr_src pr 50
rprb prb_src prb 50

vip vinp_src 0 0.425
vin vinn_src 0 0.375
rip vinp_src vinp 500
rin vinn_src vinn 500

xdut vinp vinn vcm voutp voutn vbp p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb vdda 0 core
cadcp voutp 0 100f
cadcn voutn 0 100f
.ic v(voutp)=0.4 v(voutn)=0.4

.control
set num_threads=1
save voutp voutn xdut.xp xdut.xn xdut.lp xdut.sp
tran 0.5n 660n
wrdata core_charge.txt v(voutp) v(voutn) v(xdut.xp) v(xdut.xn) v(xdut.lp) v(xdut.sp)
let vd = v(voutp) - v(voutn)

* chip k is integrated in p4 of period k + 1, read 0.2 ns after p4 opens
let k = 0
while k < 40
  let t_read = 8n + (k + 1) * 15.625n + 8n
  meas tran vout find vd at=$&t_read
  echo "chip$&k = $&vout"
  let k = k + 1
end
echo "input_v = 0.05"
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
