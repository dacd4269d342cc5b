# Mismatch bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval mc {
    # Points in the order the deck steps through them, the full periods
    # left to settle before each and the full periods measured at each
    variable runs {vc_low vc_high}
    variable settle {7 10}
    variable measured 5

    # How far vctrl may move while a point is measured (V)
    variable control_spread 1e-3
}

proc mc::main {} {
    variable runs
    variable settle
    variable measured
    variable control_spread
    set data [measure::single_run mc]
    set path [dict get $data path]
    set spans [measure::steps $data point]
    if {[llength $spans] != [llength $runs]} {
        error "$path holds [llength $spans] points, the deck steps through exactly [llength $runs]"
    }

    # Measure each end of the range
    set controls {}
    set frequencies {}
    set duties {}
    foreach span $spans name $runs skip $settle {
        set clock [measure::counted $data {*}$span $skip $measured]
        set control [measure::held $data vctrl [dict get $clock from] [dict get $clock to] \
            $control_spread]
        lappend controls $control
        lappend frequencies [expr {[dict get $clock f] / 1e6}]
        lappend duties [dict get $clock duty]
        puts [format "mc: %s vctrl %.4f V f %.4f MHz duty %.2f %% idd %.4f mA periods %d from %.3f ns" \
            $name $control [lindex $frequencies end] [lindex $duties end] \
            [expr {[dict get $clock idd] * 1e3}] [dict get $clock periods] \
            [expr {[dict get $clock from] * 1e9}]]
        if {[dict get $clock state] ne "running"} {
            puts [string trimright "mc: $name out is stuck [dict get $clock state], [dict get $clock note]" " ,"]
        }
    }

    # Swapped points would trade the two frequency rows
    lassign $controls low high
    if {$low >= $high} {
        error [format "vctrl of vc_low (%.4f V) is not below that of vc_high (%.4f V)" $low $high]
    }
    lassign [measure::vce_max $data] vce column time
    puts [format "mc: greatest V_CE in %s at %.4f ns" $column [expr {$time * 1e9}]]

    return [list \
        f_low_mhz [format %.4f [lindex $frequencies 0]] \
        f_high_mhz [format %.4f [lindex $frequencies 1]] \
        duty_min_pct [format %.4f [tcl::mathfunc::min {*}$duties]] \
        duty_max_pct [format %.4f [tcl::mathfunc::max {*}$duties]] \
        vce_max_v [format %.4f $vce]]
}

# Print the figures only when both points were measured
if {[catch mc::main figures]} {
    puts stderr "mc_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
