# device sizes in um, as in spice/core.spice: switch {wn wp}, shifter, capacitor units
set size {
    xs1  {2 0.42}   xs2  {2 0.42}   xs5  {2 0.42}   xs7  {0.42 0.42}
    xs9  {0.42 0.42} xs11 {4 48}  xs13 {1 0.42}   xs14 {18 4}
    xs16 {54 9}
}
set shifter {w 45 l 0.55 bias_w 2 bias_l 0.5 bias_units 9}
set finger_max 15.0
set cs_unit 9.6
set cl_unit 29.95
set cl_columns 6
set cl_rows 6

set out build/layout
file mkdir $out

# geometry helpers, all in um
proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
    if {$::pass eq "plan"} return
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 w} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vwire {layer x y1 y2 w} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

# via stacks paint their metals first, since painting a metal over a contact replaces it
proc via1 {x y} {square metal1 $x $y 0.165; square metal2 $x $y 0.165; square via1 $x $y 0.13}
proc via2 {x y} {square metal2 $x $y 0.2; square metal3 $x $y 0.25; square via2 $x $y 0.14}
proc via3 {x y} {square metal3 $x $y 0.25; square metal4 $x $y 0.25; square via3 $x $y 0.16}
proc via4 {x y} {square metal4 $x $y 0.8; square metal5 $x $y 0.8; square via4 $x $y 0.59}

proc gen {type name args} {
    if {$::pass eq "plan"} return
    set p [sky130::${type}_defaults]
    foreach {k v} $args {dict set p $k $v}
    magic::gencell sky130::$type $name {*}$p
}

# A device is placed by its origin. The kit's generator shifts the diffusion away from the
# gate contact by d0 and surrounds it with a tap ring whose far side carries metal1. The
# offsets below were read from the cells that the generator draws in this kit.
proc mos {name type w l x y gate_side} {
    set d0 [expr {$type eq "nfet_01v8" ? 0.155 : 0.18}]
    set gsp [expr {$type eq "nfet_01v8" ? 0.275 : 0.32}]
    set s [expr {$gate_side eq "top" ? 1 : -1}]
    set ring [expr {$d0 + $w / 2.0 + 0.56}]
    set halfx [expr {$l / 2.0 + 0.715}]
    set halfy [expr {$ring - 0.085}]
    box [um [expr {$x - $halfx}]] [um [expr {$y - $halfy}]] [um [expr {$x - $halfx}]] [um [expr {$y - $halfy}]]
    if {$gate_side eq "top"} {
        gen sky130_fd_pr__$type $name w $w l $l topc 1 botc 0 viagb 100 viagt 0
    } else {
        gen sky130_fd_pr__$type $name w $w l $l topc 0 botc 1 viagt 100 viagb 0
    }
    set dy [expr {-$s * $d0}]
    return [dict create x $x y $y w $w l $l ring $ring \
        mid [expr {$y + $dy}] \
        strip [expr {$l / 2.0 + 0.145}] \
        pad [expr {$l / 2.0 + 1.4}] \
        gate [expr {$y + $dy + $s * ($w / 2.0 + $gsp)}] \
        body [expr {$y - $s * ($ring - 0.085)}] \
        outer [expr {$y + $s * $ring}] \
        inner [expr {$y - $s * $ring}]]
}

# source and drain brought out on metal1 to via1 pads beside the ring
proc sd_pads {d} {
    set x [dict get $d x]
    set y [dict get $d mid]
    set strip [dict get $d strip]
    set pad [dict get $d pad]
    hwire metal1 $y [expr {$x - $pad}] [expr {$x - $strip}] 0.23
    hwire metal1 $y [expr {$x + $strip}] [expr {$x + $pad}] 0.23
    via1 [expr {$x - $pad}] $y
    via1 [expr {$x + $pad}] $y
    return [list [expr {$x - $pad}] [expr {$x + $pad}] $y]
}

load core -force
box 0 0 0 0

# floorplan
set pitch 4.5
set track_pitch 0.85
set tracks {xp xn VSSA VINP VINN VCM VOUTP VOUTN sp sn yp yn lp ln VDDA}
set n_top 0.0
set slots [llength $tracks]
set slot [dict create]
set i 0
foreach net $tracks {dict set slot $net $i; incr i}

