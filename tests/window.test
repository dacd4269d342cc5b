# Window bench post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set window_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $window_root benches measure.tcl]
source [file join $window_root benches window_post.tcl]

# Synthetic data

# Names and rows of a comparator transient. Ctim is a triangle from vmin
# (at time 0) to vmax and back. The comparator switches where ctim passes
# up going up and down going down, sb - sa and ba - bb crossing zero at the
# middle of an edge ramp. With polarity circuit, sb falls on the way up as
# in the VCO; inverted swaps that. Before early_until the thresholds are
# early, after until no switching happens and ctim holds, ba and bb stop
# switching at drive_until, and switches gives the switching times
# outright. The tap stands where ctim passes it the two times of delay
# ahead of the switchings at up and down. Overshoot is a spike on sb just
# after each edge, and sb_gain scales the swing of sb alone. The levels
# carry the ripple while ctim goes up, dump carries its swing while ctim
# goes down, glitches adds {column time height} spikes 200 ps wide, and
# columns picks the columns written.
proc window_wave {args} {
    set options [dict merge {
        vmin 2.00 vmax 2.20 period 10e-9 up 2.10 down 2.05 delay {0.15e-9 0.25e-9}
        high 2.60 low 2.10 edge 100e-12 overshoot 0.0 polarity circuit sb_gain 1.0
        early_until 0 early {2.18 2.02} until {} drive_until {} switches {}
        drive 0.35 ripple {vlevt 0.4e-3 vlev1 0.6e-3 gd 0.8e-3} dump 50e-3 vbe 0.70
        glitches {} stop 200e-9 step 100e-12
        columns {time ctim tap sa sb ba bb dump vlevt vlev1 gd vbe}
    } $args]
    dict with options {}
    if {$until eq ""} {
        set until $stop
    }
    if {$drive_until eq ""} {
        set drive_until $until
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

    # Lay out the phase, 1 while ctim goes up, and the spikes on sb
    set phase_times [list 0.0]
    set phase_values [list 1.0]
    set drive_times [list 0.0]
    set drive_values [list 1.0]
    set spike_times [list 0.0]
    set spike_values [list 0.0]
    set phase 1.0
    set sb_high [expr {$polarity eq "circuit"}]
    foreach time $switches {
        set next [expr {1.0 - $phase}]
        set begin [expr {$time - $edge / 2.0}]
        set end [expr {$time + $edge / 2.0}]
        lappend phase_times $begin $end
        lappend phase_values $phase $next
        if {$time < $drive_until} {
            lappend drive_times $begin $end
            lappend drive_values $phase $next
        }
        set sb_high [expr {!$sb_high}]
        lappend spike_times $end [expr {$end + 100e-12}] [expr {$end + 200e-12}]
        lappend spike_values 0.0 [expr {$sb_high ? $overshoot : -$overshoot}] 0.0
        set phase $next
    }
    lappend phase_times $stop
    lappend phase_values $phase
    lappend drive_times $stop
    lappend drive_values [lindex $drive_values end]
    lappend spike_times $stop
    lappend spike_values 0.0

    # Tap levels on the way up and on the way down
    set tap_up [expr {$up - $slope * [lindex $delay 0]}]
    set tap_down [expr {$down + $slope * [lindex $delay 1]}]

    # Sample on a grid and at every corner
    set times [concat $ctim_times $phase_times $drive_times $spike_times $until]
    foreach glitch $glitches {
        set at [lindex $glitch 1]
        lappend times [expr {$at - 100e-12}] $at [expr {$at + 100e-12}]
    }
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    set times [lmap time [lsort -real -unique $times] {
        if {$time > $stop} continue
        set time
    }]
    set rows {}
    foreach time $times {
        set phase [measure::value_at $phase_times $phase_values $time]
        set side [expr {$polarity eq "circuit" ? $phase : 1.0 - $phase}]
        set base [expr {$low + ($high - $low) * $side}]
        set turn [expr {[measure::value_at $drive_times $drive_values $time] - 0.5}]
        set values [dict create \
            time $time \
            ctim [measure::value_at $ctim_times $ctim_values [expr {min($time, $until)}]] \
            tap [expr {$tap_down + ($tap_up - $tap_down) * $phase}] \
            sa [expr {$high + $low - $base}] \
            sb [expr {($high + $low) / 2.0 + $sb_gain * ($base - ($high + $low) / 2.0)
                + [measure::value_at $spike_times $spike_values $time]}] \
            ba [expr {1.2 + $drive * $turn}] \
            bb [expr {1.2 - $drive * $turn}] \
            dump [expr {1.26 + $dump * (1.0 - $phase)}] \
            vlevt [expr {1.2 + [dict get $ripple vlevt] * $phase}] \
            vlev1 [expr {1.47 + [dict get $ripple vlev1] * $phase}] \
            gd [expr {2.2 + [dict get $ripple gd] * $phase}] \
            vbe $vbe]
        foreach glitch $glitches {
            lassign $glitch name at height
            set distance [expr {abs($time - $at) / 100e-12}]
            if {$distance < 1.0} {
                dict set values $name [expr {[dict get $values $name] + $height * (1.0 - $distance)}]
            }
        }
        lappend rows [lmap name $columns {dict get $values $name}]
    }
    return [list $columns $rows]
}

# Write names and rows as wrdata does
proc window_write {path names rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-16s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.10e" $value}] ""]
    }
    close $channel
    return $path
}

