#!/usr/bin/env tclsh
# usage: tclsh benches/measure.tcl BENCH [RUNLOG]
# reads the raw values that a whole-circuit deck printed and prints its figures

proc read_values {path} {
    set handle [open $path]
    set values [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    close $handle
    return $values
}

proc value {values name} {
    if {![dict exists $values $name]} {
        error "no value for $name"
    }
    set number [dict get $values $name]
    if {![string is double -strict $number]} {
        error "value of $name is not a number: $number"
    }
    return [expr {double($number)}]
}

# a bit is right only if the slicer fired after its last integration and read its sign
proc bit_error {expected dout threshold t_p4 t_pk t_end} {
    if {$expected ni {0 1}} {
        error "expected bit must be 0 or 1, not $expected"
    }
    set strobed [expr {$t_p4 > 0 && $t_pk > $t_p4 && $t_pk < $t_end}]
    set decision [expr {$dout > $threshold ? 1 : 0}]
    return [expr {!$strobed || $decision != $expected}]
}

# least-squares line through x and y pairs, as slope and offset
proc line_fit {xs ys} {
    set count [llength $xs]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set spread [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$spread == 0} {
        error "inputs are all equal"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $spread}]
    return [list $slope [expr {($sum_y - $slope * $sum_x) / $count}]]
}