proc mirror_net {net} {
    set pairs {xp xn xn xp yp yn yn yp sp sn sn sp lp ln ln lp VOUTP VOUTN VOUTN VOUTP VINP VINN VINN VINP}
    if {[dict exists $pairs $net]} {return [dict get $pairs $net]}
    return $net
}

# Switches on X sit as nfet and pfet pairs in the lower row, so X needs no riser through the
# channel and the sampling capacitors take the middle of the upper row, right above it.
# Entries of the left half from the axis: kind, switch, first net, second net, gate phase.
# A pair shares the pad of its second net between its nfet and pfet.
set switches {
    pair  xs7  sp    xn    ps
    pair  xs1  VINP  xp    p1
    pair  xs2  VINN  xp    p2
    pair  xs5  VOUTP xp    p4
    pair  xs9  VOUTP sp    p4
    split xs16 VOUTP VOUTN pr
    split xs14 VCM   VOUTP pr
    split xs11 lp    yp    pe
}
set mirror {xs1 xs3 xs2 xs4 xs5 xs6 xs7 xs8 xs9 xs10 xs11 xs12 xs14 xs15 xs16 xs16}

proc reach {net x y} {global reach; dict lappend reach $net [list $x $y]}
proc n_gate {net x y} {global n_gates; dict lappend n_gates $net [list $x $y]}
proc p_gate {net x y} {global p_gates; dict lappend p_gates $net [list $x $y]}

# a wide device is split into equal parallel fingers of at most finger_max, each in its own column
proc fingers {w} {
    global finger_max
    if {$w == 0} {return {0 0}}
    set w [expr {double($w)}]
    set count [expr {int(ceil($w / $finger_max - 1e-6))}]
    return [list $count [expr {round($w / $count / 0.01) * 0.01}]]
}

# lower row: hangs from the channel, gate down to the lower phases, body tap up
proc lower {name type x left right phase w} {
    global n_top n_deep
    set d0 [expr {$type eq "nfet_01v8" ? 0.155 : 0.18}]
    set d [mos $name $type $w 0.15 $x [expr {$n_top - ($d0 + $w / 2.0 + 0.56)}] bottom]
    lassign [sd_pads $d] xl xr y
    reach $left $xl $y
    reach $right $xr $y
    lappend ::lower_pads $xl $xr $x
    via1 $x [dict get $d body]
    reach [expr {$type eq "nfet_01v8" ? "VSSA" : "VDDA"}] $x [dict get $d body]
    n_gate $phase $x [dict get $d gate]
    set n_deep [expr {min($n_deep, [dict get $d outer])}]
}

# upper row: stands on the channel, gate up to the upper phases, body tap down
proc upper {name x left right phase w l {type pfet_01v8} {well VDDA}} {
    global p_bottom p_high
    set p [mos $name $type $w $l $x [expr {$p_bottom + (0.18 + $w / 2.0 + 0.56)}] top]
    lassign [sd_pads $p] xl xr y
    reach $left $xl $y
    reach $right $xr $y
    if {$well eq "VDDA"} {
        via1 $x [dict get $p body]
        reach VDDA $x [dict get $p body]
    } else {
        # own well, tied by metal1 to the pad of its net
        set tie [expr {$well eq $left ? $xl : $xr}]
        vwire metal1 $tie $y [dict get $p body] 0.3
        hwire metal1 [dict get $p body] $tie $x 0.23
    }
    p_gate $phase $x [dict get $p gate]
    set p_high [expr {max($p_high, [dict get $p outer])}]
}

# two devices side by side, the inner one's outer pad shared with the outer one's inner pad
proc place_pair {name edge direction other shared phase wn wp} {
    set inner [expr {$edge + $direction * 2.375}]
    set outer [expr {$inner + $direction * 2.95}]
    if {$direction < 0} {
        lower ${name}_n nfet_01v8 $inner $shared $other $phase $wn
        lower ${name}_p pfet_01v8 $outer $other $shared ${phase}b $wp
    } else {
        lower ${name}_n nfet_01v8 $inner $other $shared $phase $wn
        lower ${name}_p pfet_01v8 $outer $shared $other ${phase}b $wp
    }
    return [expr {$outer + $direction * 1.475}]
}

