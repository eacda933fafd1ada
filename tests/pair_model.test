package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow channel_table.tcl]

test difference-known {the model against the transistors on the difference of the two bits} {
    list [format %.3f [difference_error_pct 0.060 -0.060 0.050 -0.050]] \
        [format %.3f [difference_error_pct 0.030 -0.030 0.031 -0.029]]
} {20.000 0.000}

test difference-residual {a residual on both transistor bits cancels, as E4 asks} {
    format %.3f [difference_error_pct 0.0363 -0.0363 0.0378 -0.0348]
} 0.000

test difference-double {a model twice the transistors reads 100%} {
    format %.1f [difference_error_pct 0.100 -0.100 0.050 -0.050]
} 100.0

test difference-sign {transistor bits in the wrong order read 200%} {
    format %.1f [difference_error_pct 0.050 -0.050 -0.050 0.050]
} 200.0

test difference-equal {two equal transistor bits fail} {
    catch {difference_error_pct 0.05 -0.05 0.02 0.02}
} 1

set header "corner,a,g,residual_mv,share,hold,offset_mv,sources"
set tt_row "tt,0.99803,0.020469,0.0071974,0.97219,0.90746,-0.66406"

test table-known {a corner's row in volts} {
    set path [makeFile "$header\nss_cold,0.9982,0.0208,-0.0135,0.9719,0.918,0.008,x\n$tt_row,x" table.csv]
    set parameters [table_parameters $path tt]
    list [dict get $parameters a] [dict get $parameters g] [format %.4g [dict get $parameters residual]] \
        [format %.5g [dict get $parameters offset]] [dict get $parameters sources]
} {0.99803 0.020469 7.197e-06 -0.00066406 x}

test table-missing {a corner with no row fails} {
    set path [makeFile "$header\n$tt_row,x" table.csv]
    catch {table_parameters $path ff_hot}
} 1

test table-garbled {a value that is no number, a short row, other columns or a corner twice fail} {
    list [catch {table_parameters [makeFile "$header\ntt,0.998,g,0,1,1,0,x" table.csv] tt}] \
        [catch {table_parameters [makeFile "$header\ntt,0.998,0.02,0,1,1" table.csv] tt}] \
        [catch {table_parameters [makeFile "corner,a,g\ntt,0.998,0.02" table.csv] tt}] \
        [catch {table_parameters [makeFile "$header\n$tt_row,x\n$tt_row,x" table.csv] tt}]
} {1 1 1 1}

test table-range {a retention of one fails} {
    catch {table_parameters [makeFile "$header\ntt,1.0,0.02,0,0.97,0.9,0,x" table.csv] tt}
} 1

test fingerprint-stable {the same sources give the same fingerprint} {
    expr {[channel_fingerprint] eq [channel_fingerprint] && [string length [channel_fingerprint]] == 64}
} 1

# the comparison end to end: transistors 5% over the model on I and 3% under on Q, with 1.5 mV of
# residual on every bit
proc compare_case {name table scale_i scale_q residual} {
    global env
    set folder [makeDirectory $name]
    set parameters [table_parameters $table tt]
    set theta [expr {acos(-1.0) / 3.0}]
    lassign [pair_bits [file join $folder reference] $parameters 0.025 $theta 10] first_i first_q second_i second_q
    set log [makeFile [join [list \
        "i_bit1_vout = [expr {$scale_i * $first_i + $residual}]" \
        "q_bit1_vout = [expr {$scale_q * $first_q + $residual}]" \
        "i_bit2_vout = [expr {$scale_i * $second_i + $residual}]" \
        "q_bit2_vout = [expr {$scale_q * $second_q + $residual}]"] \n] $name.log]
    set env(SIGNOFF_CORNER) tt
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join [file dirname [info script]] .. flow pair_model.tcl] \
        compare $table 25 60 $log]
    set values [dict create]
    foreach {- name number} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set values $name [format %.2f $number]
    }
    return [list [dict get $values model_err_i_pct] [dict get $values model_err_q_pct]]
}

set current [makeFile "$header\n$tt_row,[channel_fingerprint]" current.csv]

test compare-known {5% on I and 3% on Q, the residual cancelled} {
    compare_case known $current 1.05 0.97 0.0015
} {4.76 3.09}

test compare-swapped {I and Q swapped in the run log do not pass as equal} {
    set folder [makeDirectory swapped]
    set theta [expr {acos(-1.0) / 3.0}]
    lassign [pair_bits [file join $folder reference] [table_parameters $current tt] 0.025 $theta 10] \
        first_i first_q second_i second_q
    format %.1f [difference_error_pct $first_i $second_i $first_q $second_q]
} 42.3

test compare-stale {a table made from other sources fails} {
    set stale [makeFile "$header\n$tt_row,[string repeat 0 64]" stale.csv]
    catch {compare_case stale $stale 1.0 1.0 0.0}
} 1

test compare-garbled {a run log without Q's second bit fails} {
    global env
    set env(SIGNOFF_CORNER) tt
    set env(SIGNOFF_DIR) [makeDirectory garbled]
    set log [makeFile "i_bit1_vout = 0.03\nq_bit1_vout = 0.05\ni_bit2_vout = -0.03\n" garbled.log]
    catch {exec tclsh [file join [file dirname [info script]] .. flow pair_model.tcl] \
        compare $current 25 60 $log}
} 1

test row-known {a model testbench log gives its corner's row} {
    set folder [makeDirectory runs]
    file mkdir [file join $folder tt spec model tt]
    set handle [open [file join $folder tt spec model tt command.log] w]
    puts $handle "err_pct = 0.18\na = 0.99803\ng = 0.020469\nresidual_mv = 0.0071974\nshare = 0.97219\nhold = 0.90746\noffset_mv = -0.66406"
    close $handle
    corner_row $folder tt f
} {tt,0.99803,0.020469,0.0071974,0.97219,0.90746,-0.66406,f}

test row-missing {a run without its comparison fails} {
    set folder [makeDirectory runs]
    file mkdir [file join $folder tt spec model tt]
    set handle [open [file join $folder tt spec model tt command.log] w]
    puts $handle "a = 0.99803\ng = 0.020469\nresidual_mv = 0.0071974\nshare = 0.97219\nhold = 0.90746\noffset_mv = -0.66406"
    close $handle
    catch {corner_row $folder tt f}
} 1

cleanupTests
