clkgen phase widths, gaps and steering

vsup vdda 0 {vdd}
vlogic vddd 0 {vddd}

* 64 MHz clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 7.7125n 15.625n)
rclk clk_src clk 50

* sequencer outputs, 0.3 ns after the clock in periods 1 to 5 and late (3 ns) after it in periods
* 6 to 10. make latch-case moves late into the low half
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

xdut clk pn dump en p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb vdda 0 clkgen

* the blocks that the phases drive, on a supply of their own
.include ../spice/despread.spice
vload vload 0 {vdd}
iib ibias 0 5u
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
rip vcm vinp 500
rin vcm vinn 500
xbias ibias vbp en vload 0 bias
xcore vinp vinn vcm voutp voutn vbp
+ p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb vload 0 core
xslicer voutp voutn pk dout vload 0 slicer
xhold voutp voutn vcm vhp vhn hs hsb hr hrb vload 0 hold
xwires p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb vbp 0 phase_wires
.ic v(voutp)=0.4 v(voutn)=0.4 v(vhp)=0.4 v(vhn)=0.4

.control
set num_threads=1
save clk pn dump p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb pk hr hrb hs hsb vdda vsup#branch
tran 5p 180n 0 20p

* meas results go to /dev/null, so the log holds only the figures

let half = v(vdda)[0] / 2
let low = 0.2 * half
let high = 1.8 * half
let period = 15.625e-9
let start = 2e-9
compose pnset values 0 1 0 1 1 0 1 0 1 1 0 1
compose dumpset values 0 0 1 0 0 0 0 0 1 0 0 0

* worst cases over the run
let big = 1
let pe_p12_min = big
let pe_p12_max = 0
let peb_p12_min = big
let p12_p3_min = big
let p12_p3_max = 0
let p3_min = big
let p3_max = 0
let p3_p4_min = big
let p3_p4_max = 0
let p4_min = big
let p4_p12_min = big
let p4_p12_max = 0
let sample_min = big
let p4_pk_min = big
let p4_pk_max = 0
let pk_min = big
let pk_pr_min = big
let pk_pr_max = 0
let pr_min = big
let pr_p4_min = big
let pr_late = -big
let pn_min = big
let pn_max = 0
let skew = 0
let edge = 0
let errors = 0
let failed = 0
let dumps = 0
let open_prev = -1
let hr_pulses = 0
let hs_pulses = 0
let hold_errors = 0
let hr_min = big
let hs_min = big
let hr_hs_min = big
let hr_hs_max = 0
let hs_p4_min = big
let hr_lead_min = big
let hr_late = big
let hs_late = big
let opens_prev = -1

let k = 1
while k < 11
  let tk = start + k * period
  let th = tk + period / 2
  let tclk = tk + 50e-12

* sequencer change
  if pnset[k] ne pnset[k - 1]
    let tpn = -1
    meas tran tpn when v(pn)=$&half cross=1 td=$&tk > /dev/null
    let failed = failed + (tpn lt 0)
    let pn_min = min(pn_min, tpn - tclk)
    let pn_max = max(pn_max, tpn - tclk)
  end

* which switch samples before and after this clock
  meas tran before1 find v(p1) at=$&tk > /dev/null
  let tlate = tk + period - 0.5e-9
  meas tran after1 find v(p1) at=$&tlate > /dev/null
  meas tran after2 find v(p2) at=$&tlate > /dev/null
  if before1 gt half
    set closing = p1
    set idle = p2
  else
    set closing = p2
    set idle = p1
  end
  if after1 gt half
    set opening = p1
  else
    set opening = p2
  end
  let wrong = (after1 gt half) ne pnset[k]
  let wrong = wrong + ((after2 gt half) eq pnset[k])

* no glitch on the idle switch or the dump pulses while the latches are open
  let tquiet = tk + 1e-9
  meas tran idle_peak max v($idle) from=$&tk to=$&th > /dev/null
  meas tran pk_high max v(pk) from=$&tquiet to=$&th > /dev/null
  meas tran pr_high max v(pr) from=$&tquiet to=$&th > /dev/null
  let wrong = wrong + (idle_peak gt half) + (pk_high gt half) + (pr_high gt half)