proc place_split {name x direction left right phase wn wp {well VDDA}} {
    global pitch
    lassign [fingers $wn] count_n wn
    lassign [fingers $wp] count_p wp
    set type [expr {$well eq "VDDA" ? "pfet_01v8" : "pfet_01v8_lvt"}]
    set l [expr {$well eq "VDDA" ? 0.15 : 0.35}]
    for {set k 0} {$k < max($count_n, $count_p)} {incr k} {
        if {$k < $count_n} {lower ${name}${k}_n nfet_01v8 $x $left $right $phase $wn}
        if {$k < $count_p} {upper ${name}${k}_p $x $left $right ${phase}b $wp $l $type $well}
        set x [expr {$x + $direction * $pitch}]
    }
    return $x
}

# level shifter: follower fingers, each with its well on the output
proc follower {side positions direction} {
    global shifter p_bottom p_high
    set in [expr {$side eq "p" ? "sp" : "sn"}]
    set out [expr {$side eq "p" ? "lp" : "ln"}]
    lassign [fingers [dict get $shifter w]] count w
    set l [dict get $shifter l]
    set k 0
    foreach x $positions {
        set f [mos follower_$side$k pfet_01v8_lvt $w $l $x [expr {$p_bottom + 0.18 + $w / 2.0 + 0.56}] bottom]
        lassign [sd_pads $f] xl xr y
        if {$direction < 0} {set source $xr; set drain $xl} else {set source $xl; set drain $xr}
        reach $out $source $y
        reach VSSA $drain $y
        # well tied to the source by metal1 up to the ring top
        vwire metal1 $source $y [dict get $f body] 0.3
        hwire metal1 [dict get $f body] $source $x 0.23
        # gate down into the channel
        set gate_pad [expr {$p_bottom - 0.6}]
        vwire metal1 $x [dict get $f gate] $gate_pad 0.23
        via1 $x $gate_pad
        reach $in $x $gate_pad
        set p_high [expr {max($p_high, [dict get $f inner])}]
        incr k
    }
}

# follower positions from start outwards, each with its three risers 0.75 um clear of the
# risers of the lower row
proc follower_positions {start direction} {
    global shifter pitch lower_pads
    lassign [fingers [dict get $shifter w]] count w
    set pad [expr {[dict get $shifter l] / 2.0 + 1.4}]
    set positions {}
    set x $start
    while {[llength $positions] < $count} {
        set clear 1
        foreach riser [list [expr {$x - $pad}] $x [expr {$x + $pad}]] {
            foreach other $lower_pads {
                if {abs($riser - $other) < 0.75} {set clear 0}
            }
        }
        if {$clear} {
            lappend positions $x
            set x [expr {$x + $direction * $pitch}]
        } else {
            set x [expr {$x + $direction * 0.05}]
        }
    }
    return $positions
}

# level shifter: bias units
proc bias {side x direction} {
    global shifter pitch
    set out [expr {$side eq "p" ? "lp" : "ln"}]
    set width [dict get $shifter bias_w]
    set length [dict get $shifter bias_l]
    for {set k 1} {$k <= [dict get $shifter bias_units]} {incr k} {
        if {$direction < 0} {set nets [list VDDA $out]} else {set nets [list $out VDDA]}
        upper bias_${side}$k $x {*}$nets VBP $width $length
        set x [expr {$x + $direction * $pitch}]
    }
}

# units right of the axis are flipped, so that the row is mirrored about it; a flip turns the
# unit about its own centre, which is x
proc mim {name s x y {flip 0}} {
    box [um [expr {$x - $s / 2.0 - 0.93}]] [um [expr {$y - $s / 2.0 - 0.2}]] \
        [um [expr {$x - $s / 2.0 - 0.93}]] [um [expr {$y - $s / 2.0 - 0.2}]]
    gen sky130_fd_pr__cap_mim_m3_1 $name w $s l $s
    if {$flip && $::pass ne "plan"} {
        select cell $name
        sideways
        select clear
    }
}
proc side {flip} {return [expr {$flip ? -1 : 1}]}
proc mim_top {s x {flip 0}} {return [expr {$x - [side $flip] * 0.73}]}
proc mim_strip {s x {flip 0}} {return [expr {$x + [side $flip] * ($s / 2.0 + 0.67)}]}
proc mim_short {s x y {flip 0}} {
    set d [side $flip]
    rect metal4 [expr {$x + $d * ($s / 2.0 - 1.2)}] [expr {$y - 1.0}] [expr {$x + $d * ($s / 2.0 + 0.91)}] [expr {$y + 1.0}]
}

