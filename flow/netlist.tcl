#!/usr/bin/env tclsh
# usage: tclsh flow/netlist.tcl CELL ...
# each leaf cell is netlisted through a one-instance wrapper, so that xschem
# writes the cell's subcircuit with the parameters of its symbol template

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    error "HOME is not set"
}
file mkdir [file join $env(HOME) .xschem]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]

foreach cell $argv {
    set sym [file join $root xschem $cell.sym]
    if {![file exists $sym]} {
        error "no symbol for $cell"
    }

    set wrapper [file join $out wrap_$cell.sch]
    set handle [open $wrapper w]
    puts $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $handle "C {$cell.sym} 0 0 0 0 {name=x1}"
    close $handle

    set raw [file join $out wrap_$cell.spice]
    file delete -force $raw
    # xschem exits non-zero for the wrapper's open pins, so the netlist itself is checked
    catch {
        exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $root xschem]" \
            -o $out -N wrap_$cell.spice $wrapper 2>@ stderr
    }
    if {![file exists $raw]} {
        error "xschem wrote no netlist for $cell"
    }

    # keep the subcircuits, drop the wrapper's own instance
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set start [string first "\n.subckt $cell " $text]
    if {$start < 0} {
        error "no subcircuit $cell in the netlist"
    }
    set first [string first "\n* expanding" $text]
    set text [string range $text $first end]
    regsub {\n\.end\s*$} $text "\n" text

    set handle [open [file join $out $cell.spice] w]
    puts $handle "* $cell, netlisted from xschem/$cell.sch by flow/netlist.tcl"
    puts -nonewline $handle $text
    close $handle
    file delete $wrapper $raw
}