# Read one synthetic run back as the post script reads it
proc window_data {name args} {
    set path [file join $::env(LEG_BUILD) window single $name.dat]
    return [measure::read_wrdata [window_write $path {*}[window_wave {*}$args]]]
}

# Runs in deck order, and the other numbers of the high point: up at
# 2.20 V, down at 2.08 V, window 120 mV, sb from 2.10 V to 2.70 V, swing
# 600 mV, ratio 0.2
set window_runs {{low -40} {high -40} {low 27} {high 27} {low 125} {high 125}}
set window_high_point {vmin 1.95 vmax 2.25 up 2.20 down 2.08 high 2.70}

# Write window_0.dat to window_5.dat into a fresh run folder, the Vbe
# falling by vbe_slope (V/K) from 0.70 V at 27 C. Changes is a dict of run
# -> options added to that run.
proc window_folder {name {changes {}} {vbe_slope 1.5e-3}} {
    set folder [file join $::env(LEG_BUILD) window $name]
    file delete -force $folder
    file mkdir $folder
    set run 0
    foreach entry $::window_runs {
        lassign $entry point temperature
        set options [expr {$point eq "high" ? $::window_high_point : {}}]
        lappend options vbe [expr {0.70 - $vbe_slope * ($temperature - 27)}]
        if {[dict exists $changes $run]} {
            lappend options {*}[dict get $changes $run]
        }
        window_write [file join $folder window_$run.dat] {*}[window_wave {*}$options]
        incr run
    }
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

# Figures of a folder, or the error message
proc window_result {name changes {vbe_slope 1.5e-3}} {
    lassign [window_post [window_folder $name $changes $vbe_slope]] status output errors
    if {$status != 0} {
        return [list failed [string trim $errors]]
    }
    return [window_figures $output]
}

# Window figures of the first run (low point at -40 C) for a set of
# options, or the error message
proc window_low {name args} {
    set figures [window_result $name [dict create 0 $args]]
    if {[lindex $figures 0] eq "failed"} {
        return $figures
    }
    return [lrange $figures 0 4]
}

# Thresholds and window. The default triangle runs from 2.00 V to 2.20 V
# in 5 ns each way (40 mV/ns) with a 10 ns period over 200 ns, so the
# settled part begins at 100 ns:
#   up 2.10, down 2.05: switching going up at 2.5 ns into each period and
#     going down at 8.75 ns, window 2.10 - 2.05 = 50 mV
#   up 2.05, down 2.10: going up at 1.25 ns and going down at 7.5 ns,
#     window 2.05 - 2.10 = -50 mV
# Sb is 2.60 V and 2.10 V, swing 500 mV, so the ratios are 0.1 and -0.1.
test window-1.1 {switching up at the higher value: window 50 mV} -body {
    window_low up_high up 2.10 down 2.05
} -result {{vth_up_low_m40_v = 2.1000} {vth_down_low_m40_v = 2.0500} {window_low_m40_mv = 50.000} {swing_low_m40_mv = 500.00} {ratio_low_m40 = 0.1000}}

test window-1.2 {switching up at the lower value: window -50 mV} -body {
    # Measured on the thresholds alone, because a tap that lets the
    # comparator switch up below where it switches down leaves no clean
    # crossing of ctim - tap for the loop delay
    set result [window::measure_window [window_data up_low up 2.05 down 2.10]]
    list [format %.4f [dict get $result up]] [format %.4f [dict get $result down]] \
        [format %.3f [expr {[dict get $result window] * 1e3}]] \
        [format %.2f [expr {[dict get $result swing] * 1e3}]] \
        [format %.4f [dict get $result ratio]]
} -result {2.0500 2.1000 -50.000 500.00 -0.1000}

test window-1.3 {sb rising on the way up gives the same window} -body {
    window_low inverted up 2.10 down 2.05 polarity inverted
} -result {{vth_up_low_m40_v = 2.1000} {vth_down_low_m40_v = 2.0500} {window_low_m40_mv = 50.000} {swing_low_m40_mv = 500.00} {ratio_low_m40 = 0.1000}}

test window-1.4 {switchings at 2.18 V and 2.02 V up to settling are left out} -body {
    # The last early ones are at 94.5 ns and 99.5 ns, and the switching up
    # at 102.5 ns ends a half period begun at 99.5 ns
    window_low early early_until 100e-9
} -result {{vth_up_low_m40_v = 2.1000} {vth_down_low_m40_v = 2.0500} {window_low_m40_mv = 50.000} {swing_low_m40_mv = 500.00} {ratio_low_m40 = 0.1000}}

test window-1.5 {the same switchings up to 140 ns move both thresholds} -body {
    # Periods 10 to 13 switch at 2.18 V going up (104.5 ns onwards) and at
    # 2.02 V going down (109.5 ns onwards). The up at 104.5 ns ends a half
    # period begun at 99.5 ns and is left out, so 3 early ups and 4 early
    # downs count beside 6 of each from 142.5 ns and 148.75 ns. The
    # thresholds move to (3 x 2.18 + 6 x 2.10) / 9 = 2.12667 V and
    # (4 x 2.02 + 6 x 2.05) / 10 = 2.0380 V, the window to 88.667 mV.
    window_low early_late early_until 140e-9
} -result {{vth_up_low_m40_v = 2.1267} {vth_down_low_m40_v = 2.0380} {window_low_m40_mv = 88.667} {swing_low_m40_mv = 500.00} {ratio_low_m40 = 0.1773}}

# Swing
test window-2.1 {overshoot of 0.1 V after each edge is not part of the swing} -body {
    lindex [window_low overshoot overshoot 0.1] 3
} -result {swing_low_m40_mv = 500.00}

test window-2.2 {sb from 2.30 V to 2.50 V: swing 200 mV, ratio 0.25} -body {
    lrange [window_low small_swing high 2.50 low 2.30] 3 4
} -result {{swing_low_m40_mv = 200.00} {ratio_low_m40 = 0.2500}}

test window-2.3 {tap step of sb / 10 in the progress line} -body {
    # Up 2.105 V and down 2.045 V, each passed 125 ps (5 mV) after ctim
    # passes the tap, put the tap at 2.100 V and 2.050 V
    set folder [window_folder tap_step {0 {up 2.105 down 2.045 delay {125e-12 125e-12}}}]
    lassign [window_post $folder] status output errors
    regexp -inline {low_m40 sb high \S+ V low \S+ V, tap steps \S+ mV} $output
} -result {{low_m40 sb high 2.6000 V low 2.1000 V, tap steps 50.000 mV}}

test window-2.4 {sb standing still while sa switches} -body {
    window_low still sb_gain 0.0
} -match glob -result {failed {window_post: *window_0.dat: sb is 2.3500 V while high and 2.3500 V while low, a swing of * mV, at least 1 mV is needed}}

test window-2.5 {swing of 0.9 mV, below the least of 1 mV} -body {
    window_low swing_under sb_gain 0.0018
} -match glob -result {failed {window_post: *window_0.dat: sb is * V while high and * V while low, a swing of 0.9 mV, at least 1 mV is needed}}

test window-2.6 {swing of 1.1 mV: window 50 mV, ratio 45.4545} -body {
    lrange [window_low swing_over sb_gain 0.0022] 2 4
} -result {{window_low_m40_mv = 50.000} {swing_low_m40_mv = 1.10} {ratio_low_m40 = 45.4545}}

# Count of switchings. The ups from 112.5 ns count (the one at 102.5 ns
# ends a half period begun at 98.75 ns), the downs from 108.75 ns. After
# the last switching ctim holds, so it passes the tap no more.
test window-3.1 {switching stops at 155 ns: 5 each way, enough} -body {
    lindex [window_low five until 155e-9] 2
} -result {window_low_m40_mv = 50.000}

test window-3.2 {switching stops at 150 ns: 4 going up, too few} -body {
    window_low four until 150e-9
} -match glob -result {failed {window_post: *window_0.dat: 4 switchings with ctim going up after settling, 5 are needed*}}

test window-3.3 {no switching at all} -body {
    window_low stuck until 0
} -match glob -result {failed {window_post: *window_0.dat: 0 switchings with ctim going up*}}

test window-3.4 {ba - bb switching out of step with ctim} -body {
    set switches {}
    for {set time 1e-9} {$time < 200e-9} {set time [expr {$time + 3.5e-9}]} {
        lappend switches $time
    }
    window_low step switches $switches
} -match glob -result {failed {window_post: *window_0.dat: ba - bb *s with ctim going up and going down, at *}}

# Loop delay. Ctim passes the tap 150 ps before each switching going up
# (tap 2.094 V, at 2.35 ns into each period) and 250 ps before each going
# down (tap 2.060 V, at 8.5 ns), and ba - bb crosses zero at the
# switching.
proc delay_case {name args} {
    set delay [window::measure_delay [window_data $name {*}$args]]
    list [format %.3f [expr {[dict get $delay td] * 1e12}]] \
        [format %.3f [expr {[dict get $delay up] * 1e12}]] \
        [format %.3f [expr {[dict get $delay down] * 1e12}]] \
        [dict get $delay up_count] [dict get $delay down_count]
}

test window-6.1 {150 ps up and 250 ps down, switching stops at 195 ns} -body {
    # 10 crossings going up (102.35 ns to 192.35 ns) and 9 going down
    # (108.5 ns to 188.5 ns): (10 x 150 + 9 x 250) / 19 = 197.368 ps
    delay_case up_first until 195e-9
} -result {197.368 150.000 250.000 10 9}

test window-6.2 {250 ps up and 150 ps down, switching stops at 195 ns} -body {
    # Tap at 2.090 V and 2.056 V: (10 x 250 + 9 x 150) / 19 = 202.632 ps
    delay_case down_first until 195e-9 delay {250e-12 150e-12}
} -result {202.632 250.000 150.000 10 9}

test window-6.3 {switching stops at 149 ns: 5 crossings each way, enough} -body {
    delay_case five until 149e-9
} -result {200.000 150.000 250.000 5 5}

test window-6.4 {switching stops at 145 ns: 4 crossings going down, too few} -body {
    delay_case four until 145e-9
} -returnCodes error -match glob -result {*: crossings of ctim - tap after settling: 5 going up and 4 going down, at least 5 each way are needed*}

test window-6.5 {switching stops at 104 ns: crossings going up only} -body {
    delay_case one_way until 104e-9
} -returnCodes error -match glob -result {*: crossings of ctim - tap after settling: 1 going up and 0 going down, at least 5 each way are needed*}

test window-6.6 {ba - bb stops at 150 ns while ctim - tap goes on} -body {
    delay_case no_reply drive_until 150e-9
} -returnCodes error -match glob -result {*: ba - bb does not cross zero between the crossings of ctim - tap at 152.3500 ns and 158.5000 ns}

test window-6.7 {run ends at 198.7 ns: the last crossing has no reply and is left out} -body {
    # The switching at 198.75 ns falls past the end, so the crossing at
    # 198.5 ns is dropped and the settled part from 99.35 ns holds the
    # same crossings as in 6.1
    delay_case cut stop 198.7e-9
} -result {197.368 150.000 250.000 10 9}

test window-6.8 {early switchings up to settling do not count} -body {
    # Up to 100 ns ba - bb crosses 2.15 ns and 1 ns after ctim passes the tap
    delay_case early early_until 100e-9
} -result {200.000 150.000 250.000 10 10}

# Levels and dump node. Each level ripples by its own amount while ctim
# goes up, and dump swings while it goes down.
test window-7.1 {ripples of 0.25, 1.5 and 3.2 mV and a dump swing of 72 mV} -body {
    set figures [window_result ripple {0 {ripple {vlevt 0.25e-3 vlev1 1.5e-3 gd 3.2e-3} dump 72e-3}}]
    lrange $figures 5 8
} -result {{ripple_vlevt_low_m40_mv = 0.2500} {ripple_vlev1_low_m40_mv = 1.5000} {ripple_gd_low_m40_mv = 3.2000} {dump_swing_low_m40_mv = 72.000}}

test window-7.2 {a glitch before settling is left out, one after it counts} -body {
    # 5 mV on gd at 50 ns; 2 mV on vlevt at 150 ns, while the ripple of
    # 0.4 mV is up, gives 2.4 mV
    set figures [window_result glitch {0 {glitches {{gd 50e-9 5e-3} {vlevt 150e-9 2e-3}}}}]
    list [lindex $figures 5] [lindex $figures 7]
} -result {{ripple_vlevt_low_m40_mv = 2.4000} {ripple_gd_low_m40_mv = 0.8000}}

test window-7.3 {greatest ripple in the first level of the first run} -body {
    lassign [window_post [window_folder greatest_first \
        {0 {ripple {vlevt 1.1e-3 vlev1 0.6e-3 gd 0.8e-3}}}]] status output errors
    list [regexp -inline {greatest ripple in \S+ of \S+} $output] [lindex [window_figures $output] end]
} -result {{{greatest ripple in vlevt of low_m40}} {ripple_max_mv = 1.1000}}

test window-7.4 {greatest ripple in the last level of the last run} -body {
    lassign [window_post [window_folder greatest_last \
        {5 {ripple {vlevt 0.4e-3 vlev1 0.6e-3 gd 1.1e-3}}}]] status output errors
    list [regexp -inline {greatest ripple in \S+ of \S+} $output] [lindex [window_figures $output] end]
} -result {{{greatest ripple in gd of high_125}} {ripple_max_mv = 1.1000}}

# Vbe over temperature. The band is 1 mV/K to 2.5 mV/K falling.
proc vbe_case {name slope} {
    set figures [window_result $name {} $slope]
    if {[lindex $figures 0] eq "failed"} {
        return $figures
    }
    return passed
}

test window-8.1 {Vbe that does not move with temperature} -body {
    vbe_case vbe_flat 0.0
} -match glob -result {failed {window_post: low point: Vbe is 0.7000 V at -40 C and 0.7000 V at 27 C, falling by 0.000 mV/K, outside 1 to 2.5 mV/K; check that each run sets its temperature}}

test window-8.2 {Vbe rising with temperature} -body {
    vbe_case vbe_rising -1.5e-3
} -match glob -result {failed {window_post: low point: Vbe is 0.5995 V at -40 C and 0.7000 V at 27 C, falling by -1.500 mV/K*}}

test window-8.3 {Vbe falling by 0.95 and 1.05 mV/K} -body {
    list [vbe_case vbe_under 0.95e-3] [vbe_case vbe_over 1.05e-3]
} -match glob -result {{failed {*falling by 0.950 mV/K, outside*}} passed}

test window-8.4 {Vbe falling by 2.45 and 2.55 mV/K} -body {
    list [vbe_case vbe_steep 2.45e-3] [vbe_case vbe_steeper 2.55e-3]
} -match glob -result {passed {failed {*falling by 2.550 mV/K, outside*}}}

test window-8.5 {Vbe of the high point flat from 27 C to 125 C} -body {
    set folder [window_folder vbe_high {5 {vbe 0.70}}]
    lassign [window_post $folder] status output errors
    list $status [string trim $errors]
} -result {1 {window_post: high point: Vbe is 0.7000 V at 27 C and 0.7000 V at 125 C, falling by 0.000 mV/K, outside 1 to 2.5 mV/K; check that each run sets its temperature}}

test window-8.6 {Vbe of both points in the progress line} -body {
    lassign [window_post [window_folder vbe_line]] status output errors
    regexp -all -inline -line {^window: \S+ point Vbe .*$} $output
} -result {{window: low point Vbe 0.8005 V at -40 C, 0.7000 V at 27 C, 0.5530 V at 125 C, falling by 1.500 and 1.500 mV/K} {window: high point Vbe 0.8005 V at -40 C, 0.7000 V at 27 C, 0.5530 V at 125 C, falling by 1.500 and 1.500 mV/K}}

# Whole post script

# Figures of the default folder: thresholds, window, swing and ratio of
# each point, ripples of 0.4, 0.6 and 0.8 mV, a dump swing of 50 mV and
# td of 200 ps each run
proc good_figures {} {
    set values {
        low {2.1000 2.0500 50.000 500.00 0.1000}
        high {2.2000 2.0800 120.000 600.00 0.2000}
    }
    set figures {}
    foreach entry $::window_runs {
        lassign $entry point temperature
        set name ${point}_[string map {- m} $temperature]
        lassign [dict get $values $point] up down window swing ratio
        lappend figures "vth_up_${name}_v = $up" "vth_down_${name}_v = $down" \
            "window_${name}_mv = $window" "swing_${name}_mv = $swing" "ratio_$name = $ratio" \
            "ripple_vlevt_${name}_mv = 0.4000" "ripple_vlev1_${name}_mv = 0.6000" \
            "ripple_gd_${name}_mv = 0.8000" "dump_swing_${name}_mv = 50.000" \
            "td_${name}_ps = 200.0"
    }
    lappend figures "ripple_max_mv = 0.8000"
    return $figures
}

test window-4.1 {six runs: exactly the 61 figures} -body {
    lassign [window_post [window_folder good]] status output errors
    list $status [expr {[window_figures $output] eq [good_figures]}] \
        [llength [window_figures $output]] $errors
} -result {0 1 61 {}}

test window-4.2 {three progress lines a run and three more, none with =} -body {
    lassign [window_post [window_folder good]] status output errors
    set lines [split [string trimright $output] \n]
    list [llength [lsearch -all -glob $lines "window: *"]] \
        [llength [lsearch -all -glob [lrange $lines 0 end-61] *=*]]
} -result {21 0}

test window-4.3 {td of each way in the progress line} -body {
    lassign [window_post [window_folder good]] status output errors
    regexp -inline {high_125 td [^\n]*} $output
} -result {{high_125 td 150.0 ps going up and 250.0 ps going down, 10 and 10 crossings}}

# Each broken folder must exit non-zero with no figure and say why
proc window_broken {name change reason} {
    set folder [window_folder $name]
    apply [list folder $change] $folder
    lassign [window_post $folder] status output errors
    list [expr {$status != 0}] [window_figures $output] \
        [string match "window_post: *$reason*" $errors]
}

# Rewrite one run without a column
proc window_without {folder run column} {
    set options [expr {$run % 2 ? $::window_high_point : {}}]
    set columns [lsearch -all -inline -not -exact \
        {time ctim tap sa sb ba bb dump vlevt vlev1 gd vbe} $column]
    window_write [file join $folder window_$run.dat] {*}[window_wave {*}$options columns $columns]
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

test window-5.3 {a seventh run} -body {
    window_broken seventh {
        file copy [file join $folder window_5.dat] [file join $folder window_6.dat]
    } {7 window runs, the deck runs exactly 6}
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
    } {window_0.dat:*: expected 12 fields, found 4}
} -result {1 {} 1}

test window-5.7 {missing sb column} -body {
    window_broken no_sb {
        window_without $folder 1 sb
    } {window_1.dat has no column sb}
} -result {1 {} 1}

test window-5.8 {missing tap column} -body {
    window_broken no_tap {
        window_without $folder 0 tap
    } {window_0.dat has no column tap}
} -result {1 {} 1}

test window-5.9 {missing ctim column} -body {
    window_broken no_ctim {
        window_without $folder 0 ctim
    } {window_0.dat has no column ctim}
} -result {1 {} 1}

test window-5.10 {SIGNOFF_DIR not set} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh \
        [file join $window_root benches window_post.tcl]} message]
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test window-5.11 {missing bb column} -body {
    window_broken no_bb {
        window_without $folder 2 bb
    } {window_2.dat has no column bb}
} -result {1 {} 1}

test window-5.12 {missing gd column} -body {
    window_broken no_gd {
        window_without $folder 3 gd
    } {window_3.dat has no column gd}
} -result {1 {} 1}

test window-5.13 {missing dump column} -body {
    window_broken no_dump {
        window_without $folder 4 dump
    } {window_4.dat has no column dump}
} -result {1 {} 1}

test window-5.14 {missing vbe column} -body {
    window_broken no_vbe {
        window_without $folder 5 vbe
    } {window_5.dat has no column vbe}
} -result {1 {} 1}

cleanupTests
