# Test helpers for resistor arrays

# Views of a cell that are left behind, and the cell if Magic still holds it
proc leftovers {name} {
    set left [lsort [glob -nocomplain -directory $::env(LEG_BUILD) -- */$name.*]]
    if {[cellname list exists $name] ni {0 {}}} {
        lappend left "cell $name"
    }
    return $left
}

# Number of two-pin devices on the one path from net start to net end. Each
# net on the way must join exactly two devices.
proc series_chain {path start end} {
    set touching [dict create]
    set pins [dict create]
    foreach instance [spice_instances $path] {
        set name [lindex $instance 0]
        set ends [lrange [lindex $instance 1] 0 1]
        dict set pins $name $ends
        foreach net [lsort -unique $ends] {
            dict lappend touching $net $name
        }
    }
    set count 0
    set net $start
    set from ""
    while {$net ne $end} {
        if {![dict exists $touching $net]} {
            error "$path: no device on net $net"
        }
        set joined [dict get $touching $net]
        if {$from ne "" && [llength $joined] != 2} {
            error "$path: net $net joins [llength $joined] devices, not 2"
        }
        set next [lsearch -all -inline -not -exact $joined $from]
        if {[llength $next] != 1} {
            error "$path: net $net leads on to [llength $next] devices, not 1"
        }
        set from [lindex $next 0]
        incr count
        lassign [dict get $pins $from] first second
        set net [expr {$first eq $net ? $second : $first}]
        if {$count > [dict size $pins]} {
            error "$path: the path from $start loops"
        }
    }
    return $count
}

# GDS with layers

# Polygons of one layer of a structure, flattened, in um. Only placements
# without rotation, reflection, magnification or arrays are taken, and any
# other placement is an error.
proc gds_layer_polygons {path cell layer datatype} {
    lassign [gds_read $path] structures unit
    if {![dict exists $structures $cell]} {
        error "$path: no structure $cell"
    }

    # Take only boundaries, and placements with no turn, reflection, scale
    # or array
    dict for {name structure} $structures {
        if {[dict get $structure paths] > 0} {
            error "$path: $name holds a path, which this reader does not take"
        }
        foreach reference [dict get $structure references] {
            lassign $reference child flags magnification angle columns rows points
            if {$flags != 0 || $magnification != 1.0 || $angle != 0.0 || [llength $points] != 2} {
                error "$path: $name places $child turned, reflected, scaled or arrayed"
            }
        }
    }
    return [lmap points [gds_flatten $structures $cell $layer $datatype 0 0] {
        lmap value $points {expr {$value * $unit}}
    }]
}

proc gds_flatten {structures cell layer datatype dx dy} {
    set found {}
    foreach polygon [dict get $structures $cell polygons] {
        lassign $polygon shape_layer shape_datatype points
        if {$shape_layer == $layer && $shape_datatype == $datatype} {
            lappend found [lmap {x y} $points {list [expr {$x + $dx}] [expr {$y + $dy}]}]
        }
    }
    foreach reference [dict get $structures $cell references] {
        lassign $reference child - - - - - origin
        lassign $origin x y
        if {![dict exists $structures $child]} {
            error "structure $cell places $child, which the file does not hold"
        }
        lappend found {*}[gds_flatten $structures $child $layer $datatype \
            [expr {$dx + $x}] [expr {$dy + $y}]]
    }
    return [lmap points $found {concat {*}$points}]
}

proc polygon_bbox {points} {
    set xs [lmap {x y} $points {set x}]
    set ys [lmap {x y} $points {set y}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Whether a point lies inside a polygon (even-odd rule; the edge itself is
# not meant to be asked about)
proc inside_polygon {x y points} {
    set inside 0
    set count [expr {[llength $points] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {($index + 1) % $count}]
        set x1 [lindex $points [expr {2 * $index}]]
        set y1 [lindex $points [expr {2 * $index + 1}]]
        set x2 [lindex $points [expr {2 * $next}]]
        set y2 [lindex $points [expr {2 * $next + 1}]]
        if {($y1 > $y) != ($y2 > $y)} {
            set cross [expr {$x1 + ($y - $y1) * ($x2 - $x1) / double($y2 - $y1)}]
            if {$x < $cross} {
                set inside [expr {!$inside}]
            }
        }
    }
    return $inside
}

# Bodies (PolyRes, 128/0) of a cell whose poly with its contact heads (5/0)
# is not enclosed by EXTBlock (111/0) by margin um, checked at the corners
# of the grown box and at the middle. Each entry is the body's box.
proc bodies_outside_extblock {path cell margin} {
    set bodies [gds_layer_polygons $path $cell 128 0]
    set heads [lmap points [gds_layer_polygons $path $cell 5 0] {polygon_bbox $points}]
    set blocks [gds_layer_polygons $path $cell 111 0]
    if {[llength $bodies] == 0} {
        error "$path: $cell holds no PolyRes body"
    }
    set faults {}
    foreach points $bodies {
        lassign [polygon_bbox $points] x1 y1 x2 y2
        set boxes [list [list $x1 $y1 $x2 $y2]]
        foreach head $heads {
            lassign $head a b c d
            if {$a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1} {
                lappend boxes $head
            }
        }
        lassign [leg::bounds $boxes] left bottom right top
        set probes [list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]
        foreach x [list [expr {$left - $margin}] [expr {$right + $margin}]] {
            foreach y [list [expr {$bottom - $margin}] [expr {$top + $margin}]] {
                lappend probes $x $y
            }
        }
        foreach {x y} $probes {
            set covered 0
            foreach block $blocks {
                if {[inside_polygon $x $y $block]} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                lappend faults [list $x1 $y1 $x2 $y2]
                break
            }
        }
    }
    return $faults
}

# Run the EXTBlock step on a file; returns its exit status and output
proc run_extblock {path} {
    set script [file join $::leg::root extblock.py]
    set status [catch {leg::klayout {} -r $script -rd gds=$path} output]
    return [list $status $output]
}
