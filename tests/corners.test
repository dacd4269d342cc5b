# Corner table script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set corners_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $corners_root scripts corners.tcl]

set corners_all {typ fast slow sf_bcs sf_wcs fs_bcs fs_wcs}

# Write the post.log of 17 points of each corner, as `make corners`
# leaves them, into a fresh folder. The points run from 0.55 V to 1.65 V
# with f = 20 + 80 vctrl MHz (vctrl as printed), 50 % duty, 1.0 mA rising
# by 0.01 mA a point and 1.2 V of V_CE. Changes holds {corner point figure
# value} entries; an empty value leaves the figure out. Offsets adds MHz
# to every point of a corner ({corner MHz ...}).
proc corners_folder {name corners {changes {}} {offsets {}}} {
    set folder [file join $::env(LEG_BUILD) corners $name]
    file delete -force $folder
    foreach corner $corners {
        set offset [expr {[dict exists $offsets $corner] ? [dict get $offsets $corner] : 0.0}]
        for {set point 0} {$point < 17} {incr point} {
            set control [expr {0.55 + 0.06875 * $point}]
            set printed [format %.4f $control]
            set figures [dict create vctrl_v $printed \
                f_mhz [format %.4f [expr {20 + 80 * $printed + $offset}]] duty_pct 50.0000 \
                idd_ma [format %.5f [expr {1.0 + 0.01 * $point}]] vce_max_v 1.2000]
            foreach change $changes {
                lassign $change at index figure value
                if {$at eq $corner && $index == $point} {
                    if {$value eq ""} {
                        dict unset figures $figure
                    } else {
                        dict set figures $figure $value
                    }
                }
            }
            set run [file join $folder $corner spec point ${corner}_vcin_[format %g $control]]
            file mkdir $run
            set channel [open [file join $run post.log] w]
            puts $channel "point: progress line"
            dict for {figure value} $figures {
                puts $channel "$figure = $value"
            }
            close $channel
        }
    }
    return $folder
}

