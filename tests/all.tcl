# Test suite of the leg package

# Set the build folder before tcltest and leg load. Tcltest restores the
# environment it found after each file, and leg reads LEG_BUILD only once.
set repository [file dirname [file dirname [file normalize [info script]]]]
set env(LEG_BUILD) [exec mktemp -d /tmp/leg-tests.XXXXXX]

proc run_suite {} {
    global repository
    set faults 0
    puts "tests: build folder $::env(LEG_BUILD)"

    # Load leg from this repository
    package require tcltest
    set ::auto_path [linsert $::auto_path 0 [file join $repository leg]]
    package require leg
    puts "tests: leg [package present leg] from [file join $repository leg]"

    # Build the cells under test
    set cases [lsort [glob -directory [file join $repository tests cases] *.tcl]]
    foreach script [list [file join $repository blocks vco vco.tcl] {*}$cases] {
        puts "tests: building [file tail $script]"
        if {[catch {uplevel #0 [list source $script]} message]} {
            puts "tests: $script failed: $message"
            incr faults
        }
    }

    # Run every test file in this interpreter, counts adding up
    tcltest::configure -verbose {pass skip body error}
    set tcltest::testSingleFile false
    foreach file [lsort [glob -nocomplain -directory [file join $repository tests] *.test]] {
        set before [array get tcltest::numTests]
        puts "tests: running [file tail $file]"
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "tests: [file tail $file] could not be sourced: $message"
            incr faults
        }
        dict for {key count} $before {
            set added($key) [expr {$tcltest::numTests($key) - $count}]
        }
        puts "tests: [file tail $file]: $added(Passed) of $added(Total) passed"
    }
    return [list $tcltest::numTests(Total) $tcltest::numTests(Passed) \
        $tcltest::numTests(Failed) $faults]
}

# Exit non-zero on any error. Magic would otherwise stay at its prompt and
# exit 0.
if {[catch run_suite result]} {
    puts "tests: $result"
    puts stderr $errorInfo
    set passed 0
    set failed 0
    if {[info exists tcltest::numTests(Passed)]} {
        set passed $tcltest::numTests(Passed)
        set failed $tcltest::numTests(Failed)
    }
    puts "$passed passed, $failed failed"
    exit 1
}
lassign $result total passed failed faults

# Keep the build folder only when something went wrong
if {$failed == 0 && $faults == 0 && $total > 0} {
    file delete -force $env(LEG_BUILD)
} else {
    puts "tests: views kept in $env(LEG_BUILD)"
}
if {$total == 0} {
    puts "tests: no test ran"
}

puts "$passed passed, $failed failed"
if {$failed > 0 || $faults > 0 || $total == 0} {
    exit 1
}
exit 0
