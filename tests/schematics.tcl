#!/usr/bin/env tclsh
# usage: tclsh tests/schematics.tcl [CELL ...]

set root [file normalize [file join [file dirname [info script]] ..]]
set reference_dir [file join $root tests cases netlists]
set work [file join $root build schematics]

set cells {tgate yswitch lshift bias slicer hold clkgen clkpair
    clkgen_inv clkgen_nand2 clkgen_nand3 clkgen_nor2 clkgen_latch}

# a sub-cell is netlisted inside the cell that places it
proc netlist_file {dir cell} {
    regsub {_.*$} $cell {} top
    return [file join $dir $top.spice]
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the subcircuit's header and device lines, continuations joined, comments dropped
proc subckt_lines {text cell} {
    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+[list $cell]\\s" "$line "]} {
                set inside 1
                lappend lines [regsub -all {\s+} $line " "]
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return [lsort $lines]
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines [regsub -all {\s+} $line " "]
    }
    error "no complete subcircuit $cell"
}

proc compare_lines {reference_text new_text cell} {
    set old [subckt_lines $reference_text $cell]
    set new [subckt_lines $new_text $cell]
    set differences {}
    foreach line $old {
        if {[lsearch -exact $new $line] < 0} {
            lappend differences "- $line"
        }
    }
    foreach line $new {
        if {[lsearch -exact $old $line] < 0} {
            lappend differences "+ $line"
        }
    }
    if {[llength $old] != [llength $new]} {
        lappend differences "line count [llength $old] against [llength $new]"
    }
    return $differences
}

# netgen exits 0 even when the circuits differ, so its report is read
proc netgen_verdict {report} {
    if {![file exists $report]} {
        return "netgen wrote no report"
    }
    set text [read_text $report]
    if {![regexp {Final result: Circuits match uniquely\.} $text]} {
        return "circuits do not match uniquely"
    }
    if {[regexp -nocase {property error|mismatch} $text]} {
        return "property or pin mismatch"
    }
    return ""
}

proc run_netgen {reference new cell report} {
    global env
    file delete -force $report
    set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    if {![file exists $setup]} {
        return "no netgen setup at $setup"
    }
    if {[catch {exec netgen -batch lvs "$reference $cell" "$new $cell" $setup $report \
            > $report.log 2>@1} message]} {
        return "netgen did not run: [lindex [split $message \n] 0]"
    }
    return [netgen_verdict $report]
}

proc check_cell {reference_dir new_dir work cell} {
    set reference [netlist_file $reference_dir $cell]
    set new [netlist_file $new_dir $cell]
    foreach path [list $reference $new] {
        if {![file exists $path]} {
            return [list "missing $path"]
        }
    }
    set failures {}
    if {[catch {compare_lines [read_text $reference] [read_text $new] $cell} differences]} {
        lappend failures $differences
    } else {
        lappend failures {*}$differences
    }
    set verdict [run_netgen $reference $new $cell [file join $work $cell.lvs]]
    if {$verdict ne ""} {
        lappend failures "netgen: $verdict"
    }
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set cells $argv
    }
    file mkdir $work
    set tops {}
    foreach cell $cells {
        regsub {_.*$} $cell {} top
        if {[lsearch -exact $tops $top] < 0} {
            lappend tops $top
        }
    }
    exec tclsh [file join $root flow netlist.tcl] {*}$tops >@ stdout 2>@ stderr

    set failed 0
    foreach cell $cells {
        set failures [check_cell $reference_dir [file join $root build xschem] $work $cell]
        if {[llength $failures] == 0} {
            puts "$cell: unchanged"
        } else {
            incr failed
            puts "$cell: CHANGED"
            foreach line $failures {
                puts "    $line"
            }
        }
    }
    puts "schematics: [expr {[llength $cells] - $failed}] unchanged, $failed changed"
    exit [expr {$failed > 0}]
}