* high half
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
  meas tran pe_fall when v(pe)=$&half fall=1 td=$&tk > /dev/null
  meas tran peb_rise when v(peb)=$&half rise=1 td=$&tk > /dev/null
  meas tran close when v($closing)=$&half fall=1 td=$&tk > /dev/null
  meas tran closes when v(ps)=$&half fall=1 td=$&tk > /dev/null
  meas tran p3_rise when v(p3)=$&half rise=1 td=$&tk > /dev/null
  meas tran p3_fall when v(p3)=$&half fall=1 td=$&tk > /dev/null
  meas tran p4_rise when v(p4)=$&half rise=1 td=$&tk > /dev/null
  meas tran pe_rise when v(pe)=$&half rise=1 td=$&tk > /dev/null
  meas tran p4_fall when v(p4)=$&half fall=1 td=$&tk > /dev/null
  meas tran open when v($opening)=$&half rise=1 td=$&th > /dev/null
  meas tran opens when v(ps)=$&half rise=1 td=$&th > /dev/null
  let failed = failed + (pe_fall lt 0) + (peb_rise lt 0) + (close lt 0) + (closes lt 0) + (p3_rise lt 0) + (p3_fall lt 0)
  let failed = failed + (p4_rise lt 0) + (pe_rise lt 0) + (p4_fall lt 0) + (open lt 0) + (opens lt 0)

  let first = min(close, closes)
  let last = max(close, closes)
  let pe_p12_min = min(pe_p12_min, first - pe_fall)
  let pe_p12_max = max(pe_p12_max, last - pe_fall)
* the bottom-plate switch's pfet is its main device, so its gate's edge is held too
  let peb_p12_min = min(peb_p12_min, first - peb_rise)
  let p12_p3_min = min(p12_p3_min, p3_rise - last)
  let p12_p3_max = max(p12_p3_max, p3_rise - first)
  let p3_min = min(p3_min, p3_fall - p3_rise)
  let p3_max = max(p3_max, p3_fall - p3_rise)
  let first = min(p4_rise, pe_rise)
  let last = max(p4_rise, pe_rise)
  let p3_p4_min = min(p3_p4_min, first - p3_fall)
  let p3_p4_max = max(p3_p4_max, last - p3_fall)
  let p4_min = min(p4_min, p4_fall - p4_rise)

* low half
  let first = min(open, opens)
  let last = max(open, opens)
  let p4_p12_min = min(p4_p12_min, first - p4_fall)
  let p4_p12_max = max(p4_p12_max, last - p4_fall)
  if open_prev gt 0
    let sample_min = min(sample_min, min(close - open_prev, closes - opens_prev))
  end
  let open_prev = open
  let opens_prev = opens

* hold pulses, counted above a tenth of the supply, one of each in a dump period only
  let tnext = tk + period
  let up1 = -1
  let up2 = -1
  meas tran up1 when v(hr)=$&low rise=1 td=$&tk > /dev/null
  meas tran up2 when v(hr)=$&low rise=2 td=$&tk > /dev/null
  meas tran at_start find v(hr) at=$&tk > /dev/null
  let count_hr = (at_start gt low) + (up1 gt 0) * (up1 lt tnext) + (up2 gt 0) * (up2 lt tnext)
  let up1 = -1
  let up2 = -1
  meas tran up1 when v(hs)=$&low rise=1 td=$&tk > /dev/null
  meas tran up2 when v(hs)=$&low rise=2 td=$&tk > /dev/null
  meas tran at_start find v(hs) at=$&tk > /dev/null
  let count_hs = (at_start gt low) + (up1 gt 0) * (up1 lt tnext) + (up2 gt 0) * (up2 lt tnext)
  let hr_pulses = hr_pulses + count_hr
  let hs_pulses = hs_pulses + count_hs
  let hold_errors = hold_errors + abs(count_hr - dumpset[k]) + abs(count_hs - dumpset[k])
  if (count_hr eq 1) and (count_hs eq 1)
    let hr_rise = -1
    let hr_fall = -1
    let hs_rise = -1
    let hs_fall = -1
    meas tran hr_rise when v(hr)=$&half rise=1 td=$&tk > /dev/null
    meas tran hr_fall when v(hr)=$&half fall=1 td=$&tk > /dev/null
    meas tran hs_rise when v(hs)=$&half rise=1 td=$&tk > /dev/null
    meas tran hs_fall when v(hs)=$&half fall=1 td=$&tk > /dev/null
    let failed = failed + (hr_rise lt 0) + (hr_fall lt 0) + (hs_rise lt 0) + (hs_fall lt 0)
* the late sequencer edges of periods 6 to 10 shorten the windows, kept apart
    if k lt 6
      let hr_min = min(hr_min, hr_fall - hr_rise)
      let hs_min = min(hs_min, hs_fall - hs_rise)
      let hr_lead_min = min(hr_lead_min, p4_rise - hr_rise)
    else
      let hr_late = min(hr_late, hr_fall - hr_rise)
      let hs_late = min(hs_late, hs_fall - hs_rise)
    end
    let hr_hs_min = min(hr_hs_min, hs_rise - hr_fall)
    let hr_hs_max = max(hr_hs_max, hs_rise - hr_fall)
    let hs_p4_min = min(hs_p4_min, p4_fall - hs_fall)
  end

