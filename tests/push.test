# Push bench post script

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]
set push_root [file dirname [file dirname [file normalize [info script]]]]

# Synthetic data

# Names and rows of one run. Out is a 50 % clock with 50 ps edges from
# 1 ns, at the level of vddd, until it holds low or high from until on.
# Each vce column is constant but for peaks ({column time value}), and
# drop leaves columns out.
proc push_wave {args} {
    set options [dict merge {
        frequency 100e6 vddd 3.3 vctrl 1.4 idd 1.1e-3 stop 200e-9 until {} hold low
        vce {vce_qa 0.9 vce_sa 1.1} peaks {} drop {}
    } $args]
    dict with options {}
    if {$until eq ""} {
        set until $stop
    }
    set period [expr {1.0 / $frequency}]
    set edge 50e-12

    # Lay out the corners of out
    set corners {0.0 0.0}
    for {set k 0} {1} {incr k} {
        set begin [expr {1e-9 + $k * $period}]
        set fall [expr {$begin + $period / 2.0}]
        if {$begin >= $until || $fall + $edge >= $stop} {
            break
        }
        lappend corners $begin 0.0 [expr {$begin + $edge}] $vddd \
            $fall $vddd [expr {$fall + $edge}] 0.0
    }
    if {$hold eq "high"} {
        set begin [expr {max($until, [lindex $corners end-1])}]
        lappend corners $begin 0.0 [expr {$begin + $edge}] $vddd
    }
    lappend corners $stop [lindex $corners end]

    # Sample on a 1 ns grid, at every corner and at every peak
    set times [lmap {time value} $corners {set time}]
    foreach peak $peaks {
        lappend times [lindex $peak 1]
    }
    for {set k 0} {$k * 1e-9 < $stop} {incr k} {
        lappend times [expr {$k * 1e-9}]
    }
    set times [lsort -real -unique $times]

    # Interpolate out between corners and fill the other columns
    set names [list time out vctrl vddd idd {*}[dict keys $vce]]
    set rows {}
    set index 0
    foreach time $times {
        while {[lindex $corners $index+2] <= $time && $index + 2 < [llength $corners] - 2} {
            incr index 2
        }
        lassign [lrange $corners $index $index+3] t1 v1 t2 v2
        if {$time <= $t1} {
            set level $v1
        } elseif {$time >= $t2} {
            set level $v2
        } else {
            set level [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
        }
        set row [list $time $level $vctrl $vddd $idd]
        dict for {name value} $vce {
            foreach peak $peaks {
                if {[lindex $peak 0] eq $name && [lindex $peak 1] == $time} {
                    set value [lindex $peak 2]
                }
            }
            lappend row $value
        }
        lappend rows $row
    }

    # Leave out the dropped columns
    foreach name $drop {
        set column [lsearch -exact $names $name]
        set names [lreplace $names $column $column]
        set rows [lmap row $rows {lreplace $row $column $column}]
    }
    return [list $names $rows]
}

# Write names and rows as wrdata does
proc push_write {path names rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-16s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.10e" $value}] ""]
    }
    close $channel
    return $path
}

# Write push_0.dat to push_2.dat into a fresh run folder, at 3.0, 3.3 and
# 3.6 V and at the given frequencies in MHz. Changes holds more push_wave
# options for each run.
proc push_folder {name {megahertz {100 101 103}} {changes {{} {} {}}}} {
    set folder [file join $::env(LEG_BUILD) push $name]
    file delete -force $folder
    file mkdir $folder
    set run 0
    foreach supply {3.0 3.3 3.6} frequency $megahertz options $changes {
        push_write [file join $folder push_$run.dat] {*}[push_wave \
            vddd $supply frequency [expr {$frequency * 1e6}] {*}$options]
        incr run
    }
    return $folder
}

