# Point bench post script, the long form of the benches

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] lib_clock.tcl]
set point_root [file dirname [file dirname [file normalize [info script]]]]

# Write point_0.dat, one clock_data wave of 300 ns at 1.1 V, into a fresh
# run folder; change, where given, takes and returns the names and rows
proc point_folder {name {options {}} {change {}}} {
    set folder [file join $::env(LEG_BUILD) point $name]
    file delete -force $folder
    file mkdir $folder
    set data [clock_data {*}[dict merge {stop 300e-9 vctrl 1.1 period 10e-9 duty 48 \
        idd {1.0e-3 0.5e-3} vce {vce_qa 0.9 vce_sa 1.1}} $options]]
    if {$change ne ""} {
        set data [apply [list data $change] $data]
    }
    write_wrdata [file join $folder point_0.dat] {*}$data
    return $folder
}

# Printed figures of a folder, or failed and the error message
proc point_case {name {options {}} {change {}}} {
    global point_root
    set folder [point_folder $name $options $change]
    puts "point: post script on $name"
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh [file join $point_root benches point_post.tcl] \
            2>$folder.err} output]} {
        return [list failed [string trim [read_text $folder.err]]]
    }
    return [regexp -all -inline -line {^\S+ = .*$} $output]
}

# 100 MHz at 48 %: 1 mA plus 0.5 mA while high averages 1.24 mA
test point-1.1 {100 MHz at 48 %: exactly the five figures} -body {
    point_case good
} -result {{vctrl_v = 1.1000} {f_mhz = 100.0000} {duty_pct = 48.0000} {idd_ma = 1.24000} {vce_max_v = 1.1000}}

test point-1.2 {V_CE peak during the settling counts} -body {
    lindex [point_case peak {peaks {{vce_qa 20e-9 1.45}}}] end
} -result {vce_max_v = 1.4500}

# The point needs 24 full periods, 16 to settle and 8 to measure. At
# 100 MHz from 1.025 ns rising edge 24 comes at 241.025 ns and its pulse
# ends at 245.9 ns, so 246 ns hold 24 full periods and 245 ns 23.
test point-2.1 {24 full periods} -body {
    lindex [point_case least {stop 246e-9}] 1
} -result {f_mhz = 100.0000}

test point-2.2 {23 full periods} -body {
    point_case short {stop 245e-9}
} -match glob -result {failed {point_post: *point_0.dat: out toggles but only 23 full periods follow the step at 0 ns, 16 to settle and 8*}}

test point-3.1 {stuck low: f 0 and duty 0 %} -body {
    lrange [point_case stuck {until 0}] 1 2
} -result {{f_mhz = 0.0000} {duty_pct = 0.0000}}

# vctrl moves by 0.9 mV and 1.1 mV over the 80 ns measured, from 161 ns
# to 241 ns, so the mean with 0.9 mV is 1.1 V plus 0.9 mV times 201/80
test point-4.1 {vctrl moves by 0.9 mV while it is measured} -body {
    lindex [point_case still {} {change_column $data vctrl {$v + 0.9e-3 * $t / 80e-9}}] 0
} -result {vctrl_v = 1.1023}

test point-4.2 {vctrl moves by 1.1 mV while it is measured} -body {
    point_case moving {} {change_column $data vctrl {$v + 1.1e-3 * $t / 80e-9}}
} -match glob -result {failed {point_post: *point_0.dat: vctrl moves by 0.0011 V*}}

test point-5.1 {no point file} -body {
    set folder [point_folder none]
    file delete [file join $folder point_0.dat]
    list [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $point_root benches point_post.tcl]} message] \
        [string match "point_post: no point_*.dat in *" $message]
} -result {1 1}

test point-5.2 {a second run} -body {
    set folder [point_folder second]
    file copy [file join $folder point_0.dat] [file join $folder point_1.dat]
    list [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $point_root benches point_post.tcl]} message] \
        [string match "point_post: 2 point runs, the deck runs exactly 1*" $message]
} -result {1 1}

test point-5.3 {missing vctrl column} -body {
    point_case no_vctrl {} {drop_column $data vctrl}
} -match glob -result {failed {point_post: *point_0.dat has no column vctrl}}

test point-5.4 {garbled line} -body {
    set folder [point_folder garbled]
    set channel [open [file join $folder point_0.dat] a]
    puts $channel " 3.10000000e-07 #garbled 1.1 3.3 1.0e-3 0.9 1.1 0.1"
    close $channel
    list [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $point_root benches point_post.tcl]} message] \
        [string match "point_post: *point_0.dat:* does not parse*" $message]
} -result {1 1}

cleanupTests
