# Port files

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]

# Per cell checks
set index 0
foreach cell {m_out t_tail q_sw t_pair} {
    incr index

    test ports-1.$index "$cell: every subckt port is labelled exactly once" -body {
        set names [lmap port [read_ports [cell_view ports $cell]] {lindex $port 0}]
        set faults {}
        foreach name [spice_ports [cell_view spice $cell]] {
            set count [llength [lsearch -all -exact $names $name]]
            if {$count != 1} {
                lappend faults "$name appears $count times"
            }
        }
        set faults
    } -result {}

    test ports-2.$index "$cell: no label outside the subckt ports" -body {
        set subckt [spice_ports [cell_view spice $cell]]
        lmap port [read_ports [cell_view ports $cell]] {
            if {[lindex $port 0] in $subckt} continue
            lindex $port 0
        }
    } -result {}

    test ports-3.$index "$cell: direction and layer" -body {
        lmap port [read_ports [cell_view ports $cell]] {
            lassign $port name direction layer
            if {$direction in {input output inout} && $layer in {metal2 metal3}} continue
            list $name $direction $layer
        }
    } -result {}

    test ports-4.$index "$cell: boxes are ordered and on the 0.005 um grid" -body {
        lmap port [read_ports [cell_view ports $cell]] {
            lassign $port name direction layer x1 y1 x2 y2
            if {$x1 < $x2 && $y1 < $y2 && [on_grid $x1] && [on_grid $y1] &&
                    [on_grid $x2] && [on_grid $y2]} continue
            set port
        }
    } -result {}

    # Compare each port box with the bounding box of the top structure in the
    # written GDS file, placed subcells included. Magic's own box is not used.
    test ports-5.$index "$cell: boxes lie inside the GDS bounding box" -body {
        lassign [gds_bbox [cell_view gds $cell] $cell] left bottom right top
        set margin 1e-6
        lmap port [read_ports [cell_view ports $cell]] {
            lassign $port name direction layer x1 y1 x2 y2
            if {$x1 >= $left - $margin && $y1 >= $bottom - $margin &&
                    $x2 <= $right + $margin && $y2 <= $top + $margin} continue
            list $name $x1 $y1 $x2 $y2 outside $left $bottom $right $top
        }
    } -result {}
}

# Reader of the ports file
test ports-6.1 {reader takes a well formed file} -body {
    read_ports [scratch_file good.ports "a input metal3 0.000 0.000 0.400 0.400\nb inout metal2 1.000 -0.500 1.400 0.100\n"]
} -result {{a input metal3 0.000 0.000 0.400 0.400} {b inout metal2 1.000 -0.500 1.400 0.100}}

test ports-6.2 {reader refuses a missing file} -body {
    read_ports [file join $::env(LEG_BUILD) scratch nosuch.ports]
} -returnCodes error -match glob -result {*missing*}

test ports-6.3 {reader refuses an empty file} -body {
    read_ports [scratch_file empty.ports ""]
} -returnCodes error -match glob -result {*empty*}

test ports-6.4 {reader refuses a line with a field missing} -body {
    read_ports [scratch_file short.ports "a input metal3 0.000 0.000 0.400 0.400\nb inout metal3 0.000 0.000 0.400\n"]
} -returnCodes error -match glob -result {*:2: expected 7 fields, found 6}

test ports-6.5 {reader refuses a coordinate that is not a number} -body {
    read_ports [scratch_file word.ports "a input metal3 0.000 zero 0.400 0.400\n"]
} -returnCodes error -match glob -result {*:1: "zero" is not a number}

# GDS reader on a library of known shapes

proc gds_record {type datatype {data ""}} {
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $datatype]$data
}

proc gds_real_bytes {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value > 0 && $value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * 2.0**56))}]
    return [binary format W [expr {(($exponent + 64) << 56) | $fraction}]]
}

proc gds_rectangle {x1 y1 x2 y2} {
    set corners [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    return [join [list [gds_record 8 0] \
        [gds_record 13 2 [binary format S 1]] \
        [gds_record 14 2 [binary format S 0]] \
        [gds_record 16 3 [binary format I* $corners]] \
        [gds_record 17 0]] ""]
}

test ports-7.1 {GDS reader places rotated and reflected references} -body {
    set child child\0
    set data [gds_record 0 2 [binary format S 600]]
    append data [gds_record 3 5 [gds_real_bytes 0.001][gds_real_bytes 1e-9]]
    append data [gds_record 6 6 $child] [gds_rectangle 0 0 100 50] [gds_record 7 0]
    append data [gds_record 6 6 top\0] [gds_rectangle 0 0 10 10]

    # Place the child turned 90 degrees at (1000, 0) and reflected about x at (0, -200)
    append data [gds_record 10 0] [gds_record 18 6 $child] [gds_record 26 1 [binary format S 0]] \
        [gds_record 28 5 [gds_real_bytes 90.0]] [gds_record 16 3 [binary format I* {1000 0}]] [gds_record 17 0]
    append data [gds_record 10 0] [gds_record 18 6 $child] [gds_record 26 1 [binary format S 0x8000]] \
        [gds_record 16 3 [binary format I* {0 -200}]] [gds_record 17 0]
    append data [gds_record 7 0] [gds_record 4 0]

    set path [scratch_file known.gds $data]
    lmap value [gds_bbox $path top] {format %.3f $value}
} -result {0.000 -0.250 1.000 0.100}

cleanupTests
