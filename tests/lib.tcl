# Test helpers

# Path of one view of a generated cell
proc cell_view {kind name} {
    return [file join $::env(LEG_BUILD) $kind $name.$kind]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a scratch file under the build folder
proc scratch_file {name text} {
    set folder [file join $::env(LEG_BUILD) scratch]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# SPICE

# Lines of a deck with continuation lines joined
proc spice_cards {path} {
    set cards {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc spice_words {card} {
    return [regexp -all -inline {\S+} $card]
}

# Ports of the first .subckt line
proc spice_ports {path} {
    foreach card [spice_cards $path] {
        if {[string match -nocase .subckt* $card]} {
            return [lrange [spice_words $card] 2 end]
        }
    }
    error "$path has no .subckt line"
}

# Instances inside the subcircuit, each {name nodes model parameters}
proc spice_instances {path} {
    set instances {}
    set inside 0
    foreach card [spice_cards $path] {
        if {[string match -nocase .subckt* $card]} {
            set inside 1
        } elseif {[string match -nocase .ends* $card]} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $card]} {
            set words [spice_words $card]
            set nodes {}
            set parameters [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set parameters $key $value
                } else {
                    lappend nodes $word
                }
            }
            lappend instances [list [lindex $words 0] [lrange $nodes 0 end-1] \
                [lindex $nodes end] $parameters]
        }
    }
    return $instances
}

# Count instances of a model. A pin list of * takes any nodes, otherwise
# each node must match its pattern; every given parameter must hold.
proc count_devices {path model {pins *} {parameters {}}} {
    set count 0
    foreach instance [spice_instances $path] {
        lassign $instance name nodes type values
        if {$type ne $model} {
            continue
        }
        if {$pins ne "*"} {
            if {[llength $nodes] != [llength $pins]} {
                continue
            }
            set matched 1
            foreach node $nodes pattern $pins {
                if {![string match $pattern $node]} {
                    set matched 0
                    break
                }
            }
            if {!$matched} {
                continue
            }
        }
        set matched 1
        dict for {key value} $parameters {
            if {![dict exists $values $key] || [dict get $values $key] ne $value} {
                set matched 0
                break
            }
        }
        incr count $matched
    }
    return $count
}

# Instance names with their nodes, in deck order
proc device_order {path} {
    return [lmap instance [spice_instances $path] {
        list [lindex $instance 0] [lindex $instance 1]
    }]
}

# Ports file

# Read "name direction layer x1 y1 x2 y2" lines
proc read_ports {path} {
    if {![file isfile $path]} {
        error "ports file $path is missing"
    }
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        error "ports file $path is empty"
    }
    set ports {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "$path:$number: expected 7 fields, found [llength $fields]"
        }
        foreach value [lrange $fields 3 6] {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                error "$path:$number: \"$value\" is not a number"
            }
        }
        lappend ports $fields
    }
    return $ports
}

