#!/usr/bin/env tclsh
# usage: tclsh benches/linearity.tcl, from the project root under signoff
# nine inputs from -100 mV to +100 mV, each one code period from a reset in its own ngspice run,
# a few at a time, then the best-fit deviation of benches/measure.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches files.tcl]

# the shared fixture without its own copies of the cells, which the netlist carries
proc fixture {root} {
    set lines {}
    foreach line [split [read_file [file join $root benches circuit.inc]] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc point_deck {root header netlist driver amplitude} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @AMP@ $amplitude \
        @DRIVER@ $driver @FIXTURE@ [fixture $root]] {linearity: one code period at a fixed input
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/despread.spice
@FIXTURE@
vdda vdda 0 {vdd}
vamp amp 0 @AMP@
.model driver d_cosim simulation="ivlng" sim_args=["@DRIVER@" "+bits=1"]

.control
set num_threads=1
* xspice devices cut trtol to 1 by default, which doubles the run time. trtol 7
* reads the outputs about 0.6% low (correlate at tt), recorded in the notes
set xtrtol=7
save vdda voutp voutn xdut.p4
tran 0.5n 2025n
let vd = v(voutp) - v(voutn)

* the period from the reset dumps ends at edge 128
let last_edge = 7.8125n + 128 * 15.625n
let vhalf = mean(v(vdda)) / 2
meas tran t_p4 when v(xdut.p4)=$&vhalf fall=1 from=$&last_edge
let t_read = t_p4 + 0.2n
meas tran vout find vd at=$&t_read
echo "out = $&vout"
* time of the whole run, for the ci budget
rusage totalcputime
.endc
.end
}]
}

# signoff runs the corners of a bench at the same time and tells the command only its own, so the
# share of the machine is its cores over the corners of the configuration
proc share {cores corners} {
    if {![string is integer -strict $cores] || $cores < 1} {
        error "cannot count the cores: $cores"
    }
    if {![string is integer -strict $corners] || $corners < 1} {
        error "no corners to share the cores with"
    }
    return [expr {max(1, $cores / $corners)}]
}

proc runs_at_once {} {
    global root
    set corners [regexp -all -line {^\s*\[\[corner\]\]} \
        [read_file [file join $root signoff despread.limits.toml]]]
    # nproc reports OMP_NUM_THREADS when it is set, which signoff sets to 1
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]} {
        error "nproc failed: $cores"
    }
    return [share $cores $corners]
}

proc pool_read {index job} {
    global pool
    append pool(output,$index) [read $job]
    if {[eof $job]} {
        fconfigure $job -blocking 1
        catch {close $job}
        set pool(status,$index) [string trim $pool(output,$index)]
        incr pool(finished)
    }
}

# each command in sh, at most limit at once; the exit status that each one echoes, in order
proc run_limited {commands limit} {
    global pool
    array unset pool
    set pool(finished) 0
    set count [llength $commands]
    set started 0
    while {$pool(finished) < $count} {
        while {$started < $count && $started - $pool(finished) < $limit} {
            set job [open "|sh -c [list [lindex $commands $started]]"]
            fconfigure $job -blocking 0
            set pool(output,$started) ""
            fileevent $job readable [list pool_read $started $job]
            incr started
        }
        vwait pool(finished)
    }
    set statuses {}
    for {set index 0} {$index < $count} {incr index} {
        lappend statuses $pool(status,$index)
    }
    return $statuses
}

# one ngspice run in its folder, echoing its exit status and leaving its cpu time in cpu.log
proc run_command {folder} {
    return "cd [list $folder] && ngspice -b run.sp > run.log 2>&1; status=\$?; times > cpu.log; echo \$status"
}

# user plus system seconds of the children, from the second line of the shell's times
proc cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2
            || ![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [string trim [lindex $lines 1]] \
                -> user_minutes user_seconds system_minutes system_seconds]} {
        error "no child times in: $text"
    }
    return [expr {60 * $user_minutes + $user_seconds + 60 * $system_minutes + $system_seconds}]
}

# the corner's header and netlist, the run folder and the sequencer driver
proc signoff_inputs {} {
    global root
    set inputs [list [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] \
        [environment SIGNOFF_DIR]]
    set driver [file join $root build sim bench_driver.vvp]
    if {![file exists $driver]} {
        error "no sequencer driver at $driver"
    }
    return [concat $inputs [list $driver]]
}

proc run_points {} {
    global root
    lassign [signoff_inputs] header netlist folder driver

    # write every point
    set commands {}
    set amplitudes {}
    foreach step {1 2 3 4 5 6 7 8 9} {
        set amplitude [format %.3f [expr {-0.100 + 0.025 * ($step - 1)}]]
        lappend amplitudes $amplitude
        set run [file join $folder point$step]
        file mkdir $run
        file copy -force $driver [file join $run driver.vvp]
        set handle [open [file join $run run.sp] w]
        puts $handle [point_deck $root $header $netlist ./driver.vvp $amplitude]
        close $handle
        lappend commands [run_command $run]
    }

    # run them, a share of the machine at a time
    set statuses [run_limited $commands [runs_at_once]]

    # collect them
    set failed {}
    set cpu 0.0
    set points [open [file join $folder points.log] w]
    foreach step {1 2 3 4 5 6 7 8 9} amplitude $amplitudes status $statuses {
        set log [file join $folder point$step run.log]
        set text [read_file $log]
        if {$status ne "0" || [regexp -line {^\s*Error} $text]
                || ![regexp -line {^out = (\S+)\s*$} $text -> output]
                || ![string is double -strict $output]
                || [catch {cpu_seconds [read_file [file join $folder point$step cpu.log]]} seconds]} {
            lappend failed $step
            continue
        }
        set cpu [expr {$cpu + $seconds}]
        puts $points "in$step = $amplitude"
        puts $points "out$step = $output"
        puts "in$step = $amplitude"
        puts "out$step = $output"
    }
    close $points
    if {[llength $failed] > 0} {
        error "ngspice failed at point [join $failed {, }], see point*/run.log"
    }
    main [list linearity [file join $folder points.log]]
    report cpu_s $cpu
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch run_points message]} {
        puts stderr "linearity.tcl: $message"
        exit 1
    }
}
