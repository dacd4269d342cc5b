# One row of unit MOS devices with rails above and below

# Generate a unit device with the kit's generator and read its shapes
proc leg::mos_unit {device w l} {
    variable mos_units
    set generator sg13g2::[dict get $leg::devices $device]

    # Reuse a unit drawn earlier in this session; drawing it again would
    # leave the cells that use it with an out-of-date timestamp
    set key [list $device $w $l]
    if {[info exists mos_units($key)]
            && [cellname list exists [dict get $mos_units($key) cell]] ni {0 {}}} {
        return $mos_units($key)
    }

    lassign [leg::generate $generator w $w l $l nf 1 topc 1 botc 0 guard 0 doports 0] cell path
    set rects [leg::mag_rects $path]

    # Sort metal2 pieces into source, drain and gate pad
    set half [expr {[leg::internal $l] / 4}]
    set source {}
    set drain {}
    set gate {}
    foreach layer {metal2 via1} {
        if {![dict exists $rects $layer]} {
            continue
        }
        foreach box [dict get $rects $layer] {
            lassign $box x1 y1 x2 y2
            set center [expr {($x1 + $x2) / 2.0}]
            if {$center < -$half} {
                lappend source $box
            } elseif {$center > $half} {
                lappend drain $box
            } else {
                lappend gate $box
            }
        }
    }
    if {[llength $source] == 0 || [llength $drain] == 0 || [llength $gate] == 0} {
        error "leg: $cell from $generator lacks metal2 on source, drain or gate"
    }

    set diffusion {}
    set metal1 {}
    set all {}
    dict for {layer boxes} $rects {
        if {[regexp {diff|mos$} $layer]} {
            lappend diffusion {*}$boxes
        }
        if {$layer in {metal1 via1 polycont}} {
            lappend metal1 {*}$boxes
        }
        lappend all {*}$boxes
    }
    set mos_units($key) [dict create cell $cell \
        source [leg::bounds $source] drain [leg::bounds $drain] gate [leg::bounds $gate] \
        diffusion [leg::bounds $diffusion] metal1 [leg::bounds $metal1] outline [leg::bounds $all]]
    return $mos_units($key)
}

