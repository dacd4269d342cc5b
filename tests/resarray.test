# Resistor arrays

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here lib_res.tcl]

# Write one cell from Magic's memory as GDS into the scratch folder
proc magic_gds {cell file} {
    set folder [file join $::env(LEG_BUILD) scratch]
    file mkdir $folder
    set path [file join $folder $file]
    set here [cellname list window]
    load $cell
    gds write $path
    load $here
    return $path
}

# Hysteresis divider r_hys, {1 9} with two dummies a side
test resarray-1.1 {r_hys ports} -body {
    spice_ports [cell_view spice r_hys]
} -result {r1a r1b r2a r2b sub}

test resarray-1.2 {r_hys group 1 holds one unit} -body {
    count_devices [cell_view spice r_hys] rppd {r1* r1* sub} {w 1u l 4u}
} -result 1

test resarray-1.3 {r_hys group 2 holds nine units} -body {
    count_devices [cell_view spice r_hys] rppd {r2* r2* sub} {w 1u l 4u}
} -result 9

test resarray-1.4 {r_hys dummies} -body {
    count_devices [cell_view spice r_hys] rppd {sub sub sub} {w 1u l 4u}
} -result 4

test resarray-1.5 {r_hys holds nothing else} -body {
    llength [spice_instances [cell_view spice r_hys]]
} -result 14

test resarray-1.6 {r_hys groups are series chains from end to end} -body {
    list [series_chain [cell_view spice r_hys] r1a r1b] \
        [series_chain [cell_view spice r_hys] r2a r2b]
} -result {1 9}

test resarray-1.7 {r_hys order puts the group 1 unit among group 2} -body {
    lmap device [device_order [cell_view spice r_hys]] {
        regsub {^r([0-9]+)[ab_].*} [lindex $device 1 0] {\1}
    }
} -result {sub sub 2 2 2 2 1 2 2 2 2 2 sub sub}

# Counting itself, on a copy with one group 2 unit taken out
test resarray-2.1 {count and chain fail with one unit removed} -body {
    set original [cell_view spice r_hys]
    set removed 0
    set kept {}
    foreach line [split [read_text $original] \n] {
        if {!$removed && [string match "XR* r2_1 r2_2 *" $line]} {
            set removed 1
            continue
        }
        lappend kept $line
    }
    set copy [scratch_file r_hys_short.spice [join $kept \n]]
    list $removed [count_devices $copy rppd {r2* r2* sub} {w 1u l 4u}] \
        [catch {series_chain $copy r2a r2b}]
} -result {1 8 1}

test resarray-2.2 {chain refuses a net that joins three devices} -body {
    set copy [scratch_file branch.spice ".subckt branch a b\nXR1 a m 0 rppd\nXR2 m b 0 rppd\nXR3 m b 0 rppd\n.ends branch\n"]
    series_chain $copy a b
} -returnCodes error -match glob -result {*net m joins 3 devices*}

# Wide strips t_res, {2 3} with one dummy a side
test resarray-3.1 {t_res devices by group} -body {
    set path [cell_view spice t_res]
    list [count_devices $path rppd {r1* r1* sub} {w 1u l 10u}] \
        [count_devices $path rppd {r2* r2* sub} {w 1u l 10u}] \
        [count_devices $path rppd {sub sub sub} {w 1u l 10u}] \
        [llength [spice_instances $path]]
} -result {2 3 2 7}

test resarray-3.2 {t_res groups are series chains} -body {
    list [series_chain [cell_view spice t_res] r1a r1b] \
        [series_chain [cell_view spice t_res] r2a r2b]
} -result {2 3}

# Option errors leave no cell behind
test resarray-4.1 {device outside the kit} -body {
    list [catch {leg::resarray e_res_dev -dev nokit -units {1 9}} message] \
        [string match {*-dev*nokit*} $message] [leftovers e_res_dev]
} -result {1 1 {}}

test resarray-4.2 {empty units} -body {
    list [catch {leg::resarray e_res_empty -dev rppd -units {}} message] \
        [string match {*-units*} $message] [leftovers e_res_empty]
} -result {1 1 {}}

test resarray-4.3 {units holding a zero} -body {
    list [catch {leg::resarray e_res_zero -dev rppd -units {0 9}} message] \
        [string match {*-units*0 9*} $message] [leftovers e_res_zero]
} -result {1 1 {}}

test resarray-4.4 {zero width} -body {
    list [catch {leg::resarray e_res_w -dev rppd -w 0 -units {1 9}} message] \
        [string match {*-w*0*} $message] [leftovers e_res_w]
} -result {1 1 {}}

test resarray-4.5 {unknown option} -body {
    list [catch {leg::resarray e_res_option -dev rppd -units {1 9} -colour red} message] \
        [string match {*"-colour"*} $message] [leftovers e_res_option]
} -result {1 1 {}}

test resarray-4.6 {width just under the kit minimum} -body {
    list [catch {leg::resarray e_res_narrow -dev rppd -w 0.495 -units {1}} message] \
        [string match {*-w 0.495*0.5*} $message] [leftovers e_res_narrow]
} -result {1 1 {}}

test resarray-4.7 {length just under the kit minimum} -body {
    list [catch {leg::resarray e_res_short -dev rppd -l 0.495 -units {1}} message] \
        [string match {*-l 0.495*0.5*} $message] [leftovers e_res_short]
} -result {1 1 {}}

test resarray-4.8 {units left out} -body {
    list [catch {leg::resarray e_res_none -dev rppd} message] \
        [string match {*-units*required*} $message] [leftovers e_res_none]
} -result {1 1 {}}

