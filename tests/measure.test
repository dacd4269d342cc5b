# Clock measurements and the tune post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set measure_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $measure_root benches measure.tcl]

source [file join [file dirname [file normalize [info script]]] lib_clock.tcl]

proc clock_file {name args} {
    set folder [file join $::env(LEG_BUILD) measure data]
    file mkdir $folder
    return [write_wrdata [file join $folder $name.dat] {*}[clock_data {*}$args]]
}

proc clock_measure {args} {
    return [measure::oscillation [measure::read_wrdata [clock_file clock {*}$args]]]
}

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Ideal pulse source in ngspice

# Run tests/cases/pulse40.sp once in its own folder and read what it wrote
proc pulse_data {} {
    global pulse_data measure_root
    if {![info exists pulse_data]} {
        set folder [file join $::env(LEG_BUILD) measure pulse40]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $measure_root tests cases pulse40.sp] $folder
        puts "measure: running ngspice in $folder"
        exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b pulse40.sp >ngspice.log 2>&1} \
            sh $folder
        set pulse_data [measure::read_wrdata [file join $folder pulse.dat]]
    }
    return $pulse_data
}

# The same data with out inverted, which swaps rising and falling edges
proc swapped_pulse_data {} {
    set data [pulse_data]
    set out [lmap level [measure::column $data out] supply [measure::column $data vddd] {
        expr {$supply - $level}
    }]
    dict set data columns out $out
    return $data
}

test measure-1.1 {pulse source: f within 0.1 % of 100 MHz} -body {
    set clock [measure::oscillation [pulse_data]]
    list [dict get $clock state] [close_to [dict get $clock f] 100e6 100e3] \
        [expr {[dict get $clock periods] >= 5}]
} -result {running 1 1}

test measure-1.2 {pulse source: duty 40 % within 0.2 points} -body {
    close_to [dict get [measure::oscillation [pulse_data]] duty] 40.0 0.2
} -result 1

test measure-1.3 {pulse source: duty is not the 60 % of swapped edges} -body {
    expr {abs([dict get [measure::oscillation [pulse_data]] duty] - 60.0) > 1.0}
} -result 1

test measure-1.4 {swapped edges give 60 %, which the 1.3 comparison refuses} -body {
    set duty [dict get [measure::oscillation [swapped_pulse_data]] duty]
    list [close_to $duty 60.0 0.2] [expr {abs($duty - 60.0) > 1.0}]
} -result {1 0}

test measure-1.5 {pulse source: 1 mA while high averages 0.4 mA} -body {
    close_to [dict get [measure::oscillation [pulse_data]] idd] 0.4e-3 0.4e-6
} -result 1

# Ideal stepped clock in ngspice

# Run tests/cases/steps.sp once in its own folder and read what it wrote
proc steps_pulse_data {} {
    global steps_pulse_data measure_root
    if {![info exists steps_pulse_data]} {
        set folder [file join $::env(LEG_BUILD) measure steps]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $measure_root tests cases steps.sp] $folder
        puts "measure: running ngspice in $folder"
        exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b steps.sp >ngspice.log 2>&1} \
            sh $folder
        set steps_pulse_data [measure::read_wrdata [file join $folder steps.dat]]
    }
    return $steps_pulse_data
}

# Clock of each step as {f duty idd}, 7 periods skipped after the start
# and 10 after the step, 5 measured; with swap, out is inverted first
proc steps_pulse_clocks {{swap 0}} {
    set data [steps_pulse_data]
    if {$swap} {
        dict set data columns out [lmap level [measure::column $data out] {expr {3.3 - $level}}]
    }
    set found {}
    foreach span [measure::steps $data point] skip {7 10} {
        set clock [measure::counted $data {*}$span $skip 5]
        lappend found [list [dict get $clock f] [dict get $clock duty] [dict get $clock idd]]
    }
    return $found
}

test measure-1.6 {stepped pulse sources: 100 MHz then 200 MHz within 0.1 %} -body {
    lassign [steps_pulse_clocks] slow fast
    list [close_to [lindex $slow 0] 100e6 100e3] [close_to [lindex $fast 0] 200e6 200e3]
} -result {1 1}

test measure-1.7 {stepped pulse sources: duty 40 % then 60 % within 0.2 points} -body {
    lassign [steps_pulse_clocks] slow fast
    list [close_to [lindex $slow 1] 40.0 0.2] [close_to [lindex $fast 1] 60.0 0.2]
} -result {1 1}

test measure-1.8 {swapped edges give 60 % then 40 %, which 1.7 refuses} -body {
    lassign [steps_pulse_clocks 1] slow fast
    list [close_to [lindex $slow 1] 60.0 0.2] [close_to [lindex $fast 1] 40.0 0.2]
} -result {1 1}

