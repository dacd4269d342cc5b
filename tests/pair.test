# Bipolar pairs

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Pin of every device in deck order
proc pins_at {cell position} {
    return [lmap instance [spice_instances [cell_view spice $cell]] {
        lindex $instance 1 $position
    }]
}

# Switch pair q_sw, ABBA
test pair-1.1 {q_sw ports} -body {
    spice_ports [cell_view spice q_sw]
} -result {ca ba cb bb e sub}

test pair-1.2 {q_sw holds four npn13G2 and nothing else} -body {
    list [count_devices [cell_view spice q_sw] npn13G2 * {Nx 1}] \
        [llength [spice_instances [cell_view spice q_sw]]]
} -result {4 4}

test pair-1.3 {q_sw device names in layout order} -body {
    lmap instance [spice_instances [cell_view spice q_sw]] {lindex $instance 0}
} -result {XQ1 XQ2 XQ3 XQ4}

test pair-1.4 {q_sw collectors A B B A} -body {
    pins_at q_sw 0
} -result {ca cb cb ca}

test pair-1.5 {q_sw bases follow their collectors} -body {
    pins_at q_sw 1
} -result {ba bb bb ba}

test pair-1.6 {q_sw emitters and substrate} -body {
    list [pins_at q_sw 2] [pins_at q_sw 3]
} -result {{e e e e} {sub sub sub sub}}

# Pair t_pair, ABAB
test pair-2.1 {t_pair ports} -body {
    spice_ports [cell_view spice t_pair]
} -result {ca ba cb bb e sub}

test pair-2.2 {t_pair holds four npn13G2 and nothing else} -body {
    list [count_devices [cell_view spice t_pair] npn13G2 * {Nx 1}] \
        [llength [spice_instances [cell_view spice t_pair]]]
} -result {4 4}

test pair-2.3 {t_pair device names in layout order} -body {
    lmap instance [spice_instances [cell_view spice t_pair]] {lindex $instance 0}
} -result {XQ1 XQ2 XQ3 XQ4}

test pair-2.4 {t_pair collectors A B A B} -body {
    pins_at t_pair 0
} -result {ca cb ca cb}

test pair-2.5 {t_pair bases follow their collectors} -body {
    pins_at t_pair 1
} -result {ba bb ba bb}

test pair-2.6 {t_pair emitters and substrate} -body {
    list [pins_at t_pair 2] [pins_at t_pair 3]
} -result {{e e e e} {sub sub sub sub}}

cleanupTests
