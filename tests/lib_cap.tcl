# Test helpers for capacitor banks

# List what is wrong with a refused call, empty when nothing is
proc capbank_refusal {name pattern call} {
    set faults {}
    if {![catch {uplevel 1 $call} message]} {
        lappend faults "no error"
        set message ""
    } elseif {![string match $pattern $message]} {
        lappend faults "message \"$message\" does not match $pattern"
    }
    set lines [llength [split $message \n]]
    if {$lines > 1} {
        lappend faults "message spans $lines lines"
    }
    set left [glob -nocomplain -directory $::env(LEG_BUILD) -- */$name.*]
    if {[llength $left] > 0} {
        lappend faults "left [lsort $left]"
    }
    if {[cellname list exists $name] ni {0 {}}} {
        lappend faults "cell $name is still in Magic"
    }
    return $faults
}

# Centres of the cells placed in a saved .mag, as {x y} in file units
proc mag_placements {path} {
    set centres {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line \
                -> a b c d e f]} {
            lappend centres [list $c $f]
        }
    }
    if {[llength $centres] == 0} {
        error "$path places no cell"
    }
    return $centres
}

# Points whose mirror image through the middle of their bounding box is
# not among them
proc unmirrored {points} {
    set xs [lmap point $points {lindex $point 0}]
    set ys [lmap point $points {lindex $point 1}]
    set sum_x [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
    set sum_y [expr {[tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]}]
    set faults {}
    foreach point $points {
        lassign $point x y
        set mirror [list [expr {$sum_x - $x}] [expr {$sum_y - $y}]]
        if {$mirror ni $points} {
            lappend faults $point
        }
    }
    return $faults
}
