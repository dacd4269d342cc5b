# leg::mirror

# Order units so that each device is spread evenly and the row is symmetric
# where the counts allow: even halves go mirrored to both ends, odd ones in
# the middle.
proc leg::interleave {counts} {
    set halves [lmap count $counts {expr {$count / 2}}]
    set odds [lmap count $counts {expr {$count % 2}}]
    set left [leg::spread $halves]
    return [concat $left [leg::spread $odds] [lreverse $left]]
}

proc leg::spread {counts} {
    set total [tcl::mathop::+ 0 {*}$counts]
    set placed [lmap count $counts {expr {0}}]
    set order {}
    for {set position 1} {$position <= $total} {incr position} {
        set best -1
        set best_lag -1e9
        set index 0
        foreach count $counts done $placed {
            set lag [expr {double($count) * $position / $total - $done}]
            if {$done < $count && $lag > $best_lag + 1e-9} {
                set best $index
                set best_lag $lag
            }
            incr index
        }
        lappend order $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $order
}

proc leg::mirror {args} {
    set options [leg::parse leg::mirror {
        {-dev {device hv_nmos hv_pmos} {}}
        {-w size {}}
        {-l size {}}
        {-ratio ratio {}}
        {-dummies count 1}
        {-cascode size none}
    } $args]
    set name [dict get $options name]
    set device [dict get $options dev]
    leg::check_minimum leg::mirror $device $options
    set w [dict get $options w]
    set l [dict get $options l]
    set ratio [dict get $options ratio]
    set dummies [dict get $options dummies]
    set cascode [dict get $options cascode]
    set least [dict get $leg::minimum $device l]
    if {$cascode ne "" && $cascode < $least} {
        error "leg::mirror: -cascode $cascode is under the least $device l of $least um"
    }

    # Net names: in, then out (one output) or out1, out2, ...
    set drains [list in]
    if {[llength $ratio] == 2} {
        lappend drains out
    } else {
        for {set index 1} {$index < [llength $ratio]} {incr index} {
            lappend drains out$index
        }
    }
    set body [expr {$device eq "hv_pmos" ? "w" : "sub"}]

    # Slots left to right. With a cascode each unit drains into a middle
    # net of its output, and a cascode device above takes it to the port.
    set middles [lmap drain $drains {expr {$cascode eq "" ? $drain : "${drain}_mid"}}]
    set slots [lrepeat $dummies dummy]
    set upper [lrepeat $dummies dummy]
    foreach index [leg::interleave $ratio] {
        lappend slots [list [lindex $middles $index] g s]
        lappend upper [list [lindex $drains $index] gc [lindex $middles $index]]
    }
    lappend slots {*}[lrepeat $dummies dummy]
    lappend upper {*}[lrepeat $dummies dummy]

    set directions [dict create g inout gc inout s inout $body inout in input]
    foreach net [lrange $drains 1 end] {
        dict set directions $net output
    }
    set ports [concat $drains [list g s $body]]
    if {$cascode ne ""} {
        set ports [concat $drains [list g gc s $body]]
    }

    # Schematic from the same slots
    set model [dict get $leg::devices $device]
    set lines {}
    set rows [list XM $slots $l XD]
    if {$cascode ne ""} {
        lappend rows XC $upper $cascode XE
    }
    foreach {prefix row length dummy} $rows {
        set position 0
        foreach slot $row {
            incr position
            if {$slot eq "dummy"} {
                lappend lines "$dummy$position $body $body $body $body $model w=${w}u l=${length}u ng=1"
            } else {
                lappend lines "$prefix$position [join $slot] $body $model w=${w}u l=${length}u ng=1"
            }
        }
    }

    set stack {}
    if {$cascode ne ""} {
        set stack [dict create l $cascode gate gc slots $upper \
            rails [concat $middles $drains] straps $middles]
    }
    return [leg::guarded $name {
        leg::begin $name
        set row [leg::mos_row $device $w $l $slots {g} [concat s $middles] $body $stack]
        leg::label_rails $row $ports $directions
        leg::finish $name $ports $lines [list "leg::mirror $args"]
    }]
}
