#!/usr/bin/env tclsh
# usage: tclsh flow/plots.tcl SPEC LINK LABEL
# the datasheet's curves as PNG in doc/plots: SPEC is the spec folder of a signoff run of
# signoff/despread.toml, LINK the folder of make ber and make offsets, LABEL names the run

source [file join [file dirname [info script]] .. benches measure.tcl]

proc read_lines {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc gnuplot {script} {
    set path [file join build plots plot.gp]
    write_text $path $script
    exec gnuplot $path
}

proc terminal {name} {
    return "set terminal pngcairo size 720,540 font 'sans,10'\nset output 'doc/plots/$name.png'\nset grid\n"
}

# transfer curve at tt, with its least-squares line
proc transfer {spec label} {
    set values [read_values [file join $spec linearity tt points.log]]
    set inputs {}
    set outputs {}
    for {set step 1} {$step <= 9} {incr step} {
        lappend inputs [expr {1000.0 * [value $values in$step]}]
        lappend outputs [expr {1000.0 * [value $values out$step]}]
    }
    lassign [line_fit $inputs $outputs] slope intercept
    set data {}
    foreach input $inputs output $outputs {
        append data "$input $output\n"
    }
    write_text build/plots/transfer.dat $data
    set full_scale [lindex $outputs end]
    gnuplot "[terminal transfer]set multiplot layout 2,1 title 'Matched output against input, tt, extracted core ($label)'
set xlabel 'differential input (mV)'
set ylabel 'output before the dump (mV)'
set key top left
plot 'build/plots/transfer.dat' using 1:2 with points pt 7 ps 1.2 title 'linearity testbench', \\
    $slope * x + $intercept with lines lw 1.5 title sprintf('best-fit line, slope %.3f', $slope)
set ylabel 'deviation (% of full scale)'
plot 'build/plots/transfer.dat' using 1:(100 * (\$2 - $slope * \$1 - $intercept) / $full_scale) \\
    with linespoints pt 7 ps 1.2 notitle
unset multiplot
"
}

# model output against the code offset of the received signal
proc offsets {link label} {
    set data {}
    foreach line [lrange [read_lines [file join $link offsets.csv]] 1 end] {
        lassign [split $line ,] offset output percent
        if {![string is double -strict $percent]} {
            error "offsets.csv: $line"
        }
        if {$offset > 63} {
            set offset [expr {$offset - 127}]
        }
        append data "$offset $percent\n"
    }
    write_text build/plots/offsets.dat $data
    gnuplot "[terminal code_offset]set title 'Output against code offset at 50 mV, model with tt parameters ($label)'
set xlabel 'code offset (chips)'
set ylabel 'output (% of matched)'
set yrange \[-5:5\]
set xrange \[-63:63\]
plot 'build/plots/offsets.dat' using 1:2 with impulses lw 1.5 notitle
"
}

# bit error rate of the model against the bpsk curve
proc ber {link label} {
    set data(noise) {}
    set data(offset) {}
    foreach line [lrange [read_lines [file join $link ber.csv]] 1 end] {
        lassign [split $line ,] curve amplitude bits errors rate theory
        if {$curve ni {noise offset} || ![string is double -strict $rate]
                || ![string is integer -strict $errors]} {
            error "ber.csv: $line"
        }
        # a point with no error has no place on a log axis
        if {$errors > 0} {
            append data($curve) "$amplitude $rate\n"
        }
    }
    set theory {}
    foreach line [lrange [read_lines [file join $link bpsk.csv]] 1 end] {
        lassign [split $line ,] amplitude rate
        if {![string is double -strict $rate]} {
            error "bpsk.csv: $line"
        }
        append theory "$amplitude $rate\n"
    }
    write_text build/plots/ber_noise.dat $data(noise)
    write_text build/plots/ber_offset.dat $data(offset)
    write_text build/plots/bpsk.dat $theory
    gnuplot "[terminal ber]set title 'Bit error rate, model with tt parameters and the noise estimate ($label)'
set xlabel 'chip amplitude (uV, differential)'
set ylabel 'bit error rate'
set logscale xy
set format y '10^{%L}'
set yrange \[1e-6:1\]
set xrange \[3:1000\]
set key bottom left
plot 'build/plots/bpsk.dat' using 1:2 with lines lw 1.5 title 'BPSK, processing gain 127', \\
    'build/plots/ber_noise.dat' using 1:2 with points pt 7 ps 1.2 title 'model, noise alone', \\
    'build/plots/ber_offset.dat' using 1:2 with points pt 5 ps 1.2 title 'model with the residual and the slicer offset'
"
}

# residual of the seeded mismatch samples at tt
proc histogram {spec label} {
    set samples {}
    foreach folder [glob -nocomplain -directory [file join $spec residual] tt_sample_*] {
        lappend samples [value [read_values [file join $folder run.log]] diff_mv]
    }
    if {[llength $samples] < 2} {
        error "no mismatch samples under $spec/residual"
    }
    write_text build/plots/residual.dat "[join $samples \n]\n"
    gnuplot "[terminal residual_histogram]set title 'Zero-input residual, [llength $samples] mismatch samples at tt ($label)'
set xlabel 'residual (mV)'
set ylabel 'samples'
set boxwidth 0.4
set style fill solid 0.5
bin(x) = 0.5 * floor(x / 0.5) + 0.25
plot 'build/plots/residual.dat' using (bin(\$1)):(1) smooth frequency with boxes notitle
"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    cd [file join [file dirname [info script]] ..]
    if {[llength $argv] != 3} {
        puts stderr "usage: plots.tcl SPEC LINK LABEL"
        exit 2
    }
    lassign $argv spec link label
    file mkdir build/plots doc/plots
    set status 0
    foreach {plot source} [list transfer $spec offsets $link ber $link histogram $spec] {
        if {[catch {$plot $source $label} message]} {
            puts stderr "plots.tcl: $plot: $message"
            set status 1
        }
    }
    exit $status
}
