# Drift bench post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set drift_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $drift_root benches measure.tcl]

# Synthetic data

# Names and rows of one temperature. Out is a 50 % clock of frequency f
# from 1 ns with linear 50 ps edges, stopping at until and holding low.
# Vbe, vddd, idd and the vce columns are constant, except for peaks, a list
# of {column time value} samples. Columns picks the columns written.
proc drift_data {args} {
    set options [dict merge {
        f 100e6 until {} vbe 0.708 vce {vce_q1 0.8 vce_q2 0.9} peaks {}
        stop 200e-9 step 1e-9 rise 50e-12 columns {}
    } $args]
    dict with options {}
    if {$until eq ""} {
        set until $stop
    }

    # Corners of out
    set period [expr {1.0 / $f}]
    set high [expr {$period / 2.0}]
    set corners {0.0 0.0}
    for {set begin 1e-9} {$begin < $until && $begin + $high + $rise < $stop} \
            {set begin [expr {$begin + $period}]} {
        lappend corners $begin 0.0 [expr {$begin + $rise}] 3.3 \
            [expr {$begin + $high}] 3.3 [expr {$begin + $high + $rise}] 0.0
    }
    lappend corners $stop 0.0

    # Sample at every corner, peak and grid step
    set times [lmap {time value} $corners {set time}]
    foreach peak $peaks {
        lappend times [lindex $peak 1]
    }
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        lappend times $time
    }
    set times [lsort -real -unique $times]
    set corner_times [lmap {time value} $corners {set time}]
    set corner_values [lmap {time value} $corners {set value}]

    set names [list time out vddd idd vbe {*}[dict keys $vce]]
    if {$columns eq ""} {
        set columns $names
    }
    set rows {}
    foreach time $times {
        set values [dict create time $time \
            out [measure::value_at $corner_times $corner_values $time] \
            vddd 3.3 idd 1e-3 vbe $vbe]
        dict for {name level} $vce {
            foreach peak $peaks {
                if {[lindex $peak 0] eq $name && [lindex $peak 1] == $time} {
                    set level [lindex $peak 2]
                }
            }
            dict set values $name $level
        }
        lappend rows [lmap name $columns {dict get $values $name}]
    }
    return [list $columns $rows]
}

# Write names and rows as wrdata does
proc drift_write {path names rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-14s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.8e" $value}] ""]
    }
    close $channel
    return $path
}

# Options of the five temperatures: frequencies in MHz, and vbe on a line
# of the given slope (V/K) through 0.708 V at 27 C
proc drift_cases {frequencies {slope -1.2e-3}} {
    return [lmap celsius {-40 0 27 85 125} mhz $frequencies {
        list f [expr {$mhz * 1e6}] vbe [expr {0.708 + $slope * ($celsius - 27)}]
    }]
}

# Write drift_<k>.dat files into a fresh run folder, each from one list of
# drift_data options
proc drift_folder {name cases} {
    set folder [file join $::env(LEG_BUILD) drift $name]
    file delete -force $folder
    file mkdir $folder
    set point 0
    foreach options $cases {
        drift_write [file join $folder drift_$point.dat] {*}[drift_data {*}$options]
        incr point
    }
    return $folder
}

