package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches measure.tcl]

proc write_log {lines} {
    set path [makeFile [join $lines \n] run.log]
    return $path
}

test bit-right {a strobed bit with the sent sign is right} {
    bit_error 1 1.7 0.9 100e-9 100.5e-9 108e-9
} 0

test bit-wrong-sign {a swapped sign is an error} {
    bit_error 1 0.1 0.9 100e-9 100.5e-9 108e-9
} 1

test bit-zero {a zero bit read as zero is right} {
    bit_error 0 0.1 0.9 100e-9 100.5e-9 108e-9
} 0

test bit-stale {a right DOUT with no strobe after the last p4 is an error} {
    list [bit_error 1 1.7 0.9 100e-9 -1 108e-9] [bit_error 1 1.7 0.9 100e-9 99e-9 108e-9] \
        [bit_error 1 1.7 0.9 100e-9 109e-9 108e-9]
} {1 1 1}

test bit-bad-expected {an expected bit other than 0 or 1 fails} {
    catch {bit_error 2 1.7 0.9 1 2 3}
} 1

test hs-p4-gap-shortest {the shorter of the two dumps' gaps, in either order} {
    set first [dict create bit1_hs 2.0e-6 bit1_p4 2.0002e-6 bit1_hs_p4 200e-12 \
        bit2_hs 4.0e-6 bit2_p4 4.00007e-6 bit2_hs_p4 70e-12]
    set second [dict create bit1_hs 2.0e-6 bit1_p4 2.00007e-6 bit1_hs_p4 70e-12 \
        bit2_hs 4.0e-6 bit2_p4 4.0002e-6 bit2_hs_p4 200e-12]
    list [format %.0f [expr {1e12 * [hs_p4_gap $first 2]}]] \
        [format %.0f [expr {1e12 * [hs_p4_gap $second 2]}]]
} {70 70}

test hs-p4-gap-late-hs {hs ending after p4 gives a negative gap} {
    format %.0f [expr {1e12 * [hs_p4_gap [dict create bit1_hs 2.0e-6 bit1_p4 1.9999e-6 \
        bit1_hs_p4 -100e-12] 1]}]
} -100

test hs-p4-gap-missing {a dump with no hs edge fails} {
    list [catch {hs_p4_gap [dict create bit1_hs -1 bit1_p4 2e-6 bit1_hs_p4 2e-6] 1}] \
        [catch {hs_p4_gap [dict create bit1_hs 2e-6 bit1_p4 2e-6] 1}] \
        [catch {hs_p4_gap [dict create bit1_hs 2e-6 bit1_p4 2e-6 bit1_hs_p4 abc] 1}]
} {1 1 1}

test right-from-all {every decision right counts from the first bit} {
    right_from {0 0 0 0}
} 1

test right-from-late {errors early and late, right only after the last error} {
    list [right_from {1 1 0 0}] [right_from {0 1 0 0}] [right_from {1 0 1 0}]
} {3 3 4}

test right-from-never {a wrong last decision is never right} {
    right_from {0 0 0 1}
} 5

test right-from-garbled {a decision that is no error count fails} {
    list [catch {right_from {0 2 0}}] [catch {right_from {}}]
} {1 1}

test fit-straight {a straight line has no deviation and its own full scale} {
    lassign [best_fit_deviation {-100 -50 0 50 100} {-0.3 -0.15 0.0 0.15 0.3}] deviation full
    list [format %.6f $deviation] $full
} {0.000000 0.3}

test fit-bow {one point 3 mV off a 300 mV line} {
    # least squares moves the line by a fifth of the step: 2.4 mV worst, 0.8% of 0.3 V
    lassign [best_fit_deviation {-100 -50 0 50 100} {-0.3 -0.15 0.003 0.15 0.3}] deviation full
    format %.3f $deviation
} 0.800

test fit-order {the order of the points does not change the answer} {
    lassign [best_fit_deviation {100 0 -100 50 -50} {0.3 0.003 -0.3 0.15 -0.15}] deviation full
    list [format %.3f $deviation] $full
} {0.800 0.3}

test fit-negative-gain {full scale is taken at the largest input whatever its sign} {
    lassign [best_fit_deviation {-100 0 100} {0.2 0.0 -0.2}] deviation full
    list [format %.3f $deviation] $full
} {0.000 -0.2}

