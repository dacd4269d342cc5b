# Synthetic clock waveforms for the tests of the post scripts

# Synthetic data

# Values of a piecewise-linear wave, given as a flat list of time and
# value, at times in rising order
proc pwl_values {points times} {
    set values {}
    set index 0
    set last [expr {[llength $points] - 2}]
    foreach time $times {
        while {$index < $last && [lindex $points $index+2] <= $time} {
            incr index 2
        }
        lassign [lrange $points $index $index+3] t1 v1 t2 v2
        if {$t2 eq "" || $time <= $t1 || $t2 == $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
        }
    }
    return $values
}

# Names and rows of a clock transient. The duty is the high time at half
# of vddd, edges are linear ramps of the given rise time, and the clock
# stops at until and holds low or high. Current is idd {base swing}, the
# swing flowing while out is high; peaks adds {column time value} samples
# to the constant vce columns. The comparator column ba_bb swings by swing
# in ramps of the given length, crossing zero rise_delay before each rising
# out edge at half of vddd and fall_delay before each falling one; with
# polarity invert out rises on a falling ba_bb. Drop lists out edges (0 is
# the first) whose comparator edge is left out.
proc clock_data {args} {
    set options [dict merge {
        period 10e-9 duty 50 rise 50e-12 delay 1e-9 stop 200e-9 step 1e-9
        vddd 3.3 vctrl 1.0 idd {1e-3 0} vce {vce_q1 0.8 vce_q2 0.9}
        peaks {} until {} hold low
        rise_delay 150e-12 fall_delay 150e-12 polarity invert swing 0.37
        ramp 60e-12 drop {}
    } $args]
    dict with options {}
    if {$until eq ""} {
        set until $stop
    }

    # Corners of out
    set high [expr {$period * $duty / 100.0}]
    set corners {0.0 0.0}
    for {set begin $delay} {$begin < $until && $begin + $high + $rise < $stop} \
            {set begin [expr {$begin + $period}]} {
        lappend corners $begin 0.0 [expr {$begin + $rise}] $vddd \
            [expr {$begin + $high}] $vddd [expr {$begin + $high + $rise}] 0.0
    }
    if {$hold eq "high"} {
        lappend corners [expr {max($until, [lindex $corners end-1])}] 0.0 \
            [expr {max($until, [lindex $corners end-1]) + $rise}] $vddd
    }
    lappend corners $stop [lindex $corners end]

    # Corners of ba_bb, level while out is low first
    set low [expr {($polarity eq "invert" ? 0.5 : -0.5) * $swing}]
    set level $low
    set switches [list 0.0 $level]
    set index -1
    foreach {t1 v1 t2 v2} [lrange $corners 2 end-2] {
        incr index
        if {$index in $drop} {
            continue
        }
        set edge [expr {$v2 > $v1 ? "rise" : "fall"}]
        set crossing [expr {($t1 + $t2) / 2.0 - ($edge eq "rise" ? $rise_delay : $fall_delay)}]
        # Move an edge that would start before the last corner (the hold
        # edge of a clock stuck from time 0) just after it
        set begin [expr {max($crossing - $ramp / 2.0, [lindex $switches end-1])}]
        set level [expr {$edge eq "rise" ? -$low : $low}]
        lappend switches $begin [lindex $switches end] [expr {$begin + $ramp}] $level
    }
    lappend switches [expr {max($stop, [lindex $switches end-1])}] $level

    # Rows at every corner, peak and grid step
    set times [lmap {time value} [concat $corners $switches] {set time}]
    foreach peak $peaks {
        lappend times [lindex $peak 1]
    }
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    set times [lsort -real -unique $times]
    set out [pwl_values $corners $times]
    set comparator [pwl_values $switches $times]

    set names [list time out vctrl vddd idd {*}[dict keys $vce] ba_bb]
    set rows {}
    foreach time $times level $out difference $comparator {
        set row [list $time $level $vctrl $vddd \
            [expr {[lindex $idd 0] + [lindex $idd 1] * $level / $vddd}]]
        dict for {name value} $vce {
            foreach peak $peaks {
                if {[lindex $peak 0] eq $name && [lindex $peak 1] == $time} {
                    set value [lindex $peak 2]
                }
            }
            lappend row $value
        }
        lappend row $difference
        lappend rows $row
    }
    return [list $names $rows]
}

# Write names and rows as wrdata does
proc write_wrdata {path names rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-14s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.8e" $value}] ""]
    }
    close $channel
    return $path
}

# Names and rows of a stepped run: one clock_data wave for each step,
# given as a list of option lists with length (the step's duration, s)
# added, laid end to end, with a column point that counts the steps.
# Where a step ends its wave, the next one begins at the same instant.
proc steps_data {steps} {
    set names ""
    set rows {}
    set offset 0.0
    set point 0
    foreach step $steps {
        set options [dict merge {length 200e-9} $step]
        set length [dict get $options length]
        dict unset options length
        lassign [clock_data {*}$options stop $length] step_names step_rows
        if {$names eq ""} {
            set names [linsert $step_names 1 point]
        }
        foreach row $step_rows {
            lappend rows [linsert [lreplace $row 0 0 [expr {[lindex $row 0] + $offset}]] 1 $point]
        }
        set offset [expr {$offset + $length}]
        incr point
    }
    return [list $names $rows]
}

# Names and rows with one column left out
proc drop_column {data name} {
    lassign $data names rows
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "no column $name"
    }
    return [list [lreplace $names $index $index] [lmap row $rows {lreplace $row $index $index}]]
}

# Names and rows with a column changed by an expression of time t and
# value v
proc change_column {data name expression} {
    lassign $data names rows
    set index [lsearch -exact $names $name]
    set rows [lmap row $rows {
        set t [lindex $row 0]
        set v [lindex $row $index]
        lreplace $row $index $index [expr $expression]
    }]
    return [list $names $rows]
}
