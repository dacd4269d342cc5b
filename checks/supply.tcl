# Supply separation check

namespace eval supplycheck {}

# Return the labels on the net of one pin of a cell, from a flat copy
proc supplycheck::net_labels {cell pin} {
    set flat ${cell}_supply_flat
    load $cell
    if {[cellname list exists $flat] ni {0 {}}} {
        cellname delete $flat -noprompt
    }
    flatten $flat
    load $flat
    box values 0 0 0 0
    if {[catch {goto $pin}]} {
        error "cell $cell has no $pin pin"
    }
    select net
    set labels [lmap label [lindex [what -list] 1] {lindex $label 0}]
    select clear
    load $cell
    cellname delete $flat -noprompt
    return $labels
}

# Pins of a saved cell: labels that carry a port line
proc supplycheck::pins {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set pins {}
    set label ""
    foreach line $lines {
        if {[string match "flabel *" $line] || [string match "rlabel *" $line]} {
            set label [lindex $line end]
        } elseif {[string match "port *" $line] && $label ne ""} {
            lappend pins $label
        } else {
            set label ""
        }
    }
    return $pins
}

# Faults of one cell, empty when the two supplies are apart
proc supplycheck::check {cell path {first vdda} {second vddd}} {
    set pins [supplycheck::pins $path]
    foreach pin [list $first $second] {
        if {$pin ni $pins} {
            error "cell $cell has no $pin pin"
        }
    }
    set faults {}
    if {$second in [supplycheck::net_labels $cell $first]} {
        lappend faults "$first and $second are one net"
    }
    return $faults
}

# Check cells of a build folder: magic ... checks/supply.tcl BUILD CELL...
proc supplycheck::main {build cells} {
    if {[llength $cells] == 0} {
        puts "supply check: no cell given"
        return 2
    }
    path search [concat [path search] [list [file join $build mag]]]
    set failed 0
    foreach cell $cells {
        set path [file join $build mag $cell.mag]
        if {![file readable $path]} {
            puts "supply check: $cell: cannot check: no layout under $build/mag"
            return 2
        }
        if {[catch {supplycheck::check $cell $path} faults]} {
            puts "supply check: $cell: cannot check: $faults"
            return 2
        }
        if {[llength $faults] == 0} {
            puts "supply check: $cell: vdda and vddd are separate"
        } else {
            incr failed
            puts "supply check: $cell: [join $faults {; }]"
        }
    }
    return [expr {$failed > 0}]
}

set script_index [lsearch -glob $argv *supply.tcl]
if {$script_index >= 0} {
    set words [lrange $argv [expr {$script_index + 1}] end]
    if {[catch {supplycheck::main [lindex $words 0] [lrange $words 1 end]} status]} {
        puts "supply check: $status"
        exit 2
    }
    exit $status
}
