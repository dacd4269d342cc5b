# Option errors

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# List what is wrong with a refused call, empty when nothing is. An empty
# name skips the checks for leftovers of the cell.
proc refusal {name pattern call} {
    set faults {}
    if {![catch {uplevel 1 $call} message]} {
        lappend faults "no error"
        set message ""
    } elseif {![string match $pattern $message]} {
        lappend faults "message \"$message\" does not match $pattern"
    }
    set lines [llength [split $message \n]]
    if {$lines > 1} {
        lappend faults "message spans $lines lines"
    }
    if {$name ne ""} {
        set left [glob -nocomplain -directory $::env(LEG_BUILD) -- */$name.*]
        if {[llength $left] > 0} {
            lappend faults "left [lsort $left]"
        }
        if {[cellname list exists $name] ni {0 {}}} {
            lappend faults "cell $name is still in Magic"
        }
    }
    return $faults
}

# Cell name and option words
test options-1.1 {unknown option} -body {
    refusal e_unknown {*"-colour"*} {
        leg::mirror e_unknown -dev hv_pmos -w 4 -l 1 -ratio {1 4} -colour red
    }
} -result {}

test options-1.2 {option without a value at the end} -body {
    refusal e_last {*-dummies*value*} {
        leg::mirror e_last -dev hv_pmos -w 4 -l 1 -ratio {1 4} -dummies
    }
} -result {}

test options-1.3 {option without a value before the next option} -body {
    refusal e_gap {*-w*value*} {
        leg::mirror e_gap -dev hv_pmos -w -l 1 -ratio {1 4}
    }
} -result {}

test options-1.4 {cell name left out} -body {
    refusal {} {*cell name*} {
        leg::mirror -dev hv_pmos -w 4 -l 1 -ratio {1 4}
    }
} -result {}

test options-1.5 {no words at all} -body {
    refusal {} {*cell name*} {
        leg::mirror
    }
} -result {}

test options-1.6 {required option left out} -body {
    refusal e_required {*-ratio*} {
        leg::mirror e_required -dev hv_pmos -w 4 -l 1
    }
} -result {}

# Device
test options-2.1 {device outside the kit} -body {
    refusal e_dev {*-dev*nokit*} {
        leg::mirror e_dev -dev nokit -w 4 -l 1 -ratio {1 4}
    }
} -result {}

# Sizes
test options-3.1 {zero width} -body {
    refusal e_w_zero {*-w*0*} {
        leg::mirror e_w_zero -dev hv_pmos -w 0 -l 1 -ratio {1 4}
    }
} -result {}

test options-3.2 {negative width} -body {
    refusal e_w_negative {*-w*-1*} {
        leg::mirror e_w_negative -dev hv_pmos -w -1 -l 1 -ratio {1 4}
    }
} -result {}

test options-3.3 {zero length} -body {
    refusal e_l_zero {*-l*0*} {
        leg::mirror e_l_zero -dev hv_pmos -w 4 -l 0 -ratio {1 4}
    }
} -result {}

test options-3.4 {length under the kit minimum} -body {
    refusal e_l_short {*-l*0.3*} {
        leg::mirror e_l_short -dev hv_pmos -w 4 -l 0.3 -ratio {1 4}
    }
} -result {}

test options-3.5 {width off the 5 nm grid} -body {
    refusal e_w_grid {*-w*0.0033*} {
        leg::mirror e_w_grid -dev hv_pmos -w 0.0033 -l 1 -ratio {1 4}
    }
} -result {}

test options-3.6 {width that is not finite} -body {
    refusal e_w_infinite {*-w*} {
        leg::mirror e_w_infinite -dev hv_pmos -w Inf -l 1 -ratio {1 4}
    }
} -result {}

# Ratio and dummies
test options-4.1 {empty ratio} -body {
    refusal e_ratio_empty {*-ratio*} {
        leg::mirror e_ratio_empty -dev hv_pmos -w 4 -l 1 -ratio {}
    }
} -result {}

test options-4.2 {ratio holding a zero} -body {
    refusal e_ratio_zero {*-ratio*1 0*} {
        leg::mirror e_ratio_zero -dev hv_pmos -w 4 -l 1 -ratio {1 0}
    }
} -result {}

test options-4.3 {ratio holding a word} -body {
    refusal e_ratio_word {*-ratio*1 x*} {
        leg::mirror e_ratio_word -dev hv_pmos -w 4 -l 1 -ratio {1 x}
    }
} -result {}

test options-4.4 {negative dummies} -body {
    refusal e_dummies {*-dummies*-1*} {
        leg::mirror e_dummies -dev hv_pmos -w 4 -l 1 -ratio {1 4} -dummies -1
    }
} -result {}

# Pair
test options-5.1 {pair style outside the list} -body {
    refusal e_style {*-style*nosuch*} {
        leg::pair e_style -dev npn13G2 -style nosuch
    }
} -result {}

test options-5.2 {pair device outside the kit} -body {
    refusal e_pair_dev {*-dev*nokit*} {
        leg::pair e_pair_dev -dev nokit -style abba
    }
} -result {}

test options-5.3 {pair unknown option} -body {
    refusal e_pair_unknown {*"-colour"*} {
        leg::pair e_pair_unknown -dev npn13G2 -style abba -colour red
    }
} -result {}

# Leftover checks themselves
test options-6.1 {refusal reports a call that does not fail} -body {
    refusal {} {*} {expr 1}
} -result {{no error}}

test options-6.2 {refusal reports a view left behind} -body {
    set stray [file join $::env(LEG_BUILD) spice e_stray.spice]
    file mkdir [file dirname $stray]
    close [open $stray w]
    set faults [refusal e_stray {*} {error "refused"}]
    file delete $stray
    string match {left *e_stray.spice*} [lindex $faults 0]
} -result 1

test options-6.3 {refusal reports a cell left in Magic} -body {
    cellname create e_loaded
    set faults [refusal e_loaded {*} {error "refused"}]
    cellname delete e_loaded -noprompt
    set faults
} -result {{cell e_loaded is still in Magic}}

test options-6.4 {refusal reports a message over two lines} -body {
    refusal {} {*} {error "first\nsecond"}
} -result {{message spans 2 lines}}

cleanupTests
