# Rule checks LU.b and wide-metal spacing

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here lib_rules.tcl]

# LU.b limit
test rules-1.1 {N+ reaching 20.05 um from the tie fails} -body {
    lub_case lub_far
} -result {1 20.050}

test rules-1.2 {N+ reaching 19.95 um from the tie passes} -body {
    lub_case lub_near
} -result {0 {}}

test rules-1.3 {nmos channel reaching 20.05 um fails} -body {
    lub_case lub_gate
} -result {1 20.050}

test rules-1.4 {nmos channel reaching 19.95 um passes} -body {
    lub_case lub_gate_near
} -result {0 {}}

test rules-1.5 {N+ inside an NWell is not checked} -body {
    lub_case lub_nwell_nplus
} -result {0 {}}

test rules-1.6 {p+ inside an NWell is no tie} -body {
    lub_case lub_nwell_tie
} -result {1 25.000}

test rules-1.7 {N+ with no tie in the cell fails} -body {
    lub_case lub_untied
} -result {1 inf}

# LU.b order
test rules-1.8 {worse region first, farther one on top} -body {
    lub_case lub_two_ab
} -result {1 {21.000 20.500}}

test rules-1.9 {worse region first, farther one on the right} -body {
    lub_case lub_two_ba
} -result {1 {21.000 20.500}}

test rules-1.10 {place and region of a violation} -body {
    lassign [run_check lub [case_file lub.gds] lub_whole] code lines
    list $code [lub_violations $lines]
} -result {1 {{21.050 22.050 1.000 1.000 21.050 0.000 22.050 1.000}}}

# Wide metal on Metal1
test rules-2.1 {M1.e space 0.21 um at width 0.305 um fails} -body {
    wide_case m1_e_fail
} -result {1 {{M1.e 0.210}}}

test rules-2.2 {M1.e space 0.22 um passes} -body {
    wide_case m1_e_at
} -result {0 {}}

test rules-2.3 {M1.e width 0.3 um passes} -body {
    wide_case m1_e_narrow
} -result {0 {}}

test rules-2.4 {M1.e run 1.005 um fails} -body {
    wide_case m1_e_run_long
} -result {1 {{M1.e 0.210}}}

test rules-2.5 {M1.e run 0.995 um passes} -body {
    wide_case m1_e_run_short
} -result {0 {}}

test rules-2.6 {M1.f space 0.59 um at width and run 10.005 um fails} -body {
    wide_case m1_f_fail
} -result {1 {{M1.f 0.590}}}

test rules-2.7 {M1.f space 0.6 um passes} -body {
    wide_case m1_f_at
} -result {0 {}}

test rules-2.8 {M1.f width 10 um passes} -body {
    wide_case m1_f_narrow
} -result {0 {}}

test rules-2.9 {M1.f run 10 um passes} -body {
    wide_case m1_f_run_short
} -result {0 {}}

test rules-2.10 {worse gap first, on the left} -body {
    wide_case m1_two_ab
} -result {1 {{M1.e 0.200} {M1.e 0.210}}}

test rules-2.11 {worse gap first, on the right} -body {
    wide_case m1_two_ba
} -result {1 {{M1.e 0.200} {M1.e 0.210}}}

test rules-2.12 {measures of a violation} -body {
    lassign [run_check wide_metal [case_file wide.gds] m1_e_run_long] code lines
    list $code [wide_violations $lines]
} -result {1 {{M1.e Metal1 0.210 0.22 0.305 1.005 0.305 0.000 0.515 1.005}}}

test rules-2.13 {gap measured through a line standing in it} -body {
    wide_case m1_through
} -result {1 {{M1.f 0.195} {M1.f 0.550} {M1.e 0.195} {M1.e 0.195}}}

# Wide metal on Metal3
test rules-3.1 {M3.e space 0.23 um at width 0.395 um fails} -body {
    wide_case m3_e_fail
} -result {1 {{M3.e 0.230}}}

test rules-3.2 {M3.e space 0.24 um passes} -body {
    wide_case m3_e_at
} -result {0 {}}

test rules-3.3 {M3.e width 0.39 um passes} -body {
    wide_case m3_e_narrow
} -result {0 {}}

test rules-3.4 {M3.e run 1.005 um fails} -body {
    wide_case m3_e_run_long
} -result {1 {{M3.e 0.230}}}

test rules-3.5 {M3.e run 0.995 um passes} -body {
    wide_case m3_e_run_short
} -result {0 {}}

test rules-3.6 {M3.f space 0.59 um at width and run 10.005 um fails} -body {
    wide_case m3_f_fail
} -result {1 {{M3.f 0.590}}}

test rules-3.7 {M3.f space 0.6 um passes} -body {
    wide_case m3_f_at
} -result {0 {}}

test rules-3.8 {M3.f width 10 um passes} -body {
    wide_case m3_f_narrow
} -result {0 {}}

test rules-3.9 {M3.f run 10 um passes} -body {
    wide_case m3_f_run_short
} -result {0 {}}

# Wide metal on TopMetal2
test rules-4.1 {TM2.bR space 4.99 um at width 5.005 um fails} -body {
    wide_case tm2_fail
} -result {1 {{TM2.bR 4.990}}}

test rules-4.2 {TM2.bR space 5 um passes} -body {
    wide_case tm2_at
} -result {0 {}}