test fit-too-few {two points are refused} {
    catch {best_fit_deviation {0 1} {0 1}}
} 1

test worst-both-orders {the larger change wins in either order} {
    list [worst_change 0.150 {0.152 0.147}] [worst_change 0.150 {0.147 0.152}]
} {0.0030000000000000027 0.0030000000000000027}

test worst-sign {a drop counts as much as a rise} {
    format %.4f [worst_change 0.150 {0.146 0.151}]
} 0.0040

test recursion-known {a made-up run with a = 0.998 and b = 1.3 mV is recovered} {
    set outputs {0.0}
    for {set k 0} {$k < 39} {incr k} {
        lappend outputs [expr {0.998 * [lindex $outputs end] + 0.0013}]
    }
    lassign [chip_recursion $outputs] a b
    list [format %.4f $a] [format %.5f $b]
} {0.9980 0.00130}

test recursion-flat {an output that never moves fails} {
    catch {chip_recursion {0.1 0.1 0.1 0.1 0.1}}
} 1

test ratio-sign {the ratio is a magnitude whatever the signs} {
    list [ratio_pct 0.1 -0.004] [ratio_pct -0.1 0.004]
} {4.0 4.0}

test ratio-zero {a zero matched output fails} {
    catch {ratio_pct 0 0.001}
} 1

test values-garbled {a value that is no number fails} {
    set log [write_log {"matched = 0.1" "shifted = nan(x)"}]
    set values [read_values $log]
    catch {value $values shifted}
} 1

test values-missing {a missing value fails} {
    set log [write_log {"matched = 0.1"}]
    catch {value [read_values $log] shifted}
} 1

test main-correlate {the correlate figures from a log} {
    set log [write_log {"vhalf = 0.9" "bit1_p4 = 2.0e-6" "bit1_pk = 2.0005e-6" "bit1_end = 2.0078e-6"
        "bit1_dout = 1.79" "bit1_vout = 0.07" "bit2_p4 = 4.0e-6" "bit2_pk = 4.0005e-6"
        "bit2_end = 4.0078e-6" "bit2_dout = 1.78" "bit2_vout = -0.07" "supply_w = 3.0e-4"}]
    set channel [open |[list [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] correlate $log]]
    set output [read $channel]
    catch {close $channel}
    set output
} "v1_mv = 70\nv2_mv = -70\nerrors = 1\npower_uw = 300\n"

test main-supply {the supply figures keep the sign of each timing} {
    set log [write_log {"clean = 0.100" "ripple_rise = 0.1012" "ripple_late = 0.0979"}]
    set channel [open |[list [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] supply $log]]
    set output [read $channel]
    catch {close $channel}
    set output
} "err_mv = 2.1\nerr_rise_mv = 1.2\nerr_late_mv = -2.1\n"

test main-core-charge {the core alone gives its transfer without the y readings} {
    set lines {"input_v = 0.05"}
    set v 0.0
    for {set k 0} {$k < 40} {incr k} {
        set v [expr {0.998 * $v + 0.0013}]
        lappend lines "chip$k = $v"
    }
    set log [write_log $lines]
    set channel [open |[list [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] core_charge $log]]
    set output [read $channel]
    catch {close $channel}
    regexp {ceiling_r = ([0-9.]+)} $output -> ceiling
    format %.1f $ceiling
} 13.0

test main-core-charge-short {a run that stops before the 40th chip fails} {
    set log [write_log {"input_v = 0.05" "chip0 = 0.0013" "chip1 = 0.0026"}]
    catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] core_charge $log}
} 1

test change-known {a gain 2% lower at 45% duty, and 1.5% higher} {
    list [format %.3f [change_pct 2.80 2.744]] [format %.3f [change_pct 2.80 2.842]]
} {-2.000 1.500}

test change-zero {a zero reference fails} {
    catch {change_pct 0 2.8}
} 1

test end-error-known {1.5% of a 200 mV step left, rising and falling} {
    list [format %.3f [end_error_pct -0.1 0.1 0.097]] [format %.3f [end_error_pct 0.1 -0.1 -0.097]]
} {1.500 1.500}

test end-error-overshoot {a reading past the settled level gives a negative error} {
    format %.3f [end_error_pct -0.1 0.1 0.102]
} -1.000

test end-error-no-step {a zero step fails} {
    catch {end_error_pct 0.1 0.1 0.1}
} 1

