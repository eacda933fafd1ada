package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow sequencer_flow.tcl]

set router_log {
[INFO DRT-0199]   Number of violations = 14.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0180] Post processing.
}
set drc_report {violation type: Short
	srcs: net12 net7
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 PIN/VPWR
	bbox = ( 11.0, 5.0 ) - ( 11.2, 5.1 ) on Layer met2
}

test route-known {two listed violations that the router counted too} {
    route_violations $drc_report $router_log
} 2

test route-clean {an empty report and a last count of zero} {
    route_violations "" "\[INFO DRT-0199\]   Number of violations = 5.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} 0

test route-disagree {a report that lists fewer than the router counted fails} {
    catch {route_violations "" $router_log}
} 1

test route-missing {a log with no count from the router fails} {
    catch {route_violations "" "\[INFO DRT-0180\] Post processing.\n"}
} 1

test antenna-last {the last antenna check counts, not the one before repair} {
    antenna_violations "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n\[INFO ANT-0002\] Found 1 net violations.\n"
} 1

test antenna-missing {a log without an antenna check fails} {
    list [catch {antenna_violations "\[INFO ANT-0001\] Found 0 pin violations.\n"}] \
        [catch {antenna_violations "\[INFO ANT-0002\] Found some net violations.\n"}]
} {1 1}

set slack_report "worst slack max 1.714\nworst slack min -0.137\n"

test slack-known {setup and hold read from one report, sign kept} {
    list [worst_slack $slack_report max] [worst_slack $slack_report min]
} {1.714 -0.137}

test slack-order {the order of the two lines does not matter} {
    set swapped "worst slack min -0.137\nworst slack max 1.714\n"
    list [worst_slack $swapped max] [worst_slack $swapped min]
} {1.714 -0.137}

test slack-missing {a report without the hold line fails} {
    catch {worst_slack "worst slack max 1.714\n" min}
} 1

test slack-garbled {no path, or a slack that is no number, fails} {
    list [catch {worst_slack "worst slack max INF\n" max}] \
        [catch {worst_slack "worst slack max 1.7x\n" max}] \
        [catch {worst_slack "worst slack max 1.7\nworst slack max 0.2\n" max}]
} {1 1 1}

set single_figures [dict create violations 0 setup_slack_slow_ns 0.222 hold_slack_fast_ns 0.180]
set pair_figures [dict create violations 2 setup_slack_slow_ns 0.301 hold_slack_fast_ns -0.050]

test combined-known {violations add up and each slack is the smaller of the two} {
    combined $single_figures $pair_figures
} {violations 2 setup_slack_slow_ns 0.222 hold_slack_fast_ns -0.05}

test combined-order {the pair's figures first give the same worst} {
    set both [combined $pair_figures $single_figures]
    list [dict get $both violations] [dict get $both setup_slack_slow_ns] [dict get $both hold_slack_fast_ns]
} {2 0.222 -0.05}

test combined-missing {a figure that one design lacks fails} {
    catch {combined $single_figures [dict create violations 0 setup_slack_slow_ns 0.3]}
} 1

test combined-garbled {a slack that is no number fails} {
    catch {combined $single_figures [dict replace $pair_figures setup_slack_slow_ns x]}
} 1

cleanupTests
