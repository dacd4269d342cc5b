# Push bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval push {
    # Supplies (V) in the order the deck steps through them, and how far
    # the mean of vddd over the measured periods may lie from them
    variable supplies {3.0 3.3 3.6}
    variable supply_tolerance 10e-3

    # Pushing printed when the oscillator stops at any supply
    variable stopped_pct 1e3

    # Full periods left to settle after power-up and after each step, full
    # periods measured at each supply, and the longest a step takes (s)
    variable settle_power_up 7
    variable settle_step 10
    variable measured 8
    variable ramp 21e-9
}

# Mean of vddd from start to stop, which must match the supply of the step
proc push::supply {data start stop expected} {
    variable supply_tolerance
    set mean [measure::mean_between [measure::column $data time] \
        [measure::column $data vddd] $start $stop]
    if {abs($mean - $expected) > $supply_tolerance} {
        error [format "%s: vddd averages %.4f V from %.4g ns to %.4g ns, the step is meant for %.1f V" \
            [dict get $data path] $mean [expr {$start * 1e9}] [expr {$stop * 1e9}] $expected]
    }
    return $mean
}

proc push::main {argv} {
    variable supplies
    variable stopped_pct
    variable supply_tolerance
    variable settle_power_up
    variable settle_step
    variable measured
    variable ramp

    # The corner's own supply, given as the one argument, picks the supply
    # that the tune bench matches at vc_mid
    if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
        error "give the corner's supply in volts as the one argument, not \"$argv\""
    }
    set own [lindex $argv 0]
    set data [measure::single_run push]
    set path [dict get $data path]
    set spans [measure::steps $data point $ramp]
    if {[llength $spans] != [llength $supplies]} {
        error "$path holds [llength $spans] supplies, the deck steps through exactly [llength $supplies]"
    }

    # Measure each supply
    set frequencies {}
    set stopped {}
    set step 0
    foreach span $spans expected $supplies {
        set skip [expr {$step == 0 ? $settle_power_up : $settle_step}]
        set clock [measure::counted $data {*}$span $skip $measured]
        set from [dict get $clock from]
        set to [dict get $clock to]
        set mean [supply $data $from $to $expected]
        set control [measure::mean_between [measure::column $data time] \
            [measure::column $data vctrl] $from $to]
        lappend frequencies [expr {[dict get $clock f] / 1e6}]
        puts [format "push: supply %d vddd %.4f V vctrl %.4f V f %.4f MHz duty %.2f %% idd %.4f mA\
            periods %d from %.3f ns" $step $mean $control [lindex $frequencies end] \
            [dict get $clock duty] [expr {[dict get $clock idd] * 1e3}] \
            [dict get $clock periods] [expr {$from * 1e9}]]
        if {[dict get $clock state] ne "running"} {
            puts [string trimright "push: supply $step out is stuck [dict get $clock state], [dict get $clock note]" " ,"]
            lappend stopped $expected
        }
        incr step
    }

    # Larger half step over the frequency at the middle supply
    lassign $supplies low middle high
    lassign $frequencies f_low f_middle f_high
    if {[llength $stopped] > 0} {
        set pushing $stopped_pct
        puts [format "push: out stops at %s V, pushing set to %g" [join $stopped " and "] $pushing]
    } else {
        set lower [expr {abs($f_middle - $f_low) / ($middle - $low)}]
        set upper [expr {abs($f_high - $f_middle) / ($high - $middle)}]
        if {$upper > $lower} {
            set step "$middle V to $high V"
        } else {
            set step "$low V to $middle V"
        }
        set pushing [expr {100.0 * max($lower, $upper) / $f_middle}]
        puts [format "push: %.4f MHz a volt from %s, %.4f MHz a volt from %s" \
            $lower "$low V to $middle V" $upper "$middle V to $high V"]
        puts "push: larger step from $step"
    }
    lassign [measure::vce_max $data] vce column time
    puts [format "push: greatest V_CE in %s at %.4f ns" $column [expr {$time * 1e9}]]
    set own_step -1
    foreach supply $supplies frequency $frequencies {
        incr own_step
        if {abs($supply - $own) <= $supply_tolerance} {
            puts [format "push: at the corner's own %s V, supply %d gives %.4f MHz" $own $own_step $frequency]
            break
        }
        if {$own_step == [llength $supplies] - 1} {
            puts "push: the corner's own $own V is none of the three supplies"
        }
    }

    set figures {}
    foreach supply $supplies frequency $frequencies {
        lappend figures f_[string map {. v} $supply]_mhz [format %.4f $frequency]
    }
    return [list {*}$figures \
        pushing_pct_per_v [format %.4f $pushing] \
        vce_max_v [format %.4f $vce]]
}

# Print the figures only when every supply was measured
if {[catch {push::main $argv} figures]} {
    puts stderr "push_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