test tail-known {an error falling from 12 mV to 3 mV over 3.5 ns has tau 3.5 ns / ln 4} {
    format %.4f [expr {1e9 * [tail_time_constant 0.1 1.0e-7 0.088 1.035e-7 0.097]}]
} 2.5247

test tail-falling-step {the same tail below its final level} {
    format %.4f [expr {1e9 * [tail_time_constant -0.1 1.0e-7 -0.088 1.035e-7 -0.097]}]
} 2.5247

test tail-no-decay {readings that grow, cross or come in the wrong order fail} {
    list [catch {tail_time_constant 0.1 1.0e-7 0.097 1.035e-7 0.088}] \
        [catch {tail_time_constant 0.1 1.0e-7 0.088 1.035e-7 0.102}] \
        [catch {tail_time_constant 0.1 1.035e-7 0.088 1.0e-7 0.097}]
} {1 1 1}

test transfer-prefix {the transfer of the chips under a prefix, the others left out} {
    set lines {"input_v = 0.1"}
    set v 0.0
    for {set k 0} {$k < 40} {incr k} {
        set v [expr {0.998 * $v + 0.00245}]
        lappend lines "duty45_chip$k = $v" "chip$k = [expr {2 * $v}]"
    }
    set transfer [chip_transfer [read_values [write_log $lines]] duty45_chip]
    list [format %.4f [dict get $transfer g]] [format %.4f [dict get $transfer gain]]
} {0.0245 2.7502}

test main-unknown {an unknown bench fails} {
    set log [write_log {"matched = 0.1"}]
    catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] nobench $log}
} 1

test difference-gain-known {bits of 37.8 mV and -34.8 mV at 12.5 mV give a gain of 2.904} {
    format %.4f [difference_gain 0.0378 -0.0348 0.0125]
} 2.9040

test difference-gain-sign {bits read in the opposite order give the opposite gain} {
    format %.4f [difference_gain -0.0348 0.0378 0.0125]
} -2.9040

test difference-gain-no-amplitude {a zero or negative amplitude fails} {
    list [catch {difference_gain 0.03 -0.03 0}] [catch {difference_gain 0.03 -0.03 -0.0125}]
} {1 1}

test gain-ratio-known {q's gain over i's, and a flipped q reads near -1} {
    list [format %.4f [gain_ratio 2.9 2.871]] [format %.4f [gain_ratio 2.9 -2.9]]
} {0.9900 -1.0000}

test gain-ratio-zero {a zero gain of i fails} {
    catch {gain_ratio 0 2.9}
} 1

test crosstalk-known {0.9 mV of q's change over 580 mV of i's is 0.155%} {
    format %.4f [crosstalk_pct 0.29 -0.29 0.0012 0.0003]
} 0.1552

test crosstalk-sign {q moving against i gives a negative figure} {
    format %.4f [crosstalk_pct 0.29 -0.29 0.0003 0.0012]
} -0.1552

test crosstalk-flat {a driven output that does not change fails} {
    catch {crosstalk_pct 0.1 0.1 0.001 0.0}
} 1

test amplitudes-known {25 mV at 60 degrees puts 12.5 mV on i and 21.65 mV on q} {
    lmap amplitude [channel_amplitudes 0.025 60] {format %.5f $amplitude}
} {0.01250 0.02165}

test amplitudes-zero-phase {at 0 degrees q's input is zero} {
    lmap amplitude [channel_amplitudes 0.1 0] {format %.5f $amplitude}
} {0.10000 0.00000}

test amplitudes-garbled {a zero amplitude or a phase that is no number fails} {
    list [catch {channel_amplitudes 0 60}] [catch {channel_amplitudes 0.025 abc}]
} {1 1}

test worst-channel-orders {the larger figure wins whichever channel has it} {
    list [worst_channel {0.32 0.11}] [worst_channel {0.11 0.32}]
} {0.32 0.32}

test worst-channel-count {one figure or three fail} {
    list [catch {worst_channel {0.32}}] [catch {worst_channel {0.1 0.2 0.3}}]
} {1 1}

