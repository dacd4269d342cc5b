# leg::pair

# Make an npn13G2 cell from the kit's PCell and read it into Magic
proc leg::npn13g2_unit {nx} {
    variable build
    variable root
    set cell npn13G2_nx$nx
    set folder [file join $build npn]
    file mkdir $folder
    set gds [file join $folder $cell.gds]
    set boxes [file join $folder $cell.boxes]

    set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    if {[catch {leg::klayout [list KLAYOUT_PATH=$klayout_path] -r [file join $root npn13g2.py] \
            -rd out=$gds -rd cell=$cell -rd nx=$nx} message]} {
        error "leg: npn13G2 PCell failed: $message"
    }

    # Terminal boxes, um to internal units
    set file [open $boxes]
    set terminals [dict create]
    foreach line [split [string trim [read $file]] \n] {
        set values [lassign $line name]
        dict set terminals $name [lmap value $values {leg::internal $value}]
    }
    close $file
    foreach name {collector base emitter ring} {
        if {![dict exists $terminals $name]} {
            error "leg: $boxes has no $name"
        }
    }

    # Keep the kit's layers exactly as drawn
    if {[cellname list exists $cell] in {0 {}}} {
        set here [cellname list window]
        gds readonly true
        gds read $gds
        load $here
        units internal
    }
    return [dict create cell $cell {*}$terminals]
}

# Sides of each position for a style
proc leg::pair_order {style} {
    return [dict get {abba {a b b a} abab {a b a b}} $style]
}

proc leg::pair {args} {
    set device [expr {[set at [lsearch -exact $args -dev]] >= 0 ? [lindex $args $at+1] : ""}]
    if {$device in {hv_nmos hv_pmos}} {
        set spec {
            {-dev {device npn13G2 hv_nmos hv_pmos} {}}
            {-style {choice abba abab} abba}
            {-w size {}}
            {-l size {}}
            {-dummies count 1}
        }
    } else {
        set spec {
            {-dev {device npn13G2 hv_nmos hv_pmos} {}}
            {-style {choice abba abab} abba}
            {-nx {choice 1 2 3 4 5 6 7 8 9 10} 1}
        }
    }
    set options [leg::parse leg::pair $spec $args]
    set name [dict get $options name]
    set order [leg::pair_order [dict get $options style]]
    set header [list "leg::pair $args"]

    if {$device eq "npn13G2"} {
        set nx [dict get $options nx]
        set ports {ca ba cb bb e sub}
        set lines {}
        set position 0
        foreach side $order {
            incr position
            lappend lines "XQ$position c$side b$side e sub npn13G2 Nx=$nx le=0.9u we=0.07u"
        }
        return [leg::guarded $name {
            leg::begin $name
            leg::npn_row $nx $order
            leg::finish $name $ports $lines $header
        }]
    }

    leg::check_minimum leg::pair $device $options
    set w [dict get $options w]
    set l [dict get $options l]
    set dummies [dict get $options dummies]
    set body [expr {$device eq "hv_pmos" ? "w" : "sub"}]
    set model [dict get $leg::devices $device]
    set slots [lrepeat $dummies dummy]
    foreach side $order {
        lappend slots [list d$side g$side s]
    }
    lappend slots {*}[lrepeat $dummies dummy]
    set ports [list da ga db gb s $body]
    set directions [dict create da inout db inout ga input gb input s inout $body inout]
    set lines {}
    set position 0
    foreach slot $slots {
        incr position
        if {$slot eq "dummy"} {
            lappend lines "XD$position $body $body $body $body $model w=${w}u l=${l}u ng=1"
        } else {
            lappend lines "XM$position [join $slot] $body $model w=${w}u l=${l}u ng=1"
        }
    }
    return [leg::guarded $name {
        leg::begin $name
        set row [leg::mos_row $device $w $l $slots {ga gb} {s da db} $body]
        leg::label_rails $row $ports $directions
        leg::finish $name $ports $lines $header
    }]
}

