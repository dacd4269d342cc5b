# leg::resarray

# Generate a unit rppd strip and read its shapes
proc leg::rppd_unit {w l} {
    # Bar contacts break CntB.h1, and the cell carries its own tie
    lassign [leg::generate sg13g2::rppd w $w l $l m 1 nx 1 bar 0 guard 0 doports 0] cell path
    set rects [leg::mag_rects $path]

    # Sort the head pads into top and bottom
    set top {}
    set bottom {}
    foreach layer {metal2 via1} {
        if {![dict exists $rects $layer]} {
            continue
        }
        foreach box [dict get $rects $layer] {
            if {[lindex $box 1] + [lindex $box 3] > 0} {
                lappend top $box
            } else {
                lappend bottom $box
            }
        }
    }
    if {[llength $top] == 0 || [llength $bottom] == 0 || ![dict exists $rects ppolyres]} {
        error "leg: $cell from sg13g2::rppd lacks a body or a metal2 pad on each head"
    }

    set all {}
    dict for {layer boxes} $rects {
        lappend all {*}$boxes
    }
    return [dict create cell $cell top [leg::bounds $top] bottom [leg::bounds $bottom] \
        body [leg::bounds [dict get $rects ppolyres]] outline [leg::bounds $all]]
}

# Chain of each group through its units, left to right. Returns for each
# slot {group first_net second_net first_side}: the unit runs from the head
# on first_side (top or bottom) to the other one.
proc leg::res_chains {order} {
    set chains [dict create]
    set slot 0
    foreach group $order {
        dict lappend chains $group $slot
        incr slot
    }
    set units [lrepeat [llength $order] {}]
    dict for {group slots} $chains {
        set number [expr {$group + 1}]
        set count [llength $slots]
        set side bottom
        set step 0
        foreach slot $slots {
            set from [expr {$step == 0 ? "r${number}a" : "r${number}_$step"}]
            incr step
            set to [expr {$step == $count ? "r${number}b" : "r${number}_$step"}]
            lset units $slot [list $group $from $to $side]
            set side [expr {$side eq "bottom" ? "top" : "bottom"}]
        }
    }
    return $units
}

# Put each link on the first track that is free over its span
proc leg::res_tracks {links} {
    set ends {}
    set tracks [dict create]
    foreach link [lsort -integer -index 0 $links] {
        lassign $link left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $left} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set tracks $left $track
    }
    return $tracks
}

proc leg::resarray {args} {
    set options [leg::parse leg::resarray {
        {-dev {device rppd} {}}
        {-w size 1}
        {-l size 4}
        {-units ratio {}}
        {-dummies count 1}
    } $args]
    set name [dict get $options name]
    set device [dict get $options dev]
    leg::check_minimum leg::resarray $device $options
    set w [dict get $options w]
    set l [dict get $options l]
    set ratio [dict get $options units]
    set dummies [dict get $options dummies]

    # Order as in leg::mirror: even halves mirrored to both ends, odd units
    # in the middle. {1 9} gives 2 2 2 2 1 2 2 2 2 2 and {2 3} gives 1 2 2 2 1.
    set order [leg::interleave $ratio]
    set chains [leg::res_chains $order]
    set slots [concat [lrepeat $dummies dummy] $chains [lrepeat $dummies dummy]]

    set ports {}
    for {set number 1} {$number <= [llength $ratio]} {incr number} {
        lappend ports r${number}a r${number}b
    }
    lappend ports sub

    # Schematic from the same slots
    set model [dict get $leg::devices $device]
    set lines {}
    set position 0
    foreach slot $slots {
        incr position
        if {$slot eq "dummy"} {
            lappend lines "XD$position sub sub sub $model w=${w}u l=${l}u"
        } else {
            lassign $slot group from to
            lappend lines "XR$position $from $to sub $model w=${w}u l=${l}u"
        }
    }

    return [leg::guarded $name {
        leg::begin $name
        leg::res_row $w $l $slots $ports
        leg::finish $name $ports $lines [list "leg::resarray $args"]
        leg::add_extblock [file join $leg::build gds $name.gds]
    }]
}

