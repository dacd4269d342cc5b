# Corner table of the long tune form

set corners_scripts [file dirname [file normalize [info script]]]
source [file join $corners_scripts crossings.tcl]
source [file join [file dirname $corners_scripts] benches measure.tcl]

namespace eval corners {
    variable root [file dirname $::corners_scripts]
    variable configs {signoff/vco.limits.toml signoff/corners.toml}
    variable limits signoff/vco.limits.toml
    variable points 17

    # Figures of every point
    variable printed {vctrl_v f_mhz duty_pct idd_ma vce_max_v}

    # Columns of the table, each {name figure of the specification}
    variable columns {
        {f_low_mhz tune.f_low_mhz} {f_high_mhz tune.f_high_mhz} {nonlin_pct tune.nonlin_pct}
        {duty_min_pct tune.duty_min_pct} {duty_max_pct tune.duty_max_pct}
        {idd_max_ma tune.idd_max_ma} {vce_max_v tune.vce_max_v}
    }
}

# Figures of every point of one corner, in order of vctrl
proc corners::points {folder corner} {
    variable points
    variable printed
    set run [file join $folder $corner]
    if {![file isdirectory $run]} {
        error "$run is missing, the runs at $corner did not start"
    }
    set paths [glob -nocomplain -types f [file join $run spec point ${corner}_vcin_* post.log]]
    if {[llength $paths] != $points} {
        error "$corner has [llength $paths] points that finished, $points are needed (see $run.log)"
    }
    set found {}
    foreach path $paths {
        set figures [crossings::read_figures $path]
        foreach name $printed {
            if {![dict exists $figures $name]} {
                error "$path has no figure $name"
            }
        }
        lappend found $figures
    }
    return [lsort -real -command {apply {{a b} {
        expr {[dict get $a vctrl_v] < [dict get $b vctrl_v] ? -1 : 1}
    }}} $found]
}

# The figures of the tune bench from the points of one corner
proc corners::summary {corner found} {
    set controls [lmap point $found {dict get $point vctrl_v}]
    set frequencies [lmap point $found {dict get $point f_mhz}]
    set duties [lmap point $found {dict get $point duty_pct}]

    # Points must be equally spaced
    set count [llength $controls]
    set step [expr {([lindex $controls end] - [lindex $controls 0]) / ($count - 1)}]
    set index 0
    foreach control $controls {
        set expected [expr {[lindex $controls 0] + $index * $step}]
        if {$step <= 0 || abs($control - $expected) > 0.01 * $step} {
            error [format "%s: point %d at %s V, equal spacing puts it at %.5f V" \
                $corner $index $control $expected]
        }
        incr index
    }

    set fit [measure::nonlinearity $controls $frequencies]
    return [dict create \
        f_low_mhz [format %.4f [lindex $frequencies 0]] \
        f_high_mhz [format %.4f [lindex $frequencies end]] \
        nonlin_pct [format %.4f [dict get $fit pct]] \
        duty_min_pct [format %.4f [tcl::mathfunc::min {*}$duties]] \
        duty_max_pct [format %.4f [tcl::mathfunc::max {*}$duties]] \
        idd_max_ma [format %.5f [tcl::mathfunc::max {*}[lmap point $found {dict get $point idd_ma}]]] \
        vce_max_v [format %.4f [tcl::mathfunc::max {*}[lmap point $found {dict get $point vce_max_v}]]] \
        controls $controls \
        frequencies $frequencies]
}

proc corners::main {argv} {
    variable root
    variable configs
    variable limits
    variable columns
    if {[llength $argv] < 2} {
        error "usage: tclsh scripts/corners.tcl FOLDER CORNER ..."
    }
    set names [lassign $argv folder]
    set table_path [file join $folder table.md]
    file delete $table_path

    # Read the corners and the limits
    set known [crossings::corners $configs]
    set rows [crossings::read_tables [file join $root $limits] spec]
    set bounds [lmap column $columns {crossings::limit $rows [lindex $column 1]}]

    # Read every corner before writing anything
    set lines {}
    set frequency_lines {}
    set missed 0
    set controls {}
    foreach name $names {
        if {![dict exists $known $name]} {
            error "$name is not a corner of [join $configs " or "]"
        }
        set corner [dict get $known $name]
        set summary [summary $name [points $folder $name]]
        if {$controls eq ""} {
            set controls [dict get $summary controls]
        }
        foreach control [dict get $summary controls] first $controls {
            if {abs($control - $first) > 1e-3} {
                error "$name is run at other control voltages than [lindex $names 0]\
                    ($control V against $first V)"
            }
        }
        set values [lmap column $columns {dict get $summary [lindex $column 0]}]
        lassign [crossings::row $name $corner [join $configs " or "] $values $bounds] line marks
        puts "corners: $name read, $marks [expr {$marks == 1 ? "figure misses" : "figures miss"}]\
            the specification"
        incr missed $marks
        lappend lines $line
        lappend frequency_lines "| $name | [join [dict get $summary frequencies] " | "] |"
    }

    # Figures of each corner, then f at each point
    set text [crossings::head corner [lmap column $columns {lindex $column 0}] $bounds]
    append text "[join $lines \n]\n\n"
    append text "| f (MHz) at vctrl (V) | [join $controls " | "] |\n"
    append text "|[string repeat ---| [expr {[llength $controls] + 1}]]\n"
    append text "[join $frequency_lines \n]\n\n"
    append text "A figure in bold misses the limit of the specification.\n"
    append text "Commit [crossings::commit]. Each corner is `signoff sim signoff/corners.toml point\
        --schematic --corner CORNER --at vcin=... -j 1 --out $folder/CORNER`, started by `make corners`.\n"

    crossings::write_table $table_path $text
    puts "corners: wrote $table_path, [llength $names] corners, $missed figures missed"
}

# Nothing runs when the tests source this file for its procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[catch {corners::main $argv} message]} {
    puts stderr "corners: $message"
    exit 1
}
