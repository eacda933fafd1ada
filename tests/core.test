package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches measure.tcl]

proc write_log {lines} {
    return [makeFile [join $lines \n] core.log]
}

proc run_measure {bench lines} {
    set log [write_log $lines]
    set script [file join [file dirname [info script]] .. benches measure.tcl]
    return [exec [info nameofexecutable] $script $bench $log]
}

# a made-up chip run with a = 0.998 and g = 0.025 at 100 mV, g 2% lower at 45% duty, and y errors
# of every chip
proc charge_lines {sample_worst p4_worst} {
    set lines {"input_v = 0.1"}
    set vout 0.0
    for {set k 0} {$k < 40} {incr k} {
        set vout [expr {0.998 * $vout + 0.0025}]
        lappend lines "chip$k = $vout"
    }
    set vout 0.0
    for {set k 0} {$k < 40} {incr k} {
        set vout [expr {0.998 * $vout + 0.00245}]
        lappend lines "duty45_chip$k = $vout"
    }
    for {set e 4} {$e < 42} {incr e} {
        lappend lines "y_sample_p$e = 0.1" "y_sample_n$e = -0.1" "y_p4_p$e = 0.2" "y_p4_n$e = -0.2"
    }
    lappend lines "y_sample_n17 = $sample_worst" "y_p4_p30 = $p4_worst"
    return $lines
}

test worst-magnitude-order {the largest magnitude wins in either order and sign} {
    set values [dict create a 0.3 b -0.7 c 0.5]
    list [worst_magnitude $values {a b c}] [worst_magnitude $values {c b a}] \
        [worst_magnitude $values {a c}]
} {0.7 0.7 0.5}

test worst-magnitude-missing {a missing value fails} {
    catch {worst_magnitude [dict create a 0.3] {a b}}
} 1

test worst-magnitude-empty {no values fail} {
    catch {worst_magnitude [dict create a 0.3] {}}
} 1

test margin-known {p4 width minus the slower of two settlings, in either order} {
    list [settling_margin 6.9 {5.2 6.1}] [settling_margin 6.9 {6.1 5.2}]
} {{0.8000000000000007 6.1} {0.8000000000000007 6.1}}

test margin-negative {a settling longer than p4 gives a negative margin} {
    lindex [settling_margin 5.0 {6.0 3.0}] 0
} -1.0

test margin-unread {a settling time the deck could not read fails} {
    list [catch {settling_margin 6.9 {5.2 -1}}] [catch {settling_margin 0 {5.2}}] \
        [catch {settling_margin 6.9 {}}]
} {1 1 1}

test charge-y-error {the worst y error over every chip and side, at 100 mV} {
    run_measure charge [charge_lines -0.45 0.3]
} "a = 0.998\ng = 0.025\nceiling_r = 12.5\nweight_126 = 0.777049\ngain = 2.80632\ngain_45 = 2.75019\nduty_change_pct = -2\ny_sample_mv = 0.45\ny_p4_mv = 0.3\ny_error_mv = 0.45"

test charge-duty-missing {a run that stops before the 40th chip at 45% duty fails} {
    set lines [lsearch -all -inline -not [charge_lines -0.45 0.3] "duty45_chip39 = *"]
    catch {run_measure charge $lines}
} 1

test charge-y-missing {a chip whose y error is missing fails} {
    set lines [lsearch -all -inline -not [charge_lines -0.45 0.3] "y_p4_n12 = *"]
    catch {run_measure charge $lines}
} 1

test settling-known {margin from the p4 width and the differential shifter and y settling} {
    run_measure settling {"p4_width_ns = 6.9" "settle_ns_shifter = 5.5" "settle_ns_y = 5.8"
        "step_mv_shifter = 377" "begin_shifter = -0.1" "final_shifter = 0.1" "p4_end_shifter = 0.097"
        "tail_time_1 = 1.0e-7" "tail_shifter_1 = 0.088" "tail_time_2 = 1.035e-7"
        "tail_shifter_2 = 0.097"}
} "settle_ns = 5.5\nmargin_ns = 1.4\ny_settle_ns = 5.8\ny_margin_ns = 1.1\nend_error_pct = 1.5\ntail_tau_ns = 2.52472"

test settling-slow {a settling longer than p4 gives a negative margin} {
    run_measure settling {"p4_width_ns = 6.1" "settle_ns_shifter = 10.7" "settle_ns_y = 10.8"
        "begin_shifter = -0.1" "final_shifter = 0.1" "p4_end_shifter = 0.097"
        "tail_time_1 = 1.0e-7" "tail_shifter_1 = 0.088" "tail_time_2 = 1.035e-7"
        "tail_shifter_2 = 0.097"}
} "settle_ns = 10.7\nmargin_ns = -4.6\ny_settle_ns = 10.8\ny_margin_ns = -4.7\nend_error_pct = 1.5\ntail_tau_ns = 2.52472"

test settling-garbled {a settling time that is no number fails} {
    catch {run_measure settling {"p4_width_ns = 6.9" "settle_ns_shifter = nan" "settle_ns_y = 5.8"}}
} 1

test settling-missing {a missing y settling time fails} {
    catch {run_measure settling {"p4_width_ns = 6.9" "settle_ns_shifter = 5.5"}}
} 1

test settling-end-missing {a run without the shifter's reading at the end of p4 fails} {
    catch {run_measure settling {"p4_width_ns = 6.9" "settle_ns_shifter = 5.5" "settle_ns_y = 5.8"
        "begin_shifter = -0.1" "final_shifter = 0.1" "tail_time_1 = 1.0e-7" "tail_shifter_1 = 0.088"
        "tail_time_2 = 1.035e-7" "tail_shifter_2 = 0.097"}}
} 1

test settling-tail-garbled {a tail reading that is no number fails} {
    catch {run_measure settling {"p4_width_ns = 6.9" "settle_ns_shifter = 5.5" "settle_ns_y = 5.8"
        "begin_shifter = -0.1" "final_shifter = 0.1" "p4_end_shifter = 0.097"
        "tail_time_1 = 1.0e-7" "tail_shifter_1 = -nan" "tail_time_2 = 1.035e-7"
        "tail_shifter_2 = 0.097"}}
} 1

test linearity-unset {the linearity command fails outside signoff, with no netlist to run} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. benches linearity.tcl] 2>@1} output]
    array set ::env $saved
    list $status [string match "*SIGNOFF_HEADER is not set*" $output]
} {1 1}

cleanupTests
