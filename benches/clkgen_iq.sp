clkgen_iq: skew between the pair's two cores and the phase gaps at the q core

vsup vdda 0 {vdd}
vlogic vddd 0 {vddd}

* 64 MHz clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 7.7125n 15.625n)
rclk clk_src clk 50

* sequencer outputs as in the clkgen testbench, early in periods 1 to 5 and 3 ns late in 6 to 10
.param late=3n
.param late_edge={late}
.param t6={95.75n + late_edge - 0.15n} t7={t6 + 15.625n} t8={t7 + 15.625n} t9={t8 + 15.625n}
.param t10={t9 + 15.625n}
vpn pn_in 0 pwl(0 0 17.775n 0 17.875n {vddd} 33.4n {vddd} 33.5n 0 49.025n 0 49.125n {vddd}
+ 80.275n {vddd} 80.375n 0 {t6} 0 {t6 + 0.1n} {vddd} {t7} {vddd} {t7 + 0.1n} 0 {t8} 0 {t8 + 0.1n} {vddd}
+ {t10} {vddd} {t10 + 0.1n} 0 {t10 + 15.625n} 0 {t10 + 15.725n} {vddd})
vdump dump_in 0 pwl(0 0 33.4n 0 33.5n {vddd} 49.025n {vddd} 49.125n 0
+ {t8} 0 {t8 + 0.1n} {vddd} {t9} {vddd} {t9 + 0.1n} 0)
xbufpn pn_in 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbufdump dump_in 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2
ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2

xdut clk pn dump en p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb vdda 0 clkpair

* both channels and their branches as the pair places them, on a supply of their own
.include ../spice/despread_iq.spice
vload vload 0 {vdd}
iib ibias 0 5u
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
rip_i vcm vinp_i 500
rin_i vcm vinn_i 500
rip_q vcm vinp_q 500
rin_q vcm vinn_q 500
xbias ibias vbp en vload 0 bias
xvbp_i vbp vbp_i 0 vbp_branch
xvbp_q vbp vbp_q 0 vbp_branch

xbranch_i p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb
+ p1_i p1b_i p2_i p2b_i ps_i psb_i pe_i peb_i p3_i p3b_i
+ p4_i p4b_i pr_i prb_i pk_i hr_i hrb_i hs_i hsb_i
+ 0 phase_branch length=140 hold_length=90
xbranch_q p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb
+ p1_q p1b_q p2_q p2b_q ps_q psb_q pe_q peb_q p3_q p3b_q
+ p4_q p4b_q pr_q prb_q pk_q hr_q hrb_q hs_q hsb_q
+ 0 phase_branch length=160 hold_length=110

xcore_i vinp_i vinn_i vcm voutp_i voutn_i vbp_i
+ p1_i p1b_i p2_i p2b_i ps_i psb_i pe_i peb_i p3_i p3b_i p4_i p4b_i pr_i prb_i vcore_i 0 core
vicore_i vload vcore_i 0
xslicer_i voutp_i voutn_i pk_i dout_i vload 0 slicer
xhold_i voutp_i voutn_i vcm vhp_i vhn_i hs_i hsb_i hr_i hrb_i vload 0 hold

xcore_q vinp_q vinn_q vcm voutp_q voutn_q vbp_q
+ p1_q p1b_q p2_q p2b_q ps_q psb_q pe_q peb_q p3_q p3b_q p4_q p4b_q pr_q prb_q vcore_q 0 core
vicore_q vload vcore_q 0
xslicer_q voutp_q voutn_q pk_q dout_q vload 0 slicer
xhold_q voutp_q voutn_q vcm vhp_q vhn_q hs_q hsb_q hr_q hrb_q vload 0 hold

.ic v(voutp_i)=0.4 v(voutn_i)=0.4 v(vhp_i)=0.4 v(vhn_i)=0.4
.ic v(voutp_q)=0.4 v(voutn_q)=0.4 v(vhp_q)=0.4 v(vhn_q)=0.4

.control
set num_threads=1
save clk vdda vsup#branch vload#branch vicore_i#branch vicore_q#branch vbp_i vbp_q
save pe_i pe_q p4_i p4_q peb_i peb_q p4b_i p4b_q
save p1_q p2_q ps_q pe_q peb_q p3_q p4_q
tran 5p 180n 0 20p

let half = v(vdda)[0] / 2
let period = 15.625e-9
let start = 2e-9
let big = 1

