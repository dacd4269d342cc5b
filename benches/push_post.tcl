# Push bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval push {
    # Supplies (V) of push_0.dat to push_2.dat in the order the deck runs
    # them, and how far the mean of vddd after settling may lie from them
    variable supplies {3.0 3.3 3.6}
    variable supply_tolerance 10e-3

    # Pushing printed when the oscillator stops at any supply
    variable stopped_pct 1e3
}

# Files push_0.dat to push_2.dat of the run folder, and no others
proc push::files {folder} {
    variable supplies
    return [measure::numbered_files $folder push run [llength $supplies]]
}

# Mean of vddd after settling, which must match the supply of the run
proc push::supply {data expected} {
    variable supply_tolerance
    set times [measure::column $data time]
    set first [lindex $times 0]
    set end [lindex $times end]
    set start [expr {$first + $measure::settle * ($end - $first)}]
    set mean [measure::mean_between $times [measure::column $data vddd] $start $end]
    if {abs($mean - $expected) > $supply_tolerance} {
        error [format "%s: vddd averages %.4f V after settling, the run is meant for %.1f V" \
            [dict get $data path] $mean $expected]
    }
    return $mean
}

proc push::main {argv} {
    variable supplies
    variable stopped_pct
    variable supply_tolerance
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }

    # The corner's own supply, given as the one argument, picks the run
    # that the tune bench matches at vc_mid
    if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
        error "give the corner's supply in volts as the one argument, not \"$argv\""
    }
    set own [lindex $argv 0]
    set paths [files $::env(SIGNOFF_DIR)]

    # Measure each run
    set frequencies {}
    set stopped {}
    set stress ""
    set run 0
    foreach path $paths expected $supplies {
        set data [measure::read_wrdata $path]
        set mean [supply $data $expected]
        set clock [measure::oscillation $data]
        set control [measure::mean_between [measure::column $data time] \
            [measure::column $data vctrl] [dict get $clock start] \
            [lindex [measure::column $data time] end]]
        set peak [measure::vce_max $data]
        lappend frequencies [expr {[dict get $clock f] / 1e6}]
        if {$stress eq "" || [lindex $peak 0] > [lindex $stress 0]} {
            set stress [list {*}$peak $run]
        }
        puts [format "push: run %d vddd %.4f V vctrl %.4f V f %.4f MHz duty %.2f %% idd %.4f mA periods %d" \
            $run $mean $control [lindex $frequencies end] [dict get $clock duty] \
            [expr {[dict get $clock idd] * 1e3}] [dict get $clock periods]]
        if {[dict get $clock state] ne "running"} {
            puts [string trimright "push: run $run out is stuck [dict get $clock state], [dict get $clock note]" " ,"]
            lappend stopped $expected
        }
        incr run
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
    lassign $stress vce column time run
    puts [format "push: greatest V_CE in %s of run %d at %.4f ns" $column $run [expr {$time * 1e9}]]
    set own_run -1
    foreach supply $supplies frequency $frequencies {
        incr own_run
        if {abs($supply - $own) <= $supply_tolerance} {
            puts [format "push: at the corner's own %s V, run %d gives %.4f MHz" $own $own_run $frequency]
            break
        }
        if {$own_run == [llength $supplies] - 1} {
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

# Print the figures only when every run was measured
if {[catch {push::main $argv} figures]} {
    puts stderr "push_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