* dump pulses
  let tend = tk + period + 1e-9
  meas tran pk_peak max v(pk) from=$&th to=$&tend > /dev/null
  meas tran pr_peak max v(pr) from=$&th to=$&tend > /dev/null
  let wrong = wrong + ((pk_peak gt half) ne dumpset[k]) + ((pr_peak gt half) ne dumpset[k])
  if wrong gt 0
    let errors = errors + 1
  end
  if (pk_peak gt half) and (pr_peak gt half)
    let dumps = dumps + 1
    let pk_rise = -1
    let pk_fall = -1
    let pr_rise = -1
    let pr_fall = -1
    let p4_next = -1
    let tnext = tk + period
    meas tran pk_rise when v(pk)=$&half rise=1 td=$&th > /dev/null
    meas tran pk_fall when v(pk)=$&half fall=1 td=$&th > /dev/null
    meas tran pr_rise when v(pr)=$&half rise=1 td=$&th > /dev/null
    meas tran pr_fall when v(pr)=$&half fall=1 td=$&th > /dev/null
    meas tran p4_next when v(p4)=$&half rise=1 td=$&tnext > /dev/null
    let failed = failed + (pk_rise lt 0) + (pk_fall lt 0) + (pr_rise lt 0) + (pr_fall lt 0) + (p4_next lt 0)
    let p4_pk_min = min(p4_pk_min, pk_rise - p4_fall)
    let p4_pk_max = max(p4_pk_max, pk_rise - p4_fall)
    let pk_min = min(pk_min, pk_fall - pk_rise)
    let pk_pr_min = min(pk_pr_min, pr_rise - pk_fall)
    let pk_pr_max = max(pk_pr_max, pr_rise - pk_fall)
    let pr_min = min(pr_min, pr_fall - pr_rise)
    let pr_p4_min = min(pr_p4_min, p4_next - pr_fall)
    let pr_late = max(pr_late, pr_fall - tnext - 50e-12)
  end

* complement skew and 10-90 edges
  set dumping = ( )
  if (pk_peak gt half) and (pr_peak gt half)
    set dumping = ( pr )
  end
  let pass = 0
  while pass lt 2
    if pass eq 0
      let from = tk
      set falling = ( ps pe p3 p4 $closing )
      set rising = ( ps pe p3 p4 )
    else
      let from = th
      set falling = ( $dumping )
      set rising = ( $opening $dumping )
    end
    foreach s $falling
      let down = -1
      let upb = -1
      let tf = -1
      let tr = -1
      meas tran down when v($s)=$&half fall=1 td=$&from > /dev/null
      meas tran upb when v({$s}b)=$&half rise=1 td=$&from > /dev/null
      meas tran tf trig v($s) val=$&high fall=1 td=$&from targ v($s) val=$&low fall=1 td=$&from > /dev/null
      meas tran tr trig v({$s}b) val=$&low rise=1 td=$&from targ v({$s}b) val=$&high rise=1 td=$&from > /dev/null
      let failed = failed + (down lt 0) + (upb lt 0) + (tf lt 0) + (tr lt 0)
      let skew = max(skew, abs(down - upb))
      let edge = max(edge, max(tf, tr))
    end
    foreach s $rising
      let up = -1
      let downb = -1
      let tf = -1
      let tr = -1
      meas tran up when v($s)=$&half rise=1 td=$&from > /dev/null
      meas tran downb when v({$s}b)=$&half fall=1 td=$&from > /dev/null
      meas tran tr trig v($s) val=$&low rise=1 td=$&from targ v($s) val=$&high rise=1 td=$&from > /dev/null
      meas tran tf trig v({$s}b) val=$&high fall=1 td=$&from targ v({$s}b) val=$&low fall=1 td=$&from > /dev/null
      let failed = failed + (up lt 0) + (downb lt 0) + (tf lt 0) + (tr lt 0)
      let skew = max(skew, abs(up - downb))
      let edge = max(edge, max(tf, tr))
    end
    let pass = pass + 1
  end
  if pk_peak gt half
    let tf = -1
    let tr = -1
    meas tran tr trig v(pk) val=$&low rise=1 td=$&th targ v(pk) val=$&high rise=1 td=$&th > /dev/null
    meas tran tf trig v(pk) val=$&high fall=1 td=$&th targ v(pk) val=$&low fall=1 td=$&th > /dev/null
    let failed = failed + (tr lt 0) + (tf lt 0)
    let edge = max(edge, max(tf, tr))
  end

  let k = k + 1
end

* supply power over whole periods 1 to 10
let from = start + period
let to = start + 11 * period
meas tran supply avg vsup#branch from=$&from to=$&to > /dev/null
let power = -supply * v(vdda)[0]