# the first pass plans the channel from the nets' spans, the second draws
foreach pass {plan draw} {
    set track_y [dict create]
    dict for {net k} $slot {dict set track_y $net [expr {$n_top + 1.5 + $k * $track_pitch}]}
    set p_bottom [expr {$n_top + 3.0 + ($slots - 1) * $track_pitch}]
    foreach name {reach n_gates p_gates extra cl_a cl_b phase_x} {set $name [dict create]}
    set n_deep $n_top
    set p_high $p_bottom

    # axis: the charge-error cancellation pfet, its nfet split over both sides
    set lower_pads {}
    lassign [dict get $size xs13] wn wp
    lower xs13_p pfet_01v8 0 xp xn p3b $wp
    lower xs13_nl nfet_01v8 -2.95 xn xp p3 [expr {$wn / 2.0}]
    lower xs13_nr nfet_01v8 2.95 xn xp p3 [expr {$wn / 2.0}]

    set x_left -4.425
    set x_right 4.425
    foreach {kind name first second phase} $switches {
        lassign [dict get $size [expr {[dict exists $size $name] ? $name : [dict get $mirror $name]}]] wn wp
        if {$kind eq "split" && ![info exists followers]} {
            # the followers stand above the outer pairs, clear of the sampling row
            set start [expr {2.5 * ($cs_unit + 3.5) + $cs_unit / 2.0 + 0.93 + 1.6}]
            set followers [follower_positions [expr {-$start}] -1]
            set x_left [expr {min($x_left - 2.375, [lindex $followers end] - $pitch)}]
            set x_right [expr {-$x_left}]
        }
        # the cross-connected reset switch is split in two mirrored halves
        if {$name eq "xs16"} {set wn [expr {$wn / 2.0}]; set wp [expr {$wp / 2.0}]}
        if {$kind eq "pair"} {
            set x_left [place_pair ${name}l $x_left -1 $first $second $phase $wn $wp]
            set x_right [place_pair [dict get $mirror $name]r $x_right 1 [mirror_net $first] [mirror_net $second] $phase $wn $wp]
        } else {
            # the y switches' pfets stand in wells of their own on the shifter side
            set well [expr {$name eq "xs11" ? $first : "VDDA"}]
            set x_left [place_split ${name}l $x_left -1 $first $second $phase $wn $wp $well]
            set x_right [place_split [dict get $mirror $name]r $x_right 1 [mirror_net $second] [mirror_net $first] $phase $wn $wp [mirror_net $well]]
        }
    }
    follower p $followers -1
    set mirrored {}
    foreach x $followers {lappend mirrored [expr {-$x}]}
    follower n $mirrored 1
    unset followers
    bias p $x_left -1
    bias n $x_right 1
    set outer [expr {-$x_left + [dict get $shifter bias_units] * $pitch}]

    # channel risers on metal2, each with a via2 at its own track
    set track_span [dict create]
    dict for {net points} $reach {
        set ty [dict get $track_y $net]
        set xs {}
        foreach point $points {
            lassign $point x y
            vwire metal2 $x $y $ty 0.23
            via2 $x $ty
            lappend xs $x
        }
        dict set track_span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        # close via pads on a narrow track are joined, to leave no notch
        set xs [lsort -real $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 1.0} {hwire metal3 $ty $a $b 0.5}
        }
    }

    # sampling capacitors: two units a side in a row A B B A, dummies at both ends, the units
    # right of the axis flipped
    set s $cs_unit
    set cs_pitch [expr {$s + 3.5}]
    set cs_y [expr {$p_bottom + 11.0 + $s / 2.0}]
    set cs_dummies {}
    foreach {k net} {-2.5 dummy -1.5 p -0.5 n 0.5 n 1.5 p 2.5 dummy} {
        set x [expr {$k * $cs_pitch}]
        set flip [expr {$k > 0}]
        mim cs_$k $s $x $cs_y $flip
        set tab [mim_strip $s $x $flip]
        if {$net eq "dummy"} {
            mim_short $s $x $cs_y $flip
            lappend cs_dummies $tab
            continue
        }
        # each unit reaches its channel tracks on risers of its own. A line under the row would
        # run past the inner units for the outer ones only and load the two sides unequally.
        set y_turn [expr {$cs_y - $s / 2.0 - 1.5}]
        vwire metal3 $tab [expr {$cs_y - $s / 2.0}] $y_turn 0.8
        via3 $tab $y_turn
        vwire metal4 $tab $y_turn [dict get $track_y y$net] 0.4
        via3 $tab [dict get $track_y y$net]
        dict lappend extra y$net $tab
        set top [mim_top $s $x $flip]
        vwire metal4 $top $cs_y [expr {$cs_y - $s / 2.0}] 1.6
        vwire metal4 $top [expr {$cs_y - $s / 2.0 + 0.5}] [dict get $track_y x$net] 0.4
        via3 $top [dict get $track_y x$net]
        dict lappend extra x$net $top
    }
    set p_high [expr {max($p_high, $cs_y + $s / 2.0 + 1.0)}]

    # phase channels on metal2, gate stubs on metal1
    set phases_n {p1 p1b p2 p2b ps psb pe p3 p3b p4 p4b pr}
    set phases_p {peb prb VBP}
    set phase_y [dict create]
    set i 0
    foreach net $phases_n {dict set phase_y $net [expr {$n_deep - 1.0 - $i * 1.0}]; incr i}
    set i 0
    foreach net $phases_p {dict set phase_y $net [expr {$p_high + 1.0 + $i * 1.0}]; incr i}
    foreach gates [list $n_gates $p_gates] {
        dict for {net points} $gates {
            set ty [dict get $phase_y $net]
            set xs {}
            foreach point $points {
                lassign $point x y
                vwire metal1 $x $y $ty 0.23
                via1 $x $ty
                lappend xs $x
            }
            hwire metal2 $ty [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] 0.3
            dict set phase_x $net [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        }
    }
    set phase_top [expr {$p_high + [llength $phases_p] * 1.0}]

    # load capacitors: A B A B rows alternating, in a ring of dummies.
    # A tops leave downwards and B tops upwards on metal4, to metal5 lines in the row gaps.
    set s $cl_unit
    set cl_px [expr {$s + 3.0}]
    set cl_py [expr {$s + 6.0}]
    set last_row [expr {$cl_rows + 1}]
    set last_column [expr {$cl_columns + 1}]
    set cl_y0 [expr {$phase_top + 8.0 + $s / 2.0}]
    set cl_left [expr {-$last_column / 2.0 * $cl_px - $s / 2.0 - 0.93}]
    for {set i 0} {$i <= $last_row} {incr i} {
        set y [expr {$cl_y0 + $i * $cl_py}]
        for {set j 0} {$j <= $last_column} {incr j} {
            set x [expr {($j - $last_column / 2.0) * $cl_px}]
            mim cl_${i}_$j $s $x $y
            if {$i == 0 || $i == $last_row || $j == 0 || $j == $last_column} {
                mim_short $s $x $y
            } elseif {($i + $j) % 2 == 0} {
                set tab [expr {$x - 7.0}]
                set line [expr {$y - $cl_py / 2.0 - 1.6}]
                vwire metal4 $tab $y $line 1.6
                via4 $tab $line
                dict lappend cl_a $i $tab
            } else {
                set tab [expr {$x + 7.0}]
                set line [expr {$y + $cl_py / 2.0 + 1.6}]
                vwire metal4 $tab $y $line 1.6
                via4 $tab $line
                dict lappend cl_b $i $tab
            }
        }
    }
    rect metal3 $cl_left [expr {$cl_y0 - $s / 2.0 - 0.2}] [expr {-$cl_left}] [expr {$cl_y0 + $last_row * $cl_py + $s / 2.0 + 0.2}]
    # the sampling row's dummies tie up to that plate on metal3, across the metal2 phase lines
    foreach tab $cs_dummies {
        vwire metal3 $tab $cs_y [expr {$cl_y0 - $s / 2.0}] 0.8
    }
    set trunk [expr {min($cl_left, -$outer) - 3.0}]
    for {set i 1} {$i <= $cl_rows} {incr i} {
        set y [expr {$cl_y0 + $i * $cl_py}]
        hwire metal5 [expr {$y - $cl_py / 2.0 - 1.6}] [expr {$trunk - 1.5}] [expr {[lindex [dict get $cl_a $i] end] + 0.8}] 1.6
        hwire metal5 [expr {$y + $cl_py / 2.0 + 1.6}] [expr {[lindex [dict get $cl_b $i] 0] - 0.8}] [expr {-$trunk + 1.5}] 1.6
    }
    set trunk_top [expr {$cl_y0 + ($cl_rows + 0.5) * $cl_py + 2.4}]
    foreach {net x} [list VOUTP $trunk VOUTN [expr {-$trunk}]] {
        set ty [dict get $track_y $net]
        vwire metal5 $x $ty $trunk_top 3.0
        via4 $x $ty
        via3 [expr {$x + ($x < 0 ? 1.2 : -1.2)}] $ty
        hwire metal4 $ty $x [expr {$x + ($x < 0 ? 1.2 : -1.2)}] 1.6
        dict set extra $net $x
    }

    # one ground: the load array's bottom plate ties to VSSA at both sides
    set ground [expr {$trunk - 4.0}]
    set plate_y [expr {$cl_y0 - $s / 2.0 + 2.0}]
    foreach x [list $ground [expr {-$ground}]] {
        vwire metal4 $x [dict get $track_y VSSA] $plate_y 1.0
        via3 $x [dict get $track_y VSSA]
        via3 $x $plate_y
        hwire metal3 $plate_y $x [expr {$x < 0 ? $cl_left : -$cl_left}] 1.0
        dict lappend extra VSSA $x
    }

    # channel tracks
    dict for {net xs} $extra {
        lassign [dict get $track_span $net] lo hi
        foreach x $xs {set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}]}
        dict set track_span $net [list $lo $hi]
    }
    dict for {net span} $track_span {
        lassign $span lo hi
        set width [expr {$net in {xp xn sp sn} ? 0.3 : 0.5}]
        hwire metal3 [dict get $track_y $net] [expr {$lo - 0.3}] [expr {$hi + 0.3}] $width
    }

    # Tracks share a slot where their spans leave 2 um between them. X and the shifter
    # inputs keep the slots beside them free, since every femtofarad there lowers the chip weighting.
    if {$pass eq "plan"} {
        set slot [dict create]
        foreach net $tracks {
            lassign [dict get $track_span $net] lo hi
            for {set k 0} {1} {incr k} {
                set free 1
                dict for {other k_other} $slot {
                    lassign [dict get $track_span $other] lo_other hi_other
                    set apart [expr {$net in {xp xn sp sn} || $other in {xp xn sp sn} ? 1 : 0}]
                    if {abs($k_other - $k) <= $apart && $lo < $hi_other + 2.0 && $lo_other < $hi + 2.0} {set free 0}
                }
                if {$free} break
            }
            dict set slot $net $k
        }
        set slots [expr {[tcl::mathfunc::max {*}[dict values $slot]] + 1}]
        puts "slots $slots: $slot"
        puts "spans: $track_span"
        continue
    }

    # ports on metal, in the schematic's order, and the inner nets for probes
    set ports {VINP VINN VCM VOUTP VOUTN VBP p1 p1b p2 p2b ps psb pe peb p3 p3b p4 p4b pr prb VDDA VSSA}
    set index 1
    foreach net $ports {
        if {[dict exists $track_y $net]} {
            set y [dict get $track_y $net]
            set x [lindex [dict get $track_span $net] 0]
            set layer metal3
        } else {
            set y [dict get $phase_y $net]
            set x [dict get $phase_x $net]
            set layer metal2
        }
        box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
        label $net c $layer
        port make $index
        incr index
    }
    foreach net {xp xn yp yn sp sn lp ln} {
        set y [dict get $track_y $net]
        set x [lindex [dict get $track_span $net] 0]
        box [um $x] [um [expr {$y - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.1}]]
        label $net c metal3
    }
}

select top cell
drc check
drc catchup
puts "drc count: [drc list count total]"
foreach {why boxes} [drc listall why] {puts "drc: $why [llength $boxes] [lrange $boxes 0 5]"}
gds write $out/core.gds
quit -noprompt
