#!/usr/bin/env tclsh
# usage: tclsh flow/link_runs.tcl ber|users|offsets MODEL_LOG NOISE_LOG OUT [JOBS]
# long records of the correlator model in tb/link_tb.sv, with the parameters of a model testbench
# run (MODEL_LOG) and the chip noise of make noise (NOISE_LOG, typical corner)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

# complementary error function, fractional error below 1.2e-7 (Chebyshev fit of erfc)
proc erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set poly [expr {-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277))))))))}]
    set result [expr {$t * exp($poly)}]
    return [expr {$x >= 0 ? $result : 2.0 - $result}]
}

proc q_function {x} {
    return [expr {0.5 * [erfc [expr {$x / sqrt(2.0)}]]}]
}

# bpsk after despreading: the chips add in amplitude and the noise in power
proc bpsk_ber {amplitude sigma chips} {
    if {$sigma <= 0 || $chips < 1} {
        error "sigma $sigma over $chips chips"
    }
    return [q_function [expr {sqrt($chips) * $amplitude / $sigma}]]
}

# a, g, the residual, the share, the hold factor and the slicer offset of a model testbench run
proc model_parameters {path} {
    set values [read_values $path]
    set parameters [dict create]
    foreach {key name scale} {a a 1 g g 1 residual residual_mv 1e-3 share share 1 hold hold 1 offset offset_mv 1e-3} {
        set number [value $values $name]
        dict set parameters $key [expr {$number * $scale}]
    }
    if {[dict get $parameters a] >= 1 || [dict get $parameters a] <= 0 || [dict get $parameters g] <= 0} {
        error "a = [dict get $parameters a], g = [dict get $parameters g] in $path"
    }
    return $parameters
}

# the input-referred noise of a chip at the typical corner, from make noise
proc chip_noise {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^tt output_uv = (\S+) chip_uv = (\S+)$} $text -> output chip]
            || ![string is double -strict $chip] || $chip <= 0} {
        error "no typical chip noise in $path"
    }
    return [expr {$chip * 1e-6}]
}

# model parameters as iverilog overrides
proc overrides {module parameters} {
    set options {}
    foreach {key name} {a A g G residual RESIDUAL share SHARE hold HOLD offset OFFSET} {
        lappend options -P$module.$name=[dict get $parameters $key]
    }
    return $options
}

proc compile {parameters noise out} {
    global root
    set options [overrides link_tb $parameters]
    lappend options -Plink_tb.NOISE=$noise
    foreach source {tb/link_tb.sv tb/bit_record.sv model/despread_model.sv rtl/sequencer.sv} {
        lappend options [file join $root $source]
    }
    file mkdir $out
    set binary [file join $out link.vvp]
    exec iverilog -g2012 -o $binary {*}$options
    return $binary
}

# runs every point, jobs at a time, and returns the figures of each in order
proc run_points {binary points jobs} {
    set results {}
    set running {}
    set index 0
    while {$index < [llength $points] || [llength $running] > 0} {
        while {$index < [llength $points] && [llength $running] < $jobs} {
            set channel [open "|vvp -n $binary [lindex $points $index] 2>@1"]
            lappend running [list $index $channel]
            incr index
        }
        lassign [lindex $running 0] number channel
        set running [lrange $running 1 end]
        set text [read $channel]
        if {[catch {close $channel} message]} {
            error "point $number failed: $message"
        }
        set values [dict create]
        foreach name {bits errors mean_mv sigma_mv} {
            if {![regexp -line "^$name = (\\S+)\$" $text -> number_text]
                    || ![string is double -strict $number_text]} {
                error "point $number printed no $name"
            }
            dict set values $name $number_text
        }
        dict set results $number $values
    }
    set ordered {}
    for {set number 0} {$number < [llength $points]} {incr number} {
        lappend ordered [dict get $results $number]
    }
    return $ordered
}

