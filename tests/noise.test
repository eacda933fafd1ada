package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow noise_estimate.tcl]

test noise-one-chip {with no memory the output is g times the input-referred sample} {
    lassign [period_noise 200 2 1e-9 1e-12 0.02 127] output chip
    list [format %.3f $output] [format %.1f $chip]
} {2.000 100.0}

test noise-weighting {a of one half weights the chips by sqrt(4 / 3)} {
    lassign [period_noise 200 2 1e-9 0.5 0.02 127] output chip
    format %.4f $output
} 2.3094

test noise-integration-adds {the integration term adds in power} {
    lassign [period_noise 200 2 2 1e-12 0.02 127] output chip
    list [format %.4f $output] [format %.1f $chip]
} {2.8284 141.4}

test noise-period {127 chips at a = 0.998 weight by about 10} {
    lassign [period_noise 200 2 1e-9 0.998 0.02 127] output chip
    expr {abs($output / 2.0 - sqrt((1 - pow(0.998, 254)) / (1 - 0.998 * 0.998))) < 1e-6}
} 1

test noise-no-decay {a of one or more fails} {
    catch {period_noise 200 2 1 1.0 0.02 127}
} 1

test noise-garbled {a value that is not a number fails} {
    catch {period_noise 200 2 abc 0.5 0.02 127}
} 1

test noise-missing-log {a missing run fails} {
    catch {corner_noise /nonexistent tt}
} 1

cleanupTests
