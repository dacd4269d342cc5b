# Charge-time calculation of the VCO

namespace eval chargetime {
    namespace export timing frequency
}

# Read "-option value ..." words against a spec of {option kind required}.
# Kinds: positive (number > 0), delay (number >= 0), level (any number),
# ratio (0 < number <= 1). Values are returned as doubles keyed by the
# option name without its dash.
proc chargetime::options {command spec words} {
    set known [lmap entry $spec {lindex $entry 0}]
    if {[llength $words] % 2 != 0} {
        error "$command: options come in pairs of -option value (known: [join $known {, }])"
    }
    set given [dict create]
    foreach {option value} $words {
        if {$option ni $known} {
            error "$command: unknown option \"$option\" (known: [join $known {, }])"
        }
        dict set given $option $value
    }

    set values [dict create]
    foreach entry $spec {
        lassign $entry option kind required
        if {![dict exists $given $option]} {
            if {$required} {
                error "$command: option $option is required"
            }
            continue
        }
        dict set values [string range $option 1 end] \
            [chargetime::check $command $option $kind [dict get $given $option]]
    }
    return $values
}

proc chargetime::check {command option kind value} {
    # Inf, NaN and overflow pass "string is double", so test the number too
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
        error "$command: $option must be a plain number in SI units, not \"$value\""
    }
    switch -- $kind {
        positive {
            if {$number <= 0} {
                error "$command: $option must be greater than zero, not \"$value\""
            }
        }
        delay {
            if {$number < 0} {
                error "$command: $option must be zero or more, not \"$value\""
            }
        }
        ratio {
            if {$number <= 0 || $number > 1} {
                error "$command: $option must be a divider ratio above 0 and at most 1, not \"$value\""
            }
        }
        level {}
        default {
            error "$command: internal: unknown kind $kind"
        }
    }
    return $number
}

# Times of one cycle, in SI units
#
#     chargetime::timing -c C -charge I -discharge I -window V -delay S
#     chargetime::timing -c C -charge I -discharge I -low V -high V -delay S
#
# The current keeps its direction for td after the capacitor crosses a
# threshold, so the voltage overshoots that threshold by I·td/C and each
# phase sweeps the window plus both overshoots, dVw + (Ich + Idis)·td/C.
# That gives tch = C·dVw/Ich + td·(1 + Idis/Ich) and tdis = C·dVw/Idis +
# td·(1 + Ich/Idis). With equal currents I the period is
# T = 2·C·dVw/I + 4·td, which is eq. (7) of the paper when td = 0.
proc chargetime::timing {args} {
    set command chargetime::timing
    set values [chargetime::options $command {
        {-c positive 1} {-charge positive 1} {-discharge positive 1}
        {-window positive 0} {-low level 0} {-high level 0} {-delay delay 1}
    } $args]
    dict with values {}

    # Window from dVw or from the two thresholds, never both
    set thresholds [expr {[info exists low] + [info exists high]}]
    if {[info exists window] && $thresholds > 0} {
        error "$command: give either -window or -low and -high, not both"
    }
    if {![info exists window]} {
        if {$thresholds < 2} {
            error "$command: option -window, or -low with -high, is required"
        }
        if {$high <= $low} {
            error "$command: -high $high must lie above -low $low"
        }
        set window [expr {$high - $low}]
    }

    set charge_time [expr {$c * $window / $charge + $delay * (1.0 + $discharge / $charge)}]
    set discharge_time [expr {$c * $window / $discharge + $delay * (1.0 + $charge / $discharge)}]
    set period [expr {$charge_time + $discharge_time}]
    return [dict create \
        charge $charge_time \
        discharge $discharge_time \
        period $period \
        frequency [expr {1.0 / $period}] \
        duty [expr {$charge_time / $period}]]
}

# Frequency in Hz from the block's quantities
#
#     chargetime::frequency -k K -ic A -c F -swing V -ratio R1/(R1+R2) -delay S
#
# The output mirror charges and the steered tail discharges with the same
# K·Ic, and r_hys passes its ratio of the switched swing to the capacitor.
proc chargetime::frequency {args} {
    set values [chargetime::options chargetime::frequency {
        {-k positive 1} {-ic positive 1} {-c positive 1}
        {-swing positive 1} {-ratio ratio 1} {-delay delay 1}
    } $args]
    dict with values {}

    set current [expr {$k * $ic}]
    set timing [chargetime::timing -c $c -charge $current -discharge $current \
        -window [expr {$swing * $ratio}] -delay $delay]
    return [dict get $timing frequency]
}