test rules-4.3 {TM2.bR width 5 um passes} -body {
    wide_case tm2_narrow
} -result {0 {}}

test rules-4.4 {TM2.bR run 50.005 um fails} -body {
    wide_case tm2_run_long
} -result {1 {{TM2.bR 4.990}}}

test rules-4.5 {TM2.bR run 49.995 um passes} -body {
    wide_case tm2_run_short
} -result {0 {}}

# Rule values against the kit's table
test rules-5.1 {wide-metal values are the kit's} -body {
    lassign [run_check wide_metal [case_file wide.gds] m1_e_at] code lines
    set faults {}
    set seen 0
    foreach line $lines {
        if {![regexp {^wide_metal: (M[1-5]|TM2)\.(e|f|bR) \S+ \S+: space ([0-9.]+) um for width above ([0-9.]+) um and run above ([0-9.]+) um} \
                $line -> metal letter space width run]} {
            continue
        }
        incr seen
        set key [expr {$metal in {M1 TM2} ? $metal : "Mn"}]_$letter
        foreach value [list $space $width $run] suffix {"" _w _cr} {
            if {$value != [kit_rule $key$suffix]} {
                lappend faults "$metal.$letter$suffix $value, kit [kit_rule $key$suffix]"
            }
        }
    }
    list $code $seen $faults
} -result {0 11 {}}

test rules-5.2 {LU.b value is the kit's} -body {
    lassign [run_check lub [case_file lub.gds] lub_near] code lines
    set grown [lsearch -inline -regexp $lines {^lub: ties grown by}]
    regexp {([0-9.]+) um} $grown -> limit
    list $code [expr {$limit == [kit_rule LU_b]}]
} -result {0 1}

# Inputs that must fail
set index 0
foreach check {lub wide_metal} {
    foreach {label file cell} {
        {missing file} absent.gds {}
        {text file named .gds} garbled.gds {}
        {truncated GDS} truncated.gds {}
        {GDS without a cell} no_cell.gds {}
        {empty cell} blank.gds {}
        {unknown cell} lub.gds nokit
        {several top cells and none named} lub.gds {}
    } {
        incr index
        test rules-6.$index "$check: $label fails with exit 2" -body {
            lassign [run_check $check [case_file $file] {*}$cell] code lines
            list $code [llength [lsearch -all $lines "$check: FAIL: *"]]
        } -result {2 1}
    }
}

test rules-6.15 {lub: the only top cell is taken by default} -body {
    lassign [run_check lub [case_file lub_single.gds]] code lines
    list $code [lsearch -inline $lines {lub: cell *}] [llength [lub_violations $lines]]
} -result {1 {lub: cell lub_single, flattened} 1}

test rules-6.16 {wide_metal: the only top cell is taken by default} -body {
    lassign [run_check wide_metal [case_file wide_single.gds]] code lines
    list $code [lsearch -inline $lines {wide_metal: cell *}] [llength [wide_violations $lines]]
} -result {1 {wide_metal: cell wide_single, flattened} 1}

# Against the kit's deck, once a check
test rules-7.1 {LU.b: the kit's deck flags the same region} -body {
    set file [case_file lub.gds]
    lassign [run_check lub $file lub_whole] code lines
    set ours [lmap violation [lub_violations $lines] {list LU.b {*}[lrange $violation 4 7]}]
    set markers [deck_markers $file lub_whole latchup]
    set faults {}
    if {[llength $ours] != 1 || [llength $markers] != 1} {
        lappend faults "check found $ours, deck found $markers"
    } elseif {[lindex $markers 0 0] ne "LU.b"} {
        lappend faults "deck rule [lindex $markers 0 0]"
    } elseif {[box_difference [lrange [lindex $ours 0] 1 4] [lrange [lindex $markers 0] 1 4]] > 0.1} {
        lappend faults "check at [lindex $ours 0], deck at [lindex $markers 0]"
    }
    list $code $faults
} -result {1 {}}

test rules-7.2 {M1.e: the kit's deck flags the same gap} -body {
    set file [case_file wide.gds]
    lassign [run_check wide_metal $file m1_e_fail] code lines
    set ours [lmap violation [wide_violations $lines] {list [lindex $violation 0] {*}[lrange $violation 6 9]}]
    set markers [deck_markers $file m1_e_fail metal1]
    set faults {}
    if {[llength $ours] != 1 || [llength $markers] != 1} {
        lappend faults "check found $ours, deck found $markers"
    } elseif {[lindex $markers 0 0] ne [lindex $ours 0 0]} {
        lappend faults "deck rule [lindex $markers 0 0], check rule [lindex $ours 0 0]"
    } elseif {[box_difference [lrange [lindex $ours 0] 1 4] [lrange [lindex $markers 0] 1 4]] > 0.1} {
        lappend faults "check at [lindex $ours 0], deck at [lindex $markers 0]"
    }
    list $code $faults
} -result {1 {}}

# The project's cells
set index 0
foreach cell {m_out q_sw t_tail t_pair} {
    foreach check {lub wide_metal} {
        incr index
        test rules-8.$index "$cell meets $check" -body {
            lassign [run_check $check [cell_view gds $cell]] code lines
            list $code [lsearch -inline $lines "$check: $cell meets *"]
        } -match glob -result [list 0 "$check: $cell meets *"]
    }
}

cleanupTests