* worst cases over the run
let skew_pe = 0
let skew_p4 = 0
let pe_p12_min = big
let pe_p12_max = 0
let peb_p12_min = big
let p12_p3_min = big
let p12_p3_max = 0
let p3_p4_min = big
let p3_p4_max = 0
let p4_p12_min = big
let p4_p12_max = 0
let failed = 0

let k = 1
while k < 11
  let tk = start + k * period
  let th = tk + period / 2
  let tlate = tk + period - 0.5e-9

* the same edge at both cores: pe falls at the clock rise and rises with p4, p4 falls at the clock fall
  let pe_fall_i = -1
  let pe_fall_q = -1
  let pe_rise_i = -1
  let pe_rise_q = -1
  let p4_rise_i = -1
  let p4_rise_q = -1
  let p4_fall_i = -1
  let p4_fall_q = -1
  meas tran pe_fall_i when v(pe_i)=$&half fall=1 td=$&tk > /dev/null
  meas tran pe_fall_q when v(pe_q)=$&half fall=1 td=$&tk > /dev/null
  meas tran pe_rise_i when v(pe_i)=$&half rise=1 td=$&tk > /dev/null
  meas tran pe_rise_q when v(pe_q)=$&half rise=1 td=$&tk > /dev/null
  meas tran p4_rise_i when v(p4_i)=$&half rise=1 td=$&tk > /dev/null
  meas tran p4_rise_q when v(p4_q)=$&half rise=1 td=$&tk > /dev/null
  meas tran p4_fall_i when v(p4_i)=$&half fall=1 td=$&tk > /dev/null
  meas tran p4_fall_q when v(p4_q)=$&half fall=1 td=$&tk > /dev/null
  let failed = failed + (pe_fall_i lt 0) + (pe_fall_q lt 0) + (pe_rise_i lt 0) + (pe_rise_q lt 0)
  let failed = failed + (p4_rise_i lt 0) + (p4_rise_q lt 0) + (p4_fall_i lt 0) + (p4_fall_q lt 0)
  let skew_pe = max(skew_pe, max(abs(pe_fall_i - pe_fall_q), abs(pe_rise_i - pe_rise_q)))
  let skew_p4 = max(skew_p4, max(abs(p4_rise_i - p4_rise_q), abs(p4_fall_i - p4_fall_q)))

* the sampling switch of the q core before and after this clock
  meas tran before1 find v(p1_q) at=$&tk > /dev/null
  meas tran after1 find v(p1_q) at=$&tlate > /dev/null
  if before1 gt half
    set closing = p1_q
  else
    set closing = p2_q
  end
  if after1 gt half
    set opening = p1_q
  else
    set opening = p2_q
  end

* gaps at the q core, high half
  let pe_fall = -1
  let peb_rise = -1
  let close = -1
  let closes = -1
  let p3_rise = -1
  let p3_fall = -1
  let p4_rise = -1
  let pe_rise = -1
  let p4_fall = -1
  let open = -1
  let opens = -1
  meas tran pe_fall when v(pe_q)=$&half fall=1 td=$&tk > /dev/null
  meas tran peb_rise when v(peb_q)=$&half rise=1 td=$&tk > /dev/null
  meas tran close when v($closing)=$&half fall=1 td=$&tk > /dev/null
  meas tran closes when v(ps_q)=$&half fall=1 td=$&tk > /dev/null
  meas tran p3_rise when v(p3_q)=$&half rise=1 td=$&tk > /dev/null
  meas tran p3_fall when v(p3_q)=$&half fall=1 td=$&tk > /dev/null
  meas tran p4_rise when v(p4_q)=$&half rise=1 td=$&tk > /dev/null
  meas tran pe_rise when v(pe_q)=$&half rise=1 td=$&tk > /dev/null
  meas tran p4_fall when v(p4_q)=$&half fall=1 td=$&tk > /dev/null
  meas tran open when v($opening)=$&half rise=1 td=$&th > /dev/null
  meas tran opens when v(ps_q)=$&half rise=1 td=$&th > /dev/null
  let failed = failed + (pe_fall lt 0) + (peb_rise lt 0) + (close lt 0) + (closes lt 0) + (p3_rise lt 0) + (p3_fall lt 0)
  let failed = failed + (p4_rise lt 0) + (pe_rise lt 0) + (p4_fall lt 0) + (open lt 0) + (opens lt 0)

  let first = min(close, closes)
  let last = max(close, closes)
  let pe_p12_min = min(pe_p12_min, first - pe_fall)
  let pe_p12_max = max(pe_p12_max, last - pe_fall)
  let peb_p12_min = min(peb_p12_min, first - peb_rise)
  let p12_p3_min = min(p12_p3_min, p3_rise - last)
  let p12_p3_max = max(p12_p3_max, p3_rise - first)
  let first = min(p4_rise, pe_rise)
  let last = max(p4_rise, pe_rise)
  let p3_p4_min = min(p3_p4_min, first - p3_fall)
  let p3_p4_max = max(p3_p4_max, last - p3_fall)

