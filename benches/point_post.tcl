# Point bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval point {
    # Full periods left to settle after power-up, and full periods measured
    variable settle 16
    variable measured 8

    # How far vctrl may move while it is measured (V)
    variable control_spread 1e-3
}

proc point::main {} {
    variable settle
    variable measured
    variable control_spread
    set data [measure::single_run point]
    set times [measure::column $data time]
    set clock [measure::counted $data [lindex $times 0] [lindex $times end] $settle $measured]
    set control [measure::held $data vctrl [dict get $clock from] [dict get $clock to] \
        $control_spread]
    lassign [measure::vce_max $data] vce column time
    puts [format "point: vctrl %.4f V periods %d from %.3f ns, greatest V_CE in %s at %.4f ns" \
        $control [dict get $clock periods] [expr {[dict get $clock from] * 1e9}] \
        $column [expr {$time * 1e9}]]
    if {[dict get $clock state] ne "running"} {
        puts [string trimright "point: out is stuck [dict get $clock state], [dict get $clock note]" " ,"]
    }
    return [list \
        vctrl_v [format %.4f $control] \
        f_mhz [format %.4f [expr {[dict get $clock f] / 1e6}]] \
        duty_pct [format %.4f [dict get $clock duty]] \
        idd_ma [format %.5f [expr {[dict get $clock idd] * 1e3}]] \
        vce_max_v [format %.4f $vce]]
}

if {[catch point::main figures]} {
    puts stderr "point_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
