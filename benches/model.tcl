#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl, from the project root under signoff

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches linearity.tcl]

set period 15.625e-9
set first_edge 7.8125e-9
set amplitude 0.050
set chip_count 40
set residual_count 20
set read_edge 128

proc edge_time {edge} {
    global period first_edge
    return [expr {$first_edge + $edge * $period}]
}

proc seconds {value} {
    return [format %.6gn [expr {$value * 1e9}]]
}

# the top level with pn held high and a constant input, each chip read after its p4
proc chip_deck {header netlist amplitude chips dump_edge} {
    global root period

    # logic edges follow the clock rise, as the sequencer's do through the bridges
    set dump "0 {vddd} [seconds [expr {[edge_time 2] + 0.1e-9}]] {vddd}"
    append dump " [seconds [expr {[edge_time 2] + 0.15e-9}]] 0"
    if {$dump_edge > 0} {
        set rise [expr {[edge_time $dump_edge] + 0.1e-9}]
        set fall [expr {[edge_time [expr {$dump_edge + 1}]] + 0.1e-9}]
        append dump " [seconds $rise] 0 [seconds [expr {$rise + 0.05e-9}]] {vddd}"
        append dump " [seconds $fall] {vddd} [seconds [expr {$fall + 0.05e-9}]] 0"
        set adc_edge [edge_time [expr {$dump_edge + 1}]]
        set stop [expr {$adc_edge + 40e-9}]
    } else {
        set adc_edge [edge_time [expr {$chips + 4}]]
        set stop [expr {[edge_time [expr {$chips + 2}]] + $period}]
    }
    set adc_reset "pulse(0 {vdd} [seconds $adc_edge] 1n 1n 10n 1u)"
    set adc_join "pulse(0 {vdd} [seconds [expr {$adc_edge + 13e-9}]] 1n 1n 20n 1u)"

    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @AMP@ $amplitude \
        @DUMP@ $dump @ADC_RESET@ $adc_reset @ADC_JOIN@ $adc_join @STOP@ [seconds $stop] \
        @CHIPS@ $chips @DUMP_EDGE@ $dump_edge @HELD_AT@ [seconds [expr {$adc_edge + 37e-9}]]] \
{model: chip-by-chip output of the whole circuit, pn held high, constant input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/despread.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcms vcm_src 0 0.4
rcm vcm_src vcm 100
ccm vcm 0 100p
iib ibias 0 5u
vclk clk_src 0 pulse(0 {vdd} 7.8125n 100p 100p 7.7125n 15.625n)
rclk clk_src clk 50

vpn pn_logic 0 {vddd}
vdump dump_logic 0 pwl(@DUMP@)
xbpn pn_logic 0 0 vddd vddd pn sky130_fd_sc_hd__buf_2
xbdump dump_logic 0 0 vddd vddd dump sky130_fd_sc_hd__buf_2
ven en_logic 0 {vddd}
xben en_logic 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbdout dout 0 0 vddd vddd dout_buf sky130_fd_sc_hd__buf_2

vip vinp_src 0 {0.4 + @AMP@ / 2}
vin vinn_src 0 {0.4 - @AMP@ / 2}
rip vinp_src vinp 500
rin vinn_src vinn 500

xdut vdda 0 vinp vinn vcm ibias clk pn dump en voutp voutn vhp vhn dout despread

* slow adc, reset to vcm and then joined to the held output after the dump
vadcr adc_reset 0 @ADC_RESET@
vadcj adc_join 0 @ADC_JOIN@
xadcrp adcp adc_reset vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadcrn adcn adc_reset vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadcjp adcp adc_join vhp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadcjn adcn adc_join vhn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cadcp adcp 0 100f
cadcn adcn 0 100f

.ic v(voutp)=0.4 v(voutn)=0.4 v(vhp)=0.4 v(vhn)=0.4 v(adcp)=0.4 v(adcn)=0.4

.control
set num_threads=1
set xtrtol=7
save vdda voutp voutn adcp adcn xdut.p4 xdut.pr
tran 0.5n @STOP@
let vd = v(voutp) - v(voutn)
let period = 15.625n
let vhalf = mean(v(vdda)) / 2

* chip k is integrated in the p4 after edge k + 2
let k = 0
while k < @CHIPS@
  let edge = 7.8125n + (k + 2) * period
  let t_p4 = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&edge
  if t_p4 > edge
    let t_read = t_p4 + 0.2n
    meas tran vout find vd at=$&t_read
    echo "chip$&k = $&vout"
  end
  let k = k + 1
end

* the dump chip, read between p4 and pr, and the held sample after the adc has taken it
if @DUMP_EDGE@ > 0
  let edge = 7.8125n + @DUMP_EDGE@ * period
  let t_p4 = -1
  let t_pr = -1
  meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&edge
  meas tran t_pr when v(xdut.pr)=$&vhalf rise=1 from=$&edge
  let t_read = t_p4 + 0.2n
  if t_p4 > edge
    if t_pr > t_read
      meas tran vout find vd at=$&t_read
      let vh = v(adcp) - v(adcn)
      meas tran held find vh at=@HELD_AT@
      echo "dump_vout = $&vout"
      echo "held = $&held"
    else
      echo "pr rises before the dump chip is read"
    end
  end
end
.endc
.end
}]
}