# largest distance from the least-squares line, in % of the output at the largest input
proc best_fit_deviation {inputs outputs} {
    if {[llength $inputs] < 3 || [llength $inputs] != [llength $outputs]} {
        error "best fit needs at least three input and output pairs"
    }
    lassign [line_fit $inputs $outputs] slope offset

    set top [lindex [lsort -real $inputs] end]
    set full_scale [lindex $outputs [lsearch -real $inputs $top]]
    if {$full_scale == 0} {
        error "full scale is zero"
    }
    set worst 0.0
    foreach x $inputs y $outputs {
        set distance [expr {abs($y - ($slope * $x + $offset))}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return [list [expr {100.0 * $worst / abs($full_scale)}] $full_scale]
}

# largest change of any disturbed run against the clean one
proc worst_change {clean disturbed} {
    if {[llength $disturbed] == 0} {
        error "no disturbed run"
    }
    set worst 0.0
    foreach value $disturbed {
        set change [expr {abs($value - $clean)}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return $worst
}

# least-squares fit of v[k+1] = a v[k] + b over a run of chips
proc chip_recursion {outputs} {
    if {[llength $outputs] < 4} {
        error "the recursion needs at least four chips"
    }
    if {[catch {line_fit [lrange $outputs 0 end-1] [lrange $outputs 1 end]} fit]} {
        error "the output does not move"
    }
    return $fit
}

# first bit from which every decision is right, one past the end if the last is wrong
proc right_from {errors} {
    if {[llength $errors] == 0} {
        error "no decisions"
    }
    set first [expr {[llength $errors] + 1}]
    for {set index [expr {[llength $errors] - 1}]} {$index >= 0} {incr index -1} {
        set error [lindex $errors $index]
        if {$error ni {0 1}} {
            error "a decision error must be 0 or 1, not $error"
        }
        if {$error} {
            break
        }
        set first [expr {$index + 1}]
    }
    return $first
}

proc ratio_pct {matched shifted} {
    if {$matched == 0} {
        error "matched output is zero"
    }
    return [expr {100.0 * abs($shifted) / abs($matched)}]
}

# largest magnitude of the named values, for the y error of every chip and side
proc worst_magnitude {values names} {
    if {[llength $names] == 0} {
        error "no values to compare"
    }
    set worst 0.0
    foreach name $names {
        set magnitude [expr {abs([value $values $name])}]
        if {$magnitude > $worst} {
            set worst $magnitude
        }
    }
    return $worst
}

# names in the log that start with prefix, so a chip the deck could not read is missed
proc names_with_prefix {values prefix} {
    return [lsort [lsearch -all -inline -glob [dict keys $values] ${prefix}*]]
}

# p4 width minus the slowest settling, both in ns
proc settling_margin {p4_width settles} {
    if {$p4_width <= 0} {
        error "p4 width $p4_width is not positive"
    }
    if {[llength $settles] == 0} {
        error "no settling time"
    }
    set slowest 0.0
    foreach settle $settles {
        if {$settle <= 0} {
            error "settling time $settle is not positive"
        }
        if {$settle > $slowest} {
            set slowest $settle
        }
    }
    return [list [expr {$p4_width - $slowest}] $slowest]
}

# hs must end before p4 ends at the dump, so that the hold samples a settled output
proc hs_p4_gap {values bits} {
    set gaps {}
    for {set index 1} {$index <= $bits} {incr index} {
        if {[value $values bit${index}_hs] <= 0 || [value $values bit${index}_p4] <= 0} {
            error "no hs or p4 edge at bit $index"
        }
        lappend gaps [value $values bit${index}_hs_p4]
    }
    return [tcl::mathfunc::min {*}$gaps]
}

# time from t_start until the samples stay within band of final, interpolated between the last
# sample outside the band and the one after it
proc settle_time {t_start times samples band final} {
    set total [llength $samples]
    if {$total != [llength $times] || $total < 2} {
        error "[llength $times] times for $total samples"
    }
    if {$band <= 0} {
        error "band $band is not positive"
    }
    if {[lindex $times 0] < $t_start} {
        error "a sample comes before the start"
    }

    set outside -1
    for {set index 0} {$index < $total} {incr index} {
        if {$index > 0 && [lindex $times $index] <= [lindex $times $index-1]} {
            error "sample times do not rise"
        }
        if {abs([lindex $samples $index] - $final) > $band} {
            set outside $index
        }
    }
    if {$outside < 0} {
        error "the first sample is already within the band, so the settling was not seen"
    }
    if {$outside == $total - 1} {
        error "the last sample is still outside the band"
    }

    # the band edge that the samples cross, on the side of the last sample outside
    set before [lindex $samples $outside]
    set after [lindex $samples $outside+1]
    set edge [expr {$before > $final ? $final + $band : $final - $band}]
    set fraction [expr {($before - $edge) / ($before - $after)}]
    set t_before [lindex $times $outside]
    set t_after [lindex $times $outside+1]
    return [expr {$t_before + $fraction * ($t_after - $t_before) - $t_start}]
}

proc mean {samples} {
    if {[llength $samples] == 0} {
        error "no samples to average"
    }
    return [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
}

# width of the p4 that an edge falls inside
proc cut_width {open close edge} {
    if {$open <= 0 || $close <= $open} {
        error "no p4 around the edge"
    }
    if {$edge < $open || $edge > $close} {
        error "the edge at $edge is outside the p4 from $open to $close"
    }
    return [expr {$close - $open}]
}

# gain of one channel from two bits of opposite sign, so that the residual cancels
proc difference_gain {first second amplitude} {
    if {$amplitude <= 0} {
        error "amplitude $amplitude is not positive"
    }
    return [expr {($first - $second) / (2.0 * $amplitude)}]
}

proc gain_ratio {gain_i gain_q} {
    if {$gain_i == 0} {
        error "i's gain is zero"
    }
    return [expr {double($gain_q) / $gain_i}]
}

# change of the quiet channel's output over the change of the driven one's, in %
proc crosstalk_pct {driven_first driven_second quiet_first quiet_second} {
    set change [expr {$driven_first - $driven_second}]
    if {$change == 0} {
        error "the driven output does not change"
    }
    return [expr {100.0 * ($quiet_first - $quiet_second) / $change}]
}

# the carrier phase in degrees as the input of each channel
proc channel_amplitudes {amplitude theta_deg} {
    if {$amplitude <= 0} {
        error "amplitude $amplitude is not positive"
    }
    set theta [expr {$theta_deg * acos(-1) / 180.0}]
    return [list [expr {$amplitude * cos($theta)}] [expr {$amplitude * sin($theta)}]]
}

# sign errors of both channels, each against the bits sent
proc measure_pair_sign {values bits} {
    set threshold [value $values vhalf]
    set total 0
    foreach channel {i q} {
        set errors 0
        set index 0
        foreach expected [split $bits ""] {
            incr index
            incr errors [bit_error $expected [value $values ${channel}_bit${index}_dout] \
                $threshold [value $values bit${index}_p4] [value $values bit${index}_pk] \
                [value $values bit${index}_end]]
            report ${channel}_v${index}_mv [expr {1000.0 * [value $values ${channel}_bit${index}_vout]}]
        }
        report ${channel}_errors $errors
        incr total $errors
    }
    report errors $total
    return $total
}

# gain of each channel from its two bits, each over its own share of the amplitude
proc pair_gains {values} {
    lassign [channel_amplitudes [value $values amplitude] [value $values theta_deg]] \
        amplitude_i amplitude_q
    set gains {}
    foreach channel {i q} amplitude [list $amplitude_i $amplitude_q] {
        lappend gains [difference_gain [value $values ${channel}_bit1_vout] \
            [value $values ${channel}_bit2_vout] $amplitude]
    }
    return $gains
}

# largest of the named figures of both channels
proc worst_channel {figures} {
    if {[llength $figures] != 2} {
        error "expected one figure for each channel, got [llength $figures]"
    }
    return [tcl::mathfunc::max {*}$figures]
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure_sign {values bits} {
    set threshold [value $values vhalf]
    set errors {}
    set index 0
    foreach expected [split $bits ""] {
        incr index
        set prefix bit$index
        lappend errors [bit_error $expected [value $values ${prefix}_dout] $threshold \
            [value $values ${prefix}_p4] [value $values ${prefix}_pk] [value $values ${prefix}_end]]
        report v${index}_mv [expr {1000.0 * [value $values ${prefix}_vout]}]
    }
    report errors [tcl::mathop::+ {*}$errors]
    return $errors
}

# held sample over the output at the dump; the hold and the adc scale it by a fixed factor
proc held_ratio {held vout} {
    if {$vout == 0} {
        error "output at the dump is zero"
    }
    return [expr {double($held) / $vout}]
}

# difference of two bits' held ratios, in % of their mean
proc ratio_agreement_pct {first second} {
    if {$first <= 0 || $second <= 0} {
        error "a held sample is opposite to its output"
    }
    return [expr {200.0 * abs($first - $second) / ($first + $second)}]
}

# change of the held sample over a bit, the adc's own step left out
proc hold_droop {open before after end} {
    return [expr {abs($before - $open) + abs($end - $after)}]
}

proc measure_hold {values} {
    set ratios {}
    foreach bit {1 2} {
        set held [value $values bit${bit}_held]
        set ratio [held_ratio $held [value $values bit${bit}_vout]]
        lappend ratios $ratio
        report held${bit}_mv [expr {1000.0 * $held}]
        report hold_ratio$bit $ratio
    }
    report hold_factor [expr {([lindex $ratios 0] + [lindex $ratios 1]) / 2}]
    report hold_match_pct [ratio_agreement_pct {*}$ratios]
    set droop [hold_droop [value $values hold_open] [value $values hold_before] \
        [value $values hold_after] [value $values hold_end]]
    report droop_uv [expr {1e6 * $droop}]
}

# a, g and the figures that follow from them, over 40 chips
proc chip_transfer {values prefix} {
    set outputs {}
    for {set k 0} {$k < 40} {incr k} {
        lappend outputs [value $values $prefix$k]
    }
    lassign [chip_recursion $outputs] a b
    set g [expr {$b / [value $values input_v]}]
    if {$a >= 1} {
        error "chip weight a = $a does not decay"
    }
    set ceiling [expr {$g / (1 - $a)}]
    return [dict create a $a g $g ceiling_r $ceiling weight_126 [expr {pow($a, 126)}] \
        gain [expr {$ceiling * (1 - pow($a, 127))}]]
}

proc measure_transfer {values} {
    set transfer [chip_transfer $values chip]
    foreach name {a g ceiling_r weight_126 gain} {
        report $name [dict get $transfer $name]
    }
    return $transfer
}

# change of a figure in % of its reference
proc change_pct {reference value} {
    if {$reference == 0} {
        error "the reference is zero"
    }
    return [expr {100.0 * ($value - $reference) / $reference}]
}

# error left at a reading, in % of the step from the sampling level to the settled level
proc end_error_pct {begin final reading} {
    set step [expr {$final - $begin}]
    if {$step == 0} {
        error "the step is zero"
    }
    return [expr {100.0 * ($final - $reading) / $step}]
}

# time constant of an exponential tail through two readings of its error
proc tail_time_constant {final first_time first second_time second} {
    if {$second_time <= $first_time} {
        error "the second reading is not later than the first"
    }
    set first_error [expr {$final - $first}]
    set second_error [expr {$final - $second}]
    if {$first_error * $second_error <= 0 || abs($second_error) >= abs($first_error)} {
        error "the error does not decay between the readings"
    }
    return [expr {($second_time - $first_time) / log($first_error / $second_error)}]
}

proc main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: measure.tcl BENCH \[RUNLOG\]"
    }
    set bench [lindex $arguments 0]
    if {[llength $arguments] == 2} {
        set log [lindex $arguments 1]
    } else {
        global env
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    set values [read_values $log]

    switch -- $bench {
        correlate {
            measure_sign $values 10
            report power_uw [expr {1e6 * [value $values supply_w]}]
            report gap_hs_p4_ps [expr {1e12 * [hs_p4_gap $values 2]}]
            measure_hold $values
        }
        sign10 {
            measure_sign $values 10
        }
        linearity {
            set inputs {}
            set outputs {}
            foreach step {1 2 3 4 5 6 7 8 9} {
                lappend inputs [value $values in$step]
                lappend outputs [value $values out$step]
            }
            lassign [best_fit_deviation $inputs $outputs] deviation full_scale
            report dev_pct $deviation
            report fs_mv [expr {1000.0 * $full_scale}]
        }
        shifted {
            set positive [ratio_pct [value $values matched_pos] [value $values shifted_pos]]
            set negative [ratio_pct [value $values matched_neg] [value $values shifted_neg]]
            report ratio_pct [expr {max($positive, $negative)}]
            report ratio_pos_pct $positive
            report ratio_neg_pct $negative
        }
        supply {
            set clean [value $values clean]
            set rise [value $values ripple_rise]
            set late [value $values ripple_late]
            report err_mv [expr {1000.0 * [worst_change $clean [list $rise $late]]}]
            report err_rise_mv [expr {1000.0 * ($rise - $clean)}]
            report err_late_mv [expr {1000.0 * ($late - $clean)}]
        }
        powerup {
            report right_from_bit [right_from [measure_sign $values 1011]]
        }
        core_charge {
            measure_transfer $values
        }
        charge {
            set gain [dict get [measure_transfer $values] gain]
            set gain_45 [dict get [chip_transfer $values duty45_chip] gain]
            report gain_45 $gain_45
            report duty_change_pct [change_pct $gain $gain_45]

            set sample_names [names_with_prefix $values y_sample_]
            set p4_names [names_with_prefix $values y_p4_]
            foreach names [list $sample_names $p4_names] {
                if {[llength $names] != 76} {
                    error "expected 76 y errors, got [llength $names]"
                }
            }
            set sample_error [worst_magnitude $values $sample_names]
            set p4_error [worst_magnitude $values $p4_names]
            report y_sample_mv $sample_error
            report y_p4_mv $p4_error
            report y_error_mv [expr {max($sample_error, $p4_error)}]
        }
        settling {
            lassign [settling_margin [value $values p4_width_ns] \
                [list [value $values settle_ns_shifter]]] margin slowest
            lassign [settling_margin [value $values p4_width_ns] \
                [list [value $values settle_ns_y]]] y_margin y_slowest
            report settle_ns $slowest
            report margin_ns $margin
            report y_settle_ns $y_slowest
            report y_margin_ns $y_margin
            report end_error_pct [end_error_pct [value $values begin_shifter] \
                [value $values final_shifter] [value $values p4_end_shifter]]
            report tail_tau_ns [expr {1e9 * [tail_time_constant [value $values final_shifter] \
                [value $values tail_time_1] [value $values tail_shifter_1] \
                [value $values tail_time_2] [value $values tail_shifter_2]]}]
        }
        standby {
            report standby_ua [expr {1e6 * [value $values standby_a]}]
            report standby_edges [expr {round([value $values standby_edges])}]
            set held [value $values vh_before]
            report held_mv [expr {1000.0 * $held}]
            report held_change_uv [expr {1e6 * ([value $values vh_after] - $held)}]

            # samples up to the first dump give the wake time, and those from final_from on
            # the final value, so the kick of each dump is in neither
            set pairs {}
            foreach name [names_with_prefix $values vbp_t] {
                lappend pairs [list [value $values $name] [value $values vbp_v[string range $name 5 end]]]
            }
            set wake_end [value $values wake_end]
            set final_from [value $values final_from]
            set times {}
            set samples {}
            set tail {}
            foreach pair [lsort -real -index 0 $pairs] {
                lassign $pair time sample
                if {$time <= $wake_end} {
                    lappend times $time
                    lappend samples $sample
                } elseif {$time >= $final_from} {
                    lappend tail $sample
                }
            }
            set final [mean $tail]
            set wake [settle_time [value $values en_rise] $times $samples 1e-3 $final]
            report vbp_mv [expr {1000.0 * $final}]
            report wake_ns [expr {1e9 * $wake}]
            report first_dump_ns [expr {1e9 * ($wake_end - [value $values en_rise])}]

            set width [cut_width [value $values p4_open] [value $values p4_close] \
                [value $values en_fall]]
            report p4_cut_ns [expr {1e9 * $width}]
            measure_sign $values 10
        }
        iq_sign - iq_sign_model {
            measure_pair_sign $values 10
            lassign [pair_gains $values] gain_i gain_q
            report gain_i $gain_i
            report gain_q $gain_q
            report gain_ratio [gain_ratio $gain_i $gain_q]
            set power [expr {1e6 * [value $values supply_w]}]
            report power_uw $power

            # correlate's power at tt in the clean-clone ci run of 9469aa5, as the deck states
            global env
            if {[info exists env(SIGNOFF_CORNER)] && $env(SIGNOFF_CORNER) eq "tt"} {
                report power_ratio [expr {$power / 308.0}]
            }

            # the pair model on the same two bits, under signoff
            if {$bench eq "iq_sign_model"} {
                set root [file dirname [file dirname [file normalize [info script]]]]
                puts [exec tclsh [file join $root flow pair_model.tcl] compare \
                    [file join $root model channel_parameters.csv] \
                    [expr {1000.0 * [value $values amplitude]}] [value $values theta_deg] $log]
            }
        }
        iq_crosstalk {
            set driven_first [value $values i_bit1_vout]
            set driven_second [value $values i_bit2_vout]
            set quiet_first [value $values q_bit1_vout]
            set quiet_second [value $values q_bit2_vout]
            set crosstalk [crosstalk_pct $driven_first $driven_second $quiet_first $quiet_second]
            report crosstalk_pct [expr {abs($crosstalk)}]
            report crosstalk_signed_pct $crosstalk
            set residual [expr {500.0 * ($quiet_first + $quiet_second)}]
            report q_residual_mv [expr {abs($residual)}]
            report q_mean_mv $residual
            report i_change_mv [expr {1000.0 * ($driven_first - $driven_second)}]
        }
        iq_match {
            set gain_i [difference_gain [value $values i_plus] [value $values i_minus] \
                [value $values amplitude]]
            set gain_q [difference_gain [value $values q_plus] [value $values q_minus] \
                [value $values amplitude]]
            report gain_i $gain_i
            report gain_q $gain_q
            report ratio_pct [expr {100.0 * [gain_ratio $gain_i $gain_q]}]
        }
        iq_supply {
            set changes {}
            foreach channel {i q} {
                set clean [value $values ${channel}_clean]
                set rise [value $values ${channel}_ripple_rise]
                set late [value $values ${channel}_ripple_late]
                set change [expr {1000.0 * [worst_change $clean [list $rise $late]]}]
                lappend changes $change
                report ${channel}_err_mv $change
                report ${channel}_err_rise_mv [expr {1000.0 * ($rise - $clean)}]
                report ${channel}_err_late_mv [expr {1000.0 * ($late - $clean)}]
            }
            report err_mv [worst_channel $changes]
        }
        iq_linearity {
            set deviations {}
            foreach channel {i q} {
                set inputs {}
                set outputs {}
                foreach step {1 2 3 4 5 6 7 8 9} {
                    lappend inputs [value $values ${channel}_in$step]
                    lappend outputs [value $values ${channel}_out$step]
                }
                lassign [best_fit_deviation $inputs $outputs] deviation full_scale
                lappend deviations $deviation
                report ${channel}_dev_pct $deviation
                report ${channel}_fs_mv [expr {1000.0 * $full_scale}]
            }
            report dev_pct [worst_channel $deviations]
        }
        default {
            error "no measurement for bench $bench"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
