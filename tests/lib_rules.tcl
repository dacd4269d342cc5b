# Helpers of the rule check tests

set rules_repository [file dirname [file dirname [file normalize [info script]]]]

proc rules_python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set; it must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

proc rules_folder {} {
    return [file join $::env(LEG_BUILD) rules]
}

# Write the case layouts once
proc rules_cases {} {
    set folder [rules_folder]
    if {![file exists [file join $folder truncated.gds]]} {
        set script [file join $::rules_repository tests cases rules_cases.py]
        puts [leg::isolated {} [rules_python] $script $folder]
    }
    return $folder
}

proc case_file {name} {
    return [file join [rules_cases] $name]
}

# Run a check and return its exit code and output lines
proc run_check {check args} {
    set script [file join $::rules_repository checks $check.py]
    set code 0
    if {[catch {leg::isolated {} [rules_python] $script {*}$args} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "$check.py did not run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code [split $output \n]]
}

# Violations of an LU.b run, each {distance x y area x1 y1 x2 y2}. A line
# that names the rule but does not parse is an error, so a change of
# format cannot pass as no violation.
proc lub_violations {lines} {
    set found {}
    set number {(-?[0-9.]+|inf)}
    foreach line $lines {
        if {![string match LU.b* $line]} {
            continue
        }
        if {[regexp "^LU\\.b at \\($number, $number\\): no substrate tie in the cell, $number um2 beyond 20 um, N\\+ region \\($number, $number\\)-\\($number, $number\\)\$" \
                $line -> x y area x1 y1 x2 y2]} {
            lappend found [list inf $x $y $area $x1 $y1 $x2 $y2]
        } elseif {[regexp "^LU\\.b at \\($number, $number\\): $number um from the nearest tie, $number um2 beyond 20 um, N\\+ region \\($number, $number\\)-\\($number, $number\\)\$" \
                $line -> x y distance area x1 y1 x2 y2]} {
            lappend found [list $distance $x $y $area $x1 $y1 $x2 $y2]
        } else {
            error "unparsed LU.b line: $line"
        }
    }
    return $found
}

# Violations of a wide-metal run, each {rule layer space limit width run x1
# y1 x2 y2}
proc wide_violations {lines} {
    set found {}
    set number {(-?[0-9.]+)}
    foreach line $lines {
        if {![regexp {^(M[1-5]\.[ef]|TM2\.bR) } $line]} {
            continue
        }
        if {![regexp "^(\\S+) (\\S+) at \\($number, $number\\): space $number um < $number, width $number um, run $number um, gap \\($number, $number\\)-\\($number, $number\\)\$" \
                $line -> rule layer x y space limit width run x1 y1 x2 y2]} {
            error "unparsed wide-metal line: $line"
        }
        lappend found [list $rule $layer $space $limit $width $run $x1 $y1 $x2 $y2]
    }
    return $found
}

# Exit code and the worst-first figures of one case
proc lub_case {cell {file lub.gds}} {
    lassign [run_check lub [case_file $file] $cell] code lines
    return [list $code [lmap violation [lub_violations $lines] {lindex $violation 0}]]
}

proc wide_case {cell {file wide.gds}} {
    lassign [run_check wide_metal [case_file $file] $cell] code lines
    return [list $code [lmap violation [wide_violations $lines] {
        list [lindex $violation 0] [lindex $violation 2]
    }]]
}

# The kit's deck

# Run the kit's KLayout deck on one cell and return its markers, each
# {category x1 y1 x2 y2} in um
proc deck_markers {file cell tables} {
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file isfile $deck]} {
        error "the kit's deck $deck is missing"
    }
    set folder [file join [rules_folder] deck_$cell]
    file delete -force $folder
    set command [list [rules_python] $deck --path=$file --topcell=$cell --run_dir=$folder]
    foreach table $tables {
        lappend command --table=$table
    }
    # The deck exits 1 when it finds violations, so only its report counts
    catch {leg::isolated {} {*}$command} output
    set reports [glob -nocomplain -directory $folder *.lyrdb]
    if {[llength $reports] != 1} {
        error "the kit's deck left [llength $reports] reports: $output"
    }
    return [lyrdb_markers [lindex $reports 0]]
}

proc lyrdb_markers {path} {
    set markers {}
    set text [read_text $path]
    foreach {item body} [regexp -all -inline {<item>(.*?)</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $body -> category]} {
            continue
        }
        if {![regexp {<value>[a-z-]+: ([^<]*)</value>} $body -> shape]} {
            continue
        }
        set xs {}
        set ys {}
        foreach {-> x y} [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} $shape] {
            lappend xs $x
            lappend ys $y
        }
        lappend markers [list $category [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }
    return $markers
}

# Largest difference between two boxes of four numbers
proc box_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# Rule value of the kit's table
proc kit_rule {key} {
    set table [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    if {![regexp "\"$key\": (\[0-9.\]+)" [read_text $table] -> value]} {
        error "$key is not in $table"
    }
    return $value
}
