# Loop bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval loop {
    # Farthest the phase at the first frequency may lie from 0 degrees
    variable dc_phase_limit 10.0
}

# Read one ac file. measure::read_wrdata takes the first column as time,
# so the frequency header is renamed in a temporary copy and the messages
# are mapped back to the file.
proc loop::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[string trim $text] ne "" && ![regsub {^(\s*)frequency(?=\s)} $text {\1time} text]} {
        error "$path:1: header must begin with frequency"
    }
    set channel [file tempfile copy loop.dat]
    puts -nonewline $channel $text
    close $channel
    set failed [catch {measure::read_wrdata $copy} data]
    file delete $copy
    if {$failed} {
        error [string map [list $copy $path "time goes back" "frequency goes back"] $data]
    }
    dict set data path $path
    dict set data columns frequency [dict get $data columns time]
    return $data
}

# Unity-gain frequency (Hz), phase there, phase margin and gain at the
# first frequency of one run
proc loop::margin {data} {
    variable dc_phase_limit
    set path [dict get $data path]
    set frequencies [measure::column $data frequency]
    set gains [measure::column $data loop_db]
    set phases [measure::column $data loop_deg]

    # Check the sweep
    set previous 0.0
    set number 2
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "$path:$number: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
        incr number
    }
    set dc_gain [lindex $gains 0]
    if {$dc_gain < 0} {
        error [format "%s: loop gain %.4g dB at the first frequency, below 0 dB" $path $dc_gain]
    }
    if {abs([lindex $phases 0]) > $dc_phase_limit} {
        error [format "%s: phase %.4g deg at the first frequency, more than %g deg from 0\
            (sign of the loop gain)" $path [lindex $phases 0] $dc_phase_limit]
    }

    # Find the 0 dB crossing on log10 of frequency
    set logs [lmap frequency $frequencies {expr {log10($frequency)}}]
    set crossing [lindex [measure::crossings $logs $gains 0.0 fall] 0]
    if {$crossing eq ""} {
        error [format "%s: loop gain does not fall through 0 dB up to %.4g MHz" \
            $path [expr {[lindex $frequencies end] / 1e6}]]
    }
    set phase [measure::value_at $logs $phases $crossing]
    return [dict create ugf [expr {10.0 ** $crossing}] phase $phase \
        pm [expr {180.0 + $phase}] dc_gain $dc_gain]
}

proc loop::main {} {
    set folder [measure::run_folder]
    set paths [measure::numbered_files $folder loop run 2 {{ (vc_low)} { (vc_high)}}]

    # Measure each end of the range
    foreach path $paths run {0 1} end {low high} {
        set result [margin [read $path]]
        dict set results $end $result
        puts [format "loop: run %d (vc_%s) ugf %.4f MHz phase %.3f deg pm %.3f deg dc gain %.3f dB" \
            $run $end [expr {[dict get $result ugf] / 1e6}] [dict get $result phase] \
            [dict get $result pm] [dict get $result dc_gain]]
    }

    set low [dict get $results low]
    set high [dict get $results high]
    return [list \
        pm_low_deg [format %.3f [dict get $low pm]] \
        pm_high_deg [format %.3f [dict get $high pm]] \
        pm_min_deg [format %.3f [expr {min([dict get $low pm], [dict get $high pm])}]] \
        ugf_low_mhz [format %.4f [expr {[dict get $low ugf] / 1e6}]] \
        ugf_high_mhz [format %.4f [expr {[dict get $high ugf] / 1e6}]] \
        dc_gain_low_db [format %.3f [dict get $low dc_gain]] \
        dc_gain_high_db [format %.3f [dict get $high dc_gain]]]
}

# Print the figures only when both runs were measured
if {[catch loop::main figures]} {
    puts stderr "loop_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