# Run the script on a folder; returns {status stdout stderr}
proc corners_run {folder corners} {
    global corners_root
    puts "corners: table script on [file tail $folder]"
    set status 0
    if {[catch {exec tclsh [file join $corners_root scripts corners.tcl] $folder {*}$corners \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

# Row of one corner in the first table, split into cells
proc corners_row {folder corner} {
    foreach line [split [read_text [file join $folder table.md]] \n] {
        if {[string match "| $corner |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no row of $corner"
}

# With f = 20 + 80 vctrl the line fits exactly, so the nonlinearity is 0;
# f_low is 64 MHz and f_high 152 MHz
test corners-1.1 {every figure met: no mark} -body {
    set folder [corners_folder good $corners_all]
    lassign [corners_run $folder $corners_all] status output errors
    list $status [corners_row $folder slow] [regexp {\*\*} [read_text [file join $folder table.md]]]
} -result {0 {slow ss wcs wcs wcs 125 3.0 64.0000 152.0000 0.0000 50.0000 50.0000 1.16000 1.2000} 0}

test corners-1.2 {limit row and the f table} -body {
    set folder [corners_folder good $corners_all]
    corners_run $folder $corners_all
    set text [read_text [file join $folder table.md]]
    list [regexp -line {^\| limit \| \| \| \| \| \| \| at most 80 \| at least 120 \| at most 3 \| at least 47 \| at most 53 \| at most 1.5 \| at most 1.5 \|$} $text] \
        [regexp -line {^\| fs_wcs \| 64.0000 \| 69.5040 \| .* \| 152.0000 \|$} $text] \
        [regexp -line {^\| f \(MHz\) at vctrl \(V\) \| 0.5500 \| 0.6188 \|} $text]
} -result {1 1 1}

test corners-1.3 {cross corners read from signoff/corners.toml} -body {
    set folder [corners_folder good $corners_all]
    corners_run $folder $corners_all
    corners_row $folder sf_wcs
} -result {sf_wcs sf typ wcs wcs 27 3.3 64.0000 152.0000 0.0000 50.0000 50.0000 1.16000 1.2000}

# Limits just past and just met
test corners-2.1 {f_low 80.01 MHz at fast, 80.00 at slow} -body {
    set folder [corners_folder f_low $corners_all {} {fast 16.01 slow 16.0}]
    lassign [corners_run $folder $corners_all] status output errors
    list $status [lindex [corners_row $folder fast] 7] [lindex [corners_row $folder slow] 7] \
        [regexp {corners: fast read, 1 figure misses} $output]
} -result {0 {**80.0100** miss} 80.0000 1}

test corners-2.2 {duty 46.99 % at the first point, then at the last} -body {
    set folder [corners_folder duty {typ slow} {{typ 0 duty_pct 46.9900} {slow 16 duty_pct 46.9900}}]
    corners_run $folder {typ slow}
    list [lrange [corners_row $folder typ] 10 11] [lrange [corners_row $folder slow] 10 11]
} -result {{{**46.9900** miss} 50.0000} {{**46.9900** miss} 50.0000}}

test corners-2.3 {duty 53.01 % at the first point, then at the last} -body {
    set folder [corners_folder duty_high {typ slow} {{typ 0 duty_pct 53.0100} {slow 16 duty_pct 53.0100}}]
    corners_run $folder {typ slow}
    list [lrange [corners_row $folder typ] 10 11] [lrange [corners_row $folder slow] 10 11]
} -result {{50.0000 {**53.0100** miss}} {50.0000 {**53.0100** miss}}}

test corners-2.4 {greatest V_CE and current at the first point, then at the last} -body {
    set folder [corners_folder peaks {typ slow} {
        {typ 0 vce_max_v 1.5010} {slow 16 vce_max_v 1.4990} {typ 0 idd_ma 1.50100}
    }]
    corners_run $folder {typ slow}
    list [lrange [corners_row $folder typ] 12 13] [lrange [corners_row $folder slow] 12 13]
} -result {{{**1.50100** miss} {**1.5010** miss}} {1.16000 1.4990}}

# f of point 8 raised by 3 MHz: the fit moves up by 3/17 MHz, point 8
# sits 2.8235 MHz above 108.1765 MHz, 2.6101 %
test corners-2.5 {one point off the line} -body {
    set folder [corners_folder bent {typ} {{typ 8 f_mhz 111.0000}}]
    corners_run $folder {typ}
    lindex [corners_row $folder typ] 9
} -result 2.6101

# Each broken folder must exit non-zero, say why and leave no table
proc corners_broken {name corners changes reason {change {}}} {
    set folder [corners_folder $name $corners $changes]
    if {$change ne ""} {
        apply [list folder $change] $folder
    }
    lassign [corners_run $folder $corners] status output errors
    list [expr {$status != 0}] [file exists [file join $folder table.md]] \
        [string match "corners: *$reason*" $errors]
}

test corners-3.1 {a corner that did not run} -body {
    corners_broken missing {typ fast} {} {fast is missing, the runs at fast did not start} {
        file delete -force [file join $folder fast]
    }
} -result {1 0 1}

test corners-3.2 {a point that did not finish} -body {
    corners_broken sixteen {typ} {} {typ has 16 points that finished, 17 are needed} {
        file delete [file join $folder typ spec point typ_vcin_1.1 post.log]
    }
} -result {1 0 1}

test corners-3.3 {a figure missing} -body {
    corners_broken no_duty {typ} {{typ 3 duty_pct {}}} {has no figure duty_pct}
} -result {1 0 1}

test corners-3.4 {a figure that is not a number} -body {
    corners_broken garbled {typ} {{typ 5 f_mhz 1.2.3}} {f_mhz = 1.2.3 is not a number}
} -result {1 0 1}

test corners-3.5 {a point off the equal spacing} -body {
    corners_broken spacing {typ} {{typ 4 vctrl_v 0.8300}} {typ: point 4 at 0.8300 V}
} -result {1 0 1}

# Means of vctrl that round apart in the fourth place still match
test corners-3.8 {1.3062 V at one corner, 1.3063 V at another} -body {
    set folder [corners_folder rounding {typ fast} {{fast 11 vctrl_v 1.3062}}]
    lindex [corners_run $folder {typ fast}] 0
} -result 0

test corners-3.9 {a corner run 50 mV higher} -body {
    set folder [corners_folder shifted {typ fast}]
    foreach path [glob [file join $folder fast spec point * post.log]] {
        set text [read_text $path]
        regexp {vctrl_v = (\S+)} $text -> control
        set channel [open $path w]
        puts -nonewline $channel [string map [list "vctrl_v = $control" \
            "vctrl_v = [format %.4f [expr {$control + 0.05}]]"] $text]
        close $channel
    }
    lassign [corners_run $folder {typ fast}] status output errors
    list $status [string match "corners: fast is run at other control voltages than typ (0.6000 V against 0.5500 V)*" $errors]
} -result {1 1}

test corners-3.6 {a corner that no configuration holds} -body {
    corners_broken unknown {nokit} {} {nokit is not a corner of}
} -result {1 0 1}

test corners-3.7 {no corner given} -body {
    set folder [corners_folder none {}]
    file mkdir $folder
    lassign [corners_run $folder {}] status output errors
    list $status [string match "corners: usage:*" $errors]
} -result {1 1}

cleanupTests
