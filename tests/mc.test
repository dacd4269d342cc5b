# Mismatch bench post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] lib_clock.tcl]
set mc_root [file dirname [file dirname [file normalize [info script]]]]

# Synthetic data

# Write mc_0.dat, vc_low (1.0 V, 75 MHz) for 200 ns and then vc_high
# (1.8 V, 150 MHz) for 200 ns, into a fresh run folder. Low and high hold
# more clock_data options of each point; change, where given, takes and
# returns the names and rows.
proc mc_folder {name {low {}} {high {}} {change {}}} {
    set folder [file join $::env(LEG_BUILD) mc $name]
    file delete -force $folder
    file mkdir $folder
    set data [steps_data [list \
        [dict merge {vctrl 1.0 period 13.3333333333e-9 idd {1.1e-3 0} vce {vce_qa 0.9 vce_sa 1.1}} $low] \
        [dict merge {vctrl 1.8 period 6.66666666667e-9 idd {1.1e-3 0} vce {vce_qa 0.9 vce_sa 1.1}} $high]]]
    if {$change ne ""} {
        set data [apply [list data $change] $data]
    }
    write_wrdata [file join $folder mc_0.dat] {*}$data
    return $folder
}

# Run the post script on a folder; returns {status stdout stderr}
proc mc_post {folder} {
    global mc_root
    puts "mc: post script on [file tail $folder]"
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh \
            [file join $mc_root benches mc_post.tcl] \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

proc mc_figures {text} {
    return [regexp -all -inline -line {^\S+ = .*$} $text]
}

# Printed figures of a folder, or failed and the error message
proc mc_case {name {low {}} {high {}} {change {}}} {
    lassign [mc_post [mc_folder $name $low $high $change]] status output errors
    if {$status != 0} {
        return [list failed [string trim $errors]]
    }
    return [mc_figures $output]
}

# Figures against the waves they were written from. A period of 13.3333 ns
# at vc_low and 6.6667 ns at vc_high give 75 and 150 MHz; the duty is the
# high time over the period, 48.5 % being 6.4667 ns of 13.3333 ns. Swapped
# edges would give 51.5 % and swapped points would trade the frequencies.
test mc-1.1 {75 MHz at 48.5 %, 150 MHz at 51.25 %: exactly the five figures} -body {
    mc_case good {duty 48.5} {duty 51.25}
} -result {{f_low_mhz = 75.0000} {f_high_mhz = 150.0000} {duty_min_pct = 48.5000} {duty_max_pct = 51.2500} {vce_max_v = 1.1000}}

test mc-1.2 {duty lower at vc_high} -body {
    lrange [mc_case reversed {duty 51.25} {duty 48.5}] 2 3
} -result {{duty_min_pct = 48.5000} {duty_max_pct = 51.2500}}

test mc-1.3 {46.99 % at vc_low and 53.01 % at vc_high, just past the limits} -body {
    lrange [mc_case past {duty 46.99} {duty 53.01}] 2 3
} -result {{duty_min_pct = 46.9900} {duty_max_pct = 53.0100}}

test mc-1.4 {53.01 % at vc_low and 46.99 % at vc_high} -body {
    lrange [mc_case past_reversed {duty 53.01} {duty 46.99}] 2 3
} -result {{duty_min_pct = 46.9900} {duty_max_pct = 53.0100}}

# vc_low skips 7 periods after power-up and vc_high 10 after its step
test mc-1.5 {one progress line a point, none with =} -body {
    lassign [mc_post [mc_folder good {duty 48.5} {duty 51.25}]] status output errors
    set lines [split [string trimright $output] \n]
    list $status \
        [regexp -line {^mc: vc_low vctrl 1.0000 V f 75.0000 MHz duty 48.50 % idd 1.1000 mA periods 5 from 94.358 ns$} $output] \
        [regexp -line {^mc: vc_high vctrl 1.8000 V f 150.0000 MHz duty 51.25 % idd 1.1000 mA periods 5 from 267.692 ns$} $output] \
        [llength [lsearch -all -glob [lrange $lines 0 end-5] *=*]] $errors
} -result {0 1 1 0 {}}

# Count of periods. vc_high needs 15 full periods after its step: from
# 1.025 ns at 150 MHz, rising edge 15 comes at 101.025 ns and its pulse
# ends at 104.44 ns, so 105 ns hold 15 full periods and 104 ns 14.
test mc-2.1 {14 full periods at vc_high} -body {
    mc_case short {} {length 104e-9}
} -match glob -result {failed {mc_post: *mc_0.dat: out toggles but only 14 full periods follow the step at 200 ns, 10 to settle and 5*}}

test mc-2.2 {15 full periods at vc_high} -body {
    lindex [mc_case least {} {length 105e-9}] 1
} -result {f_high_mhz = 150.0000}

# Stopped oscillator
test mc-3.1 {stuck low at vc_low: f 0 and duty 0 %} -body {
    lassign [mc_post [mc_folder stuck_low {until 0} {duty 51.25}]] status output errors
    list $status [lrange [mc_figures $output] 0 3] \
        [regexp -line {^mc: vc_low out is stuck low$} $output] $errors
} -result {0 {{f_low_mhz = 0.0000} {f_high_mhz = 150.0000} {duty_min_pct = 0.0000} {duty_max_pct = 51.2500}} 1 {}}

test mc-3.2 {stuck high at vc_high: f 0 and duty 100 %} -body {
    lassign [mc_post [mc_folder stuck_high {duty 48.5} {until 0 hold high}]] status output errors
    list $status [lrange [mc_figures $output] 0 3] \
        [regexp -line {^mc: vc_high out is stuck high$} $output]
} -result {0 {{f_low_mhz = 75.0000} {f_high_mhz = 0.0000} {duty_min_pct = 48.5000} {duty_max_pct = 100.0000}} 1}

# The last pulse at 150 MHz before 150 ns of vc_high begins at 147.692 ns
# and ends at 151.07 ns, and out then rises to stay high
test mc-3.3 {stops high 150 ns into vc_high} -body {
    lassign [mc_post [mc_folder late {} {until 150e-9 hold high}]] status output errors
    list $status [lindex [mc_figures $output] 1] \
        [regexp -line {^mc: vc_high out is stuck high, out stops toggling at 351.1 ns$} $output]
} -result {0 {f_high_mhz = 0.0000} 1}

# Greatest V_CE over the run
test mc-4.1 {V_CE peak at vc_low above the one at vc_high} -body {
    lassign [mc_post [mc_folder vce_low {peaks {{vce_qa 150e-9 1.35}}} \
        {peaks {{vce_sa 120e-9 1.30}}}]] status output errors
    list $status [lindex [mc_figures $output] end] \
        [regexp -line {^mc: greatest V_CE in vce_qa at 150.0000 ns$} $output]
} -result {0 {vce_max_v = 1.3500} 1}

test mc-4.2 {V_CE peak at vc_high above the one at vc_low} -body {
    lassign [mc_post [mc_folder vce_high {peaks {{vce_qa 150e-9 1.30}}} \
        {peaks {{vce_sa 120e-9 1.35}}}]] status output errors
    list $status [lindex [mc_figures $output] end] \
        [regexp -line {^mc: greatest V_CE in vce_sa at 320.0000 ns$} $output]
} -result {0 {vce_max_v = 1.3500} 1}

# Control voltage of each point. A slope over vc_high moves vctrl by
# 0.9 mV and 1.1 mV over the 33.33 ns measured there.
test mc-5.1 {vctrl moves by 0.9 mV while vc_high is measured} -body {
    lindex [mc_case still {} {} {
        change_column $data vctrl {$t > 200.5e-9 ? $v + 0.9e-3 * ($t - 200e-9) / 33.3333e-9 : $v}
    }] 1
} -result {f_high_mhz = 150.0000}

test mc-5.2 {vctrl moves by 1.1 mV while vc_high is measured} -body {
    mc_case moving {} {} {
        change_column $data vctrl {$t > 200.5e-9 ? $v + 1.1e-3 * ($t - 200e-9) / 33.3333e-9 : $v}
    }
} -match glob -result {failed {mc_post: *mc_0.dat: vctrl moves by 0.0011 V from 267.7 ns to 301 ns}}

test mc-5.3 {points swapped} -body {
    mc_case swapped {vctrl 1.8} {vctrl 1.0}
} -result {failed {mc_post: vctrl of vc_low (1.8000 V) is not below that of vc_high (1.0000 V)}}

test mc-5.4 {the same vctrl at both points} -body {
    mc_case same {} {vctrl 1.0}
} -result {failed {mc_post: vctrl of vc_low (1.0000 V) is not below that of vc_high (1.0000 V)}}

# Each broken folder must exit non-zero with no figure and say why
proc mc_broken {name change reason} {
    set folder [mc_folder $name]
    apply [list folder $change] $folder
    lassign [mc_post $folder] status output errors
    list [expr {$status != 0}] [mc_figures $output] [string match "mc_post: *$reason*" $errors]
}

# The same for a change of the names and rows
proc mc_changed {name change reason} {
    lassign [mc_post [mc_folder $name {} {} $change]] status output errors
    list [expr {$status != 0}] [mc_figures $output] [string match "mc_post: *$reason*" $errors]
}

test mc-6.1 {no mc file at all} -body {
    mc_broken none {
        file delete {*}[glob -directory $folder mc_*.dat]
    } {no mc_*.dat}
} -result {1 {} 1}

test mc-6.2 {a second run} -body {
    mc_broken second {
        file copy [file join $folder mc_0.dat] [file join $folder mc_1.dat]
    } {2 mc runs, the deck runs exactly 1}
} -result {1 {} 1}

test mc-6.3 {a third point} -body {
    set folder [file join $::env(LEG_BUILD) mc third]
    file delete -force $folder
    file mkdir $folder
    write_wrdata [file join $folder mc_0.dat] {*}[steps_data {
        {vctrl 1.0 period 13.3333333333e-9} {vctrl 1.8 period 6.66666666667e-9}
        {vctrl 1.8 period 6.66666666667e-9}
    }]
    lassign [mc_post $folder] status output errors
    list [expr {$status != 0}] [mc_figures $output] \
        [string match "mc_post: *holds 3 points, the deck steps through exactly 2*" $errors]
} -result {1 {} 1}

test mc-6.4 {one point only} -body {
    mc_changed one {change_column $data point 0} {holds 1 points, the deck steps through exactly 2}
} -result {1 {} 1}

test mc-6.5 {empty file} -body {
    mc_broken empty {
        close [open [file join $folder mc_0.dat] w]
    } {mc_0.dat is empty}
} -result {1 {} 1}

test mc-6.6 {garbled line} -body {
    mc_broken garbled {
        set channel [open [file join $folder mc_0.dat] a]
        puts $channel " 4.10000000e-07 1 3.3 1.8 #garbled 1.1e-3 0.9 1.1 0.1"
        close $channel
    } {mc_0.dat:* does not parse}
} -result {1 {} 1}

test mc-6.7 {missing vddd column} -body {
    mc_changed column {drop_column $data vddd} {mc_0.dat has no column vddd}
} -result {1 {} 1}

test mc-6.8 {missing vctrl column} -body {
    mc_changed no_vctrl {drop_column $data vctrl} {mc_0.dat has no column vctrl}
} -result {1 {} 1}

test mc-6.9 {no vce_ column} -body {
    mc_changed no_vce {drop_column [drop_column $data vce_qa] vce_sa} {mc_0.dat has no vce_ column}
} -result {1 {} 1}

test mc-6.10 {no point column} -body {
    mc_changed no_point {drop_column $data point} {mc_0.dat has no column point}
} -result {1 {} 1}

# Deck
proc mc_wrdata_columns {deck} {
    global mc_root
    set text [read_text [file join $mc_root benches $deck]]
    if {![regexp -line {^\s*wrdata\s+\S+\s+(.*)$} $text -> columns]} {
        error "$deck has no wrdata line"
    }
    return [regexp -all -inline {\S+} $columns]
}

test mc-7.1 {the deck writes the columns of the tune bench} -body {
    string equal [mc_wrdata_columns mc.sp] [mc_wrdata_columns tune.sp]
} -result 1

# vctrl of a deck as {first last}: its source bctl is a line in the point
# count, and the count ends at the last value of the source vpoint
proc mc_control_range {deck} {
    global mc_root
    set cards [spice_cards [file join $mc_root benches $deck]]
    set source [lsearch -inline -glob $cards "bctl *"]
    if {![regexp {v = ([0-9.]+) \+ ([0-9.]+) \* v\(point\)} $source -> base slope]} {
        error "$deck: no vctrl source in the point count"
    }
    set counter [lsearch -inline -glob $cards "vpoint *"]
    set last [lindex [regexp -all -inline {\S+} [string trimright $counter ")"]] end]
    return [list $base [format %.4f [expr {$base + $slope * $last}]]]
}

test mc-7.2 {the deck runs from vc_low to vc_high of the tune bench} -body {
    list [mc_control_range mc.sp] [mc_control_range tune.sp]
} -result {{0.55 1.6500} {0.55 1.6500}}

cleanupTests
