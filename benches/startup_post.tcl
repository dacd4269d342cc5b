# Startup bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval startup {
    # Window of the count (s)
    variable window_start 1.1e-6
    variable window_end 1.6e-6

    # Levels of a full swing as fractions of vddd
    variable low_fraction 0.1
    variable high_fraction 0.9

    # vddd counts as up once it is this close to its final value (V)
    variable supply_tolerance 1e-6
}

# Full-swing cycles of out over the whole run, each as {fall rise}. A cycle
# is a fall through 10 % of vddd followed by a rise through 90 % of vddd,
# with vddd taken at the same instant. Out must fall through 10 % again
# before the next rise counts, so ringing about either level adds no cycle.
# Where out falls through 10 % more than once before the rise, the last
# fall is the cycle's.
proc startup::cycles {times out supply} {
    variable low_fraction
    variable high_fraction
    set low [lmap level $out vdd $supply {expr {$level - $low_fraction * $vdd}}]
    set high [lmap level $out vdd $supply {expr {$level - $high_fraction * $vdd}}]

    # Merge both edges in time order
    set edges {}
    foreach time [measure::crossings $times $low 0.0 fall] {
        lappend edges [list $time fall]
    }
    foreach time [measure::crossings $times $high 0.0 rise] {
        lappend edges [list $time rise]
    }
    set edges [lsort -real -index 0 $edges]

    set found {}
    set fall ""
    foreach edge $edges {
        lassign $edge time kind
        if {$kind eq "fall"} {
            set fall $time
        } elseif {$fall ne ""} {
            lappend found [list $fall $time]
            set fall ""
        }
    }
    return $found
}

# First time vddd is within the tolerance of its value at the end
proc startup::supply_up {times supply} {
    variable supply_tolerance
    set final [lindex $supply end]
    foreach time $times vdd $supply {
        if {abs($vdd - $final) <= $supply_tolerance} {
            return $time
        }
    }
}

proc startup::main {} {
    variable window_start
    variable window_end
    set folder [measure::run_folder]
    set path [lindex [measure::numbered_files $folder startup run 1] 0]
    set data [measure::read_wrdata $path]
    set times [measure::column $data time]
    set out [measure::column $data out]
    set supply [measure::column $data vddd]
    set control [measure::column $data vctrl]
    set peak [measure::vce_max $data]

    # The run must cover the ramp and the whole window
    if {[lindex $times 0] != 0} {
        error [format "%s: the transient starts at %.4g ns, not at 0" $path \
            [expr {[lindex $times 0] * 1e9}]]
    }
    if {[lindex $times end] < $window_end} {
        error [format "%s: the transient ends at %.4f ns, before the window closes at %.1f ns" \
            $path [expr {[lindex $times end] * 1e9}] [expr {$window_end * 1e9}]]
    }
    if {[lindex $supply end] <= 0} {
        error "$path: vddd ends at [lindex $supply end] V"
    }
    set up [supply_up $times $supply]
    if {$up > $window_start} {
        error [format "%s: vddd reaches its final %.4f V only at %.4f ns, after the window opens" \
            $path [lindex $supply end] [expr {$up * 1e9}]]
    }
    puts [format "startup: vctrl %.4f V, vddd %.4f V from %.1f ns" \
        [measure::mean_between $times $control $window_start $window_end] \
        [lindex $supply end] [expr {$up * 1e9}]]

    # Count the cycles inside the window
    set all [cycles $times $out $supply]
    set counted [lmap cycle $all {
        lassign $cycle fall rise
        if {$fall < $window_start || $rise > $window_end} continue
        set cycle
    }]
    set count [llength $counted]
    if {$count == 0} {
        puts [format "startup: no full-swing cycle of out from %.1f ns to %.1f ns" \
            [expr {$window_start * 1e9}] [expr {$window_end * 1e9}]]
    } else {
        puts [format "startup: %d full-swing cycles of out, rising edges from %.4f ns to %.4f ns" \
            $count [expr {[lindex $counted 0 1] * 1e9}] [expr {[lindex $counted end 1] * 1e9}]]
    }
    if {$count >= 2} {
        set period [expr {([lindex $counted end 1] - [lindex $counted 0 1]) / ($count - 1)}]
        puts [format "startup: mean period %.4f ns, %.4f MHz" [expr {$period * 1e9}] \
            [expr {1e-6 / $period}]]
    }

    # Report the first full period after the supply is up
    set rises [lmap cycle $all {
        if {[lindex $cycle 1] < $up} continue
        lindex $cycle 1
    }]
    if {[llength $rises] >= 2} {
        lassign $rises first second
        puts [format "startup: first full period after the supply is up from %.4f ns to %.4f ns, %.4f ns long, ending %.4f ns after the supply is up" \
            [expr {$first * 1e9}] [expr {$second * 1e9}] [expr {($second - $first) * 1e9}] \
            [expr {($second - $up) * 1e9}]]
    } else {
        puts "startup: no full period after the supply is up"
    }
    lassign $peak vce column time
    puts [format "startup: greatest V_CE in %s at %.4f ns" $column [expr {$time * 1e9}]]

    return [list cycles $count vce_max_v [format %.4f $vce]]
}

# Print the figures only when the run was measured
if {[catch startup::main figures]} {
    puts stderr "startup_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
