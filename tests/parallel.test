# Builds side by side

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests
source [file join [file dirname [file normalize [info script]]] lib.tcl]

set parallel_root [file dirname [file dirname [file normalize [info script]]]]

# Block the kit's preprocessed module names in a shared temporary folder.
# A KLayout run that writes its PCell modules into that folder then fails
# every time, as it does at random when another run deletes its file.
proc blocked_tmpdir {} {
    set folder [file join $::env(LEG_BUILD) parallel shared_tmp]
    file delete -force $folder
    file mkdir $folder
    set modules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python \
        sg13g2_pycell_lib ihp]
    set names [glob -nocomplain -directory $modules *_code.py]
    if {[llength $names] == 0} {
        error "no PCell modules found under $modules"
    }
    foreach module $names {
        file mkdir [file join $folder "[file rootname [file tail $module]]_pre.py"]
    }
    return $folder
}

# Start one build of the primitives. The pipe carries only the build's
# exit status, so neither build can stall on a full pipe.
proc start_build {build tmpdir log} {
    global parallel_root
    set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set scripts [list [file join $parallel_root blocks vco vco.tcl] \
        {*}[lsort [glob -directory [file join $parallel_root tests cases] *.tcl]]]
    file mkdir $build
    set command [list env LEG_BUILD=$build TMPDIR=$tmpdir \
        magic -dnull -noconsole -rcfile $magicrc \
        [file join $parallel_root leg run.tcl] {*}$scripts]
    return [open [list | sh -c {"$@" </dev/null >"$0" 2>&1; echo $?} $log {*}$command] r]
}

proc finish_build {pipe} {
    set status [string trim [read $pipe]]
    close $pipe
    if {![string is integer -strict $status]} {
        error "build gave no exit status"
    }
    return $status
}

# Bytes of a GDS file with the dates of the library and its structures
# blanked, because Magic stamps them with the time of writing
proc gds_undated {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucuc length record type
        if {$length < 4} {
            error "$path: record of length $length at byte $offset"
        }
        if {$record in {1 5} && $type == 2} {
            set data [string replace $data [expr {$offset + 4}] \
                [expr {$offset + $length - 1}] [string repeat \0 [expr {$length - 4}]]]
        }
        incr offset $length
    }
    return $data
}

test parallel-1.1 {two builds started together both succeed and agree on q_sw} -body {
    set folder [file join $::env(LEG_BUILD) parallel]
    set tmpdir [blocked_tmpdir]
    puts "tests: starting two builds in $folder"
    set pipes {}
    foreach run {1 2} {
        lappend pipes [start_build [file join $folder build$run] $tmpdir \
            [file join $folder build$run.log]]
    }
    set codes [lmap pipe $pipes {finish_build $pipe}]
    set files [lmap run {1 2} {
        file join $folder build$run gds q_sw.gds
    }]
    foreach path $files {
        if {![file isfile $path]} {
            error "$path is missing; exit codes $codes"
        }
    }
    list $codes [expr {[gds_undated [lindex $files 0]] eq [gds_undated [lindex $files 1]]}]
} -result {{0 0} 1}

test parallel-1.2 {no run leaves anything in the shared temporary folder} -body {
    set tmpdir [file join $::env(LEG_BUILD) parallel shared_tmp]
    lsearch -all -inline -not [lmap path [glob -nocomplain -directory $tmpdir *] {
        file tail $path
    }] *_code_pre.py
} -result {}

cleanupTests
