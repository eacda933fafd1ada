#!/usr/bin/env tclsh
# usage: tclsh flow/sequencer_flow.tcl, from the project root under signoff

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the integer in the last line that matches pattern, whose one group is the number
proc last_count {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no $what found"
    }
    set count [lindex $found end]
    if {![string is integer -strict $count] || $count < 0} {
        error "$what is not a count: $count"
    }
    return $count
}

# violations in the detailed router's report, which is empty when there are none.
# the router's own last count must agree with it
proc route_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    set counted [last_count $log {Number of violations = (\S+)\.} "routing violation count"]
    if {$listed != $counted} {
        error "the routing report lists $listed violations and the router counted $counted"
    }
    return $listed
}

# nets that break the antenna rule at the last check after routing
proc antenna_violations {log} {
    return [last_count $log {ANT-0002\] Found (\S+) net violations} "antenna check"]
}

# worst slack of one kind (max for setup, min for hold) from report_worst_slack
proc worst_slack {text kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "expected one worst $kind slack, found [expr {[llength $found] / 2}]"
    }
    set slack [lindex $found 1]
    if {![string is double -strict $slack] || [string match -nocase *inf* $slack]} {
        error "worst $kind slack is not a number: $slack"
    }
    return $slack
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

proc run_flow {root folder config design} {
    global env
    set env(TMPDIR) /tmp
    set env(NUM_CORES) 2
    set log [file join $folder flow_$design.log]
    if {[catch {exec make -f [file join [environment FLOW_HOME] Makefile] \
            DESIGN_CONFIG=[file join $root flow sequencer $config] WORK_HOME=$folder > $log 2>@1}]} {
        error "the flow failed on $design, see $log"
    }
}

# one corner loaded at a time, on the routed netlist and its extracted parasitics
proc time_corner {root folder results design corner library} {
    set lib [file join [environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd lib $library.lib]
    set script [file join $folder sta_${design}_$corner.tcl]
    set log [file join $folder sta_${design}_$corner.log]
    set handle [open $script w]
    puts $handle [join [list \
        "read_liberty $lib" \
        "read_verilog [file join $results 6_final.v]" \
        "link_design sequencer" \
        "read_sdc [file join $root flow sequencer constraint.sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "read_spef [file join $results 6_final.spef]" \
        "set_timing_derate -early 0.95" \
        "set_timing_derate -late 1.05" \
        "check_setup -verbose" \
        "report_checks -path_delay max -fields {slew cap} -digits 3" \
        "report_checks -path_delay min -fields {slew cap} -digits 3" \
        "report_worst_slack -max -digits 3" \
        "report_worst_slack -min -digits 3"] \n]
    close $handle
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1}]} {
        error "OpenSTA failed on $design at the $corner corner, see $log"
    }
    set text [read_text $log]
    if {[regexp -line {^(Error|\[ERROR).*$} $text line]} {
        error "OpenSTA on $design at the $corner corner: $line"
    }
    return [list [worst_slack $text max] [worst_slack $text min]]
}

# violations and the four slacks of one design through the flow
proc design_figures {root folder config design} {
    run_flow $root $folder $config $design

    set results [file join $folder results sky130hd $design base]
    set reports [file join $folder reports sky130hd $design base]
    set route_log [read_text [file join $folder logs sky130hd $design base 5_2_route.log]]
    set routing [route_violations [read_text [file join $reports 5_route_drc.rpt]] $route_log]
    set antenna [antenna_violations $route_log]

    lassign [time_corner $root $folder $results $design slow sky130_fd_sc_hd__ss_100C_1v60] \
        setup_slow hold_slow
    lassign [time_corner $root $folder $results $design fast sky130_fd_sc_hd__ff_n40C_1v95] \
        setup_fast hold_fast
    return [dict create routing_violations $routing antenna_violations $antenna \
        violations [expr {$routing + $antenna}] \
        setup_slack_slow_ns $setup_slow hold_slack_slow_ns $hold_slow \
        setup_slack_fast_ns $setup_fast hold_slack_fast_ns $hold_fast]
}

# the rows hold both designs, so violations add up and each slack is the smaller
proc combined {single pair} {
    set both [dict create]
    dict for {name number} $single {
        if {[string match *violations $name]} {
            dict set both $name [expr {$number + [dict get $pair $name]}]
        } else {
            dict set both $name [expr {min($number, [dict get $pair $name])}]
        }
    }
    return $both
}

proc main {} {
    global root
    set folder [file normalize [environment SIGNOFF_DIR]]
    file mkdir $folder

    # the single channel's sequencer, then the pair's
    set single [design_figures $root $folder config.mk sequencer]
    set pair [design_figures $root $folder iq.mk sequencer_iq]
    foreach {variant figures} [list single $single pair $pair] {
        dict for {name number} $figures {
            puts "${name}_$variant = $number"
        }
    }
    dict for {name number} [combined $single $pair] {
        puts "$name = $number"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "sequencer_flow.tcl: $message"
        exit 1
    }
}
