#!/usr/bin/env tclsh
# usage: tclsh flow/pair_model.tcl compare TABLE AMPLITUDE_MV THETA_DEG [RUNLOG]
#        tclsh flow/pair_model.tcl carrier MODEL_LOG OUT
#        tclsh flow/pair_model.tcl ber MODEL_LOG NOISE_LOG OUT [JOBS]
# the pair model against the pair's transistors on each channel's difference of two bits, and
# its records: the carrier phase over a full turn, and the bit error rate at a random phase

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow link_runs.tcl]

set pi [expr {acos(-1.0)}]

# the files that the channel parameters follow from, for the table's fingerprint
set channel_sources {
    spice/core.spice spice/despread.spice layout/core.tcl benches/model.tcl benches/measure.tcl
    signoff/despread.limits.toml
}

proc channel_fingerprint {} {
    global root channel_sources
    set files {}
    foreach path $channel_sources {
        lappend files [file join $root $path]
    }
    # the single channel's sheets, so a sheet of the pair alone leaves the table valid
    foreach path [lsort [glob -directory [file join $root xschem] *.sch *.sym]] {
        if {![string match clkpair* [file tail $path]]} {
            lappend files $path
        }
    }
    set sums [exec sha256sum {*}$files]
    set lines {}
    foreach line [split $sums \n] {
        lassign $line sum path
        lappend lines "$sum [string range $path [string length $root/] end]"
    }
    return [lindex [exec sha256sum << [join $lines \n]] 0]
}

# one corner's row of the channel table, as link_runs.tcl's model_parameters gives them
proc table_parameters {table corner} {
    set handle [open $table]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set columns [split [lindex $lines 0] ,]
    set wanted {corner a g residual_mv share hold offset_mv sources}
    if {$columns ne $wanted} {
        error "$table has the columns $columns, not $wanted"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $wanted]} {
            error "$table: $line"
        }
        if {[lindex $fields 0] eq $corner} {
            if {$found ne ""} {
                error "$table has $corner twice"
            }
            set found $fields
        }
    }
    if {$found eq ""} {
        error "$table has no row for $corner"
    }
    lassign $found name a g residual_mv share hold offset_mv sources
    set parameters [dict create]
    foreach {key text scale} [list a $a 1 g $g 1 residual $residual_mv 1e-3 share $share 1 \
            hold $hold 1 offset $offset_mv 1e-3] {
        if {![string is double -strict $text]} {
            error "$table: $key of $corner is $text"
        }
        dict set parameters $key [expr {$text * $scale}]
    }
    if {[dict get $parameters a] <= 0 || [dict get $parameters a] >= 1 || [dict get $parameters g] <= 0
            || [dict get $parameters share] <= 0 || [dict get $parameters hold] <= 0} {
        error "$table: the parameters of $corner are out of range"
    }
    dict set parameters sources $sources
    return $parameters
}

# the pair model under icarus: the held samples over HOLD of every bit sent
proc pair_bits {folder parameters amplitude theta bits} {
    global root
    file mkdir $folder
    set binary [file join $folder pair.vvp]
    set options [concat [overrides pair_model_bench $parameters] \
        [list -Ppair_model_bench.THETA=$theta -Ppair_model_bench.AMPLITUDE=$amplitude]]
    set sources {}
    foreach source {tb/pair_model_bench.sv tb/bench_driver_iq.sv tb/bench_driver.sv
            rtl/sequencer.sv model/despread_iq_model.sv model/despread_model.sv} {
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 {*}$options -o $binary {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary +bits=$bits 2>@1} text]} {
        error "vvp failed: $text"
    }
    set log [file join $folder pair.log]
    set handle [open $log w]
    puts $handle $text
    close $handle
    set values [read_values $log]
    set outputs {}
    for {set index 1} {$index <= [string length $bits]} {incr index} {
        if {[value $values chips$index] != 127} {
            error "the model integrated [value $values chips$index] chips in bit $index"
        }
        lappend outputs [value $values v${index}_i] [value $values v${index}_q]
    }
    return $outputs
}

# error of the model on the difference of two bits of opposite sign, where the residual cancels
proc difference_error_pct {model_first model_second first second} {
    set transistors [expr {double($first) - $second}]
    if {$transistors == 0} {
        error "the transistors' two bits are equal"
    }
    set model [expr {double($model_first) - $model_second}]
    return [expr {100.0 * abs($model - $transistors) / abs($transistors)}]
}