test measure-1.9 {stepped pulse sources: 1 mA while high averages 0.4 mA, then 0.6 mA} -body {
    lassign [steps_pulse_clocks] slow fast
    list [close_to [lindex $slow 2] 0.4e-3 0.4e-6] [close_to [lindex $fast 2] 0.6e-3 0.6e-6]
} -result {1 1}

# Frequency and duty on synthetic clocks
test measure-2.1 {60 MHz at 47.75 % duty} -body {
    set clock [clock_measure period [expr {1 / 60e6}] duty 47.75]
    list [format %.4f [expr {[dict get $clock f] / 1e6}]] [format %.4f [dict get $clock duty]]
} -result {60.0000 47.7500}

test measure-2.2 {crossings interpolate between samples} -body {
    list [measure::crossings {0 1 2 3 4} {0 1 3 1 0} 2.0 rise] \
        [measure::crossings {0 1 2 3 4} {0 1 3 1 0} 2.0 fall]
} -result {1.5 2.5}

test measure-2.3 {only 3 full periods after settling is a bench error} -body {
    clock_measure period 25e-9
} -returnCodes error -match glob -result {*only 3 full periods*}

test measure-2.4 {unknown edge} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -result {edge must be rise or fall, not "both"}

# Stopped oscillator
test measure-3.1 {stuck low: f 0, duty 0 %} -body {
    set clock [clock_measure until 0]
    list [dict get $clock state] [dict get $clock f] [dict get $clock duty]
} -result {low 0.0 0.0}

test measure-3.2 {stuck high: f 0, duty 100 %} -body {
    set clock [clock_measure until 0 hold high]
    list [dict get $clock state] [dict get $clock f] [dict get $clock duty]
} -result {high 0.0 100.0}

test measure-3.3 {toggles only while settling, then stuck low} -body {
    set clock [clock_measure until 40e-9]
    list [dict get $clock state] [dict get $clock f] [dict get $clock duty]
} -result {low 0.0 0.0}

test measure-3.4 {stops high at 150 ns of 200 ns after 8 periods: stopped} -body {
    set clock [clock_measure until 150e-9 hold high]
    list [dict get $clock state] [dict get $clock f] [dict get $clock duty] \
        [dict get $clock note]
} -result {high 0.0 100.0 {out stops toggling at 150 ns}}

# Supply current
test measure-4.1 {constant 1.2 mA} -body {
    close_to [dict get [clock_measure idd {1.2e-3 0}] idd] 1.2e-3 1e-12
} -result 1

test measure-4.2 {1 mA plus 2 mA while high at 40 % duty: 1.8 mA} -body {
    # Stop at 205 ns, so the settled part from 102.5 ns holds no whole
    # number of periods. The 8 periods from the rising edge at 111.025 ns
    # to the one at 191.025 ns give 1.8 mA.
    set clock [clock_measure duty 40 stop 205e-9 idd {1e-3 2e-3}]
    list [close_to [dict get $clock idd] 1.8e-3 1e-12] [dict get $clock periods]
} -result {1 8}

test measure-4.3 {stuck output: current over the settled part} -body {
    close_to [dict get [clock_measure until 0 hold high idd {0.5e-3 1e-3}] idd] 1.5e-3 1e-12
} -result 1

# V_CE
proc vce_case {columns peaks} {
    lassign [measure::vce_max [measure::read_wrdata [clock_file vce vce $columns peaks $peaks]]] \
        peak column time
    return [list [format %.4f $peak] $column [format %.4g [expr {$time * 1e9}]]]
}

test measure-5.1 {peak in vce_q1, columns q1 q2} -body {
    vce_case {vce_q1 0.8 vce_q2 0.9} {{vce_q1 120e-9 1.31}}
} -result {1.3100 vce_q1 120}

test measure-5.2 {peak in vce_q2, columns q1 q2} -body {
    vce_case {vce_q1 0.9 vce_q2 0.8} {{vce_q2 120e-9 1.31}}
} -result {1.3100 vce_q2 120}

test measure-5.3 {peak in vce_q1, columns q2 q1} -body {
    vce_case {vce_q2 0.9 vce_q1 0.8} {{vce_q1 120e-9 1.31}}
} -result {1.3100 vce_q1 120}

test measure-5.4 {peak in vce_q2, columns q2 q1} -body {
    vce_case {vce_q2 0.8 vce_q1 0.9} {{vce_q2 120e-9 1.31}}
} -result {1.3100 vce_q2 120}

