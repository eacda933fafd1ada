#!/usr/bin/env tclsh
# usage: tclsh flow/technique_runs.tcl [SAMPLES]
# residual (nominal and with mismatch samples) and linearity at tt, on the
# design as it is and on a copy for each patch in tests/cases/technique

set root [file normalize [file join [file dirname [info script]] ..]]
set samples [expr {[llength $argv] ? [lindex $argv 0] : 10}]
cd $root

proc copy_sources {target} {
    file delete -force $target
    file mkdir $target
    exec sh -c "git ls-files -z | xargs -0 tar -cf - | tar -xf - -C [list $target]"
}

set variants [list normal]
foreach patch [lsort [glob -nocomplain tests/cases/technique/*.patch]] {
    lappend variants [file rootname [file tail $patch]]
}

# each variant runs in its own copy, all at once
set jobs {}
foreach variant $variants {
    set folder [file join $root build technique $variant]
    copy_sources $folder
    if {$variant ne "normal"} {
        exec patch -d $folder -p1 -i [file join $root tests cases technique $variant.patch]
    }
    set script [join [list \
        "make views" \
        "signoff sim signoff/despread.toml residual --corner tt --samples 0" \
        "signoff sim signoff/despread.toml residual --corner tt --samples $samples --out build/signoff/mismatch" \
        "signoff sim signoff/despread.toml linearity --corner tt"] " && "]
    lappend jobs [open "|sh -c [list "cd [list $folder] && ($script) > run.log 2>&1; echo \$?"]"]
}

set failed 0
foreach variant $variants job $jobs {
    set status [string trim [read $job]]
    close $job
    puts "== $variant (exit $status)"
    set handle [open [file join $root build technique $variant run.log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(residual|linearity) tt|^row |sigma} $line]} {
            puts $line
        }
    }
    close $handle
    if {$status ne "0"} {
        set failed 1
    }
}
exit $failed
