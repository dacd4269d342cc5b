# Tune bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval tune {
    variable least_points 9

    # Full periods left to settle after power-up and after a step, and
    # full periods measured at each point
    variable settle_power_up 7
    variable settle_step 6
    variable measured 5

    # How far vctrl may move while a point is measured (V)
    variable control_spread 1e-3
}

# Clock of every point of the one stepped run, as a list of dicts with
# the control voltage added
proc tune::points {data} {
    variable least_points
    variable settle_power_up
    variable settle_step
    variable measured
    variable control_spread
    set spans [measure::steps $data point]
    if {[llength $spans] < $least_points} {
        error "[llength $spans] tune points, at least $least_points are needed"
    }
    set clocks {}
    foreach span $spans {
        lassign $span start stop
        set skip [expr {[llength $clocks] == 0 ? $settle_power_up : $settle_step}]
        set clock [measure::counted $data $start $stop $skip $measured]
        dict set clock control [measure::held $data vctrl [dict get $clock from] \
            [dict get $clock to] $control_spread]
        lappend clocks $clock
    }
    return $clocks
}

proc tune::main {} {
    set data [measure::single_run tune]
    set clocks [points $data]

    # Report each point
    set controls {}
    set frequencies {}
    set duties {}
    set currents {}
    set point 0
    foreach clock $clocks {
        lappend controls [dict get $clock control]
        lappend frequencies [expr {[dict get $clock f] / 1e6}]
        lappend duties [dict get $clock duty]
        lappend currents [expr {[dict get $clock idd] * 1e3}]
        puts [format "tune: point %d vctrl %.4f V f %.4f MHz duty %.2f %% idd %.4f mA\
            periods %d from %.3f ns" $point [lindex $controls end] [lindex $frequencies end] \
            [lindex $duties end] [lindex $currents end] [dict get $clock periods] \
            [expr {[dict get $clock from] * 1e9}]]
        if {[dict get $clock state] ne "running"} {
            puts [string trimright "tune: point $point out is stuck [dict get $clock state], [dict get $clock note]" " ,"]
        }
        incr point
    }

    # Points must be equally spaced and rise with k
    set count [llength $controls]
    set step [expr {([lindex $controls end] - [lindex $controls 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "vctrl does not rise from point 0 to point [expr {$count - 1}]"
    }
    set point 0
    foreach control $controls {
        set expected [expr {[lindex $controls 0] + $point * $step}]
        if {abs($control - $expected) > 0.01 * $step} {
            error [format "point %d: vctrl %.4f V, equal spacing puts it at %.4f V" \
                $point $control $expected]
        }
        incr point
    }

    # Line fit of f against vctrl
    set fit [measure::nonlinearity $controls $frequencies]
    if {[dict get $fit bad]} {
        puts [format "tune: the line fit is zero or negative at point %d, nonlinearity set to %g" \
            [dict get $fit worst] [dict get $fit pct]]
    } else {
        puts [format "tune: line f %.4f MHz plus %.4f MHz a volt, worst at point %d" \
            [dict get $fit intercept] [dict get $fit slope] [dict get $fit worst]]
    }

    # V_CE over the whole run, power-up included
    lassign [measure::vce_max $data] vce column time
    puts [format "tune: greatest V_CE in %s at %.4f ns" $column [expr {$time * 1e9}]]

    # Figures at the least and greatest vctrl
    set low [lsearch -exact -real $controls [tcl::mathfunc::min {*}$controls]]
    set high [lsearch -exact -real $controls [tcl::mathfunc::max {*}$controls]]
    set figures [list \
        vc_low_v [format %.4f [lindex $controls $low]] \
        vc_high_v [format %.4f [lindex $controls $high]] \
        f_low_mhz [format %.4f [lindex $frequencies $low]] \
        f_high_mhz [format %.4f [lindex $frequencies $high]] \
        nonlin_pct [format %.4f [dict get $fit pct]] \
        duty_min_pct [format %.4f [tcl::mathfunc::min {*}$duties]] \
        duty_max_pct [format %.4f [tcl::mathfunc::max {*}$duties]] \
        idd_max_ma [format %.5f [tcl::mathfunc::max {*}$currents]] \
        vce_max_v [format %.4f $vce]]

    # Buffer delays over the periods measured at vc_high, widened by a
    # quarter period so that the edges at half of the instant vddd stay in.
    # The pairing takes the sense from the waveform rather than from the
    # stage's wiring.
    set clock [lindex $clocks $high]
    if {[dict get $clock state] ne "running"} {
        measure::column $data ba_bb
        puts "tune: out does not run at point $high, so the buf delays are not measured"
        return $figures
    }
    set margin [expr {[dict get $clock period] / 4.0}]
    set buffer [measure::edge_delays $data [expr {[dict get $clock from] - $margin}] \
        [expr {[dict get $clock to] + $margin}]]
    set verb {rise rises fall falls}
    puts [format "tune: buf at point %d, rise delay %.2f ps over %d edges, fall delay %.2f ps\
        over %d edges, out rises when ba - bb %s" $high \
        [expr {[dict get $buffer rise] * 1e12}] [dict get $buffer rises] \
        [expr {[dict get $buffer fall] * 1e12}] [dict get $buffer falls] \
        [dict get $verb [dict get $buffer sense]]]
    lappend figures buf_skew_ps [format %.2f [expr {[dict get $buffer skew] * 1e12}]]
    return $figures
}

# Print the figures only when every point was measured
if {[catch tune::main figures]} {
    puts stderr "tune_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