test measure-5.5 {peak at 3 ns, inside the settling time, counts} -body {
    vce_case {vce_q1 0.8 vce_q2 0.9} {{vce_q2 3e-9 1.52}}
} -result {1.5200 vce_q2 3}

test measure-5.6 {no vce_ column} -body {
    measure::vce_max [measure::read_wrdata [clock_file vce vce {}]]
} -returnCodes error -match glob -result {*has no vce_ column}

# Line fit. Nine points at vctrl 0.2 to 1.8 V on f = 50 + 50 vctrl MHz
# (60 to 140 MHz) with one point moved by d. The fit moves by d times the
# hat value 1/9 + (k - 4)(j - 4)/60 at point k for a move at point j, so
# an end point keeps d (1 - 1/9 - 16/60) = 0.6222 d of its move:
#   point 8 up 9:    fit 48 + 53 vctrl, 143.4 at 1.8 V, 5.6/143.4 = 3.9052 %
#   point 8 down 9:  fit 52 + 47 vctrl, 136.6 at 1.8 V, 5.6/136.6 = 4.0996 %
#   point 0 up 9:    fit 54 + 47 vctrl, 63.4 at 0.2 V, 5.6/63.4 = 8.8328 %
#   point 0 down 9:  fit 46 + 53 vctrl, 56.6 at 0.2 V, 5.6/56.6 = 9.8940 %
# Every other point stays within 1.4 MHz of its fit, at most 2.39 %.
proc line_case {point move} {
    set controls [lmap k {0 1 2 3 4 5 6 7 8} {expr {0.2 + 0.2 * $k}}]
    set frequencies [lmap control $controls {expr {50.0 + 50.0 * $control}}]
    lset frequencies $point [expr {[lindex $frequencies $point] + $move}]
    set fit [measure::nonlinearity $controls $frequencies]
    return [list [format %.4f [dict get $fit pct]] [dict get $fit worst] \
        [format %.4f [dict get $fit intercept]] [format %.4f [dict get $fit slope]]]
}

test measure-6.1 {line: point 8 up 9 MHz} -body {
    line_case 8 9.0
} -result {3.9052 8 48.0000 53.0000}

test measure-6.2 {line: point 8 down 9 MHz} -body {
    line_case 8 -9.0
} -result {4.0996 8 52.0000 47.0000}

test measure-6.3 {line: point 0 up 9 MHz} -body {
    line_case 0 9.0
} -result {8.8328 0 54.0000 47.0000}

test measure-6.4 {line: point 0 down 9 MHz} -body {
    line_case 0 -9.0
} -result {9.8940 0 46.0000 53.0000}

test measure-6.5 {line: points on the line} -body {
    lindex [line_case 4 0.0] 0
} -result 0.0000

test measure-6.6 {line: fit at or below zero gives 1e3} -body {
    set fit [measure::nonlinearity {0.2 0.4 0.6 0.8 1.0} {0 0 0 0 0}]
    list [dict get $fit pct] [dict get $fit bad]
} -result {1e3 1}

test measure-6.7 {line: one x value only} -body {
    measure::line_fit {1.0 1.0 1.0} {1 2 3}
} -returnCodes error -result {a line fit needs at least 2 different x values}

# Reading wrdata files
proc read_case_text {text} {
    measure::read_wrdata [scratch_file case.dat $text]
}

set wrdata_header " time out vctrl vddd idd vce_q1\n"
set wrdata_row " 1.00000000e-09  1.65000000e+00  1.00000000e+00  3.30000000e+00  1.00000000e-03  9.00000000e-01\n"

test measure-7.1 {missing file} -body {
    measure::read_wrdata [file join $::env(LEG_BUILD) measure nothing.dat]
} -returnCodes error -match glob -result {*nothing.dat is missing}

test measure-7.2 {empty file} -body {
    read_case_text ""
} -returnCodes error -match glob -result {*case.dat is empty}

test measure-7.3 {garbled line} -body {
    read_case_text "$wrdata_header$wrdata_row 2.0e-09 1.6 oops 3.3 1e-3 0.9\n"
} -returnCodes error -match glob -result {*case.dat:3: line does not parse*}

test measure-7.4 {nan} -body {
    read_case_text "$wrdata_header$wrdata_row 2.0e-09 nan 1.0 3.3 1e-3 0.9\n"
} -returnCodes error -match glob -result {*case.dat:3: line does not parse*}

test measure-7.5 {a field short} -body {
    read_case_text "$wrdata_header$wrdata_row 2.0e-09 1.6 1.0 3.3 1e-3\n"
} -returnCodes error -match glob -result {*case.dat:3: expected 6 fields, found 5}

