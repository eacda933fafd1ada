#!/usr/bin/env tclsh
# usage: tclsh flow/schematic_png.tcl OUTDIR CELL ...

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [lindex $argv 0]]
set cells [lrange $argv 1 end]
set work [file join $root build schematics png]
file mkdir $out $work
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    error "HOME is not set"
}
file mkdir [file join $env(HOME) .xschem]
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
set limit 300000

# the extent of wires, instances and texts, with a margin for the symbols and labels
proc sheet_box {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set xs {}
    set ys {}
    foreach line [split $text \n] {
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> x1 y1 x2 y2]} {
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+) } $line -> x y]} {
            lappend xs $x
            lappend ys $y
        } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+) } $line -> body x y size]} {
            # about 24 units a character at size 1
            lappend xs $x [expr {$x + 24.0 * $size * [string length $body]}]
            lappend ys $y [expr {$y + 50.0 * $size}]
        }
    }
    if {[llength $xs] == 0} {
        error "nothing drawn in $path"
    }
    set margin 120
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [expr {[lindex $xs 0] - $margin}] [expr {[lindex $ys 0] - $margin}] \
        [expr {[lindex $xs end] + $margin}] [expr {[lindex $ys end] + $margin}]]
}

proc render {sch svg png width box} {
    global rcfile root
    lassign $box x1 y1 x2 y2
    set height [expr {round($width * ($y2 - $y1) / ($x2 - $x1))}]
    file delete -force $svg $svg.png $png

    # print svg with a size and area, rather than --plotfile, so that the picture takes
    # the sheet's own proportions and no text is clipped
    catch {
        exec xschem -q -x --rcfile $rcfile \
            --tcl "set undo_type memory; set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :[file join $root xschem]" \
            --command "xschem print svg $svg $width $height $x1 $y1 $x2 $y2; exit" $sch 2>@ stderr
    }
    if {![file exists $svg]} {
        error "xschem wrote no picture of $sch"
    }
    # 64 colours are plenty for a drawing and keep the file about a third the size
    exec rsvg-convert -b white -w $width $svg -o $svg.png
    exec pngquant --force --output $png 64 $svg.png
    return $height
}

foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    set box [sheet_box $sch]
    lassign $box x1 y1 x2 y2
    set svg [file join $work $cell.svg]
    set png [file join $out $cell.png]

    # about a pixel a unit keeps the 0.2 texts readable, narrower where the file grows too big
    set width [expr {max(1200, min(4800, round($x2 - $x1)))}]
    while 1 {
        set height [render $sch $svg $png $width $box]
        set size [file size $png]
        if {$size <= $limit} {
            break
        }
        if {$width <= 1200} {
            error "$png is $size bytes at $width pixels, over $limit"
        }
        set width [expr {max(1200, round($width * 0.9))}]
    }
    puts "$cell: $png, $width x $height pixels, $size bytes"
}
