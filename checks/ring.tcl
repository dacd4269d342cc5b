# Guard ring closure check

namespace eval ringcheck {
    variable layers {
        psub  {diffusion {psubdiff psubdiffcont} metal1 {metal1 psubdiffcont via1}}
        nwell {diffusion {nsubdiff nsubdiffcont} metal1 {metal1 nsubdiffcont via1}}
    }
}

# Read every rect line of a .mag file; a rect line that does not parse is an error
proc ringcheck::mag_rects {path} {
    if {![file readable $path]} {
        error "no layout $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {![string match "magic*" $text]} {
        error "$path is not a Magic layout"
    }
    set scale [expr {[regexp -line {^magscale 1 2$} $text] ? 1 : 2}]
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[string match "rect *" $line]} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                error "garbled line in $path: $line"
            }
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    return $rects
}

# Count the pieces of a union of boxes and the holes it closes, on a grid
# made of the boxes' own edges. Pieces join only along an edge, never at a
# corner, so a ring broken down to a point contact counts as open.
# Returns {pieces holes hole_boxes}.
proc ringcheck::topology {boxes} {
    if {[llength $boxes] == 0} {
        return {0 0 {}}
    }
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # Add one empty column and row all round, so the outside is connected
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark covered grid cells
    array set covered {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set i1 [lsearch -exact -integer $xs $x1]
        set i2 [lsearch -exact -integer $xs $x2]
        set j1 [lsearch -exact -integer $ys $y1]
        set j2 [lsearch -exact -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    # Flood each kind of grid cell
    array set seen {}
    set pieces 0
    set holes 0
    set hole_boxes {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[info exists seen($i,$j)]} {
                continue
            }
            set kind [info exists covered($i,$j)]
            set region [ringcheck::flood $i $j $kind $columns $rows covered seen]
            if {$kind} {
                incr pieces
            } elseif {![dict get $region outside]} {
                incr holes
                lassign [dict get $region cells] i1 j1 i2 j2
                lappend hole_boxes [list [lindex $xs $i1] [lindex $ys $j1] \
                    [lindex $xs [expr {$i2 + 1}]] [lindex $ys [expr {$j2 + 1}]]]
            }
        }
    }
    return [list $pieces $holes $hole_boxes]
}

proc ringcheck::flood {i j kind columns rows coveredName seenName} {
    upvar 1 $coveredName covered $seenName seen
    set stack [list [list $i $j]]
    set seen($i,$j) 1
    set outside 0
    lassign [list $i $j $i $j] i1 j1 i2 j2
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] a b
        set stack [lrange $stack 0 end-1]
        if {$a == 0 || $b == 0 || $a == $columns - 1 || $b == $rows - 1} {
            set outside 1
        }
        set i1 [expr {min($i1, $a)}]
        set j1 [expr {min($j1, $b)}]
        set i2 [expr {max($i2, $a)}]
        set j2 [expr {max($j2, $b)}]
        foreach {da db} {1 0 -1 0 0 1 0 -1} {
            set na [expr {$a + $da}]
            set nb [expr {$b + $db}]
            if {$na < 0 || $nb < 0 || $na >= $columns || $nb >= $rows} {
                continue
            }
            if {[info exists seen($na,$nb)] || [info exists covered($na,$nb)] != $kind} {
                continue
            }
            set seen($na,$nb) 1
            lappend stack [list $na $nb]
        }
    }
    return [dict create outside $outside cells [list $i1 $j1 $i2 $j2]]
}

# Read a ring record written by leg::ring
proc ringcheck::read_record {path} {
    if {![file readable $path]} {
        error "no ring record $path"
    }
    set file [open $path]
    set record [dict create cells {}]
    foreach line [split [string trim [read $file]] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        switch -- [lindex $line 0] {
            kind {
                dict set record kind [lindex $line 1]
            }
            outer - inner {
                dict set record [lindex $line 0] [lrange $line 1 4]
            }
            cell {
                dict lappend record cells [lrange $line 1 5]
            }
            default {
                close $file
                error "garbled line in $path: $line"
            }
        }
    }
    close $file
    if {![dict exists $record kind] || [llength [dict get $record cells]] == 0} {
        error "ring record $path lacks its kind or its cells"
    }
    return $record
}

# Check one ring; returns a list of faults, empty when the ring is closed
proc ringcheck::check {name mag_path record_path} {
    variable layers
    set record [ringcheck::read_record $record_path]
    set kind [dict get $record kind]
    if {![dict exists $layers $kind]} {
        error "ring $name has unknown kind $kind"
    }
    set rects [ringcheck::mag_rects $mag_path]
    set faults {}
    dict for {family types} [dict get $layers $kind] {
        set boxes {}
        foreach type $types {
            if {[dict exists $rects $type]} {
                lappend boxes {*}[dict get $rects $type]
            }
        }
        lassign [ringcheck::topology $boxes] pieces holes hole_boxes
        if {$pieces != 1 || $holes != 1} {
            lappend faults "$family is open: $pieces pieces closing $holes holes"
            continue
        }

        # Each enclosed cell must lie inside the hole
        lassign [lindex $hole_boxes 0] hx1 hy1 hx2 hy2
        foreach cell [dict get $record cells] {
            lassign $cell cell_name x1 y1 x2 y2
            lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200)}}] x1 y1 x2 y2
            if {$x1 < $hx1 || $y1 < $hy1 || $x2 > $hx2 || $y2 > $hy2} {
                lappend faults "$family does not enclose $cell_name"
            }
        }
    }
    return $faults
}

# Check every ring of a build folder
proc ringcheck::main {build} {
    set records [lsort [glob -nocomplain -directory [file join $build ring] *.ring]]
    if {[llength $records] == 0} {
        puts "ring check: no ring record under $build/ring"
        return 2
    }
    set open 0
    foreach record $records {
        set name [file rootname [file tail $record]]
        if {[catch {ringcheck::check $name [file join $build mag $name.mag] $record} faults]} {
            puts "ring check: $name: cannot check: $faults"
            return 2
        }
        if {[llength $faults] == 0} {
            puts "ring check: $name: closed"
        } else {
            incr open
            foreach fault $faults {
                puts "ring check: $name: $fault"
            }
        }
    }
    return [expr {$open > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "ring.tcl"} {
    set build [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build"}]
    exit [ringcheck::main $build]
}