test measure-7.6 {malformed number} -body {
    read_case_text "$wrdata_header$wrdata_row 2.0e-09 1.6.1 1.0 3.3 1e-3 0.9\n"
} -returnCodes error -match glob -result {*case.dat:3: "1.6.1" is not a number}

test measure-7.7 {header without time, as written without wr_singlescale} -body {
    read_case_text " v(out) vctrl\n 1.0 2.0\n 1.0 2.0\n"
} -returnCodes error -match glob -result {*must begin with time*}

test measure-7.8 {missing column} -body {
    set data [clock_data]
    lassign $data names rows
    set path [write_wrdata [file join $::env(LEG_BUILD) measure data noidd.dat] \
        [lreplace $names 4 4] [lmap row $rows {lreplace $row 4 4}]]
    measure::oscillation [measure::read_wrdata $path]
} -returnCodes error -match glob -result {*noidd.dat has no column idd}

test measure-7.9 {time going back} -body {
    read_case_text "$wrdata_header$wrdata_row 0.5e-09 1.6 1.0 3.3 1e-3 0.9\n"
} -returnCodes error -match glob -result {*case.dat:3: time goes back*}

# Whole post script

# Write tune_0.dat, one stepped run, into a fresh run folder; each case
# is a list of clock_data options of one point, 250 ns long unless it says
# otherwise. Change, where given, takes and returns the names and rows.
proc tune_folder {name cases {change {}}} {
    set folder [file join $::env(LEG_BUILD) measure $name]
    file delete -force $folder
    file mkdir $folder
    set data [steps_data [lmap options $cases {dict merge {length 250e-9} $options}]]
    if {$change ne ""} {
        set data [apply [list data $change] $data]
    }
    write_wrdata [file join $folder tune_0.dat] {*}$data
    return $folder
}

# Nine points on f = 50 + 50 vctrl MHz with point 4 raised by 3 MHz. The
# fit is 50.3333 + 50 vctrl, point 4 sits 2.6667 MHz above 100.3333 MHz,
# 2.6578 %, and every other point 0.3333 MHz below, at most 0.55 %. The
# buf delays at point 8 are 170 ps and 150 ps (20 ps of skew); point 0 has
# a larger skew that the figure must not take.
proc tune_cases {} {
    set duties {49 48.5 50 51 52.25 50 47.75 49.5 50.5}
    set cases {}
    foreach point {0 1 2 3 4 5 6 7 8} duty $duties {
        set control [expr {0.2 + 0.2 * $point}]
        set frequency [expr {50e6 + 50e6 * $control + ($point == 4 ? 3e6 : 0)}]
        set options [list period [expr {1.0 / $frequency}] duty $duty vctrl $control \
            idd [list [expr {1.1e-3 + 0.01e-3 * $point}] 0]]
        if {$point == 2} {
            lappend options idd {1.0e-3 0.6e-3}
        }
        if {$point == 6} {
            lappend options peaks {{vce_q1 3e-9 1.372}}
        }
        if {$point == 0} {
            lappend options rise_delay 100e-12 fall_delay 160e-12
        }
        if {$point == 8} {
            lappend options rise_delay 170e-12 fall_delay 150e-12
        }
        lappend cases $options
    }
    return $cases
}

