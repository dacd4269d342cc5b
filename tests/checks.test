# Ring and supply checks

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks ring.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] checks supply.tcl]

# Sides of a square ring of width 100 around 0..1000, in 5 nm units
proc ring_sides {} {
    return {
        {-100 -100 1100 0}
        {-100 1000 1100 1100}
        {-100 -100 0 1100}
        {1000 -100 1100 1100}
    }
}

# Ring topology
test ring-1.1 {closed ring: one piece, one hole} -body {
    lrange [ringcheck::topology [ring_sides]] 0 1
} -result {1 1}

test ring-1.2 {hole of a closed ring} -body {
    lindex [ringcheck::topology [ring_sides]] 2
} -result {{0 0 1000 1000}}

test ring-1.3 {top side one grid short of the right side} -body {
    set sides [ring_sides]
    lset sides 1 {-100 1000 999 1100}
    lset sides 3 {1000 -100 1100 1000}
    lrange [ringcheck::topology $sides] 0 1
} -result {1 0}

test ring-1.4 {one grid gap in the bottom side} -body {
    set sides [ring_sides]
    lset sides 0 {-100 -100 500 0}
    lappend sides {501 -100 1100 0}
    lrange [ringcheck::topology $sides] 0 1
} -result {1 0}

test ring-1.5 {a side deleted} -body {
    lrange [ringcheck::topology [lrange [ring_sides] 0 2]] 0 1
} -result {1 0}

test ring-1.6 {corners touching at a point only} -body {
    lrange [ringcheck::topology {{0 0 100 100} {100 100 200 200}}] 0 1
} -result {2 0}

test ring-1.7 {a filled square closes nothing} -body {
    lrange [ringcheck::topology {{0 0 1000 1000}}] 0 1
} -result {1 0}

test ring-1.8 {nothing drawn} -body {
    ringcheck::topology {}
} -result {0 0 {}}

# Ring check on the built rings
test ring-2.1 {g_vco is closed} -body {
    ringcheck::check g_vco [cell_view mag g_vco] [file join $::env(LEG_BUILD) ring g_vco.ring]
} -result {}

test ring-2.2 {t_well is closed} -body {
    ringcheck::check t_well [cell_view mag t_well] [file join $::env(LEG_BUILD) ring t_well.ring]
} -result {}

test ring-2.3 {a ring that misses one of its cells} -body {
    set record [read_text [file join $::env(LEG_BUILD) ring g_vco.ring]]
    set path [scratch_file far.ring "$record\ncell far 500 500 510 510\n"]
    ringcheck::check g_vco [cell_view mag g_vco] $path
} -result {{diffusion does not enclose far} {metal1 does not enclose far}}

test ring-2.4 {g_vco with its right side taken out} -body {
    set text [read_text [cell_view mag g_vco]]
    set scale [expr {[regexp -line {^magscale 1 2$} $text] ? 200 : 100}]
    set inner [lindex [split [string trim [read_text [file join $::env(LEG_BUILD) ring g_vco.ring]]] \n] 2]
    set edge [expr {round([lindex $inner 3] * $scale)}]
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^rect (-?\d+) -?\d+ -?\d+ -?\d+$} $line -> x1] && $x1 >= $edge} {
            continue
        }
        lappend kept $line
    }
    set path [scratch_file g_vco_open.mag [join $kept \n]]
    ringcheck::check g_vco $path [file join $::env(LEG_BUILD) ring g_vco.ring]
} -match glob -result {{diffusion is open*} {metal1 is open*}}

test ring-2.5 {missing layout} -body {
    ringcheck::check g_vco [file join $::env(LEG_BUILD) nowhere.mag] \
        [file join $::env(LEG_BUILD) ring g_vco.ring]
} -returnCodes error -match glob -result {no layout *}

test ring-2.6 {garbled rect line} -body {
    set path [scratch_file garbled.mag "magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 ten 10\n"]
    ringcheck::check g_vco $path [file join $::env(LEG_BUILD) ring g_vco.ring]
} -returnCodes error -match glob -result {garbled line *}

test ring-2.7 {missing and garbled records} -body {
    list \
        [catch {ringcheck::read_record [file join $::env(LEG_BUILD) ring nowhere.ring]}] \
        [catch {ringcheck::read_record [scratch_file bad.ring "kind psub\nsomething else\n"]}] \
        [catch {ringcheck::read_record [scratch_file empty.ring "kind psub\n"]}]
} -result {1 1 1}

test ring-2.8 {a build with no ring fails} -body {
    file mkdir [file join $::env(LEG_BUILD) scratch empty_build]
    ringcheck::main [file join $::env(LEG_BUILD) scratch empty_build]
} -output "ring check: no ring record under [file join $::env(LEG_BUILD) scratch empty_build]/ring\n" -result 2

# Supply separation
test supply-1.1 {separate rails} -body {
    supplycheck::check t_supply_apart [cell_view mag t_supply_apart]
} -result {}

test supply-1.2 {rails strapped together} -body {
    supplycheck::check t_supply_shorted [cell_view mag t_supply_shorted]
} -result {{vdda and vddd are one net}}

test supply-1.3 {strapped, pins asked in the other order} -body {
    supplycheck::check t_supply_shorted [cell_view mag t_supply_shorted] vddd vdda
} -result {{vddd and vdda are one net}}

test supply-1.4 {no vddd pin} -body {
    supplycheck::check t_supply_lone [cell_view mag t_supply_lone]
} -returnCodes error -result {cell t_supply_lone has no vddd pin}

test supply-1.5 {missing layout fails the run} -body {
    supplycheck::main $::env(LEG_BUILD) nosuch
} -output "supply check: nosuch: cannot check: no layout under $::env(LEG_BUILD)/mag\n" -result 2

test supply-1.6 {no cell named fails the run} -body {
    supplycheck::main $::env(LEG_BUILD) {}
} -output "supply check: no cell given\n" -result 2

cleanupTests