# the slicer on the core's load capacitors, trip point by bisection, each trial from rest
proc slicer_deck {header netlist} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist] \
{model: slicer trip point
.include @HEADER@
.include @NETLIST@
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
.param difference=0
vsp srcp 0 {0.4 + difference / 2}
vsn srcn 0 {0.4 - difference / 2}
rp srcp inp 10k
rn srcn inn 10k
cp inp 0 32.8p
cn inn 0 32.8p
vck ck 0 pulse(0 {vdd} 2n 100p 100p 1.5n 50n)
xdut inp inn ck dout vdda 0 slicer
xload dout 0 0 vdd vdd nc sky130_fd_sc_hd__buf_2
cload dout 0 10f

.control
set num_threads=1
set xtrtol=7
save vdda dout

* the ends first, then ten halvings of the 16 mV between them
let low = -0.008
let high = 0.008
let trial = 0
let ordered = 0
while trial < 12
  if trial = 0
    let middle = low
  else
    if trial = 1
      let middle = high
    else
      let middle = (low + high) / 2
    end
  end
  alterparam difference = $&middle
  reset
  tran 0.5n 8n
  let half = mean(v(vdda)) / 2
  let level = -1
  meas tran level find v(dout) at=6n
  if trial = 0
    let ordered = ordered + (level lt half) * (level gt -0.5)
  else
    if trial = 1
      let ordered = ordered + (level gt half)
    else
      if level > half
        let high = middle
      else
        let low = middle
      end
    end
  end
  let trial = trial + 1
end
let trip_mv = 500 * (low + high)
if ordered = 2
  echo "trip_mv = $&trip_mv"
else
  echo "the slicer does not trip within 8 mV"
end
.endc
.end
}]
}

# a run's values, every name present and a number
proc chip_outputs {values prefix count} {
    set outputs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend outputs [value $values $prefix$k]
    }
    return $outputs
}

# mean of v[k+1] - a v[k], the part of each chip that does not follow the input
proc residual_per_chip {outputs a} {
    if {[llength $outputs] < 2} {
        error "the residual needs at least two chips"
    }
    set sum 0.0
    foreach previous [lrange $outputs 0 end-1] next [lrange $outputs 1 end] {
        set sum [expr {$sum + $next - $a * $previous}]
    }
    return [expr {$sum / ([llength $outputs] - 1)}]
}

proc chip_gain {offset residual amplitude} {
    if {$amplitude == 0} {
        error "input amplitude is zero"
    }
    return [expr {($offset - $residual) / $amplitude}]
}

# output of the dump chip over the recursion's next value without the hold
proc hold_share {dump_vout previous a b} {
    set expected [expr {$a * $previous + $b}]
    if {$expected == 0} {
        error "expected dump output is zero"
    }
    set share [expr {double($dump_vout) / $expected}]
    if {$share <= 0} {
        error "dump output $dump_vout is opposite to the recursion's $expected"
    }
    return $share
}

