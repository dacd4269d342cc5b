# Window bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval window {
    # Runs in the order the deck writes them, each {point temperature},
    # the least count of switchings and of delay crossings each way, the
    # least swing of sb (V), and the band of the Vbe slope (V/K, falling)
    variable runs {{low -40} {high -40} {low 27} {high 27} {low 125} {high 125}}
    variable least_switchings 5
    variable least_crossings 5
    variable least_swing 1e-3
    variable vbe_slope {1e-3 2.5e-3}
    variable levels {vlevt vlev1 gd}
}

# Files window_<k>.dat of the run folder, one for every run and no others
proc window::files {folder} {
    variable runs
    return [measure::numbered_files $folder window run [llength $runs]]
}

# Start of the settled part of a run
proc window::settled_start {data} {
    set times [measure::column $data time]
    set first [lindex $times 0]
    return [expr {$first + $measure::settle * ([lindex $times end] - $first)}]
}

# Switchings of the switch pair, where ba - bb crosses zero, as a list of
# {time edge ctim direction previous} in time order, previous being the
# time of the switching before. At that instant the tail is split evenly,
# so ctim turns there, and its value is the threshold that the capacitor
# reaches, delay included. The direction of ctim is read from its value
# halfway back to the previous switching, not from its slope, because the
# slope there is close to zero.
proc window::switchings {data} {
    set times [measure::column $data time]
    set capacitor [measure::column $data ctim]
    set difference [lmap a [measure::column $data ba] b [measure::column $data bb] {
        expr {$a - $b}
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

# Thresholds, window and swing of one run. Returns a dict of up and down
# (V), window (V), high and low of sb (V), swing (V), ratio, tap_step (V),
# and the counts up_count and down_count.
proc window::measure_window {data} {
    variable least_switchings
    variable least_swing
    set path [dict get $data path]
    set times [measure::column $data time]
    set start [settled_start $data]

    # Keep switchings that end a half period begun after settling
    set settled {}
    foreach entry [switchings $data] {
        if {[lindex $entry 4] >= $start} {
            lappend settled $entry
        }
    }

    # Check that each edge of ba - bb meets ctim going one way only
    set directions [dict create]
    foreach entry $settled {
        lassign $entry time edge level direction
        if {[dict exists $directions $edge] && [dict get $directions $edge] ne $direction} {
            error [format "%s: ba - bb %ss with ctim going up and going down, at %.4f ns" \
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

    # Average sb and tap on the plateaus while ba - bb is positive and negative.
    # The swing is taken by its size, so either sense of sb gives one window.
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
    set swing [expr {abs($high - $low)}]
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

# Loop delay: from each zero crossing of ctim - tap after settling to the
# next zero crossing of ba - bb. The q_sw tail is split evenly when ba - bb
# crosses zero, so that instant is the turn of the capacitor ramp. Returns
# a dict of td (s, mean over both ways), up and down (s, mean each way),
# and up_count and down_count.
proc window::measure_delay {data} {
    variable least_crossings
    set path [dict get $data path]
    set times [measure::column $data time]
    set start [settled_start $data]
    set input [lmap capacitor [measure::column $data ctim] tap [measure::column $data tap] {
        expr {$capacitor - $tap}
    }]
    set drive [lmap a [measure::column $data ba] b [measure::column $data bb] {
        expr {$a - $b}
    }]

    # Crossings of ctim - tap after settling, each with its direction
    set crossings {}
    foreach edge {rise fall} direction {up down} {
        foreach time [measure::crossings $times $input 0.0 $edge] {
            if {$time >= $start} {
                lappend crossings [list $time $direction]
            }
        }
    }
    set crossings [lsort -real -index 0 $crossings]
    set replies [lsort -real [concat \
        [measure::crossings $times $drive 0.0 rise] \
        [measure::crossings $times $drive 0.0 fall]]]

    # Pair each crossing with the first reply after it. A reply must come
    # before the next crossing, except at the end of the run, where the
    # last crossing may have none.
    set delays [dict create up {} down {}]
    set index 0
    foreach entry $crossings {
        lassign $entry time direction
        set next [lindex $crossings $index+1 0]
        incr index
        set reply ""
        foreach candidate $replies {
            if {$candidate >= $time} {
                set reply $candidate
                break
            }
        }
        if {$next eq ""} {
            if {$reply eq ""} {
                break
            }
        } elseif {$reply eq "" || $reply >= $next} {
            error [format "%s: ba - bb does not cross zero between the crossings of ctim - tap\
                at %.4f ns and %.4f ns" $path [expr {$time * 1e9}] [expr {$next * 1e9}]]
        }
        dict lappend delays $direction [expr {$reply - $time}]
    }

    # Mean each way and over both
    lassign [lmap direction {up down} {llength [dict get $delays $direction]}] up_count down_count
    if {min($up_count, $down_count) < $least_crossings} {
        error "$path: crossings of ctim - tap after settling: $up_count going up and\
            $down_count going down, at least $least_crossings each way are needed; lengthen the transient"
    }
    set result [dict create up_count $up_count down_count $down_count]
    foreach direction {up down} {
        set values [dict get $delays $direction]
        dict set result $direction [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    set every [concat [dict get $delays up] [dict get $delays down]]
    dict set result td [expr {[tcl::mathop::+ {*}$every] / double([llength $every])}]
    return $result
}

# Peak-to-peak of a column over the settled part
proc window::peak_to_peak {data name} {
    set start [settled_start $data]
    set settled [lmap time [measure::column $data time] value [measure::column $data $name] {
        if {$time < $start} continue
        set value
    }]
    return [expr {[tcl::mathfunc::max {*}$settled] - [tcl::mathfunc::min {*}$settled]}]
}

# Mean Vbe over the settled part
proc window::vbe {data} {
    set times [measure::column $data time]
    return [measure::mean_between $times [measure::column $data vbe] \
        [settled_start $data] [lindex $times end]]
}

# Check that the Vbe of each point falls with temperature within the band,
# which shows that the temperature of each run took effect. Takes a dict
# of point -> list of {temperature vbe} in rising temperature.
proc window::check_vbe {vbes} {
    variable vbe_slope
    lassign $vbe_slope least most
    dict for {point pairs} $vbes {
        set slopes {}
        foreach first [lrange $pairs 0 end-1] second [lrange $pairs 1 end] {
            lassign $first cold cold_vbe
            lassign $second hot hot_vbe
            set slope [expr {($cold_vbe - $hot_vbe) / double($hot - $cold)}]
            if {$slope < $least || $slope > $most} {
                error [format "%s point: Vbe is %.4f V at %g C and %.4f V at %g C, falling by\
                    %.3f mV/K, outside %.3g to %.3g mV/K; check that each run sets its temperature" \
                    $point $cold_vbe $cold $hot_vbe $hot [expr {$slope * 1e3}] \
                    [expr {$least * 1e3}] [expr {$most * 1e3}]]
            }
            lappend slopes [format %.3f [expr {$slope * 1e3}]]
        }
        puts [format "window: %s point Vbe %s, falling by %s mV/K" $point \
            [join [lmap pair $pairs {format "%.4f V at %g C" {*}[lreverse $pair]}] ", "] \
            [join $slopes " and "]]
    }
}

# Figure name part of a run, such as low_m40
proc window::tag {point temperature} {
    return ${point}_[string map {- m} $temperature]
}

proc window::main {} {
    variable runs
    variable levels
    set folder [measure::run_folder]

    # Measure each run
    set figures {}
    set vbes [dict create]
    set greatest ""
    foreach path [files $folder] run $runs {
        lassign $run point temperature
        set name [tag $point $temperature]
        set data [measure::read_wrdata $path]
        set thresholds [measure_window $data]
        set delay [measure_delay $data]
        set ripples [lmap level $levels {peak_to_peak $data $level}]
        set dump [peak_to_peak $data dump]
        dict lappend vbes $point [list $temperature [vbe $data]]

        dict with thresholds {}
        puts [format "window: %s ctim switches going up at %.4f V and going down at %.4f V, %d and %d times" \
            $name $up $down $up_count $down_count]
        puts [format "window: %s sb high %.4f V low %.4f V, tap steps %.3f mV" \
            $name $high $low [expr {$tap_step * 1e3}]]
        puts [format "window: %s td %.1f ps going up and %.1f ps going down, %d and %d crossings" \
            $name [expr {[dict get $delay up] * 1e12}] [expr {[dict get $delay down] * 1e12}] \
            [dict get $delay up_count] [dict get $delay down_count]]
        lappend figures \
            vth_up_${name}_v [format %.4f $up] \
            vth_down_${name}_v [format %.4f $down] \
            window_${name}_mv [format %.3f [expr {$window * 1e3}]] \
            swing_${name}_mv [format %.2f [expr {$swing * 1e3}]] \
            ratio_$name [format %.4f $ratio]
        foreach level $levels ripple $ripples {
            lappend figures ripple_${level}_${name}_mv [format %.4f [expr {$ripple * 1e3}]]
            if {$greatest eq "" || $ripple > [lindex $greatest 0]} {
                set greatest [list $ripple $level $name]
            }
        }
        lappend figures \
            dump_swing_${name}_mv [format %.3f [expr {$dump * 1e3}]] \
            td_${name}_ps [format %.1f [expr {[dict get $delay td] * 1e12}]]
    }

    # Temperature of each run, then the greatest ripple of any level
    check_vbe $vbes
    lassign $greatest ripple level name
    puts "window: greatest ripple in $level of $name"
    lappend figures ripple_max_mv [format %.4f [expr {$ripple * 1e3}]]
    return $figures
}

# Print the figures only when every run was measured. Nothing runs when
# the tests source this file for its procedures.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[catch window::main figures]} {
    puts stderr "window_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
