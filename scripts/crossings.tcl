# Crossing table

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/crossings.toml
    variable limits signoff/vco.limits.toml

    # Columns of the table, each {bench figure}
    variable columns {
        {tune f_low_mhz} {tune f_high_mhz} {tune nonlin_pct} {tune duty_min_pct}
        {tune duty_max_pct} {tune idd_max_ma} {tune vce_max_v}
        {startup cycles} {startup vce_max_v}
    }
}

# Tables [[kind]] of a TOML file as a list of dicts. Only the forms these
# files use are read (one key = value a line, arrays on one line), and
# any other line is an error.
proc crossings::read_tables {path kind} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set tables {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {$name eq $kind}]
            set table [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line]} {
            if {$inside} {
                lappend tables $table
            }
            set inside 0
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "$path:$number: line does not parse: $line"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $value -> string]} {
            set value $string
        } elseif {[regexp {^([-+]?[0-9][0-9_.eE+-]*|true|false)\s*(?:#.*)?$} $value -> bare]} {
            set value [string map {_ ""} $bare]
            if {$value ni {true false} && ![string is double -strict $value]} {
                error "$path:$number: \"$bare\" is not a number"
            }
        } elseif {![regexp {^[\[{].*[\]}]\s*(?:#.*)?$} $value]} {
            error "$path:$number: value of $key does not parse: $value"
        }
        if {$inside} {
            if {[dict exists $table $key]} {
                error "$path:$number: $key is given twice"
            }
            dict set table $key $value
        }
    }
    if {$inside} {
        lappend tables $table
    }
    return $tables
}

# Least and greatest value that the specification allows for a figure,
# each empty where no row bounds it
proc crossings::limit {rows figure} {
    variable limits
    set found 0
    set least ""
    set greatest ""
    foreach row $rows {
        if {![dict exists $row figure] || [dict get $row figure] ne $figure} {
            continue
        }
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            continue
        }
        set found 1
        if {[dict exists $row min]} {
            set value [dict get $row min]
            if {$least eq "" || $value > $least} {
                set least $value
            }
        }
        if {[dict exists $row max]} {
            set value [dict get $row max]
            if {$greatest eq "" || $value < $greatest} {
                set greatest $value
            }
        }
    }
    if {!$found || ($least eq "" && $greatest eq "")} {
        error "$limits has no limit for $figure"
    }
    return [list $least $greatest]
}

# A value misses its limit when it lies outside it. As in sign-off, a
# negative value does not meet a max that stands alone.
proc crossings::misses {value least greatest} {
    if {$least ne "" && $value < $least} {
        return 1
    }
    if {$greatest ne "" && $value > $greatest} {
        return 1
    }
    return [expr {$least eq "" && $value < 0}]
}

# Figures printed by the post script of one run, name -> value as printed
proc crossings::figures {folder bench crossing} {
    set run [file join $folder ${bench}_$crossing]
    if {![file isdirectory $run]} {
        error "$run is missing, the $bench run at $crossing did not start"
    }
    set path [file join $run spec $bench $crossing post.log]
    if {![file isfile $path]} {
        error "$path is missing, the $bench run at $crossing did not finish (see $run.log)"
    }
    return [read_figures $path]
}

# Lines "name = value" of a post.log, name -> value as printed
proc crossings::read_figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name = $value is not a number"
        }
        if {[dict exists $figures $name]} {
            error "$path: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Commit of the tree, marked where it differs from the commit
proc crossings::commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root --no-optional-locks status --porcelain] ne ""} {
        append commit " + changes"
    }
    return $commit
}

proc crossings::bound {least greatest} {
    set parts {}
    if {$least ne ""} {
        lappend parts "at least $least"
    }
    if {$greatest ne ""} {
        lappend parts "at most $greatest"
    }
    return [join $parts ", "]
}

# Table row of one corner: its name and settings, then each value, in
# bold with "miss" where it misses its bound. Returns {row misses}.
proc crossings::row {name corner config values bounds} {
    set cells [list $name]
    foreach key {process hbt res cap temp vdd} {
        if {![dict exists $corner $key]} {
            error "corner $name of $config has no $key"
        }
        lappend cells [dict get $corner $key]
    }
    set marks 0
    foreach value $values bound $bounds {
        if {[misses $value {*}$bound]} {
            lappend cells "**$value** miss"
            incr marks
        } else {
            lappend cells $value
        }
    }
    return [list "| [join $cells " | "] |" $marks]
}

# Head of a table of corners: header and limit rows
proc crossings::head {first names bounds} {
    set header [list $first process hbt res cap "temp (C)" "vdd (V)" {*}$names]
    set text "| [join $header " | "] |\n"
    append text "|[string repeat ---| [llength $header]]\n"
    append text "| limit | | | | | | | [join [lmap bound $bounds {bound {*}$bound}] " | "] |\n"
    return $text
}

# Corners of configuration files under the root, name -> [[corner]] table
proc crossings::corners {configs} {
    variable root
    set found [dict create]
    foreach config $configs {
        foreach corner [read_tables [file join $root $config] corner] {
            dict set found [dict get $corner name] $corner
        }
    }
    return $found
}

# Write a table whole, so that a failed run leaves none half written
proc crossings::write_table {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc crossings::main {argv} {
    variable root
    variable config
    variable limits
    variable columns
    if {[llength $argv] < 2} {
        error "usage: tclsh scripts/crossings.tcl FOLDER CROSSING ..."
    }
    set crossing_names [lassign $argv folder]
    set table_path [file join $folder table.md]

    # Remove the old table, so that a failed run leaves none behind
    file delete $table_path

    # Read the corners and the limits
    set corners [corners [list $config]]
    set rows [read_tables [file join $root $limits] spec]
    set bounds {}
    foreach column $columns {
        lappend bounds [limit $rows [join $column .]]
    }

    # Read every run before writing anything
    set lines {}
    set missed 0
    foreach crossing $crossing_names {
        if {![dict exists $corners $crossing]} {
            error "$crossing is not a corner of $config"
        }
        set read [dict create]
        foreach bench [lsort -unique [lmap column $columns {lindex $column 0}]] {
            dict set read $bench [figures $folder $bench $crossing]
        }
        set values {}
        foreach column $columns {
            lassign $column bench name
            if {![dict exists $read $bench $name]} {
                error "[file join $folder ${bench}_$crossing spec $bench $crossing post.log] has no figure $name"
            }
            lappend values [dict get $read $bench $name]
        }
        lassign [row $crossing [dict get $corners $crossing] $config $values $bounds] line marks
        puts "crossings: $crossing read, [expr {$marks == 0 ? "no" : $marks}]\
            [expr {$marks == 1 ? "figure misses" : "figures miss"}] the specification"
        incr missed $marks
        lappend lines $line
    }

    # Header, limits and one row a crossing
    set text [head crossing [lmap column $columns {join $column .}] $bounds]
    append text "[join $lines \n]\n\n"
    append text "A figure in bold misses the limit of the specification.\n"
    append text "Commit [commit]. Each run is `signoff sim $config BENCH --schematic\
        --corner CROSSING --out $folder/BENCH_CROSSING`, started by `make crossings`.\n"

    write_table $table_path $text
    puts "crossings: wrote $table_path, [llength $crossing_names] crossings, $missed figures missed"
}

# Nothing runs when the tests source this file for its procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[catch {crossings::main $argv} message]} {
    puts stderr "crossings: $message"
    exit 1
}
