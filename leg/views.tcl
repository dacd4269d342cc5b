# Cell set-up and the three views

# Start an empty cell, dropping any earlier one of the same name
proc leg::begin {name} {
    variable ports
    set ports {}
    if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne ""} {
        leg::forget $name
    }
    cellname create $name
    load $name
    units internal
}

# Remove a cell from memory and its views from the build folder
proc leg::forget {name} {
    catch {
        load [leg::scratch_cell]
        cellname delete $name -noprompt
    }
    foreach path [leg::view_paths $name] {
        file delete -force $path
    }
}

proc leg::scratch_cell {} {
    if {[cellname list exists leg_scratch] in {0 {}}} {
        cellname create leg_scratch
    }
    return leg_scratch
}

proc leg::view_paths {name} {
    variable build
    return [list \
        [file join $build mag $name.mag] \
        [file join $build gds $name.gds] \
        [file join $build spice $name.spice] \
        [file join $build ports $name.ports]]
}

# Run a drawing script; on any error leave nothing of the cell behind
proc leg::guarded {name script} {
    if {[catch {uplevel 1 $script} message options]} {
        leg::forget $name
        return -options $options $message
    }
    return $name
}

# Label a port on metal and record it for the ports file
proc leg::pin {name direction layer x1 y1 x2 y2} {
    variable ports
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0 0 0 0 c $layer
    port make [expr {[llength $ports] + 1}]
    set class [dict get {input input output output inout bidirectional} $direction]
    port $name class $class
    lappend ports [list $name $direction $layer $x1 $y1 $x2 $y2]
}

# Every cell below and including a cell
proc leg::hierarchy {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        foreach below [leg::hierarchy $child] {
            if {$below ni $cells} {
                lappend cells $below
            }
        }
    }
    return $cells
}

# Write layout (mag and gds), schematic and ports. Definitions are
# subcircuits of the cells used, written after the cell's own.
proc leg::finish {name subckt_ports lines header {definitions {}}} {
    variable build
    variable ports
    foreach folder {mag gds spice ports} {
        file mkdir [file join $build $folder]
    }

    # Check that every schematic port got a label
    set labelled [lmap port $ports {lindex $port 0}]
    foreach port $subckt_ports {
        if {$port ni $labelled} {
            error "$name: port $port of the schematic has no label in the layout"
        }
    }

    # Write layout
    load $name
    select top cell
    units internal
    foreach cell [leg::hierarchy $name] {
        load $cell
        cellname filepath $cell [file join $build mag]
        save
    }
    load $name
    gds write [file join $build gds $name.gds]

    # Write schematic
    set spice [open [file join $build spice $name.spice] w]
    puts $spice "* $name"
    foreach line $header {
        puts $spice "* $line"
    }
    puts $spice ".subckt $name [join $subckt_ports]"
    foreach line $lines {
        puts $spice $line
    }
    puts $spice ".ends $name"
    foreach definition $definitions {
        puts $spice "\n$definition"
    }
    close $spice

    # Write ports, in um
    set out [open [file join $build ports $name.ports] w]
    foreach port $ports {
        lassign $port port_name direction layer x1 y1 x2 y2
        puts $out [format "%s %s %s %.3f %.3f %.3f %.3f" $port_name $direction $layer \
            [leg::um $x1] [leg::um $y1] [leg::um $x2] [leg::um $y2]]
    }
    close $out
    return $name
}

# Draw a device with one of the kit's generators into a cell of its own,
# saved under build/mag so that its shapes can be read back. Returns the
# cell name and the path of its file.
proc leg::generate {generator args} {
    variable build

    # The generators misdraw contacts unless Magic works in microns
    units microns
    set cell [magic::gencell_makecell $generator {*}$args]
    set here [cellname list window]
    file mkdir [file join $build mag]
    load $cell
    cellname filepath $cell [file join $build mag]
    save
    load $here
    units internal
    return [list $cell [file join $build mag $cell.mag]]
}
