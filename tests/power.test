package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. flow power_split.tcl]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# a run folder with constant currents and one pulse in the dump's chip. the core draws 10 uA,
# the clock generator 5 uA from x1 (3 uA) and x2 (2 uA), and x2 draws 8 uA more from 170 ns to
# 172 ns. the VDDA source carries the sum times scale
proc synthetic_run {folder {scale 1.0} {dump_chip 10}} {
    file mkdir $folder
    set power [list [join {time v(vdda) vdda#branch v.xdut.vpower_xcore#branch
        v.xdut.vpower_xclock#branch v.xdut.xclock.vpower_x1#branch v.xdut.xclock.vpower_x2#branch}]]
    set phases {{time p4 pk pr hr hs}}
    for {set step 0} {$step <= 480} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set extra [expr {$time >= 169.99e-9 && $time <= 172.01e-9 ? 8e-6 : 0.0}]
        set x2 [expr {2e-6 + $extra}]
        set clock [expr {3e-6 + $x2}]
        set total [expr {-$scale * (10e-6 + $clock)}]
        lappend power [format "%.6e 1.8 %.9e 1e-05 %.9e 3e-06 %.9e" $time $total $clock $x2]

        # p4 from 2 ns to 8 ns after each edge, the dump's pulses from 9 ns to 11 ns
        set offset [expr {fmod($time - 7.8125e-9 + 15.625e-9, 15.625e-9)}]
        set chip [expr {int(floor(($time - 7.8125e-9) / 15.625e-9))}]
        set p4 [expr {$offset > 2e-9 && $offset < 8e-9 ? 1.8 : 0.0}]
        set pulse [expr {$chip == $dump_chip && $offset > 9e-9 && $offset < 11e-9 ? 1.8 : 0.0}]
        lappend phases "$time $p4 $pulse $pulse $pulse $pulse"
    }
    write_lines [file join $folder power.dat] $power
    write_lines [file join $folder phases.dat] $phases
    return $folder
}

set scratch [makeDirectory power_runs]
set test_blocks {"core" xcore "clock generator" xclock}
set test_groups {"first" x1 "second" x2}

test energies-constant {a constant integrates to its value times each chip's length} {
    lmap energy [chip_energies {0 2 5 10} {2.0 2.0 2.0 2.0} {1 3 6}] {format %.6f $energy}
} {4.000000 6.000000}

test energies-ramp {a ramp integrates exactly, an edge on a sample included} {
    lmap energy [chip_energies {0 2 4 10} {0 2 4 10} {1 2 7}] {format %.6f $energy}
} {1.500000 22.500000}

test energies-outside {edges beyond the waveform fail} {
    catch {chip_energies {0 1 2} {1 1 1} {0.5 3}}
} 1

test energies-backwards {a time that runs backwards fails} {
    catch {chip_energies {0 2 1 3} {1 1 1 1} {0 3}}
} 1

test bit-weighting {two dump chips once in 127, the rest at the mean of the others} {
    lassign [bit_power {1 3 10 12 2} 1.0 {2 3} 127] chip bit extra
    list [format %.5f $chip] [format %.5f $bit] [format %.5f $extra]
} {2.00000 2.14173 18.00000}

test bit-weighting-order {the dump's place in the window does not change the figures} {
    lassign [bit_power {12 10 2 1 3} 1.0 {0 1} 127] chip bit extra
    list [format %.5f $chip] [format %.5f $bit] [format %.5f $extra]
} {2.00000 2.14173 18.00000}

test bit-period {power scales with one over the chip period} {
    lassign [bit_power {1 1 1 1} 0.5 {0} 127] chip bit
    list [format %.3f $chip] [format %.3f $bit]
} {2.000 2.000}

test bit-dump-outside {a dump chip outside the window fails} {
    catch {bit_power {1 1 1} 1.0 {3} 127}
} 1

test groups-sum {members add figure by figure} {
    group_lines {x1 {1 2 3} x2 {10 20 30} x3 {100 200 300}} {"pair" x1-x2 "third" X3}
} {pair {11 22 33} third {100 200 300}}

test groups-unnamed {an element in no group fails} {
    catch {group_lines {x1 {1 2 3} x2 {10 20 30} x3 {100 200 300}} {"pair" x1-x2}} message
    set message
} {on VDDA and in no group: x3}

test groups-stale {a line that names a missing instance fails} {
    catch {group_lines {x1 {1 2 3}} {"pair" {x1 x9}}} message
    set message
} {pair names x9, which is not an element on VDDA}

test groups-twice {an instance in two lines fails} {
    catch {group_lines {x1 {1 2 3} x2 {4 5 6}} {"a" {x1 x2} "b" x2}}
} 1

test names-range {a range names every number between its ends} {
    expand_names {X3-x5 x9}
} {x3 x4 x5 x9}

test names-reversed {a range that runs backwards fails} {
    catch {expand_names {x5-x3}}
} 1

test sum-within {a sum 0.5% over passes and returns the difference} {
    format %.2f [check_sum sum 1.005 1.0 1.0]
} 0.50

test sum-over {a sum 2% under fails} {
    catch {check_sum sum 0.98 1.0 1.0}
} 1

test sum-no-total {a total of zero fails} {
    catch {check_sum sum 0.0 0.0 1.0}
} 1

test split-elements {each element on the supply gets its own source, a tied input included} {
    lassign [split_supply {
        {x1 a b VDDA VSSA inv wn=1}
        {c1 a VSSA 1f}
        {x2 VDDA b y vdda VSSA nand2}
        {* VDDA in a comment}
    } VDDA] lines names
    list $names {*}$lines
} {{x1 x2} {vpower_x1 VDDA power_x1 0} {x1 a b power_x1 VSSA inv wn=1} {c1 a VSSA 1f} {vpower_x2 VDDA power_x2 0} {x2 power_x2 b y power_x2 VSSA nand2} {* VDDA in a comment}}

test split-unknown {an element on the supply whose nodes are not known fails} {
    catch {split_supply {{a1 [VDDA b] [c] model}} VDDA}
} 1

test split-continued {a continued line is split as one} {
    lassign [split_supply [logical_lines "x1 a\n+ VDDA VSSA inv"] VDDA] lines names
    lindex $lines 1
} {x1 a power_x1 VSSA inv}

test groups-file {a groups file reads back its two lists} {
    set path [makeFile "set blocks {\"core\" xcore}\nset clkgen_groups {\"first\" {x1 x2}}" good.tcl]
    read_groups $path
} {blocks {"core" xcore} clkgen_groups {"first" {x1 x2}}}

test groups-file-garbled {a groups file that does not parse fails} {
    set path [makeFile "set blocks {\"core\" xcore}\nset clkgen_groups \"first x1" garbled.tcl]
    catch {read_groups $path}
} 1

test groups-file-odd {a group without its instances fails} {
    set path [makeFile "set blocks {\"core\" xcore}\nset clkgen_groups {\"first\" x1 \"second\"}" odd.tcl]
    catch {read_groups $path}
} 1

test groups-file-missing {a groups file without the generator's groups fails} {
    set path [makeFile "set blocks {\"core\" xcore}" missing.tcl]
    catch {read_groups $path}
} 1

test groups-schematic {the committed groups cover the generator's reference netlist} {
    set root [file join [file dirname [info script]] ..]
    set lines [logical_lines [read_file [file join $root tests cases netlists clkgen.spice]]]
    lassign [split_body $lines clkgen VDDA] cells names
    dict size [check_groups [dict get [read_groups [file join $root flow power_groups.tcl]] \
        clkgen_groups] $names]
} 13

test read-garbled {a row with text in it fails} {
    set path [makeFile "time v(vdda)\n0 1.8\n1e-9 garbled\n" garbled.dat]
    catch {read_columns $path}
} 1

test read-nan {a row with nan fails} {
    set path [makeFile "time v(vdda)\n0 1.8\n1e-9 nan\n" nan.dat]
    catch {read_columns $path}
} 1

test read-short {a short row fails} {
    set path [makeFile "time v(vdda) vdda#branch\n0 1.8 1e-6\n1e-9 1.8\n" short.dat]
    catch {read_columns $path}
} 1

test read-missing {a missing file fails} {
    catch {read_columns /nonexistent/power.dat}
} 1

test run-known {a synthetic run reads back its currents per bit} {
    set result [analyse [synthetic_run [file join $scratch known]] $test_blocks $test_groups]
    set blocks [dict get $result blocks]
    set clock [dict get $result clock]
    list [format %.4f [expr {1e6 * [lindex [dict get $blocks core] 1]}]] \
        [format %.4f [expr {1e6 * [lindex [dict get $blocks "clock generator"] 0]}]] \
        [format %.6f [expr {1e6 * [lindex [dict get $clock second] 1]}]] \
        [format %.3f [expr {1e15 * [lindex [dict get $clock second] 2]}]] \
        [format %.5f [expr {1e6 * [dict get $result sum]}]] [dict keys $clock]
} {18.0000 9.0000 3.618142 36.000 27.01814 {first second}}

test run-unnamed {a run with an element of the generator in no group fails} {
    catch {analyse [file join $scratch known] $test_blocks {"first" x1}} message
    set message
} {on VDDA and in no group: x2}

test run-total-off {a VDDA source 3% above the lines fails} {
    catch {analyse [synthetic_run [file join $scratch off] 1.03] $test_blocks $test_groups}
} 1

test run-dump-moved {pulses outside the dump's chip fail} {
    catch {analyse [synthetic_run [file join $scratch moved] 1.0 9] $test_blocks $test_groups}
} 1

test run-garbled {a run whose data stops in a row fails} {
    set folder [synthetic_run [file join $scratch cut]]
    set handle [open [file join $folder power.dat] a]
    puts $handle "2.405e-07 1.8 -1.5e-05"
    close $handle
    catch {analyse $folder $test_blocks $test_groups}
} 1

test run-missing {a folder without a run fails} {
    catch {analyse [file join $scratch none] $test_blocks $test_groups}
} 1

removeDirectory power_runs
cleanupTests