if failed eq 0
  let gap_pe_p12_ps = pe_p12_min * 1e12
  let gap_pe_p12_max_ps = pe_p12_max * 1e12
  let gap_peb_p12_ps = peb_p12_min * 1e12
  let gap_p12_p3_ps = p12_p3_min * 1e12
  let gap_p12_p3_max_ps = p12_p3_max * 1e12
  let p3_width_ps = p3_max * 1e12
  let p3_width_min_ps = p3_min * 1e12
  let gap_p3_p4_ps = p3_p4_min * 1e12
  let gap_p3_p4_max_ps = p3_p4_max * 1e12
  let p4_width_ns = p4_min * 1e9
  let gap_p4_p12_ps = p4_p12_min * 1e12
  let gap_p4_p12_max_ps = p4_p12_max * 1e12
  let sample_width_ns = sample_min * 1e9
  let skew_ps = skew * 1e12
  let edge_ps = edge * 1e12
  let pn_early_ps = pn_min * 1e12
  let pn_late_ps = pn_max * 1e12
  let power_uw = power * 1e6
  echo "gap_pe_p12_ps = $&gap_pe_p12_ps"
  echo "gap_pe_p12_max_ps = $&gap_pe_p12_max_ps"
  echo "gap_peb_p12_ps = $&gap_peb_p12_ps"
  echo "gap_p12_p3_ps = $&gap_p12_p3_ps"
  echo "gap_p12_p3_max_ps = $&gap_p12_p3_max_ps"
  echo "p3_width_ps = $&p3_width_ps"
  echo "p3_width_min_ps = $&p3_width_min_ps"
  echo "gap_p3_p4_ps = $&gap_p3_p4_ps"
  echo "gap_p3_p4_max_ps = $&gap_p3_p4_max_ps"
  echo "p4_width_ns = $&p4_width_ns"
  echo "gap_p4_p12_ps = $&gap_p4_p12_ps"
  echo "gap_p4_p12_max_ps = $&gap_p4_p12_max_ps"
  echo "sample_width_ns = $&sample_width_ns"
  if dumps gt 0
    let gap_p4_pk_ps = p4_pk_min * 1e12
    let gap_p4_pk_max_ps = p4_pk_max * 1e12
    let pk_width_ns = pk_min * 1e9
    let gap_pk_pr_ps = pk_pr_min * 1e12
    let gap_pk_pr_max_ps = pk_pr_max * 1e12
    let pr_width_ns = pr_min * 1e9
    let gap_pr_p4_ps = pr_p4_min * 1e12
    let pr_fall_after_clk_ps = pr_late * 1e12
    echo "gap_p4_pk_ps = $&gap_p4_pk_ps"
    echo "gap_p4_pk_max_ps = $&gap_p4_pk_max_ps"
    echo "pk_width_ns = $&pk_width_ns"
    echo "gap_pk_pr_ps = $&gap_pk_pr_ps"
    echo "gap_pk_pr_max_ps = $&gap_pk_pr_max_ps"
    echo "pr_width_ns = $&pr_width_ns"
    echo "gap_pr_p4_ps = $&gap_pr_p4_ps"
    echo "pr_fall_after_clk_ps = $&pr_fall_after_clk_ps"
  end
  if (hr_min lt big) and (hs_min lt big)
    let hr_width_ns = hr_min * 1e9
    let hs_width_ns = hs_min * 1e9
    let gap_hr_hs_ps = hr_hs_min * 1e12
    let gap_hr_hs_max_ps = hr_hs_max * 1e12
    let gap_hs_p4_ps = hs_p4_min * 1e12
    let hr_lead_ps = hr_lead_min * 1e12
    echo "hr_width_ns = $&hr_width_ns"
    echo "hs_width_ns = $&hs_width_ns"
    echo "gap_hr_hs_ps = $&gap_hr_hs_ps"
    echo "gap_hr_hs_max_ps = $&gap_hr_hs_max_ps"
    echo "gap_hs_p4_ps = $&gap_hs_p4_ps"
    echo "hr_lead_ps = $&hr_lead_ps"
  end
  if (hr_late lt big) and (hs_late lt big)
    let hr_width_late_ns = hr_late * 1e9
    let hs_width_late_ns = hs_late * 1e9
    echo "hr_width_late_ns = $&hr_width_late_ns"
    echo "hs_width_late_ns = $&hs_width_late_ns"
  end
  echo "skew_ps = $&skew_ps"
  echo "edge_ps = $&edge_ps"
  echo "pn_early_ps = $&pn_early_ps"
  echo "pn_late_ps = $&pn_late_ps"
  echo "power_uw = $&power_uw"
end
echo "steer_errors = $&errors"
echo "dump_periods = $&dumps"
echo "hr_pulses = $&hr_pulses"
echo "hs_pulses = $&hs_pulses"
echo "hold_pulse_errors = $&hold_errors"
echo "failed_measures = $&failed"
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