# Run the post script on a folder; returns {status stdout stderr}
proc drift_post {folder} {
    global drift_root
    puts "drift: post script on [file tail $folder]"
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh \
            [file join $drift_root benches drift_post.tcl] \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

proc drift_figures {text} {
    return [regexp -all -inline -line {^\S+ = .*$} $text]
}

# Figures from ppm_per_c on, or the error message
proc drift_run {name cases} {
    lassign [drift_post [drift_folder $name $cases]] status output errors
    if {$status != 0} {
        return [list failed [string trim $errors]]
    }
    return [lrange [drift_figures $output] 10 end]
}

# Frequency and drift. At 99, 100, 100, 101 and 102 MHz the spread is
# 3 MHz, so 3 / 100 / 165 C = 181.82 ppm/C. Dividing by f_max or f_min
# instead of f(27 C) gives 178.25 or 183.65, and the half or double span
# 90.91 or 363.64.
test drift-1.1 {five known frequencies: exactly the twelve figures} -body {
    lassign [drift_post [drift_folder good [drift_cases {99 100 100 101 102}]]] \
        status output errors
    list $status [drift_figures $output] $errors
} -result {0 {{vbe_m40_v = 0.7884} {vbe_0_v = 0.7404} {vbe_27_v = 0.7080} {vbe_85_v = 0.6384} {vbe_125_v = 0.5904} {f_m40_mhz = 99.0000} {f_0_mhz = 100.0000} {f_27_mhz = 100.0000} {f_85_mhz = 101.0000} {f_125_mhz = 102.0000} {ppm_per_c = 181.82} {vce_max_v = 0.9000}} {}}

test drift-1.2 {one progress line a temperature, none with =} -body {
    lassign [drift_post [drift_folder good [drift_cases {99 100 100 101 102}]]] \
        status output errors
    set lines [split [string trimright $output] \n]
    list [llength [lsearch -all -glob $lines "drift: * C f * MHz vbe * V periods *"]] \
        [llength [lsearch -all -glob [lrange $lines 0 end-12] *=*]] \
        [regexp {vbe of QS1 falls by 1.2000 mV/K} $output]
} -result {5 0 1}

# Greatest and least f inside the sweep, both ways round, with f(27 C)
# apart from both: 5 / 101 / 165 C = 300.03 ppm/C
test drift-2.1 {least at 0 C, greatest at 85 C} -body {
    lassign [drift_post [drift_folder inner_up [drift_cases {100 98 101 103 100}]]] \
        status output errors
    list [lrange [drift_figures $output] 10 10] \
        [regexp -inline {f from \S+ MHz at \S+ C to \S+ MHz at \S+ C} $output]
} -result {{{ppm_per_c = 300.03}} {{f from 98.0000 MHz at 0 C to 103.0000 MHz at 85 C}}}

test drift-2.2 {greatest at 0 C, least at 85 C} -body {
    lassign [drift_post [drift_folder inner_down [drift_cases {100 103 101 98 100}]]] \
        status output errors
    list [lrange [drift_figures $output] 10 10] \
        [regexp -inline {f from \S+ MHz at \S+ C to \S+ MHz at \S+ C} $output]
} -result {{{ppm_per_c = 300.03}} {{f from 98.0000 MHz at 85 C to 103.0000 MHz at 0 C}}}

test drift-2.3 {the same f everywhere: 0 ppm/C} -body {
    drift_run flat [drift_cases {100 100 100 100 100}]
} -result {{ppm_per_c = 0.00} {vce_max_v = 0.9000}}

# Thermometer. The bounds are -1.6 mV/K and -0.9 mV/K.
test drift-3.1 {vbe that does not move: the sweep stayed at one temperature} -body {
    drift_run still [drift_cases {99 100 100 101 102} 0.0]
} -match glob -result {failed {drift_post: vbe of QS1 changes by *0.0000 mV/K from -40 C to 125 C, outside the -1.6 to -0.9 mV/K*}}

test drift-3.2 {vbe rising by 1.2 mV/K, the sweep run backwards} -body {
    drift_run rising [drift_cases {99 100 100 101 102} 1.2e-3]
} -match glob -result {failed {drift_post: vbe of QS1 changes by 1.2000 mV/K*}}

test drift-3.3 {vbe falling by 2 mV/K, steeper than the kit's diode} -body {
    drift_run steep [drift_cases {99 100 100 101 102} -2.0e-3]
} -match glob -result {failed {drift_post: vbe of QS1 changes by -2.0000 mV/K*}}

test drift-3.4 {-1.61 mV/K, just past the least} -body {
    drift_run slope_least_out [drift_cases {99 100 100 101 102} -1.61e-3]
} -match glob -result {failed {drift_post: vbe of QS1 changes by -1.6100 mV/K*}}

test drift-3.5 {-1.59 mV/K, just inside the least} -body {
    drift_run slope_least_in [drift_cases {99 100 100 101 102} -1.59e-3]
} -result {{ppm_per_c = 181.82} {vce_max_v = 0.9000}}

test drift-3.6 {-0.89 mV/K, just past the most} -body {
    drift_run slope_most_out [drift_cases {99 100 100 101 102} -0.89e-3]
} -match glob -result {failed {drift_post: vbe of QS1 changes by -0.8900 mV/K*}}

test drift-3.7 {-0.91 mV/K, just inside the most} -body {
    drift_run slope_most_in [drift_cases {99 100 100 101 102} -0.91e-3]
} -result {{ppm_per_c = 181.82} {vce_max_v = 0.9000}}

test drift-3.8 {vbe rising from 27 C to 85 C inside a good slope} -body {
    set cases [drift_cases {99 100 100 101 102}]
    lset cases 3 3 0.7100
    drift_run bump $cases
} -result {failed {drift_post: vbe of QS1 does not fall from 27 C to 85 C (0.7080 V to 0.7100 V)}}

test drift-3.9 {vbe equal at 0 C and 27 C} -body {
    set cases [drift_cases {99 100 100 101 102}]
    lset cases 1 3 0.708
    drift_run level $cases
} -result {failed {drift_post: vbe of QS1 does not fall from 0 C to 27 C (0.7080 V to 0.7080 V)}}

# Stopped oscillator
test drift-4.1 {stuck low at 85 C: f 0, drift 1e6, no failure} -body {
    set cases [drift_cases {99 100 100 101 102}]
    lset cases 3 [list {*}[lindex $cases 3] until 0]
    lassign [drift_post [drift_folder stuck_85 $cases]] status output errors
    list $status [lrange [drift_figures $output] 5 11] \
        [regexp -inline {out stops at [^\n]*} $output] $errors
} -result {0 {{f_m40_mhz = 99.0000} {f_0_mhz = 100.0000} {f_27_mhz = 100.0000} {f_85_mhz = 0.0000} {f_125_mhz = 102.0000} {ppm_per_c = 1000000.00} {vce_max_v = 0.9000}} {{out stops at 85 C, so ppm_per_c is set to 1000000}} {}}

test drift-4.2 {stops at 156 ns of 200 ns at 27 C after 5 periods: f(27 C) 0} -body {
    set cases [drift_cases {99 100 100 101 102}]
    lset cases 2 [list {*}[lindex $cases 2] until 160e-9]
    lassign [drift_post [drift_folder stops_27 $cases]] status output errors
    list $status [lrange [drift_figures $output] 7 10] \
        [regexp -inline {27 C out is stuck [^\n]*} $output]
} -result {0 {{f_27_mhz = 0.0000} {f_85_mhz = 101.0000} {f_125_mhz = 102.0000} {ppm_per_c = 1000000.00}} {{27 C out is stuck low, out stops toggling at 156 ns}}}

test drift-4.3 {stuck at -40 C and at 125 C} -body {
    set cases [drift_cases {99 100 100 101 102}]
    lset cases 0 [list {*}[lindex $cases 0] until 0]
    lset cases 4 [list {*}[lindex $cases 4] until 0]
    lassign [drift_post [drift_folder stuck_ends $cases]] status output errors
    list $status [regexp -inline {out stops at [^\n]*} $output]
} -result {0 {{out stops at -40 C and 125 C, so ppm_per_c is set to 1000000}}}

# V_CE, greatest over the temperatures both ways round
proc drift_vce {name cold hot} {
    set cases [drift_cases {99 100 100 101 102}]
    lset cases 1 [list {*}[lindex $cases 1] peaks [list [list vce_q1 150e-9 $cold]]]
    lset cases 3 [list {*}[lindex $cases 3] peaks [list [list vce_q2 120e-9 $hot]]]
    lassign [drift_post [drift_folder $name $cases]] status output errors
    list [lindex [drift_figures $output] end] \
        [regexp -inline {greatest V_CE in [^\n]*} $output]
}

test drift-5.1 {1.31 V at 0 C over 1.2 V at 85 C} -body {
    drift_vce vce_cold 1.31 1.2
} -result {{vce_max_v = 1.3100} {{greatest V_CE in vce_q1 at 0 C at 150.0000 ns}}}

test drift-5.2 {1.31 V at 85 C over 1.2 V at 0 C} -body {
    drift_vce vce_hot 1.2 1.31
} -result {{vce_max_v = 1.3100} {{greatest V_CE in vce_q2 at 85 C at 120.0000 ns}}}

# Each broken folder must exit non-zero with no figure and say why
proc drift_broken {name change reason} {
    set folder [drift_folder $name [drift_cases {99 100 100 101 102}]]
    apply [list folder $change] $folder
    lassign [drift_post $folder] status output errors
    list [expr {$status != 0}] [drift_figures $output] \
        [string match "drift_post: *$reason*" $errors]
}

test drift-6.1 {no drift file at all} -body {
    drift_broken none {
        file delete {*}[glob -directory $folder drift_*.dat]
    } {no drift_*.dat}
} -result {1 {} 1}

test drift-6.2 {the 27 C file missing} -body {
    drift_broken gap {
        file delete [file join $folder drift_2.dat]
    } {drift_2.dat (27 C) is missing}
} -result {1 {} 1}

test drift-6.3 {a sixth point} -body {
    drift_broken sixth {
        file copy [file join $folder drift_4.dat] [file join $folder drift_5.dat]
    } {6 drift points, the deck runs exactly 5}
} -result {1 {} 1}

test drift-6.4 {a file of another name} -body {
    drift_broken named {
        file copy [file join $folder drift_4.dat] [file join $folder drift_hot.dat]
    } {drift_hot.dat is not named drift_<k>.dat}
} -result {1 {} 1}

test drift-6.5 {empty file} -body {
    drift_broken empty {
        close [open [file join $folder drift_1.dat] w]
    } {drift_1.dat is empty}
} -result {1 {} 1}

test drift-6.6 {garbled line} -body {
    drift_broken garbled {
        set channel [open [file join $folder drift_3.dat] a]
        puts $channel " 2.10000000e-07  3.3 3.3 1.0e-3 #garbled 0.8 0.9"
        close $channel
    } {drift_3.dat:* does not parse}
} -result {1 {} 1}

test drift-6.7 {missing vbe column} -body {
    drift_broken no_vbe {
        drift_write [file join $folder drift_4.dat] \
            {*}[drift_data f 102e6 vbe 0.5904 columns {time out vddd idd vce_q1 vce_q2}]
    } {drift_4.dat has no column vbe}
} -result {1 {} 1}

test drift-6.8 {no vce column} -body {
    drift_broken no_vce {
        drift_write [file join $folder drift_0.dat] \
            {*}[drift_data f 99e6 vbe 0.7884 columns {time out vddd idd vbe}]
    } {drift_0.dat has no vce_ column}
} -result {1 {} 1}

# Rising edges from 1.025 ns: a 16 ns period puts 12 of them inside 200 ns,
# 11 full periods, one short of the 7 left to settle and 5 measured; a
# 15 ns period puts 13
test drift-6.9 {11 full periods at 0 C} -body {
    drift_broken short {
        drift_write [file join $folder drift_1.dat] {*}[drift_data f 62.5e6 vbe 0.7404]
    } {drift_1.dat: out toggles but only 11 full periods follow the step at 0 ns, 7 to settle and 5}
} -result {1 {} 1}

test drift-6.10 {12 full periods at 0 C} -body {
    set folder [drift_folder least [drift_cases {99 100 100 101 102}]]
    drift_write [file join $folder drift_1.dat] {*}[drift_data f [expr {1.0 / 15e-9}] vbe 0.7404]
    lassign [drift_post $folder] status output errors
    list $status [regexp -line {^drift: 0 C f 66.6667 MHz vbe 0.7404 V periods 5 from 106.025 ns$} $output]
} -result {0 1}

test drift-6.10 {SIGNOFF_DIR not set} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh \
        [file join $drift_root benches drift_post.tcl]} message]
    list $status [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

cleanupTests