proc run_measure {bench log {corner {}}} {
    set script [file join [file dirname [info script]] .. benches measure.tcl]
    if {$corner eq {}} {
        set command [list env -u SIGNOFF_CORNER [info nameofexecutable] $script $bench $log]
    } else {
        set command [list env SIGNOFF_CORNER=$corner [info nameofexecutable] $script $bench $log]
    }
    set channel [open |$command]
    set output [read $channel]
    if {[catch {close $channel}]} {
        return "failed: $output"
    }
    return $output
}

proc pair_sign_log {extra} {
    set lines {"vhalf = 0.9" "amplitude = 0.025" "theta_deg = 60"
        "bit1_p4 = 2.0e-6" "bit1_pk = 2.0005e-6" "bit1_end = 2.0078e-6"
        "bit2_p4 = 4.0e-6" "bit2_pk = 4.0005e-6" "bit2_end = 4.0078e-6"
        "i_bit1_dout = 1.79" "i_bit2_dout = 0.01" "q_bit1_dout = 1.78" "q_bit2_dout = 0.02"
        "i_bit1_vout = 0.0378" "i_bit2_vout = -0.0348" "supply_w = 5.9e-4"}
    return [write_log [concat $lines $extra]]
}

test main-shifted {the worse of the two data signs, each against its own matched bit} {
    # 6.02 mV after a -110.5 mV matched bit is 5.448%, -3.80 mV after 112.5 mV is 3.378%
    run_measure shifted [write_log {"matched_pos = 0.1125" "matched_neg = -0.1105"
        "shifted_pos = -0.0038" "shifted_neg = 0.00602"}]
} "ratio_pct = 5.44796\nratio_pos_pct = 3.37778\nratio_neg_pct = 5.44796\n"

test main-shifted-orders {the positive bit sets the figure when it is the worse} {
    run_measure shifted [write_log {"matched_pos = 0.1105" "matched_neg = -0.1125"
        "shifted_pos = 0.00602" "shifted_neg = -0.0038"}]
} "ratio_pct = 5.44796\nratio_pos_pct = 5.44796\nratio_neg_pct = 3.37778\n"

test main-shifted-one-sign {a log with only the positive bit fails} {
    string range [run_measure shifted [write_log {"matched_pos = 0.1125" "shifted_pos = -0.0038"}]] 0 6
} failed:

test main-iq-sign {both channels right, the gains from the differences and the power} {
    # q 62.8 mV and -56.8 mV at 21.65 mV: gain 2.7620, 0.9511 of i's 2.904
    run_measure iq_sign [pair_sign_log {"q_bit1_vout = 0.0628" "q_bit2_vout = -0.0568"}]
} "i_v1_mv = 37.8\ni_v2_mv = -34.8\ni_errors = 0\nq_v1_mv = 62.8\nq_v2_mv = -56.8\nq_errors = 0\nerrors = 0\ngain_i = 2.904\ngain_q = 2.76204\ngain_ratio = 0.951117\npower_uw = 590\n"

test main-iq-sign-tt {at tt the power is also given over the single channel's 308 uW} {
    lindex [split [string trim [run_measure iq_sign \
        [pair_sign_log {"q_bit1_vout = 0.0628" "q_bit2_vout = -0.0568"}] tt]] \n] end
} "power_ratio = 1.91558"

test main-iq-sign-flipped {a q channel of the wrong sign gives two errors and a negative ratio} {
    set output [run_measure iq_sign [pair_sign_log {"q_bit1_vout = -0.0628" "q_bit2_vout = 0.0568"
        "q_bit1_dout = 0.01" "q_bit2_dout = 1.78"}]]
    list [regexp -line {^q_errors = 2$} $output] [regexp -line {^i_errors = 0$} $output] \
        [regexp -line {^errors = 2$} $output] [regexp -line {^gain_ratio = -0.951117$} $output]
} {1 1 1 1}

test main-iq-sign-garbled {a q output that is no number fails} {
    string range [run_measure iq_sign [pair_sign_log {"q_bit1_vout = nan" "q_bit2_vout = -0.0568"}]] 0 6
} failed:

test main-iq-sign-missing {a log without q's second bit fails} {
    string range [run_measure iq_sign [pair_sign_log {"q_bit1_vout = 0.0628"}]] 0 6
} failed:

test main-iq-crosstalk {q's change over i's and q's mean} {
    run_measure iq_crosstalk [write_log {"i_bit1_vout = 0.29" "i_bit2_vout = -0.29"
        "q_bit1_vout = 0.0021" "q_bit2_vout = 0.0012"}]
} "crosstalk_pct = 0.155172\ncrosstalk_signed_pct = 0.155172\nq_residual_mv = 1.65\nq_mean_mv = 1.65\ni_change_mv = 580\n"

