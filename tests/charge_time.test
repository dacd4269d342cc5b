# Charge-time calculation and the ideal bench

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set charge_benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]
source [file join $charge_benches charge_time.tcl]

# Bench helpers

# Text of ideal.sp with some .param values replaced
proc ideal_deck {parameters {deck ""}} {
    if {$deck eq ""} {
        set deck [file join $::charge_benches ideal.sp]
    }
    set text [read_text $deck]
    dict for {name value} $parameters {
        set pattern "^\\.param\\s+[string map {. \\.} $name]\\s*=\[^\n\]*$"
        set found [regsub -all -line $pattern $text ".param $name = $value" text]
        if {$found != 1} {
            error "$deck has $found lines \".param $name = ...\", expected one"
        }
    }
    return $text
}

# Run a deck text in its own folder under the build folder, return the
# figures it prints. Any failure to run or to measure is an error.
proc ideal_run {name text} {
    set folder [file join $::env(LEG_BUILD) charge_time $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder ideal.sp]
    set log [file join $folder ideal.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    puts "charge_time: ngspice -b ideal.sp in $folder"
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b ideal.sp >& ideal.log </dev/null} message options]
    } finally {
        cd $here
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] for $name, log in $log"
        }
        error "ngspice did not run for $name: $message"
    }

    # Read "name = value" lines, refusing a run that reported an error
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported \"[string trim $line]\" for $name, log in $log"
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {count period charge discharge} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]
                || [dict get $figures $key] <= 0} {
            error "no $key figure from ngspice for $name, log in $log"
        }
    }
    return $figures
}

# Four cases of the comparison, each run once
set charge_cases {
    equal_0ps {c 1.8e-12 icharge 40e-6 idischarge 40e-6 vlow 0.95 vhigh 1.05 td 0}
    equal_200ps {c 1.8e-12 icharge 40e-6 idischarge 40e-6 vlow 0.95 vhigh 1.05 td 200e-12}
    unequal_0ps {c 1.8e-12 icharge 40e-6 idischarge 60e-6 vlow 0.95 vhigh 1.05 td 0}
    unequal_200ps {c 1.8e-12 icharge 40e-6 idischarge 60e-6 vlow 0.95 vhigh 1.05 td 200e-12}
}

proc charge_simulated {name} {
    global charge_runs
    if {![info exists charge_runs($name)]} {
        set charge_runs($name) [ideal_run $name \
            [ideal_deck [dict get $::charge_cases $name]]]
    }
    return $charge_runs($name)
}

# Calculated figures of a case, the delay replaced when one is given
proc charge_calculated {name {delay ""}} {
    dict with ::charge_cases $name {}
    if {$delay ne ""} {
        set td $delay
    }
    return [chargetime::timing -c $c -charge $icharge -discharge $idischarge \
        -low $vlow -high $vhigh -delay $td]
}

proc charge_case_value {name key} {
    return [dict get $::charge_cases $name $key]
}

# Figures of a calculation that miss the simulation by more than the
# tolerance, each as {name calculated simulated}
proc charge_mismatches {calculation simulation {tolerance 0.01}} {
    set wrong {}
    foreach key {period charge discharge} {
        set expected [dict get $simulation $key]
        set value [dict get $calculation $key]
        if {abs($value - $expected) > $tolerance * abs($expected)} {
            lappend wrong [list $key $value $expected]
        }
    }
    return $wrong
}

proc charge_mismatch_names {calculation simulation} {
    return [lmap entry [charge_mismatches $calculation $simulation] {lindex $entry 0}]
}

# Print one row of the figures table
proc charge_report_case {name} {
    set calculation [charge_calculated $name]
    set simulation [charge_simulated $name]
    set row [list $name]
    foreach key {period charge discharge} {
        lappend row [format "%s %.4f/%.4f ns" $key \
            [expr {[dict get $calculation $key] * 1e9}] \
            [expr {[dict get $simulation $key] * 1e9}]]
    }
    puts "charge_time: [join $row {, }] (calculated/simulated)"
}

