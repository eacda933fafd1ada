#!/usr/bin/env tclsh
# usage: tclsh benches/logic.tcl, from the project root under signoff

set root [file normalize [file join [file dirname [info script]] ..]]

# the one count that a testbench printed under name, as "name = N"
proc read_count {text name} {
    set pattern "^[string map {. \\.} $name] = (\\S+)\\s*$"
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no $name in the output"
    }
    if {[llength $found] > 2} {
        error "$name printed more than once"
    }
    set count [lindex $found 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "$name is not a count: $count"
    }
    return $count
}

# one testbench compiled with its overrides, as run name in the folder
proc simulate {root folder name sources overrides figure} {
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 {*}$overrides -o $program {*}$files 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }

    set status [catch {exec vvp -n $program > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "vvp failed on $name, see $log"
    }
    return [read_count $text $figure]
}

proc main {} {
    global root env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
    file mkdir $folder

    # the single channel, then the pair's sequencer, in both testbenches
    set failures 0
    set unknown 0
    foreach {variant channels} {single 1 pair 2} {
        set run_failures [simulate $root $folder sequencer_tb_$variant \
            {tb/sequencer_tb.sv rtl/sequencer.sv model/despread_model.sv} \
            [list -Psequencer_tb.CHANNELS=$channels] logic.failures]
        set run_unknown [simulate $root $folder sequencer_reset_tb_$variant \
            {tb/sequencer_reset_tb.sv rtl/sequencer.sv} \
            [list -Psequencer_reset_tb.CHANNELS=$channels] logic.unknown_outputs]
        puts "failures_$variant = $run_failures"
        puts "unknown_outputs_$variant = $run_unknown"
        incr failures $run_failures
        incr unknown $run_unknown
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
