# Geometry in Magic internal units (5 nm)

proc leg::internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc leg::um {units} {
    return [expr {$units / 200.0}]
}

proc leg::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "leg: empty $layer box $x1 $y1 $x2 $y2"
    }
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Bounding box of a list of boxes
proc leg::bounds {boxes} {
    set first [lindex $boxes 0]
    lassign $first x1 y1 x2 y2
    foreach box [lrange $boxes 1 end] {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc leg::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Rectangles of a saved cell, in internal units, as a dict of layer -> boxes
proc leg::mag_rects {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set scale 2
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale 1 2} $line]} {
            set scale 1
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
    }
    return $rects
}
