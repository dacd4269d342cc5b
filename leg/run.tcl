# Run leg scripts inside Magic

set here [file dirname [file normalize [info script]]]
lappend auto_path $here
package require leg

# Scripts are the words after this one on Magic's command line
set scripts [lrange $argv [expr {[lsearch -glob $argv *run.tcl] + 1}] end]
if {[llength $scripts] == 0} {
    puts stderr "leg: no script given"
    exit 2
}
foreach script $scripts {
    puts "leg: running $script"
    if {[catch {source $script} message]} {
        puts stderr "leg: $script: $message"
        exit 1
    }
}
exit 0