proc compare {arguments} {
    global env pi
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: pair_model.tcl compare TABLE AMPLITUDE_MV THETA_DEG \[RUNLOG\]"
    }
    lassign $arguments table amplitude_mv theta_deg log
    foreach {name number} [list AMPLITUDE_MV $amplitude_mv THETA_DEG $theta_deg] {
        if {![string is double -strict $number]} {
            error "$name is $number"
        }
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {$log eq ""} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    }

    set parameters [table_parameters $table $env(SIGNOFF_CORNER)]
    if {[dict get $parameters sources] ne [channel_fingerprint]} {
        error "$table was made from other circuits or benches, run make channel-table"
    }
    set values [read_values $log]
    set transistors {}
    foreach name {i_bit1_vout q_bit1_vout i_bit2_vout q_bit2_vout} {
        lappend transistors [value $values $name]
    }
    lassign $transistors first_i first_q second_i second_q

    set model [pair_bits [file join $env(SIGNOFF_DIR) pair_model] $parameters \
        [expr {1e-3 * $amplitude_mv}] [expr {$theta_deg * $pi / 180.0}] 10]
    lassign $model model_first_i model_first_q model_second_i model_second_q
    report model_err_i_pct [difference_error_pct $model_first_i $model_second_i $first_i $second_i]
    report model_err_q_pct [difference_error_pct $model_first_q $model_second_q $first_q $second_q]
    report model_diff_i_mv [expr {1e3 * ($model_first_i - $model_second_i)}]
    report model_diff_q_mv [expr {1e3 * ($model_first_q - $model_second_q)}]
}

