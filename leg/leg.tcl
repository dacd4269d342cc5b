# legato-ramp layout primitives

package provide leg 0.1

namespace eval leg {
    variable root [file dirname [file normalize [info script]]]
    variable kit ihp-sg13g2
    variable build build
    if {[info exists ::env(LEG_BUILD)]} {
        set build $::env(LEG_BUILD)
    }

    # Magic device generator of each device name that the commands take
    variable devices {
        hv_nmos sg13_hv_nmos
        hv_pmos sg13_hv_pmos
        npn13G2 npn13G2
        rppd rppd
    }

    # Least drawn sizes of the kit, in um
    variable minimum {
        hv_nmos {w 0.15 l 0.45}
        hv_pmos {w 0.15 l 0.4}
        rppd {w 0.5 l 0.5}
    }
}

# Load every part; each command has a file of its own
foreach part [lsort [glob -directory $leg::root *.tcl]] {
    if {[file tail $part] ni {leg.tcl pkgIndex.tcl run.tcl}} {
        source $part
    }
}
unset part
