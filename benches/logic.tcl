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

proc simulate {root folder name sources figure} {
    set program [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $program {*}$files 2>@1} message]} {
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

    set failures [simulate $root $folder sequencer_tb \
        {tb/sequencer_tb.sv rtl/sequencer.sv model/despread_model.sv} logic.failures]
    set unknown [simulate $root $folder sequencer_reset_tb \
        {tb/sequencer_reset_tb.sv rtl/sequencer.sv} logic.unknown_outputs]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
