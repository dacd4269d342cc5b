# leg::ring

# Read a ports file into a list of {name direction layer x1 y1 x2 y2}, um
proc leg::read_ports {path} {
    if {![file readable $path]} {
        error "leg: no ports file $path"
    }
    set file [open $path]
    set ports {}
    foreach line [split [string trim [read $file]] \n] {
        if {[llength $line] != 7 || ![string is double -strict [lindex $line 3]]} {
            close $file
            error "leg: garbled line in $path: $line"
        }
        lappend ports $line
    }
    close $file
    return $ports
}

# Load a built cell and return its bounding box in internal units
proc leg::cell_box {cell} {
    variable build
    set here [cellname list window]
    if {[cellname list exists $cell] in {0 {}}} {
        set path [file join $build mag $cell.mag]
        if {![file readable $path]} {
            error "leg: cell $cell is not built (no $path)"
        }
        path search [concat [path search] [list [file join $build mag]]]
    }
    load $cell
    units internal
    select top cell
    set bounds [box values]
    select clear
    load $here
    units internal
    return $bounds
}

proc leg::ring {args} {
    set options [leg::parse leg::ring {
        {-around cells {}}
        {-kind {choice psub nwell} psub}
    } $args]
    set name [dict get $options name]
    set around [dict get $options around]
    set kind [dict get $options kind]
    set net [dict get {psub sub nwell well} $kind]
    foreach cell $around {
        if {$cell eq $name || [llength [lsearch -all -exact $around $cell]] > 1} {
            error "leg::ring: -around names $cell twice or names the ring itself"
        }
    }

    # Ports of the enclosed cells; a substrate tie joins the ring of a psub kind
    set ports [list $net]
    set lines {}
    foreach cell $around {
        set cell_ports [leg::read_ports [file join $leg::build ports $cell.ports]]
        set pins {}
        foreach port $cell_ports {
            set port_name [lindex $port 0]
            if {$kind eq "psub" && $port_name eq "sub"} {
                lappend pins $net
            } else {
                lappend pins ${cell}_$port_name
                lappend ports ${cell}_$port_name
            }
        }
        lappend lines "X$cell [join $pins] $cell"
    }

    # Carry the enclosed cells' subcircuits, so that the schematic stands alone
    set definitions {}
    foreach cell $around {
        set file [open [file join $leg::build spice $cell.spice]]
        lappend definitions [string trim [read $file]]
        close $file
    }

    return [leg::guarded $name {
        leg::begin $name
        leg::ring_draw $name $around $kind $net
        leg::finish $name $ports $lines [list "leg::ring $args"] $definitions
    }]
}

proc leg::ring_draw {name around kind net} {
    variable build

    # Spacing, in 5 nm units
    set space 400
    set gap 300
    set width 100
    set inset 34
    set well 80

    # Place the cells in a row, bottoms aligned, inside the ring
    set x [expr {$gap + $width + ($kind eq "nwell" ? $well : 0)}]
    set y $x
    set boxes {}
    set places {}
    foreach cell $around {
        lassign [leg::cell_box $cell] x1 y1 x2 y2
        lappend places [list $cell [expr {$x - $x1}] [expr {$y - $y1}]]
        lappend boxes [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
        set x [expr {$x + $x2 - $x1 + $space}]
    }
    lassign [leg::bounds $boxes] ix1 iy1 ix2 iy2
    set inner [list [expr {$ix1 - $gap}] [expr {$iy1 - $gap}] [expr {$ix2 + $gap}] [expr {$iy2 + $gap}]]
    lassign $inner rx1 ry1 rx2 ry2
    set outer [list [expr {$rx1 - $width}] [expr {$ry1 - $width}] [expr {$rx2 + $width}] [expr {$ry2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2

    foreach place $places {
        lassign $place cell px py
        box values 0 0 0 0
        getcell $cell child 0 0 parent $px $py
    }
    select clear

    # Draw the four sides of diffusion, contacts and metal1
    if {$kind eq "psub"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set sides [list \
        [list $ox1 $oy1 $ox2 $ry1] \
        [list $ox1 $ry2 $ox2 $oy2] \
        [list $ox1 $oy1 $rx1 $oy2] \
        [list $rx2 $oy1 $ox2 $oy2]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        leg::rect $diffusion {*}$side
        leg::rect $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        leg::rect metal1 {*}$side
    }
    if {$kind eq "nwell"} {
        foreach side $sides {
            lassign $side x1 y1 x2 y2
            leg::rect nwell [expr {$x1 - $well}] [expr {$y1 - $well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        }
    }

    # Bring the ring to a metal2 pin at its lower left
    set pin_x [expr {$ox1 + $width / 2}]
    set pin_y [expr {$oy1 + $width / 2}]
    leg::rect via1 [expr {$pin_x - 20}] [expr {$pin_y - 20}] [expr {$pin_x + 20}] [expr {$pin_y + 20}]
    set pad [list [expr {$pin_x - 32}] [expr {$pin_y - 20}] [expr {$pin_x + 140}] [expr {$pin_y + 20}]]
    leg::rect metal2 {*}$pad
    leg::pin $net inout metal2 {*}$pad

    # Label the enclosed cells' ports in this cell
    foreach place $places {
        lassign $place cell px py
        foreach port [leg::read_ports [file join $build ports $cell.ports]] {
            lassign $port port_name direction layer x1 y1 x2 y2
            if {$kind eq "psub" && $port_name eq "sub"} {
                continue
            }
            leg::pin ${cell}_$port_name $direction $layer \
                [expr {[leg::internal $x1] + $px}] [expr {[leg::internal $y1] + $py}] \
                [expr {[leg::internal $x2] + $px}] [expr {[leg::internal $y2] + $py}]
        }
    }

    # Record the ring for the ring check
    file mkdir [file join $build ring]
    set record [open [file join $build ring $name.ring] w]
    puts $record "kind $kind"
    puts $record "outer [lmap value $outer {leg::um $value}]"
    puts $record "inner [lmap value $inner {leg::um $value}]"
    foreach cell $around box $boxes {
        puts $record "cell $cell [lmap value $box {leg::um $value}]"
    }
    close $record
}