proc on_grid {um} {
    set units [expr {$um * 200.0}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

# GDS

# Eight-byte GDS real: sign, excess-64 hex exponent, 56-bit fraction
proc gds_real {bytes} {
    binary scan $bytes Wu raw
    set sign [expr {$raw >> 63 ? -1.0 : 1.0}]
    set exponent [expr {($raw >> 56) & 0x7f}]
    set fraction [expr {$raw & 0xffffffffffffff}]
    return [expr {$sign * $fraction / 2.0**56 * 16.0**($exponent - 64)}]
}

# Structures of a GDS file as a dict of name -> {shapes polygons references},
# in database units, and the size of a database unit in um. Shapes are
# bounding boxes of every boundary, path and box; polygons are the
# boundaries as {layer datatype points}; paths counts the paths.
proc gds_read {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set structures [dict create]
    set unit 0.001
    set structure ""
    set element ""
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        # Stop at the zero padding after ENDLIB
        if {$length < 4} {
            break
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $type {
            3 {
                set unit [expr {[gds_real [string range $body 8 15]] * 1e6}]
            }
            6 {
                set structure [string trimright $body \0]
                dict set structures $structure {shapes {} polygons {} paths 0 references {}}
            }
            8 - 9 - 45 {
                set element shape
                set boundary [expr {$type == 8}]
                if {$type == 9} {
                    dict incr structures $structure paths
                }
                set width 0
                set shape_layer -1
                set shape_datatype -1
            }
            13 {
                binary scan $body S shape_layer
            }
            14 - 22 {
                binary scan $body S shape_datatype
            }
            10 - 11 {
                set element reference
                set flags 0
                set magnification 1.0
                set angle 0.0
                set columns 1
                set rows 1
            }
            12 {
                set element text
            }
            15 {
                binary scan $body I width
                set width [expr {abs($width)}]
            }
            16 {
                binary scan $body I* points
            }
            18 {
                set child [string trimright $body \0]
            }
            19 {
                binary scan $body SuSu columns rows
            }
            26 {
                binary scan $body Su flags
            }
            27 {
                set magnification [gds_real $body]
            }
            28 {
                set angle [gds_real $body]
            }
            17 {
                if {$element eq "shape"} {
                    set xs [lmap {x y} $points {set x}]
                    set ys [lmap {x y} $points {set y}]
                    set half [expr {$width / 2.0}]
                    if {$boundary} {
                        dict with structures $structure {
                            lappend polygons [list $shape_layer $shape_datatype $points]
                        }
                    }
                    dict with structures $structure {
                        lappend shapes [list \
                            [expr {[tcl::mathfunc::min {*}$xs] - $half}] \
                            [expr {[tcl::mathfunc::min {*}$ys] - $half}] \
                            [expr {[tcl::mathfunc::max {*}$xs] + $half}] \
                            [expr {[tcl::mathfunc::max {*}$ys] + $half}]]
                    }
                } elseif {$element eq "reference"} {
                    dict with structures $structure {
                        lappend references [list $child $flags $magnification $angle \
                            $columns $rows $points]
                    }
                }
                set element ""
            }
        }
    }
    return [list $structures $unit]
}

# Bounding box in um of a structure and all it places (texts left out)
proc gds_bbox {path cell} {
    lassign [gds_read $path] structures unit
    set box [gds_structure_bbox $structures $cell]
    if {$box eq ""} {
        error "$path: structure $cell is missing or empty"
    }
    return [lmap value $box {expr {$value * $unit}}]
}

proc gds_structure_bbox {structures cell} {
    if {![dict exists $structures $cell]} {
        return ""
    }
    set boxes [dict get $structures $cell shapes]
    foreach reference [dict get $structures $cell references] {
        lassign $reference child flags magnification angle columns rows points
        set inner [gds_structure_bbox $structures $child]
        if {$inner eq ""} {
            continue
        }
        lassign $points origin_x origin_y column_x column_y row_x row_y

        # Step between array elements, zero for a single placement
        set step_x {0 0}
        set step_y {0 0}
        if {[llength $points] == 6} {
            set step_x [list [expr {($column_x - $origin_x) / double($columns)}] \
                [expr {($column_y - $origin_y) / double($columns)}]]
            set step_y [list [expr {($row_x - $origin_x) / double($rows)}] \
                [expr {($row_y - $origin_y) / double($rows)}]]
        }

        # Reflect about x, scale, rotate, then place each corner
        set radians [expr {$angle * acos(-1) / 180.0}]
        set cosine [expr {round(cos($radians) * 1e9) / 1e9}]
        set sine [expr {round(sin($radians) * 1e9) / 1e9}]
        set mirror [expr {$flags & 0x8000 ? -1 : 1}]
        lassign $inner x1 y1 x2 y2
        set xs {}
        set ys {}
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set y [expr {$y * $mirror}]
            set u [expr {$magnification * ($x * $cosine - $y * $sine)}]
            set v [expr {$magnification * ($x * $sine + $y * $cosine)}]
            foreach column [list 0 [expr {$columns - 1}]] {
                foreach row [list 0 [expr {$rows - 1}]] {
                    lappend xs [expr {$origin_x + $u + $column * [lindex $step_x 0] + $row * [lindex $step_y 0]}]
                    lappend ys [expr {$origin_y + $v + $column * [lindex $step_x 1] + $row * [lindex $step_y 1]}]
                }
            }
        }
        lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    if {[llength $boxes] == 0} {
        return ""
    }
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    return [list $x1 $y1 $x2 $y2]
}