# Run the post script on a folder; returns {status stdout stderr}
proc run_tune_post {folder} {
    global measure_root
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh \
            [file join $measure_root benches tune_post.tcl] \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

proc printed_figures {text} {
    return [regexp -all -inline -line {^\S+ = .*$} $text]
}

test measure-8.1 {nine points: exactly the ten figures} -body {
    lassign [run_tune_post [tune_folder tune_good [tune_cases]]] status output errors
    list $status [printed_figures $output] $errors
} -result {0 {{vc_low_v = 0.2000} {vc_high_v = 1.8000} {f_low_mhz = 60.0000} {f_high_mhz = 140.0000} {nonlin_pct = 2.6578} {duty_min_pct = 47.7500} {duty_max_pct = 52.2500} {idd_max_ma = 1.30000} {vce_max_v = 1.3720} {buf_skew_ps = 20.00}} {}}

# Point 0 skips 7 periods after power-up and every other point 6 after
# its step, so the measured periods begin 8 and 7 periods after the first
# rising edge (1.025 ns into the point, at 0 ns and 250 ns)
test measure-8.2 {nine points: one progress line a point, none with =} -body {
    lassign [run_tune_post [tune_folder tune_good [tune_cases]]] status output errors
    set lines [split [string trimright $output] \n]
    list [llength [lsearch -all -glob $lines "tune: point * vctrl *"]] \
        [llength [lsearch -all -glob [lrange $lines 0 end-10] *=*]] \
        [regexp -line {^tune: point 0 vctrl 0.2000 V f 60.0000 MHz duty 49.00 % idd 1.1000 mA periods 5 from 117.692 ns$} $output] \
        [regexp -line {^tune: point 1 vctrl 0.4000 V f 70.0000 MHz duty 48.50 % idd 1.1100 mA periods 5 from 336.739 ns$} $output]
} -result {9 0 1 1}

test measure-8.3 {every point stuck high: f 0, duty 100 %, nonlinearity 1e3, no skew} -body {
    set cases [lmap k {0 1 2 3 4 5 6 7 8} {list until 0 hold high vctrl [expr {0.2 + 0.2 * $k}]}]
    lassign [run_tune_post [tune_folder tune_stuck $cases]] status output errors
    list $status [lrange [printed_figures $output] 2 6] \
        [regexp {zero or negative} $output] [llength [printed_figures $output]] \
        [regexp {point 8, so the buf delays are not measured} $output]
} -result {0 {{f_low_mhz = 0.0000} {f_high_mhz = 0.0000} {nonlin_pct = 1000.0000} {duty_min_pct = 100.0000} {duty_max_pct = 100.0000}} 1 9 1}

# The buffer delays are taken over the measured periods widened by a
# quarter period, so six rising and five falling edges of out
test measure-8.4 {buf delays of vc_high on an information line} -body {
    lassign [run_tune_post [tune_folder tune_good [tune_cases]]] status output errors
    regexp -line {^tune: buf at point 8, .*$} $output line
    set line
} -result {tune: buf at point 8, rise delay 170.00 ps over 6 edges, fall delay 150.00 ps over 5 edges, out rises when ba - bb falls}

# Skew at vc_high just past and just under 15 ps, which the post script
# prints and does not judge
proc skew_case {name rise_delay fall_delay} {
    set cases [tune_cases]
    lset cases 8 [list {*}[lindex $cases 8] rise_delay $rise_delay fall_delay $fall_delay]
    lassign [run_tune_post [tune_folder $name $cases]] status output errors
    list $status [lindex [printed_figures $output] end]
}

test measure-8.5 {skew of 15.1 ps, rise longer} -body {
    skew_case tune_skew_over 165.1e-12 150e-12
} -result {0 {buf_skew_ps = 15.10}}

test measure-8.6 {skew of 14.9 ps, fall longer} -body {
    skew_case tune_skew_under 150e-12 164.9e-12
} -result {0 {buf_skew_ps = 14.90}}

# Point 3 stops after its measured periods: out stays high from 150 ns of
# its 250 ns, more than two periods before the next step
test measure-8.7 {point 3 stops high after its measured periods} -body {
    set cases [tune_cases]
    lset cases 3 [list {*}[lindex $cases 3] until 150e-9 hold high]
    lassign [run_tune_post [tune_folder tune_late $cases]] status output errors
    list $status [lrange [printed_figures $output] 5 6] \
        [regexp -line {^tune: point 3 out is stuck high, out stops toggling at 9[0-9.]+ ns$} $output]
} -result {0 {{duty_min_pct = 47.7500} {duty_max_pct = 100.0000}} 1}

# A point whose out toggles a few times after its step and then holds low
# is stopped, and the next point is measured as usual
test measure-8.8 {point 5 toggles for 40 ns after its step, then holds low} -body {
    set cases [tune_cases]
    lset cases 5 [list {*}[lindex $cases 5] until 40e-9]
    lassign [run_tune_post [tune_folder tune_dies $cases]] status output errors
    list $status [regexp -line {^tune: point 5 .* f 0.0000 MHz duty 0.00 % .*$} $output] \
        [regexp -line {^tune: point 6 .* f 120.0000 MHz duty 47.75 % .*$} $output]
} -result {0 1 1}

# Periods that fit a point. Point 0 needs 12 full periods and point 1 11.
# At 60 MHz from 1.025 ns, rising edge 12 comes at 201.025 ns and its
# pulse ends at 209.25 ns, so a point of 210 ns holds 12 full periods and
# one of 209 ns 11. At 70 MHz, edge 11 at 158.17 ns ends its pulse at
# 165.15 ns, so 166 ns hold 11 full periods and 165 ns 10.
test measure-8.9 {point 0 holds exactly the 12 periods it needs} -body {
    set cases [tune_cases]
    lset cases 0 [list {*}[lindex $cases 0] length 210e-9]
    lassign [run_tune_post [tune_folder tune_least $cases]] status output errors
    list $status [lindex [printed_figures $output] 2]
} -result {0 {f_low_mhz = 60.0000}}

test measure-8.10 {point 1 holds exactly the 11 periods it needs} -body {
    set cases [tune_cases]
    lset cases 1 [list {*}[lindex $cases 1] length 166e-9]
    lindex [run_tune_post [tune_folder tune_least_step $cases]] 0
} -result 0

# vctrl must hold still while a point is measured: a slope over point 2
# (80 MHz) moves it by 0.9 mV and 1.1 mV over the 62.5 ns measured, and
# the 1 ns samples around the window change that by under 0.02 mV
test measure-8.11 {vctrl moves by 0.9 mV while point 2 is measured} -body {
    lindex [run_tune_post [tune_folder tune_still [tune_cases] {
        change_column $data vctrl {$t >= 500e-9 && $t < 750e-9 ? $v + 0.9e-3 * ($t - 500e-9) / 62.5e-9 : $v}
    }]] 0
} -result 0

# Each broken folder must exit non-zero with no figure and say why
proc broken_run {name change reason} {
    set folder [tune_folder $name [tune_cases] $change]
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] [string match "tune_post: *$reason*" $errors]
}