# Turn a unit's boxes upside down, as getcell with orientation v places it
proc leg::flip_unit {unit} {
    foreach key {source drain gate diffusion metal1 outline} {
        lassign [dict get $unit $key] x1 y1 x2 y2
        dict set unit $key [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    }
    return $unit
}

# Draw one or two rows into the current cell, with their rails.
#   slots      one entry a device, left to right: {drain gate source} or "dummy"
#   gate_nets  rails above the row, nearest first
#   rail_nets  rails below the row, nearest first; the body rail goes last
#   body       well or substrate net, which also holds every dummy
#   cascode    optional dict for a second row of series devices above the
#              first, upside down: l, gate (its gate rail), slots, rails (above
#              it, nearest first) and straps (nets with a rail below and above,
#              joined at the right end)
proc leg::mos_row {device w l slots gate_nets rail_nets body {cascode {}}} {
    set unit [leg::mos_unit $device $w $l]
    lassign [dict get $unit diffusion] dx1 dy1 dx2 dy2
    set widest [expr {$dx2 - $dx1}]
    if {$cascode ne ""} {
        set upper [leg::flip_unit [leg::mos_unit $device $w [dict get $cascode l]]]
        lassign [dict get $upper diffusion] ux1 uy1 ux2 uy2
        set widest [expr {max($widest, $ux2 - $ux1)}]
    }

    # Spacing, in 5 nm units
    set rail_width 80
    set rail_pitch 160
    set gap 80
    set stub_half 20
    set tap_height 72
    set well_margin 124
    set margin 80
    set pitch [expr {(($widest + 120 + 3) / 4) * 4}]
    set count [llength $slots]
    set right_x [expr {$count * $pitch + $pitch / 2}]

    set shapes {}
    set places {}
    set rail_y [dict create]

    # Stack rails upwards or downwards from a level
    set stack {{nets from direction} {
        upvar 1 rail_y rail_y rail_width rail_width rail_pitch rail_pitch
        set index 0
        foreach net $nets {
            if {$direction > 0} {
                set bottom [expr {$from + $index * $rail_pitch}]
                dict set rail_y $net [list $bottom [expr {$bottom + $rail_width}]]
            } else {
                set top [expr {$from - $index * $rail_pitch}]
                dict set rail_y $net [list [expr {$top - $rail_width}] $top]
            }
            incr index
        }
        if {$index == 0} {
            return $from
        }
        return [expr {$from + $direction * ($index * $rail_pitch - ($rail_pitch - $rail_width))}]
    }}

    # Run a metal2 stub from height from_y to a rail, with a via2 there
    set stub {{x1 x2 from_y net} {
        upvar 1 shapes shapes rail_y rail_y
        lassign [dict get $rail_y $net] y1 y2
        lappend shapes [list metal2 $x1 [expr {min($from_y, $y1)}] $x2 [expr {max($from_y, $y2)}]]
        set center [expr {($x1 + $x2) / 2}]
        set middle [expr {($y1 + $y2) / 2}]
        lappend shapes [list via2 [expr {$center - 20}] [expr {$middle - 20}] \
            [expr {$center + 20}] [expr {$middle + 20}]]
    }}

    # Wire one device of a row; stubs leave towards side (-1 down, +1 up)
    set wire {{unit x y nets side} {
        upvar 1 shapes shapes rail_y rail_y stub stub
        lassign [leg::shift [dict get $unit source] $x $y] sx1 sy1 sx2 sy2
        lassign [leg::shift [dict get $unit drain] $x $y] ex1 ey1 ex2 ey2
        lassign [leg::shift [dict get $unit gate] $x $y] gx1 gy1 gx2 gy2
        set source_end [expr {$side < 0 ? $sy1 + 20 : $sy2 - 20}]
        set drain_end [expr {$side < 0 ? $ey1 + 20 : $ey2 - 20}]
        set gate_end [expr {$side < 0 ? $gy2 - 20 : $gy1 + 20}]
        if {[lindex $nets 0] eq "dummy"} {
            # Tie gate, drain and source on metal1 across the gate end
            lassign [leg::shift [dict get $unit diffusion] $x $y] dx1 dy1 dx2 dy2
            lassign [leg::shift [dict get $unit metal1] $x $y] mx1 my1 mx2 my2
            if {$side < 0} {
                lappend shapes [list metal1 $dx1 [expr {$dy2 - 60}] $dx2 $my2]
            } else {
                lappend shapes [list metal1 $dx1 $my1 $dx2 [expr {$dy1 + 60}]]
            }
            if {[lindex $nets 1] ne ""} {
                apply $stub $sx1 $sx2 $source_end [lindex $nets 1]
            }

            # Lengthen the lone gate pad, which is under the Metal2 least area at short L
            set x_middle [expr {($gx1 + $gx2) / 2}]
            set reach [expr {$gate_end - $side * 100}]
            lappend shapes [list metal2 [expr {$x_middle - 20}] [expr {min($gate_end, $reach)}] \
                [expr {$x_middle + 20}] [expr {max($gate_end, $reach)}]]
            return
        }
        lassign $nets drain_net gate_net source_net
        apply $stub $sx1 $sx2 $source_end $source_net
        apply $stub $ex1 $ex2 $drain_end $drain_net
        set x_middle [expr {($gx1 + $gx2) / 2}]
        apply $stub [expr {$x_middle - 20}] [expr {$x_middle + 20}] $gate_end $gate_net
    }}

    # Lower row: rails below, gate rail above
    # A second tap runs under the lower row, so that no part of a tall row
    # lies more than 20 um from a tie (LU.b)
    set lower_tap_y2 [expr {$dy1 - 120}]
    set lower_tap_y1 [expr {$lower_tap_y2 - $tap_height}]
    set low_y [expr {min([lindex [dict get $unit source] 1], [lindex [dict get $unit drain] 1], $lower_tap_y1) - $gap}]
    apply $stack [concat $rail_nets [list $body]] $low_y -1
    set high_y [apply $stack $gate_nets [expr {[lindex [dict get $unit gate] 3] + $gap}] 1]
    for {set slot 0} {$slot < $count} {incr slot} {
        set x [expr {($slot + 1) * $pitch}]
        lappend places [list [dict get $unit cell] $x 0 0]
        set nets [lindex $slots $slot]
        if {$nets eq "dummy"} {
            set nets [list dummy $body]
        }
        apply $wire $unit $x 0 $nets -1
    }
    set well_y1 [expr {min([lindex [dict get $unit outline] 1], $lower_tap_y1 - $well_margin)}]
    set well_x2 [expr {$count * $pitch + [lindex [dict get $unit outline] 2]}]

    # Upper row, upside down: gate rail below it, rails above it
    # A net with rails below and above keeps the name NET/upper for its upper one
    if {$cascode ne ""} {
        set straps [dict get $cascode straps]
        set upper_name {{net} {
            upvar 1 straps straps
            expr {$net in $straps ? "$net/upper" : $net}
        }}
        set high_y [apply $stack [list [dict get $cascode gate]] [expr {$high_y + $rail_pitch - $rail_width}] 1]
        set row_y [expr {$high_y + $gap - [lindex [dict get $upper gate] 1]}]
        set top_y [expr {$row_y + max([lindex [dict get $upper source] 3], [lindex [dict get $upper drain] 3]) + $gap}]
        set high_y [apply $stack [lmap net [dict get $cascode rails] {apply $upper_name $net}] $top_y 1]
        set dummies {}
        for {set slot 0} {$slot < $count} {incr slot} {
            set x [expr {($slot + 1) * $pitch}]
            lappend places [list [dict get $upper cell] $x $row_y 1]
            set nets [lindex [dict get $cascode slots] $slot]
            if {$nets eq "dummy"} {
                lappend dummies [leg::shift [dict get $upper source] $x $row_y]
                set nets [list dummy ""]
            } else {
                set nets [lmap net $nets {apply $upper_name $net}]
            }
            apply $wire $upper $x $row_y $nets 1
        }

        # Join each lower rail to its twin above, past the last device
        set strap_x $right_x
        foreach net $straps {
            lassign [dict get $rail_y $net] y1 y2
            set lower_middle [expr {($y1 + $y2) / 2}]
            apply $stub [expr {$strap_x - 20}] [expr {$strap_x + 20}] [expr {$lower_middle - 32}] $net/upper
            lappend shapes [list via2 [expr {$strap_x - 20}] [expr {$lower_middle - 20}] \
                [expr {$strap_x + 20}] [expr {$lower_middle + 20}]]
            set strap_x [expr {$strap_x + $rail_pitch}]
        }
        set well_x2 [expr {max($well_x2, $strap_x)}]
    }

    # Well or substrate tap on top, tied to the body rail at the left
    set tap_x1 [expr {-$stub_half - 40}]
    set tap_x2 [expr {$count * $pitch + $dx2}]
    set tap_y1 [expr {$high_y + $gap}]
    set tap_y2 [expr {$tap_y1 + $tap_height}]
    if {$device eq "hv_pmos"} {
        set tap_diffusion hvnsd
        set tap_contact hvnsc
    } else {
        set tap_diffusion hvpsd
        set tap_contact hvpsc
    }

    # Draw a tap from y1 to y2 across the row, with a via1 onto the body stub
    # at the left; returns its middle height
    set tap {{y1 y2} {
        upvar 1 shapes shapes tap_diffusion tap_diffusion tap_contact tap_contact \
            tap_x1 tap_x1 tap_x2 tap_x2 stub_half stub_half
        lappend shapes [list $tap_diffusion $tap_x1 $y1 $tap_x2 $y2]
        lappend shapes [list $tap_contact [expr {$tap_x1 + 20}] [expr {$y1 + 20}] \
            [expr {$tap_x2 - 20}] [expr {$y2 - 20}]]
        lappend shapes [list metal1 $tap_x1 $y1 $tap_x2 $y2]
        set middle [expr {($y1 + $y2) / 2}]
        lappend shapes [list via1 -$stub_half [expr {$middle - 20}] $stub_half [expr {$middle + 20}]]
        return $middle
    }}
    set tap_middle [apply $tap $tap_y1 $tap_y2]
    apply $stub -$stub_half $stub_half [expr {$tap_middle + 32}] $body
    apply $tap $lower_tap_y1 $lower_tap_y2

    # With two rows, a third tap runs between them, so that the inner ends of
    # tall rows also lie within 20 um of a tie (LU.b). It sits halfway
    # between the outlines of the two rows, under the gate rails. Dummies of
    # the upper row reach the top tap with a via1 instead of a rail.
    if {$cascode ne ""} {
        set inner_low [lindex [dict get $unit outline] 3]
        set inner_high [expr {$row_y + [lindex [dict get $upper outline] 1]}]
        if {$inner_high - $inner_low < $tap_height + 2 * $gap} {
            error "leg: no room for a tap between the rows ([expr {$inner_high - $inner_low}] of [expr {$tap_height + 2 * $gap}] grid units)"
        }
        set inner_y1 [expr {(($inner_low + $inner_high - $tap_height) / 2 / 2) * 2}]
        apply $tap $inner_y1 [expr {$inner_y1 + $tap_height}]
        foreach source $dummies {
            lassign $source sx1 sy1 sx2 sy2
            lappend shapes [list metal2 $sx1 [expr {$sy2 - 20}] $sx2 [expr {$tap_middle + 32}]]
            set center [expr {($sx1 + $sx2) / 2}]
            lappend shapes [list via1 [expr {$center - 20}] [expr {$tap_middle - 20}] \
                [expr {$center + 20}] [expr {$tap_middle + 20}]]
        }
    }

    # One well over everything
    set left [expr {min($tap_x1 - $well_margin, $pitch + [lindex [dict get $unit outline] 0])}]
    set right [expr {max($tap_x2 + $well_margin, $well_x2)}]
    if {$device eq "hv_pmos"} {
        lappend shapes [list nwell $left $well_y1 $right [expr {$tap_y2 + $well_margin}]]
    }

    # Move everything so that the cell starts at the origin
    set left [expr {$left - $margin}]
    set right [expr {$right + $margin}]
    set bottom [lindex [dict get $rail_y $body] 0]
    set dx [expr {-$left}]
    set dy [expr {-$bottom}]
    foreach place $places {
        lassign $place cell x y flipped
        box values 0 0 0 0
        if {$flipped} {
            getcell $cell v child 0 0 parent [expr {$x + $dx}] [expr {$y + $dy}]
        } else {
            getcell $cell child 0 0 parent [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    select clear
    foreach shape $shapes {
        leg::rect [lindex $shape 0] {*}[leg::shift [lrange $shape 1 4] $dx $dy]
    }

    # Rails across the whole cell
    set width [expr {$right - $left}]
    dict for {net span} $rail_y {
        lassign $span y1 y2
        leg::rect metal3 0 [expr {$y1 + $dy}] $width [expr {$y2 + $dy}]
    }
    return [dict create width $width rails $rail_y dy $dy]
}

# Label the rails named in order
proc leg::label_rails {row nets directions} {
    set dy [dict get $row dy]
    foreach net $nets {
        lassign [dict get $row rails $net] y1 y2
        leg::pin $net [dict get $directions $net] metal3 0 [expr {$y1 + $dy}] 80 [expr {$y2 + $dy}]
    }
}
