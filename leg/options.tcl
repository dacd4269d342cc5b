# Option parsing shared by every command

# Read "NAME -opt value ..." against a spec of {option kind default}.
# Kinds: device (one of a list), size (positive number), count (whole
# number >= 0), ratio (list of positive whole numbers), choice (one of a
# list), cells (list of names), flag (takes no value; 1 when given, else
# 0). A default of {} marks a required option, and a default of none an
# optional one that is left empty.
proc leg::parse {command spec words} {
    if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
        error "$command: a cell name is required as the first word"
    }
    set name [lindex $words 0]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name \"$name\" must be a letter followed by letters, digits or _"
    }

    # Collect the options
    set given [dict create]
    set known [lmap entry $spec {lindex $entry 0}]
    set flags [lmap entry $spec {
        if {[lindex $entry 1 0] ne "flag"} continue
        lindex $entry 0
    }]
    set rest [lrange $words 1 end]
    while {[llength $rest] > 0} {
        set option [lindex $rest 0]
        if {$option ni $known} {
            error "$command: unknown option \"$option\" (known: [join $known {, }])"
        }
        if {$option in $flags} {
            dict set given $option 1
            set rest [lrange $rest 1 end]
            continue
        }
        if {[llength $rest] < 2 || [lindex $rest 1] in $known} {
            error "$command: option $option needs a value"
        }
        dict set given $option [lindex $rest 1]
        set rest [lrange $rest 2 end]
    }

    # Check each value and fill defaults
    set options [dict create name $name]
    foreach entry $spec {
        lassign $entry option kind default
        if {[dict exists $given $option]} {
            set value [dict get $given $option]
        } elseif {$default eq "none"} {
            dict set options [string range $option 1 end] ""
            continue
        } elseif {$default eq {}} {
            error "$command: option $option is required"
        } else {
            set value $default
        }
        dict set options [string range $option 1 end] \
            [leg::check_value $command $option $kind $value]
    }
    return $options
}

proc leg::check_value {command option kind value} {
    set allowed [lrange $kind 1 end]
    switch -- [lindex $kind 0] {
        device {
            if {$value ni $allowed} {
                error "$command: $option $value is not a device of $leg::kit that this command draws ([join $allowed {, }])"
            }
        }
        choice {
            if {$value ni $allowed} {
                error "$command: $option must be one of [join $allowed {, }], not \"$value\""
            }
        }
        size {
            # Inf, NaN and overflow pass "string is double", so bound the value too
            if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                    || $number != $number || $number <= 0 || $number > 10000} {
                error "$command: $option must be a positive number of um up to 10000, not \"$value\""
            }
            # Sizes land on the 5 nm grid
            set grid [expr {round($value * 200.0)}]
            if {abs($grid - $value * 200.0) > 1e-6} {
                error "$command: $option $value is off the 0.005 um grid"
            }
        }
        count {
            if {![string is integer -strict $value] || $value < 0} {
                error "$command: $option must be a whole number of 0 or more, not \"$value\""
            }
        }
        ratio {
            if {[catch {llength $value} length] || $length == 0} {
                error "$command: $option must be a list of positive whole numbers, not \"$value\""
            }
            foreach part $value {
                if {![string is integer -strict $part] || $part <= 0} {
                    error "$command: $option must be a list of positive whole numbers, not \"$value\""
                }
            }
        }
        cells {
            if {[catch {llength $value} length] || $length == 0} {
                error "$command: $option must name at least one cell"
            }
        }
        flag {
            if {$value ni {0 1}} {
                error "$command: internal: flag $option holds \"$value\""
            }
        }
        default {
            error "$command: internal: unknown option kind [lindex $kind 0]"
        }
    }
    return $value
}

# Refuse a size under the kit's least drawn one
proc leg::check_minimum {command device options} {
    if {![dict exists $leg::minimum $device]} {
        return
    }
    dict for {key least} [dict get $leg::minimum $device] {
        if {[dict get $options $key] < $least} {
            error "$command: -$key [dict get $options $key] is under the least $device $key of $least um"
        }
    }
}