* low half
  let first = min(open, opens)
  let last = max(open, opens)
  let p4_p12_min = min(p4_p12_min, first - p4_fall)
  let p4_p12_max = max(p4_p12_max, last - p4_fall)

  let k = k + 1
end

* supply power over whole periods 1 to 10
let from = start + period
let to = start + 11 * period
meas tran supply avg vsup#branch from=$&from to=$&to > /dev/null
meas tran load avg vload#branch from=$&from to=$&to > /dev/null

* each core's VDDA current, its two shifters, and VBP once the shared bias has settled, periods 8 to 10
let settled = start + 8 * period
meas tran core_i avg vicore_i#branch from=$&settled to=$&to > /dev/null
meas tran core_q avg vicore_q#branch from=$&settled to=$&to > /dev/null
meas tran vbp_i_mean avg v(vbp_i) from=$&settled to=$&to > /dev/null
meas tran vbp_q_mean avg v(vbp_q) from=$&settled to=$&to > /dev/null
let power = -supply * v(vdda)[0]
let load_power = -load * v(vdda)[0]

if failed eq 0
  let skew_pe_ps = skew_pe * 1e12
  let skew_p4_ps = skew_p4 * 1e12
  let skew_ps = max(skew_pe_ps, skew_p4_ps)
  let gap_pe_p12_ps = pe_p12_min * 1e12
  let gap_pe_p12_max_ps = pe_p12_max * 1e12
  let gap_peb_p12_ps = peb_p12_min * 1e12
  let gap_p12_p3_ps = p12_p3_min * 1e12
  let gap_p12_p3_max_ps = p12_p3_max * 1e12
  let gap_p3_p4_ps = p3_p4_min * 1e12
  let gap_p3_p4_max_ps = p3_p4_max * 1e12
  let gap_p4_p12_ps = p4_p12_min * 1e12
  let gap_p4_p12_max_ps = p4_p12_max * 1e12
  let power_uw = power * 1e6
  let load_uw = load_power * 1e6
  let core_i_ua = core_i * 1e6
  let core_q_ua = core_q * 1e6
  let vbp_i_mv = vbp_i_mean * 1e3
  let vbp_q_mv = vbp_q_mean * 1e3
  echo "skew_pe_ps = $&skew_pe_ps"
  echo "skew_p4_ps = $&skew_p4_ps"
  echo "skew_ps = $&skew_ps"
  echo "gap_pe_p12_ps = $&gap_pe_p12_ps"
  echo "gap_pe_p12_max_ps = $&gap_pe_p12_max_ps"
  echo "gap_peb_p12_ps = $&gap_peb_p12_ps"
  echo "gap_p12_p3_ps = $&gap_p12_p3_ps"
  echo "gap_p12_p3_max_ps = $&gap_p12_p3_max_ps"
  echo "gap_p3_p4_ps = $&gap_p3_p4_ps"
  echo "gap_p3_p4_max_ps = $&gap_p3_p4_max_ps"
  echo "gap_p4_p12_ps = $&gap_p4_p12_ps"
  echo "gap_p4_p12_max_ps = $&gap_p4_p12_max_ps"
  echo "power_uw = $&power_uw"
  echo "load_uw = $&load_uw"
  echo "core_i_ua = $&core_i_ua"
  echo "core_q_ua = $&core_q_ua"
  echo "vbp_i_mv = $&vbp_i_mv"
  echo "vbp_q_mv = $&vbp_q_mv"
end
echo "failed_measures = $&failed"

* p4 and pe at both cores, for the waveform plot
wrdata edges.txt v(pe_i) v(pe_q) v(p4_i) v(p4_q)
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
