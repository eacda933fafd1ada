#!/usr/bin/env tclsh
# usage: tclsh flow/channel_table.tcl TABLE RUNS
# the channel parameters of the pair model at every corner, from runs of the model testbench in
# RUNS/CORNER (make channel-table), with the fingerprint of the sources they were measured from

source [file join [file dirname [info script]] pair_model.tcl]

set corners {tt ss_cold ff_hot}

proc corner_row {runs corner fingerprint} {
    set log [file join $runs $corner spec model $corner command.log]
    if {![file exists $log]} {
        error "no model testbench run at $corner in $log"
    }
    set values [read_values $log]
    set fields [list $corner]
    foreach name {a g residual_mv share hold offset_mv} {
        lappend fields [format %.6g [value $values $name]]
    }
    value $values err_pct
    lappend fields $fingerprint
    return [join $fields ,]
}

proc channel_table {table runs} {
    global corners
    set fingerprint [channel_fingerprint]
    set lines [list "corner,a,g,residual_mv,share,hold,offset_mv,sources"]
    foreach corner $corners {
        lappend lines [corner_row $runs $corner $fingerprint]
    }
    set handle [open $table w]
    puts $handle [join $lines \n]
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: channel_table.tcl TABLE RUNS"
        exit 2
    }
    if {[catch {channel_table {*}$argv} message]} {
        puts stderr "channel_table.tcl: $message"
        exit 1
    }
}