test main-iq-crosstalk-negative {q moving against i and a negative mean keep their signs apart} {
    run_measure iq_crosstalk [write_log {"i_bit1_vout = 0.29" "i_bit2_vout = -0.29"
        "q_bit1_vout = -0.0012" "q_bit2_vout = -0.0021"}]
} "crosstalk_pct = 0.155172\ncrosstalk_signed_pct = 0.155172\nq_residual_mv = 1.65\nq_mean_mv = -1.65\ni_change_mv = 580\n"

test main-iq-crosstalk-reversed {q's change against i's reads negative, its magnitude the same} {
    run_measure iq_crosstalk [write_log {"i_bit1_vout = 0.29" "i_bit2_vout = -0.29"
        "q_bit1_vout = 0.0012" "q_bit2_vout = 0.0021"}]
} "crosstalk_pct = 0.155172\ncrosstalk_signed_pct = -0.155172\nq_residual_mv = 1.65\nq_mean_mv = 1.65\ni_change_mv = 580\n"

test main-iq-crosstalk-garbled {a q output that is no number fails} {
    string range [run_measure iq_crosstalk [write_log {"i_bit1_vout = 0.29" "i_bit2_vout = -0.29"
        "q_bit1_vout = 0.0012" "q_bit2_vout = x"}]] 0 6
} failed:

test main-iq-match {gains of 0.33 and 0.3333 give a ratio of 101%} {
    run_measure iq_match [write_log {"amplitude = 0.1" "i_plus = 0.034" "i_minus = -0.032"
        "q_plus = 0.03433" "q_minus = -0.03233"}]
} "gain_i = 0.33\ngain_q = 0.3333\nratio_pct = 101\n"

test main-iq-match-garbled {a missing reading or a reading that is no number fails} {
    list [string range [run_measure iq_match [write_log {"amplitude = 0.1" "i_plus = 0.034"
        "i_minus = -0.032" "q_plus = 0.03433"}]] 0 6] \
        [string range [run_measure iq_match [write_log {"amplitude = 0.1" "i_plus = 0.034"
        "i_minus = -0.032" "q_plus = 0.03433" "q_minus = inf(x)"}]] 0 6]
} {failed: failed:}

proc pair_supply_log {i_late q_late} {
    return [write_log [list "i_clean = 0.100" "i_ripple_rise = 0.1003" "i_ripple_late = $i_late" \
        "q_clean = 0.120" "q_ripple_rise = 0.1201" "q_ripple_late = $q_late"]]
}

test main-iq-supply-orders {the worse channel sets the figure whichever it is} {
    set first [run_measure iq_supply [pair_supply_log 0.0994 0.1198]]
    set second [run_measure iq_supply [pair_supply_log 0.0998 0.1194]]
    list [lindex [split [string trim $first] \n] end] [lindex [split [string trim $second] \n] end] \
        [regexp -line {^i_err_late_mv = -0.6$} $first]
} {{err_mv = 0.6} {err_mv = 0.6} 1}

test main-iq-supply-garbled {a ripple reading that is no number fails} {
    string range [run_measure iq_supply [pair_supply_log 0.0994 nan]] 0 6
} failed:

proc pair_linearity_log {bow} {
    set lines {}
    foreach step {1 2 3 4 5 6 7 8 9} {
        set input [expr {-0.100 + 0.025 * ($step - 1)}]
        set output [expr {2.2 * $input}]
        lappend lines "i_in$step = $input" "i_out$step = $output" "q_in$step = [expr {-$input}]"
        if {$step == 5} {
            set output [expr {-$output + $bow}]
        } else {
            set output [expr {-$output}]
        }
        lappend lines "q_out$step = $output"
    }
    return [write_log $lines]
}

test main-iq-linearity {a straight i and a q with 2.2 mV off its middle point} {
    # least squares moves the line by a ninth of the step: 1.956 mV worst, 0.889% of 220 mV
    set output [run_measure iq_linearity [pair_linearity_log 0.0022]]
    regexp -line {^i_dev_pct = (\S+)$} $output -> straight
    list [expr {$straight < 1e-9}] [lrange [split [string trim $output] \n] 1 end]
} {1 {{i_fs_mv = 220} {q_dev_pct = 0.888889} {q_fs_mv = 220} {dev_pct = 0.888889}}}

