# Clock measurements on ngspice wrdata files

namespace eval measure {
    # Part of each transient skipped as settling, and the least count of
    # full periods a frequency is taken from
    variable settle 0.5
    variable least_periods 5
}

# Run folder that signoff gives the post script
proc measure::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

# Waveforms of the one run PREFIX_0.dat of the run folder
proc measure::single_run {prefix} {
    return [read_wrdata [lindex [numbered_files [run_folder] $prefix run 1] 0]]
}

# Waveform files PREFIX_<k>.dat of a run folder, one for each run k from
# 0, in order of k. With count, exactly count runs must be there, and notes
# holds a text for each k that the message of a missing file adds; with an
# empty count any number from one on will do, as long as no k is missing.
# Noun names a run in the messages ("point" or "run").
proc measure::numbered_files {folder prefix noun {count {}} {notes {}}} {
    set found [glob -nocomplain -directory $folder -types f ${prefix}_*.dat]
    if {[llength $found] == 0} {
        error "no ${prefix}_*.dat in $folder"
    }
    set paths [dict create]
    foreach path $found {
        if {![regexp "^${prefix}_(\[0-9\]+)\\.dat\$" [file tail $path] -> digits]} {
            error "[file tail $path] is not named ${prefix}_<k>.dat"
        }
        scan $digits %d run
        if {[dict exists $paths $run]} {
            error "$noun $run is written twice"
        }
        dict set paths $run $path
    }
    set last [tcl::mathfunc::max {*}[dict keys $paths]]
    set expected [expr {$count eq "" ? [dict size $paths] : $count}]
    for {set run 0} {$run < $expected} {incr run} {
        if {[dict exists $paths $run]} {
            continue
        }
        if {$count eq ""} {
            error "${prefix}_$run.dat is missing, ${noun}s run to $last"
        }
        error "${prefix}_$run.dat[lindex $notes $run] is missing"
    }
    if {[dict size $paths] != $expected} {
        error "[dict size $paths] $prefix ${noun}s, the deck runs exactly $count"
    }
    return [lmap run [lsort -integer [dict keys $paths]] {dict get $paths $run}]
}

# Read a file written by wrdata with wr_singlescale and wr_vecnames. Returns
# a dict of path, names and columns (name -> list of values).
proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Header of vector names
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$path is empty"
    }
    set header [lindex $lines 0]
    if {![regexp {^[\sA-Za-z0-9_.()#:+-]*$} $header]} {
        error "$path:1: header does not parse"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time"} {
        error "$path:1: header must begin with time, found \"[lindex $names 0]\""
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path:1: repeated vector name (write with wr_singlescale)"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] < 2} {
        error "$path holds fewer than 2 rows of data"
    }

    # Screen the body for characters no %e number holds, which also keeps
    # nan, inf and hex out (string is double would let them through), and
    # for a leading zero, which Tcl reads as octal
    set body [string range $text [string length $header] end]
    if {[regexp -indices {[^-+0-9.eE \t\n]|(?:^|\s)[-+]?0[0-9]} $body where]} {
        set number [regexp -all \n [string range $body 0 [lindex $where 1]]]
        error "$path:[expr {$number + 1}]: line does not parse: [lindex $lines $number]"
    }

    # Check the field count and number form of each row
    set count [llength $names]
    set number 1
    foreach row $rows {
        incr number
        if {[llength $row] != $count} {
            error "$path:$number: expected $count fields, found [llength $row]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path:$number: \"$value\" is not a number"
            }
        }
    }

    # Split into columns
    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name [lmap row $rows {lindex $row $index}]
        incr index
    }

    set number 2
    set last [lindex $rows 0 0]
    foreach time [dict get $columns time] {
        if {$time < $last} {
            error "$path:$number: time goes back from $last to $time"
        }
        set last $time
        incr number
    }
    return [dict create path $path names $names columns $columns]
}