test resarray-4.9 {failing EXTBlock step leaves no cell} -setup {
    rename leg::add_extblock saved_add_extblock
    proc leg::add_extblock {path} {
        error "injected EXTBlock failure"
    }
} -body {
    list [catch {leg::resarray e_res_step -dev rppd -l 0.5 -units {1}} message] \
        $message [leftovers e_res_step]
} -cleanup {
    rename leg::add_extblock {}
    rename saved_add_extblock leg::add_extblock
} -result {1 {injected EXTBlock failure} {}}

test resarray-4.10 {least strip passes and is cleaned up} -body {
    leg::resarray e_res_least -dev rppd -w 0.5 -l 0.5 -units {1} -dummies 0
    set built [llength [glob -nocomplain -directory $::env(LEG_BUILD) -- */e_res_least.*]]
    leg::forget e_res_least
    list $built [leftovers e_res_least]
} -result {4 {}}

# Ports file
foreach cell {r_hys t_res} index {1 2} {
    test resarray-5.$index "$cell: ports file names every subckt port once" -body {
        set names [lmap port [read_ports [cell_view ports $cell]] {lindex $port 0}]
        list [lsort $names] [lsort [spice_ports [cell_view spice $cell]]]
    } -result [list {r1a r1b r2a r2b sub} {r1a r1b r2a r2b sub}]

    test resarray-6.$index "$cell: each port is a metal3 label at the left end" -body {
        lmap port [read_ports [cell_view ports $cell]] {
            lassign $port name direction layer x1 y1 x2 y2
            if {$layer eq "metal3" && $direction eq "inout" && $x1 == 0 && $x2 == 0.4} continue
            set port
        }
    } -result {}
}

# EXTBlock
test resarray-7.1 {r_hys GDS has EXTBlock over each of its 14 strips} -body {
    set path [cell_view gds r_hys]
    list [llength [gds_layer_polygons $path r_hys 128 0]] \
        [bodies_outside_extblock $path r_hys 0.175]
} -result {14 {}}

test resarray-7.2 {t_res GDS has EXTBlock over each of its 7 strips} -body {
    set path [cell_view gds t_res]
    list [llength [gds_layer_polygons $path t_res 128 0]] \
        [bodies_outside_extblock $path t_res 0.175]
} -result {7 {}}

test resarray-7.3 {Magic writes a strip without EXTBlock and the step adds it} -body {
    set unit [lindex [cellname list children r_hys] 0]
    flush $unit
    set path [magic_gds $unit unit.gds]
    set before [llength [gds_layer_polygons $path $unit 111 0]]
    lassign [run_extblock $path] status output
    list $before $status [bodies_outside_extblock $path $unit 0.175] \
        [bodies_outside_extblock $path $unit 0.185]
} -match glob -result {0 0 {} {{*}}}

# Magic leaves pSD out of a strip that it writes a second time without
# reloading it, which makes a body that is no rppd
test resarray-7.8 {the step fails on a strip without pSD} -body {
    set unit [lindex [cellname list children r_hys] 0]
    flush $unit
    magic_gds $unit unit_first.gds
    run_extblock [magic_gds $unit unit_second.gds]
} -match glob -result {1 {*body at*lacks pSD*}}

test resarray-7.4 {the step adds nothing a second time} -body {
    set path [file join $::env(LEG_BUILD) scratch r_hys_again.gds]
    file mkdir [file dirname $path]
    file copy -force [cell_view gds r_hys] $path
    run_extblock $path
} -match glob -result {0 {*14 resistor bodies, 0 EXTBlock shapes added*}}

test resarray-7.5 {the step fails on a missing file} -body {
    run_extblock [file join $::env(LEG_BUILD) scratch nosuch.gds]
} -match glob -result {1 {*cannot read*nosuch.gds*}}

test resarray-7.6 {the step fails on a GDS with no resistor} -setup {
    cellname create e_plain
    set here [cellname list window]
    load e_plain
    box values 0 0 100 100
    paint metal1
    load $here
} -body {
    run_extblock [magic_gds e_plain plain.gds]
} -cleanup {
    cellname delete e_plain -noprompt
} -match glob -result {1 {*no rppd body*}}

test resarray-7.7 {the step fails on a file that is not GDS} -body {
    run_extblock [scratch_file garbled.gds "not a layout\n"]
} -match glob -result {1 {*cannot read*garbled.gds*}}

# Helpers
test resarray-8.1 {point just inside and just outside an L-shaped polygon} -body {
    set shape {0 0 2 0 2 1 1 1 1 2 0 2}
    list [inside_polygon 0.99 1.99 $shape] [inside_polygon 1.01 1.01 $shape] \
        [inside_polygon 1.99 0.99 $shape] [inside_polygon 2.01 0.5 $shape]
} -result {1 0 1 0}

test resarray-8.2 {tracks: overlapping links get their own, disjoint ones share} -body {
    list [leg::res_tracks {{0 4} {1 2}}] [leg::res_tracks {{3 5} {0 2}}] \
        [leg::res_tracks {{0 2} {2 4}}]
} -result {{0 0 1 1} {0 0 3 0} {0 0 2 1}}

test resarray-8.3 {chains alternate their heads} -body {
    leg::res_chains {0 1 1 1 0}
} -result {{0 r1a r1_1 bottom} {1 r2a r2_1 bottom} {1 r2_1 r2_2 top} {1 r2_2 r2b bottom} {0 r1_1 r1b top}}

cleanupTests