test main-iq-linearity-short {a sweep that lacks a point fails} {
    set log [pair_linearity_log 0]
    set text [string map {"q_out9 =" "q_outx ="} [read [set handle [open $log]]]]
    close $handle
    string range [run_measure iq_linearity [write_log [split $text \n]]] 0 6
} failed:

cleanupTests

# output hold
test held-ratio {a held sample 9% below its output} {
    list [format %.3f [held_ratio 0.0455 0.05]] [format %.3f [held_ratio -0.0455 -0.05]]
} {0.910 0.910}

test held-ratio-zero {an output of zero at the dump fails} {
    catch {held_ratio 0.01 0}
} 1

test agreement-known {ratios of 0.91 and 0.90 differ by 1.105%} {
    format %.3f [ratio_agreement_pct 0.91 0.90]
} 1.105

test agreement-orders {the order of the bits does not matter} {
    expr {[ratio_agreement_pct 0.91 0.90] == [ratio_agreement_pct 0.90 0.91]}
} 1

test agreement-sign {a held sample of the wrong sign fails} {
    list [catch {ratio_agreement_pct 0.91 -0.91}] [catch {ratio_agreement_pct -0.91 0.91}]
} {1 1}

test droop-known {0.1 mV before the adc and 0.05 mV after it} {
    format %.5f [hold_droop 0.0455 0.0454 0.0413 0.04125]
} 0.00015

test droop-sign {a rise counts as much as a fall} {
    expr {[hold_droop 0.0455 0.0456 0.0413 0.04135] == [hold_droop 0.0455 0.0454 0.0413 0.04125]}
} 1

test hold-figures {a correlate log gives the ratios, their agreement and the droop} -body {
    set values [read_values [write_log {
        "bit1_vout = 0.05" "bit2_vout = -0.05" "bit1_held = 0.0455" "bit2_held = -0.0450"
        "hold_open = 0.0500" "hold_before = 0.0499" "hold_after = 0.0454" "hold_end = 0.0454"}]]
    measure_hold $values
} -output "held1_mv = 45.5\nhold_ratio1 = 0.91\nheld2_mv = -45\nhold_ratio2 = 0.9\nhold_factor = 0.905\nhold_match_pct = 1.10497\ndroop_uv = 100\n"

test hold-missing {a log without bit 2's held sample fails} -body {
    set values [read_values [write_log {
        "bit1_vout = 0.05" "bit2_vout = -0.05" "bit1_held = 0.0455"
        "hold_open = 0.05" "hold_before = 0.05" "hold_after = 0.045" "hold_end = 0.045"}]]
    catch {measure_hold $values} message
    set message
} -match glob -result "*bit2_held*"

test hold-garbled {a held sample that is not a number fails} -body {
    set values [read_values [write_log {
        "bit1_vout = 0.05" "bit2_vout = -0.05" "bit1_held = nan" "bit2_held = -0.045"
        "hold_open = 0.05" "hold_before = 0.05" "hold_after = 0.045" "hold_end = 0.045"}]]
    catch {measure_hold $values}
} -result 1

# standby and wake-up
proc decay {start final step count amplitude tau} {
    set times {}
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        lappend times $t
        lappend samples [expr {$final + $amplitude * exp(-($t - $start) / $tau)}]
    }
    return [list $times $samples]
}

test settle-known {a 1 V step with a 50 ns time constant enters a 1 mV band after 345.6 ns} {
    lassign [decay 100e-9 0.7 10e-9 100 1.0 50e-9] times samples
    format %.1f [expr {1e9 * [settle_time 100e-9 $times $samples 1e-3 0.7]}]
} 345.6

test settle-start {the time is counted from the start given} {
    lassign [decay 100e-9 0.7 10e-9 100 1.0 50e-9] times samples
    format %.1f [expr {1e9 * [settle_time 0 $times $samples 1e-3 0.7]}]
} 445.6

test settle-rising {a rise into the band gives the same time as a fall} {
    lassign [decay 100e-9 0.7 10e-9 100 -1.0 50e-9] times samples
    format %.1f [expr {1e9 * [settle_time 100e-9 $times $samples 1e-3 0.7]}]
} 345.6