proc measure::column {data name} {
    if {![dict exists $data columns $name]} {
        error "[dict get $data path] has no column $name"
    }
    return [dict get $data columns $name]
}

# Times where values cross level going up (rise) or down (fall), linearly
# interpolated. A sample at or above the level counts as high, so rising
# and falling crossings always alternate.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not \"$edge\""
    }
    set found {}
    set before_time [lindex $times 0]
    set before [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$before < $level && $value >= $level}]
        } else {
            set crossed [expr {$before >= $level && $value < $level}]
        }
        if {$crossed} {
            lappend found [expr {$before_time + ($level - $before) * ($time - $before_time) / ($value - $before)}]
        }
        set before_time $time
        set before $value
    }
    return $found
}

# Value at a time, interpolated between samples
proc measure::value_at {times values at} {
    set index [lsearch -sorted -real -bisect $times $at]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t1 [lindex $times $index]
    set t2 [lindex $times $index+1]
    set v1 [lindex $values $index]
    set v2 [lindex $values $index+1]
    if {$t2 == $t1} {
        return $v2
    }
    return [expr {$v1 + ($v2 - $v1) * ($at - $t1) / ($t2 - $t1)}]
}

# Mean of values from start to stop by the trapezoid rule, the ends
# interpolated
proc measure::mean_between {times values start stop} {
    if {$stop <= $start} {
        error "empty span from $start to $stop"
    }
    set previous_time $start
    set previous [value_at $times $values $start]
    set area 0.0
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# Crossings of out through level from start to just before stop, as
# {rising falling}
proc measure::edges {times out level start stop} {
    set found {}
    foreach edge {rise fall} {
        lappend found [lmap time [crossings $times $out $level $edge] {
            if {$time < $start || $time >= $stop} continue
            set time
        }]
    }
    return $found
}

# Half of the mean of vddd from start to stop, the level of every edge of out
proc measure::half_supply {data start stop} {
    set times [column $data time]
    set level [expr {[mean_between $times [column $data vddd] $start $stop] / 2.0}]
    if {$level <= 0} {
        error [format "%s: vddd is not positive from %.4g ns to %.4g ns" \
            [dict get $data path] [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    return $level
}

# Period, duty and supply current over the full periods from rising edge
# first to rising edge last. Crossings alternate, so each period holds
# exactly one falling edge.
proc measure::periods {result data rising falling first last} {
    set begin [lindex $rising $first]
    set end [lindex $rising $last]
    set count [expr {$last - $first}]
    set high 0.0
    foreach fall $falling {
        if {$fall > $begin && $fall < $end} {
            set high [expr {$high + $fall}]
        }
    }
    set high [expr {$high - [tcl::mathop::+ {*}[lrange $rising $first $last-1]]}]
    set span [expr {$end - $begin}]
    dict set result state running
    dict set result periods $count
    dict set result period [expr {$span / $count}]
    dict set result f [expr {$count / $span}]
    dict set result duty [expr {100.0 * $high / $span}]
    dict set result idd [mean_between [column $data time] [column $data idd] $begin $end]
    dict set result from $begin
    dict set result to $end
    return $result
}

# An output that stopped toggling more than two periods before stop counts
# as stopped, because the periods before it do not describe the final
# state. A stopped output takes its figures from hold_start to hold_stop.
proc measure::still_running {result data rising falling stop hold_start hold_stop} {
    set quiet [expr {$stop - max([lindex $rising end], [lindex $falling end])}]
    if {$quiet <= 2.0 * [dict get $result period]} {
        return $result
    }
    set note [format "out stops toggling at %.4g ns" [expr {($stop - $quiet) * 1e9}]]
    return [stopped $result $data $hold_start $hold_stop $note]
}

# Mean of a column from start to stop, over which it must move by at most
# spread
proc measure::held {data name start stop spread} {
    set times [column $data time]
    set values [column $data $name]
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $stop]
    set samples [lrange $values [expr {max($first, 0)}] $last]
    set moved [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    if {$moved > $spread} {
        error [format "%s: %s moves by %.4g V from %.4g ns to %.4g ns" \
            [dict get $data path] $name $moved [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    return [mean_between $times $values $start $stop]
}

# Frequency, duty and supply current of the out column after settling.
# Returns a dict of state (running, low or high), f (Hz), period (s),
# duty (%), idd (A), periods, level (V), start, from and to (the first and
# last rising edge measured) and note.
proc measure::oscillation {data} {
    variable settle
    variable least_periods
    set times [column $data time]
    set first [lindex $times 0]
    set end [lindex $times end]
    set start [expr {$first + $settle * ($end - $first)}]
    set level [half_supply $data $start $end]
    lassign [edges $times [column $data out] $level $start $end] rising falling
    set result [dict create level $level start $start note ""]

    # Stopped oscillator: no crossing after settling
    if {[llength $rising] + [llength $falling] == 0} {
        return [stopped $result $data $start $end ""]
    }

    set periods [expr {[llength $rising] - 1}]
    if {$periods < $least_periods} {
        error "[dict get $data path]: out toggles but only [expr {max($periods, 0)}] full\
            periods follow the settling time, $least_periods are needed; lengthen the transient"
    }
    set result [periods $result $data $rising $falling 0 $periods]
    return [still_running $result $data $rising $falling $end $start $end]
}

# Frequency, duty and supply current of one step of a stepped run, which
# holds from start to stop. The first skip full periods after start are
# left to settle, and the next count are measured. Where out no longer
# crosses its level in the second half of the step, it is stopped, and
# its figures are taken from the middle of the step to a tenth of the
# step before its end, clear of the next step; where it toggles but too
# few periods fit, the step is too short to decide. Returns the dict of
# measure::oscillation.
proc measure::counted {data start stop skip count} {
    if {$skip < 0 || $count < 1} {
        error "a counted measurement needs skip 0 or more and count 1 or more, not $skip and $count"
    }
    set times [column $data time]
    set middle [expr {($start + $stop) / 2.0}]
    set level [half_supply $data $middle $stop]
    lassign [edges $times [column $data out] $level $start $stop] rising falling
    set result [dict create level $level start $start note ""]

    set last [expr {$skip + $count}]
    set clear [expr {$stop - 0.1 * ($stop - $start)}]
    if {[llength $rising] <= $last} {
        set late [lmap time [concat $rising $falling] {
            if {$time < $middle} continue
            set time
        }]
        if {[llength $late] == 0} {
            return [stopped $result $data $middle $clear ""]
        }
        error [format "%s: out toggles but only %d full periods follow the step at %.4g ns,\
            %d to settle and %d to measure are needed; lengthen the step" \
            [dict get $data path] [expr {max([llength $rising] - 1, 0)}] \
            [expr {$start * 1e9}] $skip $count]
    }
    set result [periods $result $data $rising $falling $skip $last]
    return [still_running $result $data $rising $falling $stop $middle $clear]
}

# Steps of a stepped run from its column name, which counts the steps:
# 0 from the start of the run, then one more at each step, each change
# taking at most ramp seconds. Returns a {start stop} span for each step,
# from the time the count passes the middle of its change to the time the
# next one does, the first from the start and the last to the end.
proc measure::steps {data name {ramp 2e-9}} {
    set path [dict get $data path]
    set times [column $data time]
    set counts [column $data $name]

    # Whole counts, never falling, from 0
    if {abs([lindex $counts 0]) > 1e-3} {
        error [format "%s: %s starts at %g, not at 0" $path $name [lindex $counts 0]]
    }
    set final [lindex $counts end]
    if {abs($final - round($final)) > 1e-3} {
        error [format "%s: %s ends at %g, not at a whole count" $path $name $final]
    }
    set previous [lindex $counts 0]
    foreach time $times count $counts {
        if {$count < $previous - 1e-9} {
            error [format "%s: %s falls at %.4g ns" $path $name [expr {$time * 1e9}]]
        }
        set previous $count
    }

    # Each change must be a single step of one, over at most ramp
    set spans {}
    set start [lindex $times 0]
    for {set step 1} {$step <= round($final)} {incr step} {
        lassign [crossings $times $counts [expr {$step - 0.5}] rise] middle
        lassign [crossings $times $counts [expr {$step - 1 + 1e-3}] rise] leaves
        lassign [crossings $times $counts [expr {$step - 1e-3}] rise] reaches
        if {$reaches - $leaves > $ramp} {
            error [format "%s: %s takes %.4g ns to go from %d to %d, more than %.4g ns" \
                $path $name [expr {($reaches - $leaves) * 1e9}] [expr {$step - 1}] $step \
                [expr {$ramp * 1e9}]]
        }
        lappend spans [list $start $middle]
        set start $middle
    }
    lappend spans [list $start [lindex $times end]]

    # Each count must hold between its two changes
    set step 0
    foreach span $spans {
        lassign $span start stop
        set count [value_at $times $counts [expr {($start + $stop) / 2.0}]]
        if {$stop - $start <= 2.0 * $ramp || abs($count - $step) > 1e-3} {
            error [format "%s: %s does not hold at %d from %.4g ns to %.4g ns" \
                $path $name $step [expr {$start * 1e9}] [expr {$stop * 1e9}]]
        }
        incr step
    }
    return $spans
}

# Figures of an output stuck at one level: duty 0 % low, 100 % high, and
# the current averaged from start to stop
proc measure::stopped {result data start stop note} {
    set times [column $data time]
    set high [expr {[value_at $times [column $data out] $stop] >= [dict get $result level]}]
    dict set result state [expr {$high ? "high" : "low"}]
    dict set result periods 0
    dict set result period 0.0
    dict set result f 0.0
    dict set result duty [expr {$high ? 100.0 : 0.0}]
    dict set result idd [mean_between $times [column $data idd] $start $stop]
    dict set result from $start
    dict set result to $stop
    dict set result note $note
    return $result
}

# Delays from the comparator, where ba_bb crosses zero, to out at half of
# vddd (read at each sample), over the settled part or from start to stop
# where they are given. Each out edge is paired
# with the latest comparator crossing before it. Returns a dict of rise and
# fall (mean delays to rising and falling out edges, s), skew (s), rises,
# falls (edge counts), period (s), start and sense (the direction of ba_bb
# that a rising out edge follows).
proc measure::edge_delays {data {start ""} {stop ""}} {
    variable settle
    variable least_periods
    set path [dict get $data path]
    set times [column $data time]
    set out [column $data out]
    set supply [column $data vddd]
    set comparator [column $data ba_bb]

    # Out edges after settling
    set first [lindex $times 0]
    if {$start eq ""} {
        set start [expr {$first + $settle * ([lindex $times end] - $first)}]
    }
    if {$stop eq ""} {
        set stop [lindex $times end]
    }
    set above [lmap level $out rail $supply {expr {$level - $rail / 2.0}}]
    set edges {}
    foreach edge {rise fall} {
        foreach time [crossings $times $above 0.0 $edge] {
            if {$time >= $start && $time <= $stop} {
                lappend edges [list $time $edge]
            }
        }
    }
    set edges [lsort -real -index 0 $edges]

    # Period from the rising edges
    set rising [lmap edge $edges {
        if {[lindex $edge 1] ne "rise"} continue
        lindex $edge 0
    }]
    set periods [expr {max([llength $rising] - 1, 0)}]
    if {$periods < $least_periods} {
        error "$path: only $periods full periods of out follow the settling time,\
            $least_periods are needed for the buffer delays"
    }
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / $periods}]

    # Comparator crossings in time order
    set switches {}
    foreach edge {rise fall} {
        foreach time [crossings $times $comparator 0.0 $edge] {
            lappend switches [list $time $edge]
        }
    }
    set switches [lsort -real -index 0 $switches]

    # Pair each out edge with the latest crossing before it
    set verb {rise rises fall falls}
    set delays {rise {} fall {}}
    set reference ""
    foreach edge $edges {
        lassign $edge time direction
        set index [lsearch -sorted -real -index 0 -bisect $switches $time]
        while {$index >= 0 && [lindex $switches $index 0] >= $time} {
            incr index -1
        }
        if {$index < 0} {
            error [format "%s: out %s at %.4f ns with no crossing of ba_bb before it" \
                $path [dict get $verb $direction] [expr {$time * 1e9}]]
        }
        lassign [lindex $switches $index] switch_time switch_direction
        set delay [expr {$time - $switch_time}]
        if {$delay >= $period / 2.0} {
            error [format "%s: out %s at %.4f ns, %.2f ps after ba_bb %s, more than half\
                of the %.2f ps period" $path [dict get $verb $direction] [expr {$time * 1e9}] \
                [expr {$delay * 1e12}] [dict get $verb $switch_direction] [expr {$period * 1e12}]]
        }

        # Rising and falling out edges must follow opposite directions
        if {$reference eq ""} {
            set reference [list $time $direction $switch_direction]
        }
        lassign $reference first_time first_direction first_switch
        if {($direction eq $first_direction) != ($switch_direction eq $first_switch)} {
            error [format "%s: out %s at %.4f ns after ba_bb %s, but %s at %.4f ns after ba_bb %s" \
                $path [dict get $verb $direction] [expr {$time * 1e9}] \
                [dict get $verb $switch_direction] [dict get $verb $first_direction] \
                [expr {$first_time * 1e9}] [dict get $verb $first_switch]]
        }
        dict lappend delays $direction $delay
    }

    set result [dict create period $period start $start]
    foreach direction {rise fall} {
        set values [dict get $delays $direction]
        dict set result $direction [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        dict set result ${direction}s [llength $values]
    }
    dict set result skew [expr {abs([dict get $result rise] - [dict get $result fall])}]
    lassign $reference first_time first_direction first_switch
    if {$first_direction eq "rise"} {
        dict set result sense $first_switch
    } else {
        dict set result sense [expr {$first_switch eq "rise" ? "fall" : "rise"}]
    }
    return $result
}

# Greatest value over every vce_ column and every row, with the column
# and time where it occurs
proc measure::vce_max {data} {
    set times [column $data time]
    set best ""
    foreach name [dict get $data names] {
        if {![string match vce_* $name]} {
            continue
        }
        set values [column $data $name]
        set peak [tcl::mathfunc::max {*}$values]
        if {$best eq "" || $peak > [lindex $best 0]} {
            set best [list $peak $name [lindex $times [lsearch -exact -real $values $peak]]]
        }
    }
    if {$best eq ""} {
        error "[dict get $data path] has no vce_ column"
    }
    return $best
}

# Least-squares line through the points; returns {slope intercept}
proc measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 2} {
        error "a line fit needs at least 2 points with x and y each"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "a line fit needs at least 2 different x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest |y - fit| / fit in percent over the points. Where the fit is zero
# or negative at a point, the ratio has no meaning, so pct is set to the
# large value 1e3 and bad to 1. Returns a dict of pct, worst (index),
# slope, intercept and bad.
proc measure::nonlinearity {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set result [dict create pct 0.0 worst 0 slope $slope intercept $intercept bad 0]
    set index 0
    foreach x $xs y $ys {
        set fit [expr {$intercept + $slope * $x}]
        if {$fit <= 0} {
            dict set result bad 1
            dict set result pct 1e3
            dict set result worst $index
            return $result
        }
        set deviation [expr {100.0 * abs($y - $fit) / $fit}]
        if {$deviation > [dict get $result pct]} {
            dict set result pct $deviation
            dict set result worst $index
        }
        incr index
    }
    return $result
}