proc main_link {arguments} {
    if {[llength $arguments] < 4 || [lindex $arguments 0] ni {ber users offsets}} {
        error "usage: link_runs.tcl ber|users|offsets MODEL_LOG NOISE_LOG OUT \[JOBS\]"
    }
    lassign $arguments mode model_log noise_log out jobs
    if {$jobs eq ""} {
        set jobs 4
    }
    set parameters [model_parameters $model_log]
    set noise [chip_noise $noise_log]
    file mkdir $out
    set a [dict get $parameters a]
    set g [dict get $parameters g]
    set share [dict get $parameters share]
    set gain [expr {$share * $g * (1 - pow($a, 127)) / (1 - $a)}]
    set output_noise [expr {$share * $g * $noise * sqrt((1 - pow($a, 254)) / (1 - $a * $a))}]
    puts [format "a = %.6f, g = %.5f, gain = %.3f, chip noise = %.1f uV, output noise = %.1f uV" \
        $a $g $gain [expr {$noise * 1e6}] [expr {$output_noise * 1e6}]]

    if {$mode eq "ber"} {
        # noise alone, from half to four noise units of the despread bit, and with the residual
        # and the slicer offset, across the amplitudes where the bit's output passes the slicer
        # offset. 10^5 bits a point
        set offset [dict get $parameters offset]
        set curves {}
        foreach units {0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0} {
            lappend curves noise [expr {$units * $noise / sqrt(127.0)}]
        }
        foreach factor {0.98 1.02 1.06 1.10 1.14 1.20} {
            lappend curves offset [expr {$factor * abs($offset) / $gain}]
        }
        set points {}
        set seed 100
        foreach {curve amplitude} $curves {
            lappend points "+amplitude=$amplitude +bits=100000 +data_seed=[incr seed]"
        }
        set without [dict replace $parameters offset 0.0 residual 0.0]
        set results [concat \
            [run_points [compile $without $noise [file join $out noise]] \
                [lrange $points 0 7] $jobs] \
            [run_points [compile $parameters $noise [file join $out offset]] \
                [lrange $points 8 end] $jobs]]
        set table [open [file join $out ber.csv] w]
        puts $table "curve,amplitude_uv,bits,errors,ber,bpsk_ber"
        foreach {curve amplitude} $curves result $results {
            set ber [expr {double([dict get $result errors]) / [dict get $result bits]}]
            set theory [bpsk_ber $amplitude $noise 127]
            set line [format "%s,%.3f,%d,%d,%.4g,%.4g" $curve [expr {$amplitude * 1e6}] \
                [dict get $result bits] [dict get $result errors] $ber $theory]
            puts $table $line
            puts $line
        }
        close $table

        # the textbook curve on a finer grid, for the plot
        set table [open [file join $out bpsk.csv] w]
        puts $table "amplitude_uv,bpsk_ber"
        for {set step 0} {$step <= 200} {incr step} {
            set amplitude [expr {1e-6 * pow(10, 0.5 + 2.5 * $step / 200.0)}]
            puts $table [format "%.4f,%.6g" [expr {$amplitude * 1e6}] [bpsk_ber $amplitude $noise 127]]
        }
        close $table
    } elseif {$mode eq "offsets"} {
        # the output at 50 mV against the code offset, without noise, three equal bits each
        set points {}
        for {set offset 0} {$offset < 127} {incr offset} {
            lappend points "+amplitude=0.05 +bits=3 +data=1 +offset=$offset"
        }
        set binary [compile $parameters 0.0 $out]
        set results [run_points $binary $points $jobs]
        set table [open [file join $out offsets.csv] w]
        puts $table "offset,output_mv,percent"
        set matched [dict get [lindex $results 0] mean_mv]
        set worst 0.0
        for {set offset 0} {$offset < 127} {incr offset} {
            set output [dict get [lindex $results $offset] mean_mv]
            set percent [expr {100.0 * $output / $matched}]
            if {$offset > 0 && abs($percent) > abs($worst)} {
                set worst $percent
            }
            puts $table [format "%d,%.4f,%.3f" $offset $output $percent]
        }
        close $table
        puts [format "matched = %.3f mV, largest off-peak output = %.2f %% of matched" $matched $worst]
    } else {
        # ten users at 10 mV chips, so that the sum stays within +-100 mV, four phase sets
        set points {}
        foreach seed {1 2 3 4} {
            lappend points "+amplitude=0.01 +users=10 +bits=25000 +phase_seed=[expr {30 + $seed}] +data_seed=[expr {50 + $seed}]"
        }
        set binary [compile $parameters $noise $out]
        set results [run_points $binary $points $jobs]
        set table [open [file join $out users.csv] w]
        puts $table "phase_seed,bits,errors,mean_mv,sigma_mv"
        foreach seed {1 2 3 4} result $results {
            set line [format "%d,%d,%d,%.3f,%.3f" [expr {30 + $seed}] [dict get $result bits] \
                [dict get $result errors] [dict get $result mean_mv] [dict get $result sigma_mv]]
            puts $table $line
            puts $line
        }
        close $table
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    cd [file join [file dirname [info script]] ..]
    if {[catch {main_link $argv} message]} {
        puts stderr "link_runs.tcl: $message"
        exit 1
    }
}
