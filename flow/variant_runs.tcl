#!/usr/bin/env tclsh
# usage: tclsh flow/variant_runs.tcl technique|delay
# runs testbenches at tt on copies of the design, all copies at once:
#   technique  residual, linearity, shifted code and residual sigma with each patch in
#              tests/cases/technique
#   delay      correlate and shifted with the sequencer outputs delayed by 0 ns and 3 ns

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[llength $argv] != 1 || [lindex $argv 0] ni {technique delay}} {
    puts stderr "usage: variant_runs.tcl technique|delay"
    exit 2
}
set mode [lindex $argv 0]

proc copy_sources {target} {
    file delete -force $target
    file mkdir $target
    exec sh -c "git ls-files -z | xargs -0 tar -cf - | tar -xf - -C [list $target]"
}

# the sequencer delay is a plusarg of the testbench driver
proc delay_decks {folder picoseconds} {
    foreach deck {correlate.sp shifted.sp} {
        set path [file join $folder benches $deck]
        set handle [open $path]
        set text [read $handle]
        close $handle
        set count [regsub -all {sim_args=\[("[^"]*")} $text "sim_args=\[\\1 \"+delay=$picoseconds\"" text]
        if {$count != 1} {
            error "no driver model in $deck"
        }
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {$mode eq "technique"} {
    # the design as built is the signoff run of the same commit, so only the patched copies run here.
    # linearity takes one corner at a time, since each corner runs nine ngspice processes
    set variants {}
    foreach patch [lsort [glob -nocomplain tests/cases/technique/*.patch]] {
        lappend variants [file rootname [file tail $patch]]
    }
    set runs [list \
        "signoff sim signoff/despread.toml residual --corner tt,ss_cold,ff_hot --samples 0 -j 3" \
        "signoff sim signoff/despread.toml linearity --corner tt,ss_cold,ff_hot -j 1" \
        "signoff sim signoff/despread.toml shifted --corner tt --out build/signoff/shifted" \
        "signoff sim signoff/despread.toml residual --corner tt --samples 30 -j 3 --out build/signoff/mismatch"]
} else {
    set variants {delay_0ns delay_3ns}
    set runs [list \
        "signoff sim signoff/despread.toml correlate --corner tt" \
        "signoff sim signoff/despread.toml shifted --corner tt"]
}

set jobs {}
foreach variant $variants {
    set folder [file join $root build $mode $variant]
    copy_sources $folder
    switch -glob -- $variant {
        normal - delay_0ns {}
        delay_3ns {delay_decks $folder 3000}
        default {exec patch -d $folder -p1 -i [file join $root tests cases technique $variant.patch]}
    }
    set script "make views && { status=0; [join $runs { || status=1; }] || status=1; exit \$status; }"
    lappend jobs [open "|sh -c [list "cd [list $folder] && ($script) > run.log 2>&1; echo \$?"]"]
}

set failed 0
foreach variant $variants job $jobs {
    set status [string trim [read $job]]
    close $job
    puts "== $variant (exit $status)"
    set handle [open [file join $root build $mode $variant run.log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(residual|linearity|correlate|shifted) |^row } $line]} {
            puts $line
        }
    }
    close $handle
    if {$status ne "0"} {
        set failed 1
    }
}
exit $failed
