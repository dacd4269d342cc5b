# Window bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval window {
    # Names of the points in the order the deck runs them, the least count
    # of switchings each way that a threshold is taken from, and the least
    # swing of sb (V) that a ratio is taken from
    variable points {low high}
    variable least_switchings 5
    variable least_swing 1e-3
}

# Files window_0.dat and window_1.dat of the run folder, and no others
proc window::files {folder} {
    variable points
    set found [glob -nocomplain -directory $folder -types f window_*.dat]
    if {[llength $found] == 0} {
        error "no window_*.dat in $folder"
    }
    set paths [dict create]
    foreach path $found {
        if {![regexp {^window_([0-9]+)\.dat$} [file tail $path] -> digits]} {
            error "[file tail $path] is not named window_<k>.dat"
        }
        scan $digits %d point
        if {[dict exists $paths $point]} {
            error "point $point is written twice"
        }
        dict set paths $point $path
    }
    set count [llength $points]
    for {set point 0} {$point < $count} {incr point} {
        if {![dict exists $paths $point]} {
            error "window_$point.dat is missing"
        }
    }
    if {[dict size $paths] != $count} {
        error "[dict size $paths] window points, the deck runs exactly $count"
    }
    return [lmap point [lsort -integer [dict keys $paths]] {dict get $paths $point}]
}

# Switchings of the comparator, where sb - sa crosses zero, as a list of
# {time edge ctim direction previous} in time order, previous being the
# time of the switching before. The direction of ctim is read from its
# value halfway back to the previous switching, not from its slope,
# because the switch pair reverses the capacitor current at the instant
# sb - sa crosses zero and the slope there is close to zero.
proc window::switchings {data} {
    set times [measure::column $data time]
    set capacitor [measure::column $data ctim]
    set difference [lmap a [measure::column $data sa] b [measure::column $data sb] {
        expr {$b - $a}
    }]

    # Merge the crossings of both edges in time order
    set edges {}
    foreach edge {rise fall} {
        foreach time [measure::crossings $times $difference 0.0 $edge] {
            lappend edges [list $time $edge]
        }
    }
    set edges [lsort -real -index 0 $edges]

    # Find the direction of ctim into each switching after the first
    set result {}
    set previous ""
    foreach entry $edges {
        lassign $entry time edge
        if {$previous ne ""} {
            set level [measure::value_at $times $capacitor $time]
            set before [measure::value_at $times $capacitor [expr {0.5 * ($previous + $time)}]]
            if {$level > $before} {
                set direction up
            } elseif {$level < $before} {
                set direction down
            } else {
                error [format "%s: ctim is level into the switching at %.4f ns" \
                    [dict get $data path] [expr {$time * 1e9}]]
            }
            lappend result [list $time $edge $level $direction $previous]
        }
        set previous $time
    }
    return $result
}

# Mean level of a column over the middle half of each plateau between
# switchings. Edges and their ringing are left out by time, not by sorting
# the samples, because the transient step crowds samples at the edges.
proc window::plateau {times values spans} {
    set levels {}
    foreach span $spans {
        lassign $span begin end
        set quarter [expr {0.25 * ($end - $begin)}]
        lappend levels [measure::mean_between $times $values \
            [expr {$begin + $quarter}] [expr {$end - $quarter}]]
    }
    return [expr {[tcl::mathop::+ {*}$levels] / double([llength $levels])}]
}

# Thresholds, window and swing of one point. Returns a dict of up and down
# (V), window (V), high and low of sb (V), swing (V), ratio, tap_step (V),
# and the counts up_count and down_count.
proc window::measure_point {data} {
    variable least_switchings
    variable least_swing
    set path [dict get $data path]
    set times [measure::column $data time]
    set first [lindex $times 0]
    set start [expr {$first + $measure::settle * ([lindex $times end] - $first)}]

    # Keep switchings that end a half period begun after settling
    set settled {}
    foreach entry [switchings $data] {
        if {[lindex $entry 4] >= $start} {
            lappend settled $entry
        }
    }

    # Check that each edge of sb - sa meets ctim going one way only
    set directions [dict create]
    foreach entry $settled {
        lassign $entry time edge level direction
        if {[dict exists $directions $edge] && [dict get $directions $edge] ne $direction} {
            error [format "%s: sb - sa %ss with ctim going up and going down, at %.4f ns" \
                $path $edge [expr {$time * 1e9}]]
        }
        dict set directions $edge $direction
    }

    # Average ctim at the switchings each way
    set result [dict create]
    foreach direction {up down} {
        set levels [lmap entry $settled {
            if {[lindex $entry 3] ne $direction} continue
            lindex $entry 2
        }]
        set count [llength $levels]
        if {$count < $least_switchings} {
            error "$path: $count switchings with ctim going $direction after settling,\
                $least_switchings are needed; lengthen the transient"
        }
        dict set result $direction [expr {[tcl::mathop::+ {*}$levels] / double($count)}]
        dict set result ${direction}_count $count
    }
    dict set result window [expr {[dict get $result up] - [dict get $result down]}]

    # Average sb and tap on their plateaus, sb being high while sb - sa is positive
    set high_spans {}
    set low_spans {}
    foreach entry $settled {
        lassign $entry time edge level direction previous
        if {$edge eq "fall"} {
            lappend high_spans [list $previous $time]
        } else {
            lappend low_spans [list $previous $time]
        }
    }
    foreach name {sb tap} {
        set values [measure::column $data $name]
        set plateaus($name) [list [plateau $times $values $high_spans] \
            [plateau $times $values $low_spans]]
    }
    lassign $plateaus(sb) high low
    set swing [expr {$high - $low}]
    if {$swing < $least_swing} {
        error [format "%s: sb is %.4f V while high and %.4f V while low, a swing of %.4g mV,\
            at least %.4g mV is needed" $path $high $low [expr {$swing * 1e3}] [expr {$least_swing * 1e3}]]
    }
    dict set result high $high
    dict set result low $low
    dict set result swing $swing
    dict set result ratio [expr {[dict get $result window] / $swing}]
    dict set result tap_step [expr {[lindex $plateaus(tap) 0] - [lindex $plateaus(tap) 1]}]
    return $result
}

proc window::main {} {
    variable points
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set figures {}
    foreach path [files $::env(SIGNOFF_DIR)] name $points {
        set point [measure_point [measure::read_wrdata $path]]
        dict with point {}
        puts [format "window: %s point ctim switches going up at %.4f V and going down at %.4f V, %d and %d times" \
            $name $up $down $up_count $down_count]
        puts [format "window: %s point sb high %.4f V low %.4f V, tap steps %.3f mV" \
            $name $high $low [expr {$tap_step * 1e3}]]
        lappend figures \
            vth_up_${name}_v [format %.4f $up] \
            vth_down_${name}_v [format %.4f $down] \
            window_${name}_mv [format %.3f [expr {$window * 1e3}]] \
            swing_${name}_mv [format %.2f [expr {$swing * 1e3}]] \
            ratio_$name [format %.4f $ratio]
    }
    return $figures
}

# Print the figures only when both points were measured
if {[catch window::main figures]} {
    puts stderr "window_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