# The same for a change of the folder after it is written
proc broken_folder {name change reason} {
    set folder [tune_folder $name [tune_cases]]
    apply [list folder $change] $folder
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] [string match "tune_post: *$reason*" $errors]
}

test measure-8.12 {vctrl moves by 1.1 mV while point 2 is measured} -body {
    broken_run tune_moving {
        change_column $data vctrl {$t >= 500e-9 && $t < 750e-9 ? $v + 1.1e-3 * ($t - 500e-9) / 62.5e-9 : $v}
    } {vctrl moves by 0.0011 V}
} -result {1 {} 1}

test measure-9.17 {no run folder given} -body {
    global measure_root
    list [catch {exec env -u SIGNOFF_DIR tclsh [file join $measure_root benches tune_post.tcl]} message] \
        [string match "tune_post: SIGNOFF_DIR is not set*" $message]
} -result {1 1}

test measure-9.1 {no tune file at all} -body {
    broken_folder tune_none {
        file delete {*}[glob -directory $folder tune_*.dat]
    } {no tune_*.dat}
} -result {1 {} 1}

test measure-9.2 {a second run} -body {
    broken_folder tune_second {
        file copy [file join $folder tune_0.dat] [file join $folder tune_1.dat]
    } {2 tune runs, the deck runs exactly 1}
} -result {1 {} 1}

test measure-9.3 {empty file} -body {
    broken_folder tune_empty {
        close [open [file join $folder tune_0.dat] w]
    } {tune_0.dat is empty}
} -result {1 {} 1}

test measure-9.4 {garbled line} -body {
    broken_folder tune_garbled {
        set channel [open [file join $folder tune_0.dat] a]
        puts $channel " 2.30000000e-06  8 3.3 1.0 3.3 1.0e-3 #garbled"
        close $channel
    } {tune_0.dat:* does not parse}
} -result {1 {} 1}

test measure-9.5 {missing vddd column} -body {
    broken_run tune_column {drop_column $data vddd} {tune_0.dat has no column vddd}
} -result {1 {} 1}

test measure-9.6 {eight points} -body {
    set folder [tune_folder tune_eight [lrange [tune_cases] 0 7]]
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] \
        [string match "tune_post: 8 tune points, at least 9*" $errors]
} -result {1 {} 1}

test measure-9.7 {point 0 holds 11 periods, one short} -body {
    set cases [tune_cases]
    lset cases 0 [list {*}[lindex $cases 0] length 209e-9]
    set folder [tune_folder tune_short_start $cases]
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] \
        [string match "tune_post: *only 11 full periods follow the step at 0 ns, 7 to settle and 5*" $errors]
} -result {1 {} 1}

test measure-9.16 {point 1 holds 10 periods, one short} -body {
    set cases [tune_cases]
    lset cases 1 [list {*}[lindex $cases 1] length 165e-9]
    set folder [tune_folder tune_short $cases]
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] \
        [string match "tune_post: *only 10 full periods follow the step at 250 ns, 6 to settle and 5*" $errors]
} -result {1 {} 1}

test measure-9.8 {unequal spacing of vctrl} -body {
    set cases [tune_cases]
    lset cases 3 [list {*}[lindex $cases 3] vctrl 0.9]
    set folder [tune_folder tune_spacing $cases]
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] \
        [string match "tune_post: point 3: vctrl 0.9000 V*" $errors]
} -result {1 {} 1}

test measure-9.9 {no ba_bb column} -body {
    broken_run tune_comparator {drop_column $data ba_bb} {tune_0.dat has no column ba_bb}
} -result {1 {} 1}

