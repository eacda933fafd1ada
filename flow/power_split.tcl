#!/usr/bin/env tclsh
# usage: tclsh flow/power_split.tcl GROUPS under signoff (make power-split), or
# tclsh flow/power_split.tcl check GROUPS NETLIST to hold a groups file against a clock generator

set root [file normalize [file join [file dirname [info script]] ..]]

set period 15.625e-9
set first_edge 7.8125e-9
set chips_per_bit 127
# the reset dumps periods 0 and 1, and its last pr falls in period 2, so the window starts at
# period 3. a code-phase load at edge 3 takes the code seven chips before the start state (2a),
# so period 10 dumps as a bit does. the dump's pr and held DUMP fall in the period after it
set window {3 13}
set load_edge 3
set load_phase 2a
set dump_period 10
set dump_chips {10 11}
set tolerance_pct 1.0

source [file join $root benches files.tcl]

# netlist text

proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc element_line {line} {
    return [regexp -nocase {^\s*[a-z]} $line]
}

# the nodes of an element and the index of the token after them
proc element_nodes {tokens} {
    switch -- [string tolower [string index [lindex $tokens 0] 0]] {
        x {
            set end 1
            while {$end < [llength $tokens] && [string first = [lindex $tokens $end]] < 0} {
                incr end
            }
            set last [expr {$end - 1}]
            if {$last < 2} {
                error "no subcircuit in [lindex $tokens 0]"
            }
            return [list [lrange $tokens 1 [expr {$last - 1}]] $last]
        }
        c - r - l - d - b - v - i {
            return [list [lrange $tokens 1 2] 3]
        }
        m - e - g {
            return [list [lrange $tokens 1 4] 5]
        }
        default {
            error "nodes of [lindex $tokens 0] are not known"
        }
    }
}

proc subcircuit_of {line} {
    set tokens [regexp -all -inline {\S+} $line]
    if {![string equal -nocase [string index [lindex $tokens 0] 0] x]} {
        return ""
    }
    lassign [element_nodes $tokens] nodes last
    return [string tolower [lindex $tokens $last]]
}

# first and last line of a subcircuit's body
proc body_range {lines cell} {
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$start < 0 && [regexp -nocase "^\\s*\\.subckt\\s+[list $cell]\\s" "$line "]} {
            set start [expr {$index + 1}]
        } elseif {$start >= 0 && [regexp -nocase {^\s*\.ends} $line]} {
            return [list $start [expr {$index - 1}]]
        }
    }
    error "no subcircuit $cell"
}

