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
    } $args]
    set name [dict get $options name]
    set device [dict get $options dev]
    leg::check_minimum leg::mirror $device $options
    set w [dict get $options w]
    set l [dict get $options l]
    set ratio [dict get $options ratio]
    set dummies [dict get $options dummies]

    # Net names: in, then out (one output) or out1, out2, ...
    set drains [list in]
    if {[llength $ratio] == 2} {
        lappend drains out
    } else {
        for {set index 1} {$index < [llength $ratio]} {incr index} {
            lappend drains out$index
        }
    }
    set body [expr {$device eq "hv_pmos" ? "w" : "b"}]

    # Slots left to right
    set slots [lrepeat $dummies dummy]
    foreach index [leg::interleave $ratio] {
        lappend slots [list [lindex $drains $index] g s]
    }
    lappend slots {*}[lrepeat $dummies dummy]

    set directions [dict create g inout s inout $body inout in input]
    foreach net [lrange $drains 1 end] {
        dict set directions $net output
    }
    set ports [concat $drains [list g s $body]]

    # Schematic from the same slots
    set model [dict get $leg::devices $device]
    set lines {}
    set position 0
    foreach slot $slots {
        incr position
        if {$slot eq "dummy"} {
            lappend lines "XD$position $body $body $body $body $model w=${w}u l=${l}u ng=1"
        } else {
            lassign $slot drain gate source
            lappend lines "XM$position $drain $gate $source $body $model w=${w}u l=${l}u ng=1"
        }
    }

    return [leg::guarded $name {
        leg::begin $name
        set row [leg::mos_row $device $w $l $slots {g} [concat s $drains] $body]
        leg::label_rails $row $ports $directions
        leg::finish $name $ports $lines [list "leg::mirror $args"]
    }]
}
