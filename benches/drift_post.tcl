# Drift bench figures

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval drift {
    # Temperatures (C) in the order the deck runs them, and their names in
    # the figures
    variable temperatures {-40 0 27 85 125}
    variable labels {m40 0 27 85 125}

    # Bounds on the slope of the QS1 diode voltage from the first to the
    # last temperature (V/K). The kit's npn13G2 card (EA 1.056 eV, XIS 2.3,
    # TNF 1.5e-4) makes a lone diode at a fixed 0.5 uA to 50 uA fall by
    # 1.03 mV/K to 1.51 mV/K at every HBT corner, less than the 2 mV/K of a
    # textbook silicon diode. A run left at one temperature gives 0.
    variable slope_least -1.6e-3
    variable slope_most -0.9e-3

    # Drift printed when out stops at some temperature
    variable stopped_ppm 1e6

    # Full periods left to settle after power-up, and full periods measured
    variable settle 7
    variable measured 5
}

# Files drift_0.dat to drift_4.dat of the run folder, and no others
proc drift::files {folder} {
    variable temperatures
    set notes [lmap celsius $temperatures {format " (%s C)" $celsius}]
    return [measure::numbered_files $folder drift point [llength $temperatures] $notes]
}

# Clock, mean QS1 diode voltage over the measured periods and greatest
# V_CE of one temperature
proc drift::measure_point {path} {
    variable settle
    variable measured
    set data [measure::read_wrdata $path]
    set times [measure::column $data time]
    set clock [measure::counted $data [lindex $times 0] [lindex $times end] $settle $measured]
    set vbe [measure::mean_between $times [measure::column $data vbe] \
        [dict get $clock from] [dict get $clock to]]
    return [dict create clock $clock vbe $vbe peak [measure::vce_max $data]]
}

# Check that the diode voltage falls at every step and at a slope the kit
# gives; returns the slope (V/K)
proc drift::check_thermometer {vbes} {
    variable temperatures
    variable slope_least
    variable slope_most
    set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
    set slope [expr {([lindex $vbes end] - [lindex $vbes 0]) / $span}]
    if {$slope < $slope_least || $slope > $slope_most} {
        error [format "vbe of QS1 changes by %.4f mV/K from %s C to %s C,\
            outside the %.4g to %.4g mV/K of the kit's npn13G2" \
            [expr {$slope * 1e3}] [lindex $temperatures 0] [lindex $temperatures end] \
            [expr {$slope_least * 1e3}] [expr {$slope_most * 1e3}]]
    }
    foreach before [lrange $vbes 0 end-1] after [lrange $vbes 1 end] \
            cold [lrange $temperatures 0 end-1] hot [lrange $temperatures 1 end] {
        if {$after >= $before} {
            error [format "vbe of QS1 does not fall from %s C to %s C (%.4f V to %.4f V)" \
                $cold $hot $before $after]
        }
    }
    return $slope
}

proc drift::main {} {
    variable temperatures
    variable labels
    variable stopped_ppm
    set folder [measure::run_folder]
    set paths [files $folder]

    # Measure each temperature
    set frequencies {}
    set vbes {}
    set stopped {}
    set stress ""
    foreach path $paths celsius $temperatures {
        set point [measure_point $path]
        set clock [dict get $point clock]
        set peak [dict get $point peak]
        lappend frequencies [expr {[dict get $clock f] / 1e6}]
        lappend vbes [dict get $point vbe]
        if {$stress eq "" || [lindex $peak 0] > [lindex $stress 0]} {
            set stress [list {*}$peak $celsius]
        }
        puts [format "drift: %s C f %.4f MHz vbe %.4f V periods %d from %.3f ns" \
            $celsius [lindex $frequencies end] [lindex $vbes end] [dict get $clock periods] \
            [expr {[dict get $clock from] * 1e9}]]
        if {[dict get $clock state] ne "running"} {
            lappend stopped $celsius
            puts [string trimright "drift: $celsius C out is stuck [dict get $clock state], [dict get $clock note]" " ,"]
        }
    }

    # Prove that every run had its own temperature
    set slope [check_thermometer $vbes]
    puts [format "drift: vbe of QS1 falls by %.4f mV/K" [expr {-$slope * 1e3}]]

    # Spread of f over the sweep against f at 27 C
    if {[llength $stopped] > 0} {
        set ppm $stopped_ppm
        puts [format "drift: out stops at %s C, so ppm_per_c is set to %.0f" \
            [join $stopped " C and "] $stopped_ppm]
    } else {
        set span [expr {[lindex $temperatures end] - [lindex $temperatures 0]}]
        set nominal [lindex $frequencies [lsearch -exact $temperatures 27]]
        set highest [tcl::mathfunc::max {*}$frequencies]
        set lowest [tcl::mathfunc::min {*}$frequencies]
        set ppm [expr {($highest - $lowest) / $nominal / $span * 1e6}]
        puts [format "drift: f from %.4f MHz at %s C to %.4f MHz at %s C" \
            $lowest [lindex $temperatures [lsearch -exact -real $frequencies $lowest]] \
            $highest [lindex $temperatures [lsearch -exact -real $frequencies $highest]]]
    }
    lassign $stress vce column time celsius
    puts [format "drift: greatest V_CE in %s at %s C at %.4f ns" $column $celsius [expr {$time * 1e9}]]

    # Figures
    set figures {}
    foreach label $labels vbe $vbes {
        lappend figures vbe_${label}_v [format %.4f $vbe]
    }
    foreach label $labels frequency $frequencies {
        lappend figures f_${label}_mhz [format %.4f $frequency]
    }
    lappend figures ppm_per_c [format %.2f $ppm] vce_max_v [format %.4f $vce]
    return $figures
}

# Print the figures only when every temperature was measured
if {[catch drift::main figures]} {
    puts stderr "drift_post: $figures"
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
