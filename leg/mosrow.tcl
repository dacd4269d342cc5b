# One row of unit MOS devices with rails above and below

# Generate a unit device with the kit's generator and read its shapes
proc leg::mos_unit {device w l} {
    variable build
    set generator sg13g2::[dict get $leg::devices $device]

    # The generators misdraw contacts unless Magic works in microns
    units microns
    set cell [magic::gencell_makecell $generator \
        w $w l $l nf 1 topc 1 botc 0 guard 0 doports 0]

    # Save it so that its shapes can be read back
    set here [cellname list window]
    file mkdir [file join $build mag]
    set path [file join $build mag $cell.mag]
    load $cell
    cellname filepath $cell [file join $build mag]
    save
    load $here
    units internal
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
    return [dict create cell $cell \
        source [leg::bounds $source] drain [leg::bounds $drain] gate [leg::bounds $gate] \
        diffusion [leg::bounds $diffusion] metal1 [leg::bounds $metal1] outline [leg::bounds $all]]
}

# Draw a row into the current cell and label its rails.
#   slots      one entry a device, left to right: {drain gate source} or "dummy"
#   gate_nets  rails above the row, nearest first
#   rail_nets  rails below the row, nearest first; the body rail goes last
#   body       well or substrate net, which also holds every dummy
proc leg::mos_row {device w l slots gate_nets rail_nets body} {
    set unit [leg::mos_unit $device $w $l]
    set source [dict get $unit source]
    set drain [dict get $unit drain]
    set gate [dict get $unit gate]
    set diffusion [dict get $unit diffusion]
    set outline [dict get $unit outline]

    # Spacing, in 5 nm units
    set rail_width 80
    set rail_pitch 160
    set gap 80
    set stub_half 20
    set tap_height 72
    set well_margin 124
    set margin 80
    lassign $diffusion dx1 dy1 dx2 dy2
    set pitch [expr {(($dx2 - $dx1 + 120 + 3) / 4) * 4}]
    set count [llength $slots]

    set shapes {}
    set places {}

    # Rails below and above
    set below [concat $rail_nets [list $body]]
    set low_y [expr {min([lindex $source 1], [lindex $drain 1]) - $gap}]
    set rail_y [dict create]
    set index 0
    foreach net $below {
        set top [expr {$low_y - $index * $rail_pitch}]
        dict set rail_y $net [list [expr {$top - $rail_width}] $top]
        incr index
    }
    set high_y [lindex $gate 3]
    set index 0
    foreach net $gate_nets {
        set bottom [expr {[lindex $gate 3] + $gap + $index * $rail_pitch}]
        set high_y [expr {$bottom + $rail_width}]
        dict set rail_y $net [list $bottom $high_y]
        incr index
    }

    # Drop a metal2 stub from x1..x2 at height from_y to a rail, with a via2 there
    set stub {{x1 x2 from_y net} {
        upvar 1 shapes shapes rail_y rail_y
        lassign [dict get $rail_y $net] y1 y2
        set bottom [expr {min($from_y, $y1)}]
        set top [expr {max($from_y, $y2)}]
        lappend shapes [list metal2 $x1 $bottom $x2 $top]
        set center [expr {($x1 + $x2) / 2}]
        set middle [expr {($y1 + $y2) / 2}]
        lappend shapes [list via2 [expr {$center - 20}] [expr {$middle - 20}] \
            [expr {$center + 20}] [expr {$middle + 20}]]
    }}

    # Place devices and wire each terminal to its rail
    for {set slot 0} {$slot < $count} {incr slot} {
        set x [expr {($slot + 1) * $pitch}]
        lappend places [list [dict get $unit cell] $x 0]
        set nets [lindex $slots $slot]
        lassign $source sx1 sy1 sx2 sy2
        lassign $drain ex1 ey1 ex2 ey2
        if {$nets eq "dummy"} {
            lassign [dict get $unit metal1] mx1 my1 mx2 my2
            lappend shapes [list metal1 [expr {$x + $dx1}] [expr {$dy2 - 60}] [expr {$x + $dx2}] $my2]
            apply $stub [expr {$x + $sx1}] [expr {$x + $sx2}] [expr {$sy1 + 20}] $body
            continue
        }
        lassign $nets drain_net gate_net source_net
        apply $stub [expr {$x + $sx1}] [expr {$x + $sx2}] [expr {$sy1 + 20}] $source_net
        apply $stub [expr {$x + $ex1}] [expr {$x + $ex2}] [expr {$ey1 + 20}] $drain_net
        apply $stub [expr {$x - $stub_half}] [expr {$x + $stub_half}] \
            [expr {[lindex $gate 3] - 20}] $gate_net
    }

    # Well or substrate tap above the gate rails, tied to the body rail at the left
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
    lappend shapes [list $tap_diffusion $tap_x1 $tap_y1 $tap_x2 $tap_y2]
    lappend shapes [list $tap_contact [expr {$tap_x1 + 20}] [expr {$tap_y1 + 20}] \
        [expr {$tap_x2 - 20}] [expr {$tap_y2 - 20}]]
    lappend shapes [list metal1 $tap_x1 $tap_y1 $tap_x2 $tap_y2]
    set tap_middle [expr {($tap_y1 + $tap_y2) / 2}]
    lappend shapes [list via1 -$stub_half [expr {$tap_middle - 20}] $stub_half [expr {$tap_middle + 20}]]
    apply $stub -$stub_half $stub_half [expr {$tap_middle + 32}] $body

    # One well over the whole row
    if {$device eq "hv_pmos"} {
        lappend shapes [list nwell \
            [expr {min($tap_x1 - $well_margin, $pitch + [lindex $outline 0])}] [lindex $outline 1] \
            [expr {max($tap_x2 + $well_margin, $count * $pitch + [lindex $outline 2])}] \
            [expr {$tap_y2 + $well_margin}]]
    }

    # Cell outline, then move everything so that it starts at the origin
    set left [expr {min($tap_x1 - $well_margin, $pitch + [lindex $outline 0]) - $margin}]
    set right [expr {max($tap_x2 + $well_margin, $count * $pitch + [lindex $outline 2]) + $margin}]
    set bottom [lindex [dict get $rail_y $body] 0]
    set dx [expr {-$left}]
    set dy [expr {-$bottom}]

    foreach place $places {
        lassign $place cell x y
        box values 0 0 0 0
        getcell $cell child 0 0 parent [expr {$x + $dx}] [expr {$y + $dy}]
    }
    select clear
    foreach shape $shapes {
        leg::rect [lindex $shape 0] {*}[leg::shift [lrange $shape 1 4] $dx $dy]
    }

    # Rails across the whole cell, each labelled at its left end
    set width [expr {$right - $left}]
    foreach net [concat $gate_nets $below] {
        lassign [dict get $rail_y $net] y1 y2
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