# Four npn13G2 in a row sharing their substrate rings
proc leg::npn_row {nx order} {
    set unit [leg::npn13g2_unit $nx]
    lassign [dict get $unit ring] rx1 ry1 rx2 ry2
    lassign [dict get $unit collector] cx1 cy1 cx2 cy2
    lassign [dict get $unit base] bx1 by1 bx2 by2
    lassign [dict get $unit emitter] ex1 ey1 ex2 ey2
    set ring 100
    set pitch [expr {$rx2 - $rx1 - $ring}]
    set rail_width 80
    set rail_pitch 160
    set gap 80
    set margin 120
    set count [llength $order]
    set shapes {}

    # Rails: collectors above, emitter through the middle, bases and substrate below
    set rails [dict create]
    dict set rails ca [list [expr {$ry2 + $gap}] [expr {$ry2 + $gap + $rail_width}]]
    dict set rails cb [list [expr {$ry2 + $gap + $rail_pitch}] [expr {$ry2 + $gap + $rail_pitch + $rail_width}]]
    set middle [expr {(($ey1 + $ey2) / 2 / 2) * 2}]
    dict set rails e [list [expr {$middle - $rail_width / 2}] [expr {$middle + $rail_width / 2}]]
    set index 0
    foreach net {ba bb sub} {
        set top [expr {$ry1 - $gap - $index * $rail_pitch}]
        dict set rails $net [list [expr {$top - $rail_width}] $top]
        incr index
    }

    # Via with a metal2 pad, then a stub to a rail
    set stub {{x y net} {
        upvar 1 shapes shapes rails rails
        lassign [dict get $rails $net] y1 y2
        lappend shapes [list via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]]
        lappend shapes [list metal2 [expr {$x - 40}] [expr {$y - 20}] [expr {$x + 40}] [expr {$y + 20}]]
        lappend shapes [list metal2 [expr {$x - 20}] [expr {min($y - 20, $y1)}] \
            [expr {$x + 20}] [expr {max($y + 20, $y2)}]]
        set rail_middle [expr {($y1 + $y2) / 2}]
        lappend shapes [list via2 [expr {$x - 20}] [expr {$rail_middle - 20}] \
            [expr {$x + 20}] [expr {$rail_middle + 20}]]
    }}

    # Place devices and wire collector, base and emitter
    set collector_y [expr {(($cy1 + $cy2) / 2 / 2) * 2}]
    set base_y [expr {(($by1 + $by2) / 2 / 2) * 2}]
    set places {}
    for {set slot 0} {$slot < $count} {incr slot} {
        set x [expr {($slot + 1) * $pitch}]
        set side [lindex $order $slot]
        lappend places $x
        apply $stub $x $collector_y c$side
        apply $stub $x $base_y b$side
        lappend shapes [list via2 [expr {$x - 20}] [expr {$middle - 20}] [expr {$x + 20}] [expr {$middle + 20}]]
    }

    # Substrate tie along the bottom side of the rings
    set tie_x1 [expr {$pitch + $rx1}]
    set tie_x2 [expr {$count * $pitch + $rx2}]
    set tie_y1 $ry1
    set tie_y2 [expr {$ry1 + $ring}]
    lappend shapes [list psd $tie_x1 $tie_y1 $tie_x2 $tie_y2]
    lappend shapes [list psc [expr {$tie_x1 + 34}] [expr {$tie_y1 + 34}] [expr {$tie_x2 - 34}] [expr {$tie_y2 - 34}]]
    lappend shapes [list metal1 $tie_x1 $tie_y1 $tie_x2 $tie_y2]
    set tie_x [expr {$pitch + ($rx1 + $bx1) / 2}]
    apply $stub $tie_x [expr {($tie_y1 + $tie_y2) / 2}] sub

    # Move to the origin and draw
    set outline [leg::bounds [list [list [expr {$pitch - $rx2 - 40}] $ry1 [expr {$count * $pitch + $rx2 + 40}] $ry2]]]
    set left [expr {[lindex $outline 0] - $margin}]
    set right [expr {[lindex $outline 2] + $margin}]
    set bottom [lindex [dict get $rails sub] 0]
    set dx [expr {-$left}]
    set dy [expr {-$bottom}]
    foreach x $places {
        box values 0 0 0 0
        getcell [dict get $unit cell] child 0 0 parent [expr {$x + $dx}] $dy
    }
    select clear
    foreach shape $shapes {
        leg::rect [lindex $shape 0] {*}[leg::shift [lrange $shape 1 4] $dx $dy]
    }
    set width [expr {$right - $left}]
    set directions {ca inout ba input cb inout bb input e inout sub inout}
    foreach net {ca ba cb bb e sub} {
        lassign [dict get $rails $net] y1 y2
        leg::rect metal3 0 [expr {$y1 + $dy}] $width [expr {$y2 + $dy}]
        leg::pin $net [dict get $directions $net] metal3 0 [expr {$y1 + $dy}] 80 [expr {$y2 + $dy}]
    }
}