proc error_pct {model transistors} {
    if {$transistors == 0} {
        error "transistor output is zero"
    }
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

proc write_run {folder deck} {
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    return [run_command $folder]
}

# a run's values once ngspice has ended, or an error naming the run
proc finish_run {name folder status} {
    set text [read_file [file join $folder run.log]]
    if {$status ne "0" || [regexp -line {^\s*Error} $text]} {
        error "ngspice failed in the $name run, see $folder/run.log"
    }
    set values [read_values [file join $folder run.log]]
    dict set values cpu_s [cpu_seconds [read_file [file join $folder cpu.log]]]
    return $values
}

# the model under icarus with the measured parameters, one matched period from reset
proc run_model {folder parameters} {
    global root amplitude read_edge
    file mkdir $folder
    set options [list -g2012 -o [file join $folder model.vvp]]
    dict for {name number} $parameters {
        lappend options -Pmodel_bench.$name=$number
    }
    lappend options -Pmodel_bench.AMPLITUDE=$amplitude -Pmodel_bench.READ_EDGE=$read_edge
    foreach source {tb/model_bench.sv tb/bench_driver.sv rtl/sequencer.sv model/despread_model.sv} {
        lappend options [file join $root $source]
    }
    if {[catch {exec iverilog {*}$options 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n [file join $folder model.vvp] +bits=1 2>@1} text]} {
        error "vvp failed: $text"
    }
    set handle [open [file join $folder model.log] w]
    puts $handle $text
    close $handle
    return [read_values [file join $folder model.log]]
}

proc run_model_bench {} {
    global root amplitude chip_count residual_count read_edge
    lassign [signoff_inputs] header netlist folder driver

    # four runs, a share of the machine at a time
    set period_folder [file join $folder period]
    file mkdir $period_folder
    file copy -force $driver [file join $period_folder driver.vvp]
    set names {period chips residual slicer}
    set commands [list \
        [write_run $period_folder [point_deck $root $header $netlist ./driver.vvp $amplitude]] \
        [write_run [file join $folder chips] \
            [chip_deck $header $netlist $amplitude $chip_count [expr {$chip_count + 2}]]] \
        [write_run [file join $folder residual] [chip_deck $header $netlist 0 $residual_count 0]] \
        [write_run [file join $folder slicer] [slicer_deck $header $netlist]]]
    set statuses [run_limited $commands [runs_at_once]]

    set failures {}
    set results [dict create]
    foreach name $names status $statuses {
        if {[catch {finish_run $name [file join $folder $name] $status} values]} {
            lappend failures $values
        } else {
            dict set results $name $values
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }

    # parameters
    set chips [chip_outputs [dict get $results chips] chip $chip_count]
    lassign [chip_recursion $chips] a b
    if {$a <= 0 || $a >= 1} {
        error "chip retention a = $a is outside 0 to 1"
    }
    set residual [residual_per_chip \
        [chip_outputs [dict get $results residual] chip $residual_count] $a]
    set g [chip_gain $b $residual $amplitude]
    set dump_vout [value [dict get $results chips] dump_vout]
    set share [hold_share $dump_vout [lindex $chips end] $a $b]
    set hold [held_ratio [value [dict get $results chips] held] $dump_vout]
    if {$hold <= 0} {
        error "held sample is opposite to the output"
    }
    set offset [expr {-1e-3 * [value [dict get $results slicer] trip_mv]}]

    # the model against the transistors at the same dump
    set transistors [value [dict get $results period] out]
    set parameters [dict create A $a G $g RESIDUAL $residual SHARE $share HOLD $hold OFFSET $offset]
    set model_values [run_model [file join $folder model] $parameters]
    set chips_integrated [value $model_values model_chips]
    if {$chips_integrated != 127} {
        error "the model integrated $chips_integrated chips in the period, not 127"
    }
    set model [value $model_values model_out]

    report err_pct [error_pct $model $transistors]
    report a $a
    report g $g
    report residual_mv [expr {1e3 * $residual}]
    report share $share
    report hold $hold
    report offset_mv [expr {1e3 * $offset}]
    report transistor_mv [expr {1e3 * $transistors}]
    report model_mv [expr {1e3 * $model}]
    set cpu 0.0
    foreach name {chips residual slicer period} {
        report cpu_${name}_s [dict get $results $name cpu_s]
        set cpu [expr {$cpu + [dict get $results $name cpu_s]}]
    }
    report cpu_s $cpu
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch run_model_bench message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
