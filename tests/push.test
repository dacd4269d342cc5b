# Push bench post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] lib_clock.tcl]
set push_root [file dirname [file dirname [file normalize [info script]]]]

# Synthetic data

# Write push_0.dat into a fresh run folder: one stepped run of three
# supplies, 3.0, 3.3 and 3.6 V, each 250 ns long, at the given frequencies
# in MHz. Changes holds more clock_data options for each supply; change,
# where given, takes and returns the names and rows.
proc push_folder {name {megahertz {100 101 103}} {changes {{} {} {}}} {change {}}} {
    set folder [file join $::env(LEG_BUILD) push $name]
    file delete -force $folder
    file mkdir $folder
    set steps {}
    foreach supply {3.0 3.3 3.6} frequency $megahertz options $changes {
        lappend steps [dict merge [list length 250e-9 vddd $supply vctrl 1.4 \
            period [expr {1e-6 / $frequency}] idd {1.1e-3 0} vce {vce_qa 0.9 vce_sa 1.1}] $options]
    }
    set data [steps_data $steps]
    if {$change ne ""} {
        set data [apply [list data $change] $data]
    }
    write_wrdata [file join $folder push_0.dat] {*}$data
    return $folder
}

# Run the post script on a folder; returns {status stdout stderr}
proc push_post {folder {supply 3.3}} {
    global push_root
    puts "push: post script on [file tail $folder]"
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh \
            [file join $push_root benches push_post.tcl] {*}$supply \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

proc push_figures {text} {
    return [regexp -all -inline -line {^\S+ = .*$} $text]
}

# Printed figures of a folder, or failed and the error message
proc push_case {name args} {
    lassign [push_post [push_folder $name {*}$args]] status output errors
    if {$status != 0} {
        return [list failed [string trim $errors]]
    }
    return [push_figures $output]
}

# Pushing against a hand calculation. The larger half step is 2 MHz in
# every case, over f(3.3 V) and 0.3 V:
#   100, 101, 103 MHz:  2 / 101 / 0.3 = 6.6007 %/V (upper step larger)
#   100, 102, 103 MHz:  2 / 102 / 0.3 = 6.5359 %/V (lower step larger)
#   103, 101, 100 MHz:  falling, 6.6007 %/V again (lower step larger)
#   100, 101, 98 MHz:   3 / 101 / 0.3 = 9.9010 %/V (upper step falling)
# The smaller step would give half of these, and f(3.0 V) or f(3.6 V) in
# the denominator 6.6667 or 6.4725 %/V.
test push-1.1 {100, 101 and 103 MHz: exactly the five figures} -body {
    push_case good
} -result {{f_3v0_mhz = 100.0000} {f_3v3_mhz = 101.0000} {f_3v6_mhz = 103.0000} {pushing_pct_per_v = 6.6007} {vce_max_v = 1.1000}}

# The 1 ns samples put f(3.3 V) 7e-9 of itself high, which moves 6.53595
# to the rounding edge of the fourth place, so this case is held to 1e-4
test push-1.2 {100, 102 and 103 MHz: lower half step larger} -body {
    lassign [push_case lower {100 102 103}] low middle high pushing
    list $middle $high [expr {abs([lindex $pushing end] - 6.53595) <= 1e-4}]
} -result {{f_3v3_mhz = 102.0000} {f_3v6_mhz = 103.0000} 1}

test push-1.3 {103, 101 and 100 MHz: falling with the supply} -body {
    lrange [push_case falling {103 101 100}] 0 3
} -result {{f_3v0_mhz = 103.0000} {f_3v3_mhz = 101.0000} {f_3v6_mhz = 100.0000} {pushing_pct_per_v = 6.6007}}

test push-1.4 {100, 101 and 98 MHz: upper half step falls} -body {
    lindex [push_case peaked {100 101 98}] 3
} -result {pushing_pct_per_v = 9.9010}

test push-1.5 {equal frequencies: no pushing} -body {
    lindex [push_case flat {100 100 100}] 3
} -result {pushing_pct_per_v = 0.0000}

test push-1.6 {one progress line a supply, the larger step named, none with =} -body {
    lassign [push_post [push_folder good]] status output errors
    set lines [split [string trimright $output] \n]
    list [llength [lsearch -all -glob $lines "push: supply * vddd * f * MHz *"]] \
        [llength [lsearch -all -exact $lines "push: larger step from 3.3 V to 3.6 V"]] \
        [llength [lsearch -all -glob [lrange $lines 0 end-5] *=*]]
} -result {3 1 0}

# The corner's own supply, passed as the one argument
test push-1.7 {own supply 3.6 V names supply 2 and its frequency} -body {
    lassign [push_post [push_folder good] 3.6] status output errors
    list $status [regexp -line {^push: at the corner's own 3.6 V, supply 2 gives 103.0000 MHz$} $output]
} -result {0 1}

test push-1.8 {own supply 3.45 V matches no supply, figures unchanged} -body {
    lassign [push_post [push_folder good] 3.45] status output errors
    list $status [regexp -line {^push: the corner's own 3.45 V is none of the three supplies$} $output] \
        [lindex [push_figures $output] 3]
} -result {0 1 {pushing_pct_per_v = 6.6007}}

test push-1.9 {no supply argument fails} -body {
    lassign [push_post [push_folder good] {}] status output errors
    list $status [string match "push_post: give the corner's supply*" [string trim $errors]] [push_figures $output]
} -result {1 1 {}}

test push-1.10 {garbled supply argument fails} -body {
    lassign [push_post [push_folder good] 3.3V] status output errors
    list $status [string match "push_post: give the corner's supply*" [string trim $errors]]
} -result {1 1}

# Greatest V_CE over the run
test push-2.1 {V_CE peak at 3.0 V above the one at 3.6 V} -body {
    set folder [push_folder vce_first {100 101 103} \
        {{peaks {{vce_qa 150e-9 1.35}}} {} {peaks {{vce_sa 120e-9 1.30}}}}]
    lassign [push_post $folder] status output errors
    list $status [lindex [push_figures $output] end] \
        [regexp -line {^push: greatest V_CE in vce_qa at 150.0000 ns$} $output]
} -result {0 {vce_max_v = 1.3500} 1}

test push-2.2 {V_CE peak at 3.6 V above the one at 3.0 V} -body {
    set folder [push_folder vce_last {100 101 103} \
        {{peaks {{vce_qa 150e-9 1.30}}} {} {peaks {{vce_sa 120e-9 1.35}}}}]
    lassign [push_post $folder] status output errors
    list $status [lindex [push_figures $output] end] \
        [regexp -line {^push: greatest V_CE in vce_sa at 620.0000 ns$} $output]
} -result {0 {vce_max_v = 1.3500} 1}

# Supply of each step, averaged over its measured periods
test push-3.1 {9 mV above 3.0 V and 9 mV below 3.6 V are accepted} -body {
    lindex [push_case near {100 101 103} {{vddd 3.009} {} {vddd 3.591}}] 3
} -result {pushing_pct_per_v = 6.6007}

test push-3.2 {11 mV above 3.3 V} -body {
    push_case high_supply {100 101 103} {{} {vddd 3.311} {}}
} -match glob -result {failed {push_post: *push_0.dat: vddd averages 3.3110 V from * ns to * ns, the step is meant for 3.3 V}}

test push-3.3 {11 mV below 3.6 V} -body {
    push_case low_supply {100 101 103} {{} {} {vddd 3.589}}
} -match glob -result {failed {push_post: *push_0.dat: vddd averages 3.5890 V from * ns to * ns, the step is meant for 3.6 V}}

test push-3.4 {every step at 3.3 V} -body {
    push_case one_supply {100 101 103} {{vddd 3.3} {} {vddd 3.3}}
} -match glob -result {failed {push_post: *push_0.dat: vddd averages 3.3000 V from * ns to * ns, the step is meant for 3.0 V}}

# Count of periods. A step needs 18 full periods: from 1.025 ns at 80 MHz
# rising edge 18 comes at 226.025 ns and its pulse ends at 232.3 ns, so a
# 250 ns step holds 18 full periods; at 75 MHz edge 18 comes at 241.025 ns
# and its pulse ends after 247.7 ns, so a step of 245 ns holds 17.
test push-4.1 {17 full periods at 3.3 V} -body {
    push_case short {100 75 103} {{} {length 245e-9} {}}
} -match glob -result {failed {push_post: *push_0.dat: out toggles but only 17 full periods follow the step at 250 ns, 10 to settle and 8*}}

test push-4.2 {18 full periods at 3.3 V} -body {
    lassign [push_post [push_folder least {100 80 103}]] status output errors
    list $status [regexp -line {^push: supply 1 .* f 80.0000 MHz .* periods 8 from 376.025 ns$} $output]
} -result {0 1}

# Stopped oscillator
test push-5.1 {stuck low at 3.3 V: f 0 and pushing 1000} -body {
    lassign [push_post [push_folder stuck {100 101 103} {{} {until 0} {}}]] status output errors
    list $status [push_figures $output] \
        [regexp -line {^push: out stops at 3.3 V, pushing set to 1000$} $output] $errors
} -result {0 {{f_3v0_mhz = 100.0000} {f_3v3_mhz = 0.0000} {f_3v6_mhz = 103.0000} {pushing_pct_per_v = 1000.0000} {vce_max_v = 1.1000}} 1 {}}

# In a 3.6 V step of 300 ns at 103 MHz, the last pulse that begins before
# 240 ns ends at 238.9 ns, and out then rises to stay high at 240.025 ns,
# after the 18 periods the step needs and more than two periods before its
# end
test push-5.2 {stops high 240 ns into the 3.6 V step} -body {
    lassign [push_post [push_folder late {100 101 103} {{} {} {length 300e-9 until 240e-9 hold high}}]] \
        status output errors
    list $status [lrange [push_figures $output] 2 3] \
        [regexp -line {^push: supply 2 out is stuck high, out stops toggling at 740 ns$} $output]
} -result {0 {{f_3v6_mhz = 0.0000} {pushing_pct_per_v = 1000.0000}} 1}

# Each broken folder must exit non-zero with no figure and say why
proc push_broken {name change reason} {
    set folder [push_folder $name]
    apply [list folder $change] $folder
    lassign [push_post $folder] status output errors
    list [expr {$status != 0}] [push_figures $output] [string match "push_post: *$reason*" $errors]
}

test push-6.1 {no push file at all} -body {
    push_broken none {
        file delete {*}[glob -directory $folder push_*.dat]
    } {no push_*.dat}
} -result {1 {} 1}

test push-6.2 {a second run} -body {
    push_broken second {
        file copy [file join $folder push_0.dat] [file join $folder push_1.dat]
    } {2 push runs, the deck runs exactly 1}
} -result {1 {} 1}

test push-6.3 {a fourth supply} -body {
    set folder [push_folder fourth]
    set data [steps_data [lrepeat 4 {length 250e-9 vddd 3.3 vce {vce_qa 0.9}}]]
    write_wrdata [file join $folder push_0.dat] {*}$data
    lassign [push_post $folder] status output errors
    list [expr {$status != 0}] [push_figures $output] \
        [string match "push_post: *holds 4 supplies, the deck steps through exactly 3*" $errors]
} -result {1 {} 1}

test push-6.4 {empty file} -body {
    push_broken empty {
        close [open [file join $folder push_0.dat] w]
    } {push_0.dat is empty}
} -result {1 {} 1}

test push-6.5 {garbled line} -body {
    push_broken garbled {
        set channel [open [file join $folder push_0.dat] a]
        puts $channel " 8.10000000e-07 2 3.3 1.4 #garbled 1.1e-3 0.9 1.1"
        close $channel
    } {push_0.dat:* does not parse}
} -result {1 {} 1}

# The same for a change of the names and rows
proc push_changed {name change reason} {
    lassign [push_post [push_folder $name {100 101 103} {{} {} {}} $change]] status output errors
    list [expr {$status != 0}] [push_figures $output] [string match "push_post: *$reason*" $errors]
}

test push-6.6 {missing vddd column} -body {
    push_changed column {drop_column $data vddd} {push_0.dat has no column vddd}
} -result {1 {} 1}

test push-6.7 {no vce_ column} -body {
    push_changed no_vce {drop_column [drop_column $data vce_qa] vce_sa} {push_0.dat has no vce_ column}
} -result {1 {} 1}

test push-6.8 {no point column} -body {
    push_changed no_point {drop_column $data point} {push_0.dat has no column point}
} -result {1 {} 1}

# A supply step of 20 ns, as the deck has, is taken; one of 22 ns is not
test push-6.9 {the step to 3.3 V takes 20 ns} -body {
    lindex [push_post [push_folder slow_step {100 101 103} {{} {} {}} {
        change_column $data point {$v == 1 && $t < 270e-9 ? max(0.0, $t - 250e-9) / 20e-9 : $v}
    }]] 0
} -result 0

test push-6.10 {the step to 3.3 V takes 22 ns} -body {
    push_changed slower_step {
        change_column $data point {$v == 1 && $t < 272e-9 ? max(0.0, $t - 250e-9) / 22e-9 : $v}
    } {point takes 21.9* ns to go from 0 to 1, more than 21 ns}
} -result {1 {} 1}

cleanupTests