# held gain and residual of a whole bit: v = sum over 127 chips of a^k (g u + r), then SHARE and HOLD
proc held_gain {parameters} {
    set a [dict get $parameters a]
    set sum [expr {(1 - pow($a, 127)) / (1 - $a)}]
    set scale [expr {[dict get $parameters hold] * [dict get $parameters share] * $sum}]
    return [list [expr {$scale * [dict get $parameters g]}] [expr {$scale * [dict get $parameters residual]}]]
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# the two held samples as the carrier phase turns, one matched bit each 10 degrees at 25 mV
proc carrier {arguments} {
    global pi root
    if {[llength $arguments] != 2} {
        error "usage: pair_model.tcl carrier MODEL_LOG OUT"
    }
    lassign $arguments model_log out
    set parameters [model_parameters $model_log]
    set amplitude 0.025
    lassign [held_gain $parameters] gain offset
    set hold [dict get $parameters hold]
    set lines [list "theta_deg,vh_i_mv,vh_q_mv,line_i_mv,line_q_mv"]
    set worst 0.0
    for {set degrees 0} {$degrees <= 360} {incr degrees 10} {
        set theta [expr {$degrees * $pi / 180.0}]
        lassign [pair_bits [file join $out carrier] $parameters $amplitude $theta 1] first_i first_q
        set held_i [expr {$hold * $first_i}]
        set held_q [expr {$hold * $first_q}]
        set line_i [expr {$gain * $amplitude * cos($theta) + $offset}]
        set line_q [expr {$gain * $amplitude * sin($theta) + $offset}]
        set worst [expr {max($worst, abs($held_i - $line_i), abs($held_q - $line_q))}]
        lappend lines [format "%d,%.4f,%.4f,%.4f,%.4f" $degrees [expr {1e3 * $held_i}] \
            [expr {1e3 * $held_q}] [expr {1e3 * $line_i}] [expr {1e3 * $line_q}]]
    }
    write_lines [file join $out carrier.csv] $lines
    puts [format "held gain = %.4f, residual in the held sample = %.4f mV" $gain [expr {1e3 * $offset}]]
    puts [format "largest distance of a held sample from its line = %.3g uV" [expr {1e6 * $worst}]]

    set data [file join $out carrier.dat]
    write_lines $data [lmap line [lrange $lines 1 end] {string map {, " "} $line}]
    set peak [expr {1e3 * $gain * $amplitude}]
    set residual_mv [expr {1e3 * $offset}]
    set script [file join $out carrier.gp]
    write_lines $script [list \
        "set terminal pngcairo size 640,400 font 'sans,9'" \
        "set output '[file join $root doc plots carrier.png]'" \
        "set title 'Pair model, held samples against carrier phase, 25 mV chips, tt'" \
        "set xlabel 'carrier phase (degrees)'" \
        "set ylabel 'held sample (mV, differential)'" \
        "set xrange \[0:360\]" \
        "set xtics 45" \
        "set grid" \
        "set key below horizontal" \
        "plot '$data' using 1:2 with points pt 7 ps 0.8 lc rgb '#1f5fa8' title 'VH I, model', \\" \
        "  '$data' using 1:3 with points pt 5 ps 0.8 lc rgb '#c0392b' title 'VH Q, model', \\" \
        "  $peak * cos(x * pi / 180) + $residual_mv with lines lc rgb '#1f5fa8' title 'K A cos(theta) + R', \\" \
        "  $peak * sin(x * pi / 180) + $residual_mv with lines lc rgb '#c0392b' title 'K A sin(theta) + R'"]
    set plot [file join $root doc plots carrier.png]
    file delete $plot
    exec gnuplot $script 2>@1
    if {![file exists $plot]} {
        error "gnuplot drew no $plot"
    }
}

# uniform carrier phases in [0, 2 pi) from a fixed seed
proc random_phases {count seed} {
    global pi
    expr {srand($seed)}
    set phases {}
    for {set index 0} {$index < $count} {incr index} {
        lappend phases [expr {2.0 * $pi * rand()}]
    }
    return $phases
}

# bit error rate of the held samples combined coherently, noise alone, each point 10^5 bits made
# of 10^4 bits at each of ten random carrier phases
proc pair_ber {arguments} {
    global root pi
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error "usage: pair_model.tcl ber MODEL_LOG NOISE_LOG OUT \[JOBS\]"
    }
    lassign $arguments model_log noise_log out jobs
    if {$jobs eq ""} {
        set jobs 4
    }
    set parameters [dict replace [model_parameters $model_log] residual 0.0 offset 0.0]
    set noise [chip_noise $noise_log]
    set phases [random_phases 10 17]
    set amplitudes {}
    foreach units {0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0} {
        lappend amplitudes [expr {$units * $noise / sqrt(127.0)}]
    }
    puts [format "chip noise = %.1f uV, phases = %s degrees" [expr {$noise * 1e6}] \
        [join [lmap theta $phases {format %.1f [expr {$theta * 180.0 / $pi}]}] " "]]

    set sources {}
    foreach source {tb/link_iq_tb.sv tb/bit_record.sv rtl/sequencer.sv model/despread_iq_model.sv
            model/despread_model.sv} {
        lappend sources [file join $root $source]
    }
    set errors [lrepeat [llength $amplitudes] 0]
    set bits [lrepeat [llength $amplitudes] 0]
    set phase_lines [list "theta_deg,amplitude_uv,bits,errors"]
    set index 0
    foreach theta $phases {
        set folder [file join $out ber_iq phase$index]
        file mkdir $folder
        set binary [file join $folder link.vvp]
        set options [concat [overrides link_iq_tb $parameters] \
            [list -Plink_iq_tb.NOISE=$noise -Plink_iq_tb.THETA=$theta -Plink_iq_tb.SEED=[expr {200 + 2 * $index}]]]
        exec iverilog -g2012 {*}$options -o $binary {*}$sources
        set points {}
        set seed 300
        foreach amplitude $amplitudes {
            lappend points "+amplitude=$amplitude +bits=10000 +data_seed=[expr {[incr seed] + 10 * $index}]"
        }
        set results [run_points $binary $points $jobs]
        set point 0
        foreach amplitude $amplitudes result $results {
            lset errors $point [expr {[lindex $errors $point] + [dict get $result errors]}]
            lset bits $point [expr {[lindex $bits $point] + [dict get $result bits]}]
            lappend phase_lines [format "%.2f,%.3f,%d,%d" [expr {$theta * 180.0 / $pi}] \
                [expr {$amplitude * 1e6}] [dict get $result bits] [dict get $result errors]]
            incr point
        }
        incr index
    }
    write_lines [file join $out ber_iq_phases.csv] $phase_lines

    set lines [list "amplitude_uv,bits,errors,ber,bpsk_ber"]
    foreach amplitude $amplitudes count $bits wrong $errors {
        lappend lines [format "%.3f,%d,%d,%.4g,%.4g" [expr {$amplitude * 1e6}] $count $wrong \
            [expr {double($wrong) / $count}] [bpsk_ber $amplitude $noise 127]]
    }
    write_lines [file join $out ber_iq.csv] $lines
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            compare {compare [lrange $argv 1 end]}
            carrier {carrier [lrange $argv 1 end]}
            ber {pair_ber [lrange $argv 1 end]}
            default {error "usage: pair_model.tcl compare|carrier|ber ..."}
        }
    } message]
    if {$status} {
        puts stderr "pair_model.tcl: $message"
        exit 1
    }
}
