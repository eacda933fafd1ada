package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches logic.tcl]

test count-known {the count printed by the testbench is read} {
    read_count "code checks 3175\nlogic.failures = 3\nsequencer_tb.sv:299: \$finish called" logic.failures
} 3

test count-zero {zero failures read as zero} {
    read_count "logic.unknown_outputs = 0\n" logic.unknown_outputs
} 0

test count-name {a figure of another name is not taken} {
    list [catch {read_count "logic.failures = 0" logic.unknown_outputs}] \
        [catch {read_count "logicXfailures = 0" logic.failures}]
} {1 1}

test count-missing {a run that printed nothing fails} {
    catch {read_count "" logic.failures}
} 1

test count-garbled {a figure that is no count fails} {
    list [catch {read_count "logic.failures = x" logic.failures}] \
        [catch {read_count "logic.failures = -1" logic.failures}] \
        [catch {read_count "logic.failures = 1.5" logic.failures}]
} {1 1 1}

test count-twice {a figure printed twice fails} {
    catch {read_count "logic.failures = 0\nlogic.failures = 2" logic.failures}
} 1

cleanupTests
