package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]

# the pair driver compiled from wrapper, run in tests/cases/driver_iq.sp under ngspice
proc run_driver {name wrapper} {
    global root
    set folder [makeDirectory $name]
    exec iverilog -g2012 -o [file join $folder driver.vvp] $wrapper \
        [file join $root tb bench_driver.sv] [file join $root rtl sequencer.sv]
    file copy -force [file join $root tests cases driver_iq.sp] [file join $folder run.sp]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1}]
    cd $here
    if {$status} {
        error "ngspice failed, see $folder/run.log"
    }
    return [read_values [file join $folder run.log]]
}

# what the deck must see: I decided 1 and Q 0, bits 0 then 1, bit_valid one period after dump
proc driver_faults {values} {
    set faults {}
    foreach {name expected} {first_rx_i 1 second_rx_i 1 first_rx_q 0 second_rx_q 0
            first_txbit 0 second_txbit 1 first_dump 0 first_valid 0 chip_code_mismatch 0} {
        if {[value $values $name] != $expected} {
            lappend faults $name
        }
    }
    if {[value $values chips_checked] < 250} {
        lappend faults chips_checked
    }
    if {abs([value $values valid_ns] - [value $values dump_ns] - 15.625) > 0.1} {
        lappend faults valid_ns
    }
    return $faults
}

test driver-ports {the pair driver's ports in the order of its adrv line} {
    driver_faults [run_driver good [file join $root tb bench_driver_iq.sv]]
} {}

test driver-swapped {a driver with I and Q crossed fails} {
    set text [read [set handle [open [file join $root tb bench_driver_iq.sv]]]]
    close $handle
    set crossed [string map {"{dout_q, dout_i}" "{dout_i, dout_q}"} $text]
    set path [makeFile $crossed crossed.sv]
    driver_faults [run_driver crossed $path]
} {first_rx_i second_rx_i first_rx_q second_rx_q}

test driver-garbled {a run log without Q's decision fails} {
    set path [makeFile "first_rx_i = 1\nsecond_rx_i = 1\nfirst_txbit = 0\n" driver.log]
    catch {driver_faults [read_values $path]}
} 1

cleanupTests