# Refused calls: the message must match and stay on one line
proc charge_refused {pattern call} {
    if {![catch {uplevel 1 $call} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "message \"$message\" does not match $pattern"
    }
    if {[llength [split $message \n]] > 1} {
        return "message spans several lines"
    }
    return ""
}

proc charge_rounded {figures} {
    return [lmap key {charge discharge period frequency duty} {
        format %.6g [dict get $figures $key]
    }]
}

# Calculation alone
test charge_time-1.1 {equal currents with delay} -body {
    charge_rounded [chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 \
        -window 0.1 -delay 200e-12]
} -result {4.9e-09 4.9e-09 9.8e-09 1.02041e+08 0.5}

test charge_time-1.2 {unequal currents with delay} -body {
    charge_rounded [chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 60e-6 \
        -window 0.1 -delay 200e-12]
} -result {5e-09 3.33333e-09 8.33333e-09 1.2e+08 0.6}

test charge_time-1.3 {unequal currents in the other order} -body {
    charge_rounded [chargetime::timing -c 1.8e-12 -charge 60e-6 -discharge 40e-6 \
        -window 0.1 -delay 200e-12]
} -result {3.33333e-09 5e-09 8.33333e-09 1.2e+08 0.4}

test charge_time-1.4 {equal currents give 2 C dVw / I + 4 td} -body {
    set faults {}
    foreach {c current window delay} {
        1.8e-12 40e-6 0.1 0
        1.8e-12 47e-6 0.1 150e-12
        2.0e-12 10e-6 0.25 1e-9
        1e-15 1e-3 2.0 5e-12
    } {
        set period [dict get [chargetime::timing -c $c -charge $current \
            -discharge $current -window $window -delay $delay] period]
        set expected [expr {2.0 * $c * $window / $current + 4.0 * $delay}]
        if {abs($period - $expected) > 1e-12 * $expected} {
            lappend faults "$c $current $window $delay: $period, not $expected"
        }
    }
    set faults
} -result {}

test charge_time-1.5 {thresholds give the same times as their window} -body {
    set window [chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 60e-6 \
        -window 0.1 -delay 150e-12]
    set thresholds [chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 60e-6 \
        -low -0.05 -high 0.05 -delay 150e-12]
    expr {[charge_rounded $window] eq [charge_rounded $thresholds]}
} -result 1

test charge_time-1.6 {delay adds to both phases in the ratio of the currents} -body {
    set without [chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 60e-6 \
        -window 0.1 -delay 0]
    set with [chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 60e-6 \
        -window 0.1 -delay 200e-12]
    lmap key {charge discharge} {
        format %.4g [expr {([dict get $with $key] - [dict get $without $key]) / 200e-12}]
    }
} -result {2.5 1.667}

# Frequency from the block's quantities against eq. (7)
test charge_time-2.1 {frequency without delay is eq. (7)} -body {
    set k 4
    set ic 10e-6
    set c 1.8e-12
    set swing 1.0
    set ratio 0.1
    set equation [expr {$k * $ic / (2.0 * $c) / $ratio / $swing}]
    set frequency [chargetime::frequency -k $k -ic $ic -c $c -swing $swing \
        -ratio $ratio -delay 0]
    list [format %.6g $frequency] [expr {abs($frequency - $equation) < 1e-9 * $equation}]
} -result {1.11111e+08 1}

test charge_time-2.2 {frequency with 150 ps of delay} -body {
    format %.6g [chargetime::frequency -k 4 -ic 10e-6 -c 1.8e-12 -swing 1.0 \
        -ratio 0.1 -delay 150e-12]
} -result 1.04167e+08

test charge_time-2.3 {divider ratio of r_hys, R1 : R2 = 1 : 9} -body {
    set r1 1.0
    set r2 9.0
    format %.6g [chargetime::frequency -k 4 -ic 12e-6 -c 1.8e-12 -swing 1.0 \
        -ratio [expr {$r1 / ($r1 + $r2)}] -delay 0]
} -result 1.33333e+08

# Calculation against the ideal bench
test charge_time-3.1 {equal currents, td = 0} -body {
    charge_report_case equal_0ps
    charge_mismatches [charge_calculated equal_0ps] [charge_simulated equal_0ps]
} -result {}

test charge_time-3.2 {equal currents, td = 200 ps} -body {
    charge_report_case equal_200ps
    charge_mismatches [charge_calculated equal_200ps] [charge_simulated equal_200ps]
} -result {}

test charge_time-3.3 {unequal currents, td = 0} -body {
    charge_report_case unequal_0ps
    charge_mismatches [charge_calculated unequal_0ps] [charge_simulated unequal_0ps]
} -result {}

test charge_time-3.4 {unequal currents, td = 200 ps} -body {
    charge_report_case unequal_200ps
    charge_mismatches [charge_calculated unequal_200ps] [charge_simulated unequal_200ps]
} -result {}

test charge_time-3.5 {bench ran the periods asked for, all alike} -body {
    lmap name [dict keys $charge_cases] {
        set simulation [charge_simulated $name]
        list [expr {int([dict get $simulation count])}] \
            [expr {[dict get $simulation period_spread] < 1e-3 * [dict get $simulation period]}]
    }
} -result {{8 1} {8 1} {8 1} {8 1}}

test charge_time-3.6 {frequency from the block's quantities against the bench} -body {
    set frequency [chargetime::frequency -k 4 -ic 10e-6 -c 1.8e-12 -swing 1.0 \
        -ratio 0.1 -delay 200e-12]
    set period [dict get [charge_simulated equal_200ps] period]
    expr {abs(1.0 / $frequency - $period) <= 0.01 * $period}
} -result 1

# The 1 % comparison rejects wrong figures
test charge_time-4.1 {period doubled} -body {
    set calculation [charge_calculated equal_200ps]
    dict set calculation period [expr {2.0 * [dict get $calculation period]}]
    charge_mismatch_names $calculation [charge_simulated equal_200ps]
} -result period

test charge_time-4.2 {charge and discharge swapped, td = 0} -body {
    set calculation [charge_calculated unequal_0ps]
    set swapped [dict merge $calculation [dict create \
        charge [dict get $calculation discharge] \
        discharge [dict get $calculation charge]]]
    charge_mismatch_names $swapped [charge_simulated unequal_0ps]
} -result {charge discharge}

test charge_time-4.3 {charge and discharge swapped, td = 200 ps} -body {
    set calculation [charge_calculated unequal_200ps]
    set swapped [dict merge $calculation [dict create \
        charge [dict get $calculation discharge] \
        discharge [dict get $calculation charge]]]
    charge_mismatch_names $swapped [charge_simulated unequal_200ps]
} -result {charge discharge}

test charge_time-4.4 {delay term dropped, equal currents} -body {
    charge_mismatch_names [charge_calculated equal_200ps 0] [charge_simulated equal_200ps]
} -result {period charge discharge}

test charge_time-4.5 {delay term dropped, unequal currents} -body {
    charge_mismatch_names [charge_calculated unequal_200ps 0] [charge_simulated unequal_200ps]
} -result {period charge discharge}

test charge_time-4.6 {factor 2 of the window term left out} -body {
    set window [expr {[charge_case_value equal_200ps vhigh] - [charge_case_value equal_200ps vlow]}]
    set charge [expr {[charge_case_value equal_200ps c] * $window / [charge_case_value equal_200ps icharge]}]
    set period [expr {$charge + 4.0 * [charge_case_value equal_200ps td]}]
    charge_mismatch_names [dict merge [charge_calculated equal_200ps] [dict create period $period]] \
        [charge_simulated equal_200ps]
} -result period

test charge_time-4.7 {delay counted once a period instead of four times} -body {
    set window [expr {[charge_case_value equal_200ps vhigh] - [charge_case_value equal_200ps vlow]}]
    set charge [expr {[charge_case_value equal_200ps c] * $window / [charge_case_value equal_200ps icharge]}]
    set period [expr {2.0 * $charge + [charge_case_value equal_200ps td]}]
    charge_mismatch_names [dict merge [charge_calculated equal_200ps] [dict create period $period]] \
        [charge_simulated equal_200ps]
} -result period

test charge_time-4.8 {each figure 0.9 % off passes, 1.1 % off fails} -body {
    set simulation [charge_simulated unequal_200ps]
    set result {}
    foreach factor {0.991 1.009 0.989 1.011} {
        set calculation [dict create]
        foreach key {period charge discharge} {
            dict set calculation $key [expr {$factor * [dict get $simulation $key]}]
        }
        lappend result [charge_mismatch_names $calculation $simulation]
    }
    set result
} -result {{} {} {period charge discharge} {period charge discharge}}

# Input errors
test charge_time-5.1 {zero capacitance} -body {
    charge_refused {*-c*greater than zero*"0"*} {
        chargetime::timing -c 0 -charge 40e-6 -discharge 40e-6 -window 0.1 -delay 0
    }
} -result {}

test charge_time-5.2 {negative charge current} -body {
    charge_refused {*-charge*greater than zero*"-40e-6"*} {
        chargetime::timing -c 1.8e-12 -charge -40e-6 -discharge 40e-6 -window 0.1 -delay 0
    }
} -result {}

test charge_time-5.3 {zero discharge current} -body {
    charge_refused {*-discharge*greater than zero*} {
        chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 0.0 -window 0.1 -delay 0
    }
} -result {}

test charge_time-5.4 {non-numeric window} -body {
    charge_refused {*-window*number*"wide"*} {
        chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window wide -delay 0
    }
} -result {}

test charge_time-5.5 {SPICE suffix is not a number here} -body {
    charge_refused {*-c*number*"1.8p"*} {
        chargetime::timing -c 1.8p -charge 40e-6 -discharge 40e-6 -window 0.1 -delay 0
    }
} -result {}

test charge_time-5.6 {NaN and Inf} -body {
    list \
        [charge_refused {*-charge*number*} {
            chargetime::timing -c 1.8e-12 -charge NaN -discharge 40e-6 -window 0.1 -delay 0
        }] \
        [charge_refused {*-delay*number*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window 0.1 -delay Inf
        }]
} -result {{} {}}

test charge_time-5.7 {negative delay} -body {
    charge_refused {*-delay*zero or more*} {
        chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window 0.1 -delay -1e-12
    }
} -result {}

test charge_time-5.8 {zero and negative window} -body {
    list \
        [charge_refused {*-window*greater than zero*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window 0 -delay 0
        }] \
        [charge_refused {*-window*greater than zero*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window -0.1 -delay 0
        }]
} -result {{} {}}

test charge_time-5.9 {thresholds equal or in the wrong order} -body {
    list \
        [charge_refused {*-high*above*-low*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -low 1 -high 1 -delay 0
        }] \
        [charge_refused {*-high*above*-low*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -low 1.05 -high 0.95 -delay 0
        }]
} -result {{} {}}

test charge_time-5.10 {window missing, half given, or given twice} -body {
    list \
        [charge_refused {*-window*required*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -delay 0
        }] \
        [charge_refused {*-window*required*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -high 1.05 -delay 0
        }] \
        [charge_refused {*either*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window 0.1 \
                -low 0.95 -high 1.05 -delay 0
        }]
} -result {{} {} {}}

test charge_time-5.11 {delay left out, value left out, unknown option} -body {
    list \
        [charge_refused {*-delay*required*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window 0.1
        }] \
        [charge_refused {*pairs*} {
            chargetime::timing -c 1.8e-12 -charge 40e-6 -discharge 40e-6 -window 0.1 -delay
        }] \
        [charge_refused {*unknown option "-current"*} {
            chargetime::timing -c 1.8e-12 -current 40e-6 -discharge 40e-6 -window 0.1 -delay 0
        }]
} -result {{} {} {}}

test charge_time-5.12 {frequency: zero current, negative K, text swing} -body {
    list \
        [charge_refused {*-ic*greater than zero*} {
            chargetime::frequency -k 4 -ic 0 -c 1.8e-12 -swing 1 -ratio 0.1 -delay 0
        }] \
        [charge_refused {*-k*greater than zero*} {
            chargetime::frequency -k -4 -ic 10e-6 -c 1.8e-12 -swing 1 -ratio 0.1 -delay 0
        }] \
        [charge_refused {*-swing*number*} {
            chargetime::frequency -k 4 -ic 10e-6 -c 1.8e-12 -swing 1V -ratio 0.1 -delay 0
        }]
} -result {{} {} {}}

test charge_time-5.13 {frequency: divider ratio just past and at its limits} -body {
    list \
        [charge_refused {*-ratio*} {
            chargetime::frequency -k 4 -ic 10e-6 -c 1.8e-12 -swing 1 -ratio 0 -delay 0
        }] \
        [charge_refused {*-ratio*} {
            chargetime::frequency -k 4 -ic 10e-6 -c 1.8e-12 -swing 1 -ratio 1.001 -delay 0
        }] \
        [format %.6g [chargetime::frequency -k 4 -ic 10e-6 -c 1.8e-12 -swing 0.1 \
            -ratio 1 -delay 0]]
} -result {{} {} 1.11111e+08}

# Bench failures
test charge_time-6.1 {ngspice missing from the PATH} -setup {
    set path $env(PATH)
    set env(PATH) [file join $env(LEG_BUILD) charge_time empty]
    file mkdir $env(PATH)
} -body {
    charge_refused {*ngspice did not run*} {
        ideal_run no_ngspice [ideal_deck [dict get $charge_cases equal_0ps]]
    }
} -cleanup {
    set env(PATH) $path
} -result {}

test charge_time-6.2 {bench without its current source} -body {
    set text [ideal_deck [dict get $charge_cases equal_0ps]]
    regsub -line {^Bcurrent .*$} $text {} text
    charge_refused {*exited with status 1*} {ideal_run no_current $text}
} -result {}

test charge_time-6.3 {delay under the step ceiling} -body {
    set parameters [dict merge [dict get $charge_cases equal_0ps] {td 0.1e-12}]
    charge_refused {*exited with status 1*} {ideal_run short_delay [ideal_deck $parameters]}
} -result {}

test charge_time-6.4 {bench that prints no figures} -body {
    set text [ideal_deck [dict get $charge_cases equal_0ps]]
    regsub -line {^print .*$} $text {} text
    charge_refused {*no count figure*} {ideal_run no_print $text}
} -result {}

test charge_time-6.5 {bench with a card ngspice cannot read} -body {
    set text [ideal_deck [dict get $charge_cases equal_0ps]]
    regsub -line {^C1 .*$} $text {C1 cap} text
    charge_refused {*ngspice*} {ideal_run bad_card $text}
} -result {}

test charge_time-6.6 {parameter the bench does not have} -body {
    charge_refused {*.param colour*expected one*} {ideal_deck {colour red}}
} -result {}

cleanupTests