# Run the post script on a folder; returns {status stdout stderr}
proc push_post {folder {supply 3.3}} {
    global push_root
    puts "push: post script on [file tail $folder]"
    set status 0
    if {[catch {exec env SIGNOFF_DIR=$folder tclsh \
            [file join $push_root benches push_post.tcl] {*}$supply \
            >$folder.out 2>$folder.err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $folder.out] [read_text $folder.err]]
}

proc push_figures {text} {
    return [regexp -all -inline -line {^\S+ = .*$} $text]
}

# Printed figures of a folder, or failed and the error message
proc push_case {name args} {
    lassign [push_post [push_folder $name {*}$args]] status output errors
    if {$status != 0} {
        return [list failed [string trim $errors]]
    }
    return [push_figures $output]
}

# Pushing against a hand calculation. The larger half step is 2 MHz in
# every case, over f(3.3 V) and 0.3 V:
#   100, 101, 103 MHz:  2 / 101 / 0.3 = 6.6007 %/V (upper step larger)
#   100, 102, 103 MHz:  2 / 102 / 0.3 = 6.5359 %/V (lower step larger)
#   103, 101, 100 MHz:  falling, 6.6007 %/V again (lower step larger)
#   100, 101, 98 MHz:   3 / 101 / 0.3 = 9.9010 %/V (upper step falling)
# The smaller step would give half of these, and f(3.0 V) or f(3.6 V) in
# the denominator 6.6667 or 6.4725 %/V.
test push-1.1 {100, 101 and 103 MHz: exactly the five figures} -body {
    push_case good
} -result {{f_3v0_mhz = 100.0000} {f_3v3_mhz = 101.0000} {f_3v6_mhz = 103.0000} {pushing_pct_per_v = 6.6007} {vce_max_v = 1.1000}}

test push-1.2 {100, 102 and 103 MHz: lower half step larger} -body {
    lrange [push_case lower {100 102 103}] 1 3
} -result {{f_3v3_mhz = 102.0000} {f_3v6_mhz = 103.0000} {pushing_pct_per_v = 6.5359}}

test push-1.3 {103, 101 and 100 MHz: falling with the supply} -body {
    lrange [push_case falling {103 101 100}] 0 3
} -result {{f_3v0_mhz = 103.0000} {f_3v3_mhz = 101.0000} {f_3v6_mhz = 100.0000} {pushing_pct_per_v = 6.6007}}

test push-1.4 {100, 101 and 98 MHz: upper half step falls} -body {
    lindex [push_case peaked {100 101 98}] 3
} -result {pushing_pct_per_v = 9.9010}

test push-1.5 {equal frequencies: no pushing} -body {
    lindex [push_case flat {100 100 100}] 3
} -result {pushing_pct_per_v = 0.0000}

test push-1.6 {one progress line a run, the larger step named, none with =} -body {
    lassign [push_post [push_folder good]] status output errors
    set lines [split [string trimright $output] \n]
    list [llength [lsearch -all -glob $lines "push: run * vddd * f * MHz *"]] \
        [llength [lsearch -all -exact $lines "push: larger step from 3.3 V to 3.6 V"]] \
        [llength [lsearch -all -glob [lrange $lines 0 end-5] *=*]]
} -result {3 1 0}

# The corner's own supply, passed as the one argument
test push-1.7 {own supply 3.6 V names run 2 and its frequency} -body {
    lassign [push_post [push_folder good] 3.6] status output errors
    list $status [regexp -line {^push: at the corner's own 3.6 V, run 2 gives 103.0000 MHz$} $output]
} -result {0 1}

test push-1.8 {own supply 3.45 V matches no run, figures unchanged} -body {
    lassign [push_post [push_folder good] 3.45] status output errors
    list $status [regexp -line {^push: the corner's own 3.45 V is none of the three supplies$} $output] \
        [lindex [push_figures $output] 3]
} -result {0 1 {pushing_pct_per_v = 6.6007}}

test push-1.9 {no supply argument fails} -body {
    lassign [push_post [push_folder good] {}] status output errors
    list $status [string match "push_post: give the corner's supply*" [string trim $errors]] [push_figures $output]
} -result {1 1 {}}

test push-1.10 {garbled supply argument fails} -body {
    lassign [push_post [push_folder good] 3.3V] status output errors
    list $status [string match "push_post: give the corner's supply*" [string trim $errors]]
} -result {1 1}

# Greatest V_CE over the runs
test push-2.1 {V_CE peak in run 0 above the one in run 2} -body {
    set folder [push_folder vce_first {100 101 103} \
        {{peaks {{vce_qa 150e-9 1.35}}} {} {peaks {{vce_sa 120e-9 1.30}}}}]
    lassign [push_post $folder] status output errors
    list $status [lindex [push_figures $output] end] \
        [regexp -line {^push: greatest V_CE in vce_qa of run 0 at 150.0000 ns$} $output]
} -result {0 {vce_max_v = 1.3500} 1}

test push-2.2 {V_CE peak in run 2 above the one in run 0} -body {
    set folder [push_folder vce_last {100 101 103} \
        {{peaks {{vce_qa 150e-9 1.30}}} {} {peaks {{vce_sa 120e-9 1.35}}}}]
    lassign [push_post $folder] status output errors
    list $status [lindex [push_figures $output] end] \
        [regexp -line {^push: greatest V_CE in vce_sa of run 2 at 120.0000 ns$} $output]
} -result {0 {vce_max_v = 1.3500} 1}

# Supply of each run
test push-3.1 {9 mV above 3.0 V and 9 mV below 3.6 V are accepted} -body {
    lindex [push_case near {100 101 103} {{vddd 3.009} {} {vddd 3.591}}] 3
} -result {pushing_pct_per_v = 6.6007}

test push-3.2 {11 mV above 3.3 V} -body {
    push_case high_supply {100 101 103} {{} {vddd 3.311} {}}
} -match glob -result {failed {push_post: *push_1.dat: vddd averages 3.3110 V after settling, the run is meant for 3.3 V}}

test push-3.3 {11 mV below 3.6 V} -body {
    push_case low_supply {100 101 103} {{} {} {vddd 3.589}}
} -match glob -result {failed {push_post: *push_2.dat: vddd averages 3.5890 V after settling, the run is meant for 3.6 V}}

test push-3.4 {every run at 3.3 V} -body {
    push_case one_supply {100 101 103} {{vddd 3.3} {} {vddd 3.3}}
} -match glob -result {failed {push_post: *push_0.dat: vddd averages 3.3000 V after settling, the run is meant for 3.0 V}}

# Count of periods: 50 MHz gives rising edges at 101 ns to 181 ns of the
# settled 100 ns to 200 ns, 4 full periods; a 15 ns period gives edges
# at 106 ns to 181 ns, 5 full periods
test push-4.1 {4 full periods at 3.3 V} -body {
    push_case short {100 50 103}
} -match glob -result {failed {push_post: *push_1.dat: out toggles but only 4 full periods*}}

test push-4.2 {5 full periods at 3.3 V} -body {
    lassign [push_post [push_folder least [list 100 [expr {1e3 / 15.0}] 103]]] status output errors
    list $status [regexp -line {^push: run 1 .* periods 5$} $output]
} -result {0 1}

# Stopped oscillator
test push-5.1 {stuck low at 3.3 V: f 0 and pushing 1000} -body {
    lassign [push_post [push_folder stuck {100 101 103} {{} {until 0} {}}]] status output errors
    list $status [push_figures $output] \
        [regexp -line {^push: out stops at 3.3 V, pushing set to 1000$} $output] $errors
} -result {0 {{f_3v0_mhz = 100.0000} {f_3v3_mhz = 0.0000} {f_3v6_mhz = 103.0000} {pushing_pct_per_v = 1000.0000} {vce_max_v = 1.1000}} 1 {}}

# The last pulse at 103 MHz ends at 151.5 ns, and out then rises to stay high
test push-5.2 {stops high after 150 ns at 3.6 V} -body {
    lassign [push_post [push_folder late {100 101 103} {{} {} {until 150e-9 hold high}}]] \
        status output errors
    list $status [lrange [push_figures $output] 2 3] \
        [regexp -line {^push: run 2 out is stuck high, out stops toggling at 151.6 ns$} $output]
} -result {0 {{f_3v6_mhz = 0.0000} {pushing_pct_per_v = 1000.0000}} 1}

# Each broken folder must exit non-zero with no figure and say why
proc push_broken {name change reason} {
    set folder [push_folder $name]
    apply [list folder $change] $folder
    lassign [push_post $folder] status output errors
    list [expr {$status != 0}] [push_figures $output] [string match "push_post: *$reason*" $errors]
}

test push-6.1 {no push file at all} -body {
    push_broken none {
        file delete {*}[glob -directory $folder push_*.dat]
    } {no push_*.dat}
} -result {1 {} 1}

test push-6.2 {push_2.dat missing} -body {
    push_broken gap {
        file delete [file join $folder push_2.dat]
    } {push_2.dat is missing}
} -result {1 {} 1}

test push-6.3 {a fourth run} -body {
    push_broken fourth {
        file copy [file join $folder push_2.dat] [file join $folder push_3.dat]
    } {4 push runs, the deck runs exactly 3}
} -result {1 {} 1}

test push-6.4 {empty file} -body {
    push_broken empty {
        close [open [file join $folder push_0.dat] w]
    } {push_0.dat is empty}
} -result {1 {} 1}

test push-6.5 {garbled line} -body {
    push_broken garbled {
        set channel [open [file join $folder push_1.dat] a]
        puts $channel " 2.10000000e-07  3.3 1.4 #garbled 1.1e-3 0.9 1.1"
        close $channel
    } {push_1.dat:* does not parse}
} -result {1 {} 1}

test push-6.6 {missing vddd column} -body {
    push_broken column {
        push_write [file join $folder push_2.dat] {*}[push_wave vddd 3.6 drop vddd]
    } {push_2.dat has no column vddd}
} -result {1 {} 1}

test push-6.7 {no vce_ column} -body {
    push_broken no_vce {
        push_write [file join $folder push_0.dat] {*}[push_wave vddd 3.0 vce {}]
    } {push_0.dat has no vce_ column}
} -result {1 {} 1}

cleanupTests
