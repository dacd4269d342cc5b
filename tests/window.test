# Window bench post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set window_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $window_root benches measure.tcl]

# Synthetic data

# Names and rows of a comparator transient. Ctim is a triangle from vmin
# (at time 0) to vmax and back. The comparator switches where ctim passes
# up going up and down going down, sb - sa crossing zero at the middle of
# an edge ramp. With polarity circuit, sb falls on the way up as in the
# VCO; inverted swaps that. Before early_until the thresholds are early,
# after until no switching happens, and switches gives the switching times
# outright. Overshoot is a spike on sb just after each edge, tap divides
# sb by ten against high, sb_gain scales the swing of sb alone and columns
# picks the columns written.
proc window_wave {args} {
    set options [dict merge {
        vmin 2.00 vmax 2.20 period 10e-9 up 2.10 down 2.05
        high 2.60 low 2.10 edge 100e-12 overshoot 0.0 polarity circuit sb_gain 1.0
        early_until 0 early {2.18 2.02} until {} switches {}
        stop 200e-9 step 100e-12 columns {time ctim tap sa sb}
    } $args]
    dict with options {}
    if {$until eq ""} {
        set until $stop
    }
    set half [expr {$period / 2.0}]
    set slope [expr {($vmax - $vmin) / $half}]

    # Lay out the corners of ctim
    set ctim_times {}
    set ctim_values {}
    for {set k 0} {$k * $half <= $stop + $half} {incr k} {
        lappend ctim_times [expr {$k * $half}]
        lappend ctim_values [expr {$k % 2 ? $vmax : $vmin}]
    }

    # Place the switchings by the thresholds of each period
    if {$switches eq ""} {
        for {set k 0} {$k * $period < $stop} {incr k} {
            set begin [expr {$k * $period}]
            lassign [expr {$begin < $early_until ? $early : [list $up $down]}] rising falling
            lappend switches [expr {$begin + ($rising - $vmin) / $slope}] \
                [expr {$begin + $half + ($vmax - $falling) / $slope}]
        }
    }
    set switches [lmap time $switches {
        if {$time >= $until || $time + $edge + 300e-12 >= $stop} continue
        set time
    }]

    # Lay out the corners of sb, high before the first switching in circuit polarity
    set state [expr {$polarity eq "circuit"}]
    set level [expr {$state ? $high : $low}]
    set sb_times [list 0.0]
    set sb_values [list $level]
    set spike_times [list 0.0]
    set spike_values [list 0.0]
    foreach time $switches {
        set state [expr {!$state}]
        set next [expr {$state ? $high : $low}]
        set sign [expr {$state ? 1.0 : -1.0}]
        set end [expr {$time + $edge / 2.0}]
        lappend sb_times [expr {$time - $edge / 2.0}] $end
        lappend sb_values $level $next
        lappend spike_times $end [expr {$end + 100e-12}] [expr {$end + 200e-12}]
        lappend spike_values 0.0 [expr {$sign * $overshoot}] 0.0
        set level $next
    }
    lappend sb_times $stop
    lappend sb_values $level
    lappend spike_times $stop
    lappend spike_values 0.0

    # Sample on a grid and at every corner
    set times [concat $ctim_times $sb_times $spike_times]
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    set times [lmap time [lsort -real -unique $times] {
        if {$time > $stop} continue
        set time
    }]
    set rows {}
    foreach time $times {
        set base [measure::value_at $sb_times $sb_values $time]
        set values [dict create \
            time $time \
            ctim [measure::value_at $ctim_times $ctim_values $time] \
            tap [expr {$high - ($high - $base) / 10.0}] \
            sa [expr {$high + $low - $base}] \
            sb [expr {($high + $low) / 2.0 + $sb_gain * ($base - ($high + $low) / 2.0)
                + [measure::value_at $spike_times $spike_values $time]}]]
        lappend rows [lmap name $columns {dict get $values $name}]
    }
    return [list $columns $rows]
}

# Write names and rows as wrdata does
proc window_write {path names rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-16s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.10e" $value}] ""]
    }
    close $channel
    return $path
}

# Second point with other numbers: up at 2.20 V, down at 2.08 V, window
# 120 mV, sb from 2.10 V to 2.70 V, swing 600 mV, ratio 0.2
set window_high_point {vmin 1.95 vmax 2.25 up 2.20 down 2.08 high 2.70}

# Write window_0.dat from the options of the low point and window_1.dat
# from those of the high point into a fresh run folder
proc window_folder {name {low {}} {high ""}} {
    if {$high eq ""} {
        set high $::window_high_point
    }
    set folder [file join $::env(LEG_BUILD) window $name]
    file delete -force $folder
    file mkdir $folder
    window_write [file join $folder window_0.dat] {*}[window_wave {*}$low]
    window_write [file join $folder window_1.dat] {*}[window_wave {*}$high]
    return $folder
}