test measure-9.10 {comparator edge missing at vc_high} -body {
    set cases [tune_cases]
    lset cases 8 [list {*}[lindex $cases 8] drop 12]
    set folder [tune_folder tune_pairing $cases]
    lassign [run_tune_post $folder] status output errors
    list [expr {$status != 0}] [printed_figures $output] \
        [string match "tune_post: *tune_0.dat: out * after ba_bb *" $errors]
} -result {1 {} 1}

test measure-9.11 {no point column} -body {
    broken_run tune_no_point {drop_column $data point} {tune_0.dat has no column point}
} -result {1 {} 1}

test measure-9.12 {the point count jumps from 4 to 6} -body {
    broken_run tune_jump {change_column $data point {$v >= 5 ? $v + 1 : $v}} {point does not hold at 5}
} -result {1 {} 1}

test measure-9.13 {the point count falls back to 7 at the end} -body {
    broken_run tune_falls {change_column $data point {$t > 2.2e-6 ? 7 : $v}} {point falls at 2201 ns}
} -result {1 {} 1}

test measure-9.14 {the point count starts at 1} -body {
    broken_run tune_from_one {change_column $data point {$v + 1}} {point starts at 1, not at 0}
} -result {1 {} 1}

test measure-9.15 {a step that takes 3 ns} -body {
    broken_run tune_slow_step {
        change_column $data point {$v == 4 && $t < 1003e-9 ? 3 + max(0.0, $t - 1000e-9) / 3e-9 : $v}
    } {point takes 2.994 ns to go from 3 to 4, more than 2 ns}
} -result {1 {} 1}

# Numbered waveform files. Each case writes empty files of the given names
# into a fresh folder and returns the tails in the order found, or the error.
proc numbered_case {name files args} {
    set folder [file join $::env(LEG_BUILD) measure numbered $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        close [open [file join $folder $file] w]
    }
    if {[catch {measure::numbered_files $folder {*}$args} result]} {
        return [list error [string map [list $folder FOLDER] $result]]
    }
    return [lmap path $result {file tail $path}]
}

test measure-10.1 {eleven runs of eleven, in order of k and not of name} -body {
    set files [lmap k {10 3 0 7 1 9 2 8 4 6 5} {format run_%d.dat $k}]
    lrange [numbered_case exact $files run run 11] 8 end
} -result {run_8.dat run_9.dat run_10.dat}

test measure-10.2 {one run missing of three} -body {
    numbered_case missing {run_0.dat run_2.dat} run run 3 {{ (a)} { (b)} { (c)}}
} -result {error {run_1.dat (b) is missing}}

test measure-10.3 {four runs where the deck runs three} -body {
    numbered_case extra {run_0.dat run_1.dat run_2.dat run_3.dat} run run 3
} -result {error {4 run runs, the deck runs exactly 3}}

test measure-10.4 {no file at all} -body {
    numbered_case none {other.dat} run run 3
} -result {error {no run_*.dat in FOLDER}}

test measure-10.5 {a file not named run_<k>.dat} -body {
    numbered_case garbled {run_0.dat run_x.dat} run run 2
} -result {error {run_x.dat is not named run_<k>.dat}}

test measure-10.6 {the same k twice} -body {
    numbered_case twice {run_0.dat run_1.dat run_01.dat} run run 2
} -result {error {run 1 is written twice}}

test measure-10.7 {any count from one on, with a gap} -body {
    numbered_case gap {pt_0.dat pt_1.dat pt_3.dat} pt point
} -result {error {pt_2.dat is missing, points run to 3}}

test measure-10.8 {any count from one on, without a gap} -body {
    numbered_case open {pt_1.dat pt_0.dat} pt point
} -result {pt_0.dat pt_1.dat}

# Buffer delays on synthetic clocks
proc delay_case {args} {
    set delays [measure::edge_delays [measure::read_wrdata [clock_file buffer {*}$args]]]
    return [list [format %.2f [expr {[dict get $delays rise] * 1e12}]] \
        [format %.2f [expr {[dict get $delays fall] * 1e12}]] \
        [format %.2f [expr {[dict get $delays skew] * 1e12}]] \
        [dict get $delays rises] [dict get $delays falls] [dict get $delays sense]]
}

test measure-11.1 {equal delays of 123.4 ps, out rising on a falling ba_bb} -body {
    delay_case rise_delay 123.4e-12 fall_delay 123.4e-12
} -result {123.40 123.40 0.00 10 10 fall}

test measure-11.2 {rise 30 ps longer} -body {
    delay_case rise_delay 180e-12 fall_delay 150e-12
} -result {180.00 150.00 30.00 10 10 fall}

