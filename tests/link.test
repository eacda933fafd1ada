package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow link_runs.tcl]

test q-known {Q at 0, 1 and 3} {
    list [format %.5f [q_function 0]] [format %.5f [q_function 1]] [format %.6f [q_function 3]]
} {0.50000 0.15866 0.001350}

test q-negative {Q of a negative argument is one minus Q} {
    format %.5f [q_function -1]
} 0.84134

test bpsk-gain {127 chips raise the argument by sqrt(127)} {
    format %.5f [bpsk_ber [expr {1.0 / sqrt(127)}] 1.0 127]
} 0.15866

test bpsk-tail {at 4 units the error rate is 3.17e-5} {
    format %.3g [bpsk_ber [expr {4.0 / sqrt(127)}] 1.0 127]
} 3.17e-05

test bpsk-no-noise {zero noise fails} {
    catch {bpsk_ber 1 0 127}
} 1

test parameters-read {a model log gives its parameters in volts} {
    set path [makeFile "a = 0.998\ng = 0.0204\nresidual_mv = 0.01\nshare = 0.97\nhold = 0.909\noffset_mv = -0.5\nerr_pct = 1" model.log]
    set parameters [model_parameters $path]
    list [dict get $parameters a] [dict get $parameters offset] [format %.3g [dict get $parameters residual]]
} {0.998 -0.0005 1e-05}

test parameters-missing {a log without g fails} {
    set path [makeFile "a = 0.998\nresidual_mv = 0.01\nshare = 0.97\nhold = 0.909\noffset_mv = 0" model.log]
    catch {model_parameters $path}
} 1

test parameters-no-decay {a of one fails} {
    set path [makeFile "a = 1.0\ng = 0.02\nresidual_mv = 0\nshare = 0.97\nhold = 0.9\noffset_mv = 0" model.log]
    catch {model_parameters $path}
} 1

test noise-read {the typical chip noise in volts} {
    set path [makeFile "tt output_uv = 34.1 chip_uv = 164.2\nss_cold output_uv = 30.0 chip_uv = 150.0" noise.log]
    format %.4g [chip_noise $path]
} 0.0001642

test noise-garbled {a noise log without the typical corner fails} {
    set path [makeFile "ss_cold output_uv = 30.0 chip_uv = 150.0" noise.log]
    catch {chip_noise $path}
} 1

cleanupTests