# every element on the supply gets its own 0 V source from it (vpower_NAME). returns the new
# lines and the names of the elements in order
proc split_supply {lines supply} {
    set result {}
    set names {}
    foreach line $lines {
        if {![element_line $line]} {
            lappend result $line
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {[catch {element_nodes $tokens} found]} {
            foreach token $tokens {
                if {[string equal -nocase [string trim $token {[]}] $supply]} {
                    error "$name is on $supply and $found"
                }
            }
            lappend result $line
            continue
        }
        lassign $found nodes after
        if {[lsearch -exact -nocase $nodes $supply] < 0} {
            lappend result $line
            continue
        }
        set net power_$name
        set split [lmap node $nodes {expr {[string equal -nocase $node $supply] ? $net : $node}}]
        lappend result "vpower_$name $supply $net 0"
        lappend result [join [concat [list [lindex $tokens 0]] $split [lrange $tokens $after end]]]
        lappend names $name
    }
    return [list $result $names]
}

proc split_body {lines cell supply} {
    lassign [body_range $lines $cell] start stop
    lassign [split_supply [lrange $lines $start $stop] $supply] body names
    return [list [concat [lrange $lines 0 [expr {$start - 1}]] $body \
        [lrange $lines [expr {$stop + 1}] end]] $names]
}

proc instance_of {lines cell} {
    set found {}
    foreach line $lines {
        if {[element_line $line] && [subcircuit_of $line] eq $cell} {
            lappend found [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of $cell"
    }
    return [lindex $found 0]
}

# groups

proc read_groups {path} {
    set reader [interp create]
    set status [catch {
        $reader eval [list source $path]
        set groups [dict create]
        foreach name {blocks clkgen_groups} {
            set value [$reader eval [list set $name]]
            if {[llength $value] == 0 || [llength $value] % 2} {
                error "$name is not a list of labels and instances"
            }
            dict set groups $name $value
        }
        set groups
    } result]
    interp delete $reader
    if {$status} {
        error "groups in $path: $result"
    }
    return $result
}

proc expand_names {names} {
    set result {}
    foreach name $names {
        if {[regexp {^([A-Za-z_]+)([0-9]+)-([A-Za-z_]+)([0-9]+)$} $name -> prefix from again to]} {
            if {![string equal -nocase $prefix $again] || $from > $to} {
                error "range $name"
            }
            for {set number $from} {$number <= $to} {incr number} {
                lappend result [string tolower $prefix$number]
            }
        } else {
            lappend result [string tolower $name]
        }
    }
    return $result
}

# the groups with their members expanded. every one of names must be in exactly one group, and
# a group may name nothing else
proc check_groups {groups names} {
    set claimed {}
    set result {}
    foreach {label members} $groups {
        set members [expand_names $members]
        foreach name $members {
            if {$name ni $names} {
                error "$label names $name, which is not an element on VDDA"
            }
            if {$name in $claimed} {
                error "$name is in two groups"
            }
            lappend claimed $name
        }
        lappend result $label $members
    }
    set missing {}
    foreach name $names {
        if {$name ni $claimed} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "on VDDA and in no group: [join $missing {, }]"
    }
    return $result
}

# values maps each element to its list of figures, summed here figure by figure
proc group_lines {values groups} {
    set result {}
    foreach {label members} [check_groups $groups [dict keys $values]] {
        set sums [dict get $values [lindex $members 0]]
        foreach name [lrange $members 1 end] {
            set sums [lmap sum $sums figure [dict get $values $name] {expr {$sum + $figure}}]
        }
        lappend result $label $sums
    }
    return $result
}

# averaging

proc read_columns {path} {
    if {![file exists $path]} {
        error "no data in $path"
    }
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set width [llength $names]
    if {$width < 2 || [string is double -strict [lindex $names 0]]} {
        close $handle
        error "$path has no names"
    }
    set columns [lrepeat $width {}]
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} {
            continue
        }
        if {[llength $values] != $width} {
            close $handle
            error "$path row $row has [llength $values] values, not $width"
        }
        set index 0
        foreach value $values {
            # tcl takes nan and inf for numbers, and ngspice writes them when a run diverges
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $handle
                error "$path row $row holds $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    close $handle
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds no data"
    }
    return [list $names $columns]
}

proc interpolate {t0 v0 t1 v1 t} {
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# integral of a waveform over each span between consecutive edges, linear between samples
proc chip_energies {times samples edges} {
    if {[llength $times] != [llength $samples] || [llength $times] < 2} {
        error "[llength $times] times against [llength $samples] samples"
    }
    if {[llength $edges] < 2 || [lindex $edges 0] < [lindex $times 0]
            || [lindex $edges end] > [lindex $times end]} {
        error "edges [lindex $edges 0] to [lindex $edges end] reach beyond the waveform"
    }
    set count [expr {[llength $edges] - 1}]
    set energies [lrepeat $count 0.0]
    set chip 0
    set t0 [lindex $times 0]
    set v0 [lindex $samples 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $samples 1 end] {
        if {$t1 < $t0} {
            error "time runs backwards at $t1"
        }
        set from [expr {max($t0, [lindex $edges 0])}]
        while {$chip < $count && $from < $t1} {
            set end [lindex $edges $chip+1]
            set to [expr {min($t1, $end)}]
            if {$to > $from} {
                set a [interpolate $t0 $v0 $t1 $v1 $from]
                set b [interpolate $t0 $v0 $t1 $v1 $to]
                lset energies $chip [expr {[lindex $energies $chip] + 0.5 * ($a + $b) * ($to - $from)}]
            }
            if {$end > $t1} {
                break
            }
            incr chip
            set from $end
        }
        set t0 $t1
        set v0 $v1
    }
    return $energies
}

# power in a chip without the dump, power over a bit, and the dump's extra energy. a bit holds
# the dump's chips once and the mean of the other chips in the rest
proc bit_power {energies period dump_indices chips_per_bit} {
    set others {}
    set dump 0.0
    set index 0
    foreach energy $energies {
        if {$index in $dump_indices} {
            set dump [expr {$dump + $energy}]
        } else {
            lappend others $energy
        }
        incr index
    }
    set dump_count [llength $dump_indices]
    if {[llength $others] == 0 || $dump_count == 0 || $index != [llength $others] + $dump_count} {
        error "[llength $energies] chips with the dump in chips $dump_indices"
    }
    set chip [expr {[tcl::mathop::+ {*}$others] / [llength $others]}]
    set bit [expr {($dump + ($chips_per_bit - $dump_count) * $chip) / ($chips_per_bit * $period)}]
    return [list [expr {$chip / $period}] $bit [expr {$dump - $dump_count * $chip}]]
}

proc check_sum {label sum total tolerance_pct} {
    if {![string is double -strict $total] || $total <= 0} {
        error "$label: the total is $total"
    }
    set difference [expr {100.0 * ($sum - $total) / $total}]
    if {abs($difference) > $tolerance_pct} {
        error [format "%s: the sum %.2f uW is %.2f%% from %.2f uW" $label \
            [expr {1e6 * $sum}] $difference [expr {1e6 * $total}]]
    }
    return $difference
}

# rising crossings of a level in each span between consecutive edges
proc pulse_chips {times samples level edges} {
    set chips [lrepeat [expr {[llength $edges] - 1}] 0]
    set above [expr {[lindex $samples 0] > $level}]
    foreach time $times value $samples {
        set now [expr {$value > $level}]
        if {$now && !$above} {
            for {set index 0} {$index < [llength $edges] - 1} {incr index} {
                if {$time >= [lindex $edges $index] && $time < [lindex $edges $index+1]} {
                    lset chips $index [expr {[lindex $chips $index] + 1}]
                }
            }
        }
        set above $now
    }
    return $chips
}

proc analyse {folder blocks clock_groups} {
    global first_edge period window dump_period dump_chips chips_per_bit tolerance_pct
    set edges {}
    for {set chip [lindex $window 0]} {$chip <= [lindex $window 1] + 1} {incr chip} {
        lappend edges [expr {$first_edge + $chip * $period}]
    }
    set dump_indices [lmap chip $dump_chips {expr {$chip - [lindex $window 0]}}]

    lassign [read_columns [file join $folder power.dat]] names data
    if {[lrange $names 0 2] ne {time v(vdda) vdda#branch}} {
        error "power.dat begins with [lrange $names 0 2]"
    }
    set times [lindex $data 0]
    set volts [lindex $data 1]
    set vdd [expr {[tcl::mathop::+ {*}$volts] / [llength $volts]}]

    # p4 in every chip, the dump's pulses in its own chip alone
    lassign [read_columns [file join $folder phases.dat]] phase_names phases
    if {[llength $phase_names] != 6} {
        error "phases.dat has [llength $phase_names] columns"
    }
    set once [lrepeat [expr {[llength $edges] - 1}] 1]
    set wanted [lrepeat [expr {[llength $edges] - 1}] 0]
    lset wanted [expr {$dump_period - [lindex $window 0]}] 1
    foreach phase {p4 pk pr hr hs} column {1 2 3 4 5} {
        set chips [pulse_chips [lindex $phases 0] [lindex $phases $column] [expr {$vdd / 2}] $edges]
        if {$chips ne ($phase eq "p4" ? $once : $wanted)} {
            error "$phase rises [join $chips {, }] times in chips [join $window { to }]"
        }
    }

    # every source per bit
    set total {}
    set block_values [dict create]
    set clock_values [dict create]
    set clock ""
    foreach name [lrange $names 2 end] current [lrange $data 2 end] {
        set sign [expr {$name eq "vdda#branch" ? -1.0 : 1.0}]
        set watts [lmap volt $volts amperes $current {expr {$sign * $volt * $amperes}}]
        set figures [bit_power [chip_energies $times $watts $edges] $period $dump_indices \
            $chips_per_bit]
        if {$name eq "vdda#branch"} {
            set total $figures
        } elseif {[regexp {^v\.[^.]+\.vpower_(.+)#branch$} $name -> element]} {
            dict set block_values $element $figures
        } elseif {[regexp {^v\.[^.]+\.([^.]+)\.vpower_(.+)#branch$} $name -> instance element]} {
            if {$clock ne "" && $instance ne $clock} {
                error "sources in both $clock and $instance"
            }
            set clock $instance
            dict set clock_values $element $figures
        } else {
            error "power.dat holds $name"
        }
    }
    if {$total eq "" || $clock eq "" || ![dict exists $block_values $clock]} {
        error "power.dat lacks the VDDA source, the clock generator or its elements"
    }

    set block_lines [group_lines $block_values $blocks]
    set clock_lines [group_lines $clock_values $clock_groups]
    foreach {label members} [check_groups $blocks [dict keys $block_values]] {
        if {$clock in $members} {
            if {[llength $members] != 1} {
                error "$label holds more than the clock generator"
            }
            set clock_label $label
        }
    }
    set sum [tcl::mathop::+ {*}[lmap {label values} $block_lines {lindex $values 1}]]
    set clock_total [lindex [dict get $block_lines $clock_label] 1]
    set clock_sum [tcl::mathop::+ {*}[lmap {label values} $clock_lines {lindex $values 1}]]
    return [dict create blocks $block_lines clock_label $clock_label clock $clock_lines \
        total $total sum $sum clock_total $clock_total \
        sum_error [check_sum "the blocks against the VDDA source" $sum [lindex $total 1] \
            $tolerance_pct] \
        clock_error [check_sum "the groups against the clock generator" $clock_sum \
            $clock_total $tolerance_pct]]
}

proc table_line {label values} {
    lassign $values chip bit extra
    return [format "%-44s %9.2f %9.3f %9.2f" $label [expr {1e6 * $chip}] [expr {1e12 * $extra}] \
        [expr {1e6 * $bit}]]
}

proc report {result corner} {
    global window dump_chips chips_per_bit
    puts [format "VDDA power at %s over chips %d to %d, chips %s (the dump) once in a bit of %d" \
        $corner {*}$window [join $dump_chips { and }] $chips_per_bit]
    puts [format "%-44s %9s %9s %9s" line "chip uW" "dump pJ" "bit uW"]
    dict for {label values} [dict get $result blocks] {
        puts [table_line $label $values]
        if {$label eq [dict get $result clock_label]} {
            dict for {group values} [dict get $result clock] {
                puts [table_line "  $group" $values]
            }
        }
    }
    puts [format "%-44s %9s %9s %9.2f" "sum of the blocks" "" "" [expr {1e6 * [dict get $result sum]}]]
    puts [table_line "VDDA source" [dict get $result total]]
    puts [format "total_uw = %.2f" [expr {1e6 * [lindex [dict get $result total] 1]}]]
    puts [format "sum_error_pct = %.3f" [dict get $result sum_error]]
    puts [format "clkgen_uw = %.2f" [expr {1e6 * [dict get $result clock_total]}]]
    puts [format "clkgen_sum_error_pct = %.3f" [dict get $result clock_error]]
}

# the run

# the shared fixture without its includes, because the run folder's netlist carries the cells
proc fixture {root} {
    set lines {}
    foreach line [logical_lines [read_file [file join $root benches circuit.inc]]] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc deck {header netlist circuit top saves columns stop} {
    global load_edge load_phase
    set text "power split: a VDDA source for every block and clock generator element\n"
    append text ".include $header\n.include $netlist\n.include $circuit\n"
    append text [join $top \n]\n
    append text "vdda vdda 0 {vdd}\nvamp amp 0 0.025\n"
    append text ".model driver d_cosim simulation=\"ivlng\" sim_args=\[\"./driver.vvp\" \"+bits=10\"\
        \"+load=$load_edge\" \"+phase=$load_phase\"\]\n"
    append text ".control\nset num_threads=1\n"
    append text "* trtol as in correlate, whose power figure this run splits\nset xtrtol=7\n"
    for {set start 0} {$start < [llength $saves]} {incr start 8} {
        append text "save [join [lrange $saves $start $start+7]]\n"
    }
    append text "tran 0.5n $stop\nset wr_singlescale\nset wr_vecnames\n"
    append text "wrdata power.dat [join [lrange $columns 1 end]]\n"
    append text "wrdata phases.dat [join [lrange $saves end-4 end]]\n"
    append text ".endc\n.end\n"
    return $text
}

# writes the deck, with the groups held against the netlist before anything is simulated
proc prepare {root folder header netlist groups} {
    global first_edge period window
    set cells [logical_lines [read_file $netlist]]
    set top [fixture $root]
    set circuit [logical_lines [read_file [file join $root spice despread.spice]]]
    set dut [instance_of $top despread]
    set clock [instance_of [lrange $circuit {*}[body_range $circuit despread]] clkgen]
    lassign [split_body $circuit despread VDDA] circuit block_names
    lassign [split_body $cells clkgen VDDA] cells clock_names
    check_groups [dict get $groups blocks] $block_names
    check_groups [dict get $groups clkgen_groups] $clock_names

    set vectors [concat [lmap name $block_names {string cat v.$dut.vpower_$name#branch}] \
        [lmap name $clock_names {string cat v.$dut.$clock.vpower_$name#branch}]]
    set saves [list vdda vdda#branch {*}$vectors {*}[lmap phase {p4 pk pr hr hs} {string cat $dut.$phase}]]
    set columns [list time v(vdda) vdda#branch {*}$vectors]

    set stop [expr {$first_edge + ([lindex $window 1] + 1) * $period + 2e-9}]
    write_file [file join $folder cells.split.spice] [join $cells \n]\n
    write_file [file join $folder despread.split.spice] [join $circuit \n]\n
    write_file [file join $folder power.sp] [deck $header cells.split.spice despread.split.spice \
        $top $saves $columns [format %.4gn [expr {1e9 * $stop}]]]
}

proc simulate {folder driver} {
    file copy -force $driver [file join $folder driver.vvp]
    file delete -force [file join $folder power.dat] [file join $folder phases.dat]
    set status [catch {exec sh -c "cd [list $folder] && ngspice -b power.sp > power.log 2>&1"}]
    set log [read_file [file join $folder power.log]]
    if {$status || [regexp -line {^\s*Error} $log]} {
        error "ngspice failed, see [file join $folder power.log]"
    }
}

proc run_split {groups_path} {
    global root
    set groups [read_groups $groups_path]
    set folder [environment SIGNOFF_DIR]
    set driver [file join $root build sim bench_driver.vvp]
    if {![file exists $driver]} {
        error "no sequencer driver at $driver"
    }
    prepare $root $folder [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] $groups
    simulate $folder $driver
    report [analyse $folder [dict get $groups blocks] [dict get $groups clkgen_groups]] \
        [environment SIGNOFF_CORNER]
}

proc check_netlist {groups_path netlist} {
    set groups [read_groups $groups_path]
    lassign [split_body [logical_lines [read_file $netlist]] clkgen VDDA] cells names
    check_groups [dict get $groups clkgen_groups] $names
    puts "[llength $names] elements of clkgen on VDDA, each in one group of $groups_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set status [catch {run_split [lindex $argv 0]} message]
    } elseif {[llength $argv] == 3 && [lindex $argv 0] eq "check"} {
        set status [catch {check_netlist {*}[lrange $argv 1 end]} message]
    } else {
        set status 1
        set message "usage: power_split.tcl GROUPS | check GROUPS NETLIST"
    }
    if {$status} {
        puts stderr "power_split.tcl: $message"
        exit 1
    }
}
