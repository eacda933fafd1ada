#!/usr/bin/env tclsh
# usage: tclsh flow/noise_estimate.tcl RUNS, where RUNS holds spec/noise/CORNER/run.log and
# spec/charge/CORNER/post.log from make noise

source [file join [file dirname [info script]] .. benches measure.tcl]

# output noise of one matched period. the sampled noise enters as an input error of
# sample_uv / sample_gain on each chip, the integration adds integrate_uv to v on each chip,
# and both decay with a over the chips that follow
proc period_noise {sample_uv sample_gain integrate_uv a g chips} {
    foreach {name number} [list sample_uv $sample_uv sample_gain $sample_gain \
            integrate_uv $integrate_uv a $a g $g] {
        if {![string is double -strict $number] || $number <= 0} {
            error "$name is $number"
        }
    }
    if {$a >= 1 || $chips < 1} {
        error "a = $a over $chips chips"
    }
    set input_uv [expr {$sample_uv / $sample_gain}]
    set chip_uv [expr {hypot($g * $input_uv, $integrate_uv)}]
    set weight [expr {sqrt((1 - pow($a, 2 * $chips)) / (1 - $a * $a))}]
    return [list [expr {$chip_uv * $weight}] [expr {$chip_uv / $g}]]
}

proc corner_noise {runs corner} {
    set noise [read_values [file join $runs spec noise $corner run.log]]
    set charge [read_values [file join $runs spec charge $corner post.log]]
    return [period_noise [value $noise sample_uv] [value $noise sample_gain] \
        [value $noise integrate_uv] [value $charge a] [value $charge g] 127]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: noise_estimate.tcl RUNS"
        exit 2
    }
    set status 0
    foreach corner {tt ss_cold ff_hot} {
        if {[catch {corner_noise [lindex $argv 0] $corner} result]} {
            puts stderr "noise_estimate.tcl: $corner: $result"
            set status 1
            continue
        }
        lassign $result output_uv chip_uv
        puts [format "%s output_uv = %.1f chip_uv = %.1f" $corner $output_uv $chip_uv]
    }
    exit $status
}