test settle-late-excursion {a later excursion out of the band counts, whichever side} {
    lassign [decay 0 0.7 10e-9 100 1.0 50e-9] times samples
    set high [lreplace $samples 60 60 0.7015]
    set low [lreplace $samples 60 60 0.6985]
    list [format %.1f [expr {1e9 * [settle_time 0 $times $high 1e-3 0.7]}]] \
        [format %.1f [expr {1e9 * [settle_time 0 $times $low 1e-3 0.7]}]]
} {603.3 603.3}

test settle-never {a record that ends outside the band fails} {
    lassign [decay 0 0.7 10e-9 30 1.0 50e-9] times samples
    catch {settle_time 0 $times $samples 1e-3 0.7}
} 1

test settle-garbled {unequal lists, falling times, a flat record, an early sample and no band fail} {
    lassign [decay 0 0.7 10e-9 100 1.0 50e-9] times samples
    list [catch {settle_time 0 [lrange $times 1 end] $samples 1e-3 0.7}] \
        [catch {settle_time 0 [lreverse $times] $samples 1e-3 0.7}] \
        [catch {settle_time 0 $times [lrepeat 100 0.7] 1e-3 0.7}] \
        [catch {settle_time 1e-9 $times $samples 1e-3 0.7}] \
        [catch {settle_time 0 $times $samples 0 0.7}]
} {1 1 1 1 1}

test mean-known {the mean of three samples, and none fails} {
    list [mean {0.675 0.676 0.677}] [catch {mean {}}]
} {0.676 1}

test cut-known {a p4 from 70 ns to 76.5 ns around the edge is 6.5 ns wide} {
    format %.2f [expr {1e9 * [cut_width 70e-9 76.5e-9 74e-9]}]
} 6.50

test cut-outside {an edge outside the p4 or a p4 that never closes fails} {
    list [catch {cut_width 70e-9 76.5e-9 77e-9}] [catch {cut_width 70e-9 76.5e-9 69e-9}] \
        [catch {cut_width 70e-9 -1 74e-9}]
} {1 1 1}

proc standby_log {extra} {
    set lines {"vhalf = 0.9" "en_fall = 74e-9" "en_rise = 383e-9" "p4_open = 71e-9" "p4_close = 77.5e-9"
        "standby_edges = 0" "standby_a = 1.5e-6" "vh_before = 0.045" "vh_after = 0.0449"
        "wake_end = 883e-9" "final_from = 3.133e-6"
        "bit1_p4 = 2.0e-6" "bit1_pk = 2.0005e-6" "bit1_end = 2.0078e-6" "bit1_dout = 1.79"
        "bit1_vout = 0.06" "bit2_p4 = 4.0e-6" "bit2_pk = 4.0005e-6" "bit2_end = 4.0078e-6"
        "bit2_dout = 0.01" "bit2_vout = -0.06"}
    lassign [decay 383e-9 0.68 15.625e-9 287 1.1 40e-9] times samples
    # a 9 mV kick after each dump, which neither the wake time nor the final value may see
    foreach kicked {33 160} {
        set samples [lreplace $samples $kicked $kicked [expr {[lindex $samples $kicked] - 0.009}]]
    }
    foreach t $times v $samples {
        set index [expr {round(($t - 383e-9) / 15.625e-9) + 24}]
        lappend lines "vbp_t$index = $t" "vbp_v$index = $v"
    }
    return [write_log [concat $lines $extra]]
}

test main-standby {the standby figures from a log, the wake time from 1.1 V at a 40 ns time constant, 280.1 ns analytic} {
    set channel [open |[list [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] standby [standby_log {}]]]
    set output [read $channel]
    catch {close $channel}
    set output
} "standby_ua = 1.5\nstandby_edges = 0\nheld_mv = 45\nheld_change_uv = -100\nvbp_mv = 680\nwake_ns = 280.315\nfirst_dump_ns = 500\np4_cut_ns = 6.5\nv1_mv = 60\nv2_mv = -60\nerrors = 0\n"

test main-standby-late {a vbp that is still off at the first dump fails} {
    catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] standby [standby_log {"vbp_v56 = 0.69"}]}
} 1

test main-standby-garbled {a vbp sample that is no number fails} {
    catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. benches measure.tcl] standby [standby_log {"vbp_v100 = nan"}]}
} 1