# Run the post script on a folder; returns {status stdout stderr}
proc window_post {folder} {
    global window_root
    puts "window: post script on [file tail $folder]"
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh \
            [file join $window_root benches window_post.tcl] \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

proc window_figures {text} {
    return [regexp -all -inline -line {^\S+ = .*$} $text]
}

# Figures of the low point for a set of options, or the error message
proc window_low {name args} {
    lassign [window_post [window_folder $name $args]] status output errors
    if {$status != 0} {
        return [list failed [string trim $errors]]
    }
    return [lrange [window_figures $output] 0 4]
}

# Thresholds and window. The default triangle runs from 2.00 V to 2.20 V
# in 5 ns each way (40 mV/ns) with a 10 ns period over 200 ns, so the
# settled part begins at 60 ns:
#   up 2.10, down 2.05: switching going up at 2.5 ns into each period and
#     going down at 8.75 ns, window 2.10 - 2.05 = 50 mV
#   up 2.05, down 2.10: going up at 1.25 ns and going down at 7.5 ns,
#     window 2.05 - 2.10 = -50 mV
# Sb is 2.60 V and 2.10 V, swing 500 mV, so the ratios are 0.1 and -0.1.
test window-1.1 {switching up at the higher value: window 50 mV} -body {
    window_low up_high up 2.10 down 2.05
} -result {{vth_up_low_v = 2.1000} {vth_down_low_v = 2.0500} {window_low_mv = 50.000} {swing_low_mv = 500.00} {ratio_low = 0.1000}}

test window-1.2 {switching up at the lower value: window -50 mV} -body {
    window_low up_low up 2.05 down 2.10
} -result {{vth_up_low_v = 2.0500} {vth_down_low_v = 2.1000} {window_low_mv = -50.000} {swing_low_mv = 500.00} {ratio_low = -0.1000}}

test window-1.3 {sb rising on the way up gives the same window} -body {
    window_low inverted up 2.10 down 2.05 polarity inverted
} -result {{vth_up_low_v = 2.1000} {vth_down_low_v = 2.0500} {window_low_mv = 50.000} {swing_low_mv = 500.00} {ratio_low = 0.1000}}

test window-1.4 {switchings at 2.18 V and 2.02 V before settling are left out} -body {
    window_low early early_until 60e-9
} -result {{vth_up_low_v = 2.1000} {vth_down_low_v = 2.0500} {window_low_mv = 50.000} {swing_low_mv = 500.00} {ratio_low = 0.1000}}

test window-1.5 {the same switchings up to 100 ns move both thresholds} -body {
    # Periods 6 to 9 switch at 2.18 V going up (64.5 ns onwards) and at
    # 2.02 V going down; the ups from 74.5 ns and the downs from 69.5 ns
    # count, 3 and 4 of them, so the thresholds move to
    # (3 x 2.18 + 10 x 2.10) / 13 = 2.1185 V and (4 x 2.02 + 10 x 2.05) / 14
    # = 2.0414 V, and the window to 77.033 mV.
    window_low early_late early_until 100e-9
} -result {{vth_up_low_v = 2.1185} {vth_down_low_v = 2.0414} {window_low_mv = 77.033} {swing_low_mv = 500.00} {ratio_low = 0.1541}}

# Swing
test window-2.1 {overshoot of 0.1 V after each edge is not part of the swing} -body {
    lindex [window_low overshoot overshoot 0.1] 3
} -result {swing_low_mv = 500.00}

test window-2.2 {sb from 2.30 V to 2.50 V: swing 200 mV, ratio 0.25} -body {
    lrange [window_low small_swing high 2.50 low 2.30] 3 4
} -result {{swing_low_mv = 200.00} {ratio_low = 0.2500}}

test window-2.3 {tap step of sb / 10 in the progress line} -body {
    lassign [window_post [window_folder tap_step]] status output errors
    regexp -inline {low point sb high \S+ V low \S+ V, tap steps \S+ mV} $output
} -result {{low point sb high 2.6000 V low 2.1000 V, tap steps 50.000 mV}}

test window-2.4 {sb standing still while sa switches} -body {
    window_low still sb_gain 0.0
} -match glob -result {failed {window_post: *window_0.dat: sb is 2.3500 V while high and 2.3500 V while low, a swing of * mV, at least 1 mV is needed}}

test window-2.5 {swing of 0.9 mV, below the least of 1 mV} -body {
    window_low swing_under sb_gain 0.0018
} -match glob -result {failed {window_post: *window_0.dat: sb is * V while high and * V while low, a swing of 0.9 mV, at least 1 mV is needed}}

test window-2.6 {swing of 1.1 mV: window 50 mV, ratio 45.4545} -body {
    lrange [window_low swing_over sb_gain 0.0022] 2 4
} -result {{window_low_mv = 50.000} {swing_low_mv = 1.10} {ratio_low = 45.4545}}

# Count of switchings. The ups from 72.5 ns count (the one at 62.5 ns ends
# a half period begun at 58.75 ns), the downs from 68.75 ns.
test window-3.1 {switching stops at 113 ns: 5 each way, enough} -body {
    lindex [window_low five until 113e-9] 2
} -result {window_low_mv = 50.000}

test window-3.2 {switching stops at 110 ns: 4 going up, too few} -body {
    window_low four until 110e-9
} -match glob -result {failed {window_post: *window_0.dat: 4 switchings with ctim going up after settling, 5 are needed*}}

test window-3.3 {no switching at all} -body {
    window_low stuck until 0
} -match glob -result {failed {window_post: *window_0.dat: 0 switchings with ctim going up*}}

test window-3.4 {sb - sa switching out of step with ctim} -body {
    set switches {}
    for {set time 1e-9} {$time < 200e-9} {set time [expr {$time + 3.5e-9}]} {
        lappend switches $time
    }
    window_low step switches $switches
} -match glob -result {failed {window_post: *window_0.dat: sb - sa *s with ctim going up and going down, at *}}

# Whole post script
test window-4.1 {both points: exactly the ten figures} -body {
    lassign [window_post [window_folder good]] status output errors
    list $status [window_figures $output] $errors
} -result {0 {{vth_up_low_v = 2.1000} {vth_down_low_v = 2.0500} {window_low_mv = 50.000} {swing_low_mv = 500.00} {ratio_low = 0.1000} {vth_up_high_v = 2.2000} {vth_down_high_v = 2.0800} {window_high_mv = 120.000} {swing_high_mv = 600.00} {ratio_high = 0.2000}} {}}

test window-4.2 {two progress lines a point, none with =} -body {
    lassign [window_post [window_folder good]] status output errors
    set lines [split [string trimright $output] \n]
    list [llength [lsearch -all -glob $lines "window: * point *"]] \
        [llength [lsearch -all -glob [lrange $lines 0 end-10] *=*]]
} -result {4 0}

# Each broken folder must exit non-zero with no figure and say why
proc window_broken {name change reason} {
    set folder [window_folder $name]
    apply [list folder $change] $folder
    lassign [window_post $folder] status output errors
    list [expr {$status != 0}] [window_figures $output] \
        [string match "window_post: *$reason*" $errors]
}

test window-5.1 {no window file at all} -body {
    window_broken none {
        file delete {*}[glob -directory $folder window_*.dat]
    } {no window_*.dat}
} -result {1 {} 1}

test window-5.2 {window_1.dat missing} -body {
    window_broken gap {
        file delete [file join $folder window_1.dat]
    } {window_1.dat is missing}
} -result {1 {} 1}

test window-5.3 {a third point} -body {
    window_broken third {
        file copy [file join $folder window_1.dat] [file join $folder window_2.dat]
    } {3 window points, the deck runs exactly 2}
} -result {1 {} 1}

test window-5.4 {empty file} -body {
    window_broken empty {
        close [open [file join $folder window_0.dat] w]
    } {window_0.dat is empty}
} -result {1 {} 1}

test window-5.5 {garbled line} -body {
    window_broken garbled {
        set channel [open [file join $folder window_1.dat] a]
        puts $channel " 2.10000000e-07  2.1 2.5 #garbled 2.6"
        close $channel
    } {window_1.dat:* does not parse}
} -result {1 {} 1}

test window-5.6 {a field short} -body {
    window_broken short_row {
        set channel [open [file join $folder window_0.dat] a]
        puts $channel " 2.10000000e-07  2.1 2.5 2.6"
        close $channel
    } {window_0.dat:*: expected 5 fields, found 4}
} -result {1 {} 1}

test window-5.7 {missing sb column} -body {
    window_broken no_sb {
        window_write [file join $folder window_1.dat] \
            {*}[window_wave {*}$::window_high_point columns {time ctim tap sa}]
    } {window_1.dat has no column sb}
} -result {1 {} 1}

test window-5.8 {missing tap column} -body {
    window_broken no_tap {
        window_write [file join $folder window_0.dat] \
            {*}[window_wave columns {time ctim sa sb}]
    } {window_0.dat has no column tap}
} -result {1 {} 1}

test window-5.9 {missing ctim column} -body {
    window_broken no_ctim {
        window_write [file join $folder window_0.dat] \
            {*}[window_wave columns {time tap sa sb}]
    } {window_0.dat has no column ctim}
} -result {1 {} 1}

test window-5.10 {SIGNOFF_DIR not set} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh \
        [file join $window_root benches window_post.tcl]} message]
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

cleanupTests
