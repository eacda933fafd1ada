noise: sampled noise of the core with the phases held, in sampling (p1) and in integration (p4)
.include ../spice/core.spice
vdda vdda 0 {vdd}
iib ibias 0 5u
xbias ibias vbp vdda vdda 0 bias
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p

* differential input u through 500 ohm a side
vu u 0 dc 0 ac 1
vcmin cm 0 0.4
eip vinp_src cm u 0 0.5
ein vinn_src cm u 0 -0.5
rip vinp_src vinp 500
rin vinn_src vinn 500

* phases held as in the sampling half of a chip with pn high
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vps ps 0 {vdd}
vpsb psb 0 0
vpe pe 0 {vdd}
vpeb peb 0 0
vp3 p3 0 0
vp3b p3b 0 {vdd}
vp4 p4 0 0
vp4b p4b 0 {vdd}
vpr pr 0 0
vprb prb 0 {vdd}

xcore vinp vinn vcm voutp voutn vbp p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb vdda 0 core

* the outputs float in both halves. 1 gohm sets their operating point, and its noise lies below
* 10 hz, out of the band that is integrated
rdcp voutp vcm 1g
rdcn voutn vcm 1g

* the differential charge voltage on the two cs, and the differential output
bsample sample 0 v = v(xcore.xp) - v(xcore.yp) - v(xcore.xn) + v(xcore.yn)
bout out 0 v = v(voutp) - v(voutn)

.control
set num_threads=1

* sampling
op
let supply = v(vdda)
set supply = "$&supply"
ac lin 1 1meg 1meg
let sg = mag(v(sample))
let sample_gain = sg
echo "sample_gain = $&sample_gain"
noise v(sample) vu dec 20 10k 100g
setplot noise2
let sample_uv = sqrt(onoise_total^2) * 1e6
echo "sample_uv = $&sample_uv"

* integration
alter vp1 dc=0
alter vps dc=0
alter vp4 dc=$supply
alter vp4b dc=0
alter vp1b dc=$supply
alter vpsb dc=$supply
op
noise v(out) vu dec 20 10k 100g
setplot noise4
let integrate_uv = sqrt(onoise_total^2) * 1e6
echo "integrate_uv = $&integrate_uv"
.endc
.end
