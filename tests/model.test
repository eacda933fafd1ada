package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model.tcl]

proc write_log {lines} {
    return [makeFile [join $lines \n] model.log]
}

# made-up chip outputs, v[k+1] = a v[k] + b from a reset
proc chip_run {a b count} {
    set outputs {}
    set v 0.0
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$a * $v + $b}]
        lappend outputs $v
    }
    return $outputs
}

test outputs-read {chip outputs come back in order} {
    set log [write_log {"chip1 = 2e-3" "chip0 = 1e-3" "chip2 = 3.0E-03"}]
    chip_outputs [read_values $log] chip 3
} {0.001 0.002 0.003}

test outputs-missing {a chip that the deck could not read fails} {
    set log [write_log {"chip0 = 1e-3" "chip2 = 3e-3"}]
    catch {chip_outputs [read_values $log] chip 3}
} 1

test outputs-garbled {a chip value that is no number fails} {
    set log [write_log {"chip0 = 1e-3" "chip1 = nan" "chip2 = 3e-3"}]
    catch {chip_outputs [read_values $log] chip 3}
} 1

test residual-known {a residual of -2 uV a chip under a = 0.998 is recovered} {
    format %.3e [residual_per_chip [chip_run 0.998 -2e-6 20] 0.998]
} -2.000e-06

test residual-sign {a positive residual stays positive} {
    format %.3e [residual_per_chip [chip_run 0.998 3e-6 20] 0.998]
} 3.000e-06

test residual-short {one chip is refused} {
    catch {residual_per_chip {1e-6} 0.998}
} 1

test gain-known {g from the recursion's offset less the residual} {
    # b = g u + r with g = 0.0205, u = 50 mV and r = -0.3 uV
    format %.5f [chip_gain [expr {0.0205 * 0.05 - 0.3e-6}] -0.3e-6 0.05]
} 0.02050

test gain-sign {a negative input gives the same positive g} {
    format %.5f [chip_gain [expr {-0.0205 * 0.05}] 0 -0.05]
} 0.02050

test gain-zero-input {a zero amplitude fails} {
    catch {chip_gain 1e-3 0 0}
} 1

test fit-known {a and g of a made-up 40-chip run, then g with its residual} {
    set outputs [chip_run 0.99814 [expr {0.02048 * 0.05 - 0.3e-6}] 40]
    lassign [chip_recursion $outputs] a b
    list [format %.5f $a] [format %.5f [chip_gain $b -0.3e-6 0.05]]
} {0.99814 0.02048}

test share-known {the dump chip kept 97.2% of the recursion's next value} {
    set outputs [chip_run 0.998 1e-3 40]
    set next [expr {0.998 * [lindex $outputs end] + 1e-3}]
    format %.4f [hold_share [expr {0.972 * $next}] [lindex $outputs end] 0.998 1e-3]
} 0.9720

test share-negative {a negative run keeps a positive share} {
    # the recursion gives 0.998 * -39.5 mV - 1 mV = -40.421 mV
    format %.4f [hold_share -0.0392084 -0.0395 0.998 -1e-3]
} 0.9700

test share-opposite {a dump output opposite to the recursion fails} {
    catch {hold_share -0.039 0.0395 0.998 1e-3}
} 1

test error-known {2 mV apart on 100 mV is 2%} {
    list [format %.3f [error_pct 0.102 0.100]] [format %.3f [error_pct 0.098 0.100]]
} {2.000 2.000}

test error-sign {a model of the opposite sign is 200% off} {
    format %.1f [error_pct -0.1 0.1]
} 200.0

test error-negative {a negative transistor output is taken by magnitude} {
    format %.3f [error_pct -0.102 -0.100]
} 2.000

test error-zero {a zero transistor output fails} {
    catch {error_pct 0.1 0}
} 1

test cpu-known {user and system seconds of the children} {
    format %.2f [cpu_seconds "0m0.010000s 0m0.000000s\n2m21.500000s 0m1.250000s\n"]
} 142.75

test cpu-garbled {a times output without the children's line fails} {
    list [catch {cpu_seconds "0m0.01s 0m0.00s"}] [catch {cpu_seconds "0m0.01s 0m0.00s\nkilled"}] \
        [catch {cpu_seconds ""}]
} {1 1 1}

test share-known {eight cores over three corners give two runs at once} {
    list [share 8 3] [share 16 3] [share 3 3]
} {2 5 1}

test share-floor {never fewer than one run} {
    list [share 2 3] [share 1 3]
} {1 1}

test share-garbled {no cores, no corners or words in their place fail} {
    list [catch {share 8 0}] [catch {share "" 3}] [catch {share 0 3}] [catch {share eight 3}] \
        [catch {share 8 "3 corners"}]
} {1 1 1 1 1}

test pool-statuses {each command's status comes back in the order given} {
    run_limited {"sleep 0.3; echo 0" "echo 3" "echo 0" "echo 1"} 2
} {0 3 0 1}

test pool-bound {five commands at most two at once, and two do overlap} {
    set log [makeFile "" pool.log]
    set command "echo + >> [list $log]; sleep 0.3; echo - >> [list $log]; echo 0"
    run_limited [lrepeat 5 $command] 2
    set running 0
    set most 0
    foreach mark [split [string trim [viewFile pool.log]] \n] {
        incr running [expr {$mark eq "+" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    list $most $running
} {2 0}

test pool-run {a run's exit status comes back and the shell's own times give its cpu} {
    set bin [makeDirectory bin]
    set fake [makeFile "#!/bin/sh\ni=0\nwhile \[ \$i -lt 300000 \]; do i=\$((i + 1)); done\nexit 3" ngspice $bin]
    file attributes $fake -permissions 0755
    set folder [makeDirectory run]
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set status [run_limited [list [run_command $folder]] 1]
    set ::env(PATH) $saved
    list $status [expr {[cpu_seconds [viewFile cpu.log $folder]] > 0.05}]
} {3 1}

cleanupTests