# Draw the strips, their links, the rails and the substrate tie
proc leg::res_row {w l slots ports} {
    set unit [leg::rppd_unit $w $l]
    lassign [dict get $unit body] bx1 by1 bx2 by2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    lassign [dict get $unit bottom] ux1 uy1 ux2 uy2
    lassign [dict get $unit outline] ox1 oy1 ox2 oy2

    # Spacing, in 5 nm units; strips at the generator's own 0.48 um
    set rail_width 80
    set rail_pitch 160
    set track_width 60
    set track_pitch 120
    set gap 80
    set stub_half 20
    set tap_height 72
    set margin 80
    set pitch [expr {$bx2 - $bx1 + 96}]
    set count [llength $slots]

    # Head of each port and the links of each side
    set heads [dict create]
    set links [dict create top {} bottom {}]
    set open [dict create]
    for {set slot 0} {$slot < $count} {incr slot} {
        set entry [lindex $slots $slot]
        if {$entry eq "dummy"} {
            continue
        }
        lassign $entry group from to side
        set other [expr {$side eq "bottom" ? "top" : "bottom"}]
        foreach net [list $from $to] end [list $side $other] {
            if {$net in $ports} {
                dict set heads $net [list $slot $end]
            } elseif {[dict exists $open $net]} {
                dict lappend links $end [list [dict get $open $net] $slot]
            } else {
                dict set open $net $slot
            }
        }
    }
    set tracks [dict create]
    foreach side {top bottom} {
        dict set tracks $side [leg::res_tracks [dict get $links $side]]
    }
    set depth [dict create top 0 bottom 0]
    foreach side {top bottom} {
        dict for {left track} [dict get $tracks $side] {
            dict set depth $side [expr {max([dict get $depth $side], $track + 1)}]
        }
    }

    # Rails: chain ends on the side of their head, sub outermost below
    set above {}
    set below {}
    foreach net $ports {
        if {$net eq "sub"} {
            continue
        }
        if {[lindex [dict get $heads $net] 1] eq "top"} {
            lappend above $net
        } else {
            lappend below $net
        }
    }
    lappend below sub

    set top_edge [expr {max($ty2, $oy2)}]
    set bottom_edge [expr {min($uy1, $oy1)}]
    set track_y [dict create]
    for {set track 0} {$track < [dict get $depth top]} {incr track} {
        set y1 [expr {$top_edge + $gap + $track * $track_pitch}]
        dict set track_y top $track [list $y1 [expr {$y1 + $track_width}]]
    }
    for {set track 0} {$track < [dict get $depth bottom]} {incr track} {
        set y2 [expr {$bottom_edge - $gap - $track * $track_pitch}]
        dict set track_y bottom $track [list [expr {$y2 - $track_width}] $y2]
    }
    set high_y [expr {$top_edge + [dict get $depth top] * $track_pitch}]
    set low_y [expr {$bottom_edge - [dict get $depth bottom] * $track_pitch}]

    # Substrate tie under the bottom tracks, far enough from the EXTBlock
    set tap_y2 [expr {$low_y - 2 * $gap}]
    set tap_y1 [expr {$tap_y2 - $tap_height}]

    set rail_y [dict create]
    set index 0
    foreach net $above {
        set y1 [expr {$high_y + $gap + $index * $rail_pitch}]
        dict set rail_y $net [list $y1 [expr {$y1 + $rail_width}]]
        incr index
    }
    set index 0
    foreach net $below {
        set y2 [expr {$tap_y1 - $gap - $index * $rail_pitch}]
        dict set rail_y $net [list [expr {$y2 - $rail_width}] $y2]
        incr index
    }

    set shapes {}
    set places {}

    # Metal2 from a height into a span, with a via in the span
    set stub {{x from_y y1 y2 via} {
        upvar 1 shapes shapes stub_half stub_half
        lappend shapes [list metal2 [expr {$x - $stub_half}] [expr {min($from_y, $y1)}] \
            [expr {$x + $stub_half}] [expr {max($from_y, $y2)}]]
        set middle [expr {($y1 + $y2) / 2}]
        lappend shapes [list $via [expr {$x - 20}] [expr {$middle - 20}] \
            [expr {$x + 20}] [expr {$middle + 20}]]
    }}
    set pad_y [dict create top [expr {($ty1 + $ty2) / 2}] bottom [expr {($uy1 + $uy2) / 2}]]

    # Place strips; dummies are tied head to head over the body and to sub
    for {set slot 0} {$slot < $count} {incr slot} {
        set x [expr {($slot + 1) * $pitch}]
        lappend places $x
        if {[lindex $slots $slot] eq "dummy"} {
            apply $stub $x [dict get $pad_y top] {*}[dict get $rail_y sub] via2
        }
    }

    # Ports from their heads to their rails
    dict for {net head} $heads {
        lassign $head slot side
        set x [expr {($slot + 1) * $pitch}]
        apply $stub $x [dict get $pad_y $side] {*}[dict get $rail_y $net] via2
    }

    # Links: metal2 up or down from each head, metal1 along a track
    foreach side {top bottom} {
        foreach link [dict get $links $side] {
            lassign $link left right
            set track [dict get $tracks $side $left]
            lassign [dict get $track_y $side $track] y1 y2
            foreach slot $link {
                apply $stub [expr {($slot + 1) * $pitch}] [dict get $pad_y $side] $y1 $y2 via1
            }
            lappend shapes [list metal1 [expr {($left + 1) * $pitch - $stub_half - 10}] $y1 \
                [expr {($right + 1) * $pitch + $stub_half + 10}] $y2]
        }
    }

    # Substrate tie across the row, joined to sub left of the strips
    set tie_x [expr {$pitch / 2 + $ox1}]
    set tap_x1 [expr {$tie_x - $stub_half - 40}]
    set tap_x2 [expr {$count * $pitch + $ox2}]
    lappend shapes [list psd $tap_x1 $tap_y1 $tap_x2 $tap_y2]
    lappend shapes [list psc [expr {$tap_x1 + 20}] [expr {$tap_y1 + 20}] \
        [expr {$tap_x2 - 20}] [expr {$tap_y2 - 20}]]
    lappend shapes [list metal1 $tap_x1 $tap_y1 $tap_x2 $tap_y2]
    set tap_middle [expr {($tap_y1 + $tap_y2) / 2}]
    lappend shapes [list via1 [expr {$tie_x - 20}] [expr {$tap_middle - 20}] \
        [expr {$tie_x + 20}] [expr {$tap_middle + 20}]]
    apply $stub $tie_x [expr {$tap_middle + 30}] {*}[dict get $rail_y sub] via2

    # Cell outline, then move everything so that it starts at the origin
    set left [expr {$tap_x1 - $margin}]
    set right [expr {$tap_x2 + $margin}]
    set dx [expr {-$left}]
    set dy [expr {-[lindex [dict get $rail_y sub] 0]}]

    foreach x $places {
        box values 0 0 0 0
        getcell [dict get $unit cell] child 0 0 parent [expr {$x + $dx}] $dy
    }
    select clear
    foreach shape $shapes {
        leg::rect [lindex $shape 0] {*}[leg::shift [lrange $shape 1 4] $dx $dy]
    }

    # Rails across the whole cell, each labelled at its left end
    set width [expr {$right - $left}]
    foreach net $ports {
        lassign [dict get $rail_y $net] y1 y2
        leg::rect metal3 0 [expr {$y1 + $dy}] $width [expr {$y2 + $dy}]
        leg::pin $net inout metal3 0 [expr {$y1 + $dy}] 80 [expr {$y2 + $dy}]
    }
    return $width
}

# Add the EXTBlock that Magic leaves out of rppd to a written GDS file
proc leg::add_extblock {path} {
    variable root
    if {[catch {leg::klayout {} -r [file join $root extblock.py] -rd gds=$path} message]} {
        error "leg: EXTBlock step failed on $path: [string map {\n { }} $message]"
    }
    return $path
}
