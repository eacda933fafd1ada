package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] cases worst_phase.tcl]

test flat-weights {with flat weights a one-chip shift of an m-sequence leaves 1/127} {
    set weights [lrepeat 127 1.0]
    set chips [code_chips 0x7f]
    list [format %.5f [shifted_ratio $chips $weights 1 1]] [format %.5f [shifted_ratio $chips $weights -1 1]] \
        [format %.5f [expr {1.0 / 127}]]
} {0.00787 0.00787 0.00787}

test period {every non-zero state returns after 127 chips} {
    set failures 0
    for {set start 1} {$start < 128} {incr start} {
        if {[catch {code_chips $start}]} {
            incr failures
        }
    }
    set failures
} 0

test zero-state {the zero state is refused} {
    catch {code_chips 0}
} 1

test weights-end {the last chip weighs 1 and the first 0.75} {
    set weights [weights 0.75]
    list [format %.4f [lindex $weights 0]] [format %.4f [lindex $weights end]]
} {0.7500 1.0000}

test both-directions {the search sees a late and an early worst case} {
    set weights [weights 0.75]
    set chips [code_chips 0x7e]
    expr {[shifted_ratio $chips $weights 1 -1] != [shifted_ratio $chips $weights -1 -1]}
} 1

test kept-result {the kept result equals a fresh search} {
    set handle [open [file join [file dirname [info script]] cases worst_phase.txt]]
    set kept [read $handle]
    close $handle
    lassign [worst_case 0.75] start shift neighbour ratio
    expr {[string match "*start = [format %02x $start]*shift = $shift*" $kept]}
} 1

test deck-follows-result {the shifted testbench runs the kept phase, direction and neighbouring bit for both data signs} {
    set handle [open [file join [file dirname [info script]] cases worst_phase.txt]]
    set kept [read $handle]
    close $handle
    regexp {start = (\w+)} $kept -> start
    regexp {shift = (-?\d)} $kept -> shift
    regexp {neighbour = (\w+)} $kept -> neighbour
    set handle [open [file join [file dirname [info script]] .. benches shifted.sp]]
    set deck [read $handle]
    close $handle
    regexp {"\+bits=([01]+)"} $deck -> bits
    # bits 1 and 2 are matched, bits 3 and 4 shifted; an early transmitter reaches
    # into the bit after, a late one into the bit before
    set step [expr {$shift > 0 ? 1 : -1}]
    set follows {}
    foreach measured {3 4} {
        set other [string index $bits [expr {$measured + $step}]]
        lappend follows [expr {([string index $bits $measured] eq $other) == ($neighbour eq "same")}]
    }
    list [string match "*bench_driver_$start.vvp*" $deck] [string match "*\"+shift=$shift\"*" $deck] \
        [string match "*\"+slip=3\"*" $deck] $follows \
        [expr {[string index $bits 1] ne [string index $bits 2]}] \
        [expr {[string index $bits 3] ne [string index $bits 4]}]
} {1 1 1 {1 1} 1 1}

cleanupTests
