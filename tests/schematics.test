package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] schematics.tcl]

set reference_text [read_text [file join $reference_dir slicer.spice]]
set work_dir [makeDirectory schematics_work]

proc write_netlist {name text} {
    set handle [open [file join $::work_dir $name] w]
    puts -nonewline $handle $text
    close $handle
    return [file join $::work_dir $name]
}

# the gate of XM4 moved from ON to OP
proc swapped_text {} {
    regsub {\nXM4 OP ON FP } $::reference_text "\nXM4 OP OP FP " text
    return $text
}

test lines-equal {the reference matches itself} {
    compare_lines $reference_text $reference_text slicer
} {}

test lines-reordered {device order and continuation breaks do not matter} {
    set lines [split $reference_text \n]
    set start [lsearch -regexp $lines {^XM1 }]
    set device [lrange $lines $start [expr {$start + 1}]]
    set lines [lreplace $lines $start [expr {$start + 1}]]
    set moved [linsert $lines [lsearch -regexp $lines {^\.ends}] {*}$device]
    compare_lines $reference_text [join $moved \n] slicer
} {}

test lines-moved-gate {a moved gate is a difference} {
    llength [compare_lines $reference_text [swapped_text] slicer]
} 2

test lines-symbolic-width {a changed symbolic width is a difference, which netgen lets pass} {
    set text [read_text [file join $reference_dir tgate.spice]]
    regsub {(\nXM1 [^\n]*) W=wn } $text {\1 W=wp } changed
    list [llength [compare_lines $text $changed tgate]] [expr {$changed ne $text}]
} {2 1}

test lines-missing-cell {a missing subcircuit fails} {
    catch {compare_lines $reference_text $reference_text no_such_cell}
} 1

test netgen-equal {netgen matches the reference with a copy of itself} {
    set path [write_netlist copy.spice $reference_text]
    run_netgen [file join $reference_dir slicer.spice] $path slicer [file join $work_dir equal.lvs]
} {}

test netgen-moved-gate {netgen fails a moved gate} {
    set path [write_netlist moved.spice [swapped_text]]
    expr {[run_netgen [file join $reference_dir slicer.spice] $path slicer \
        [file join $work_dir moved.lvs]] ne ""}
} 1

test netgen-no-report {a missing report fails} {
    expr {[netgen_verdict [file join $work_dir none.lvs]] ne ""}
} 1

test netgen-missing-netlist {a missing netlist fails} {
    llength [check_cell $reference_dir [file join $work_dir nowhere] $work_dir slicer]
} 1

cleanupTests