test measure-11.3 {fall 30 ps longer} -body {
    delay_case rise_delay 150e-12 fall_delay 180e-12
} -result {150.00 180.00 30.00 10 10 fall}

test measure-11.4 {skew of 15.1 ps} -body {
    lindex [delay_case rise_delay 150e-12 fall_delay 165.1e-12] 2
} -result 15.10

test measure-11.5 {skew of 14.9 ps} -body {
    lindex [delay_case rise_delay 164.9e-12 fall_delay 150e-12] 2
} -result 14.90

test measure-11.6 {out following ba_bb rather than inverting it} -body {
    delay_case rise_delay 180e-12 fall_delay 150e-12 polarity follow
} -result {180.00 150.00 30.00 10 10 rise}

test measure-11.7 {no ba_bb column} -body {
    lassign [clock_data] names rows
    set path [write_wrdata [file join $::env(LEG_BUILD) measure data nocomparator.dat] \
        [lrange $names 0 end-1] [lmap row $rows {lrange $row 0 end-1}]]
    measure::edge_delays [measure::read_wrdata $path]
} -returnCodes error -match glob -result {*nocomparator.dat has no column ba_bb}

test measure-11.8 {comparator edge of the falling out edge at 116.025 ns missing, duty 50 %} -body {
    delay_case drop 23
} -returnCodes error -match glob \
    -result {*: out falls at 116.0250 ns, 5150.00 ps after ba_bb falls, more than half of the 10000.00 ps period}

test measure-11.9 {comparator edge of the falling out edge at 104.025 ns missing, duty 30 %} -body {
    delay_case duty 30 drop 21
} -returnCodes error -match glob \
    -result {*: out falls at 104.0250 ns after ba_bb falls, but rises at 101.0250 ns after ba_bb falls}

test measure-11.10 {ba_bb never crosses zero} -body {
    # Leave out the comparator edge of each of the 40 out edges
    set every {}
    for {set edge 0} {$edge < 40} {incr edge} {
        lappend every $edge
    }
    delay_case drop $every
} -returnCodes error -match glob -result {*: out rises at 101.0250 ns with no crossing of ba_bb before it}

test measure-11.11 {rise delay of 4.9 ns, under half of the 10 ns period} -body {
    lindex [delay_case duty 30 delay 6e-9 rise_delay 4.9e-9 fall_delay 100e-12] 0
} -result 4900.00

test measure-11.12 {rise delay of 5.1 ns, past half of the 10 ns period} -body {
    delay_case duty 30 delay 6e-9 rise_delay 5.1e-9 fall_delay 100e-12
} -returnCodes error -match glob -result {*5100.00 ps after ba_bb falls, more than half of the 10000.00 ps period}

test measure-11.13 {5 full periods after settling} -body {
    lrange [delay_case period 15e-9] 3 4
} -result {6 6}

test measure-11.14 {only 4 full periods after settling} -body {
    delay_case period 16e-9
} -returnCodes error -match glob -result {*only 4 full periods of out follow the settling time, 5 are needed*}

# Ideal edges in ngspice, 30 ps apart. The comparator and out are pulse
# sources of 100 MHz, out falling 150 ps after ba - bb rises through zero
# and rising 180 ps after it falls (run 0), or the other way round (run 1).

# Run tests/cases/skew30.sp once in its own folder; returns its two runs
proc skew_runs {} {
    global skew_runs measure_root
    if {![info exists skew_runs]} {
        set folder [file join $::env(LEG_BUILD) measure skew30]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $measure_root tests cases skew30.sp] $folder
        puts "measure: running ngspice in $folder"
        exec sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b skew30.sp >ngspice.log 2>&1} \
            sh $folder
        set skew_runs [lmap run {0 1} {
            measure::edge_delays [measure::read_wrdata [file join $folder skew_$run.dat]]
        }]
    }
    return $skew_runs
}

proc skew_check {run rise fall} {
    set delays [lindex [skew_runs] $run]
    list [close_to [dict get $delays rise] $rise 0.1e-12] \
        [close_to [dict get $delays fall] $fall 0.1e-12] \
        [close_to [dict get $delays skew] 30e-12 0.1e-12] [dict get $delays sense] \
        [expr {[dict get $delays rises] >= 5 && [dict get $delays falls] >= 5}]
}

test measure-12.1 {pulse sources: rise 180 ps, fall 150 ps, skew 30 ps within 0.1 ps} -body {
    skew_check 0 180e-12 150e-12
} -result {1 1 1 fall 1}

test measure-12.2 {pulse sources: rise 150 ps, fall 180 ps, skew 30 ps within 0.1 ps} -body {
    skew_check 1 150e-12 180e-12
} -result {1 1 1 fall 1}

cleanupTests
