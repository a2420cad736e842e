#!/usr/bin/env tclsh
# Runs every deck in tests/cases with plain ngspice and checks its printed figures against its "* expect NAME LOW HIGH" lines.

# KNOWN MISSES, case name and reason
set known_misses {}

source [file join [file dirname [info script]] report.tcl]
set case_dir [file normalize [file join [file dirname [info script]] cases]]
cd $case_dir

proc expectations {path} {
    set result {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*\s*expect\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name low high]} {
            lappend result [list $name $low $high]
        }
    }
    close $handle
    return $result
}

proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

# CASES
set cases [lsort [glob -nocomplain -directory $case_dir *.sp]]
if {[llength $cases] == 0} {
    puts "FAIL no cases in $case_dir"
    incr failed
    incr unexpected
}
foreach path $cases {
    set case [file rootname [file tail $path]]
    set problems {}
    set wanted [expectations $path]
    if {[llength $wanted] == 0} {
        lappend problems "no expectations"
    }

    # ngspice exits non-zero on a failed analysis, which some cases plant on purpose, so
    # the verdict rests on the printed figures alone.
    set start [clock milliseconds]
    set status [catch {exec timeout 60 ngspice -b [file tail $path] </dev/null 2>@1} output]
    set seconds [format %.1f [expr {([clock milliseconds] - $start)/1000.0}]]
    if {$status && [regexp {timed out|couldn't execute} $output]} {
        lappend problems "ngspice did not run: [lindex [split $output \n] end]"
    }

    set printed [figures $output]
    foreach item $wanted {
        lassign $item name low high
        if {![dict exists $printed $name]} {
            lappend problems "$name not printed"
            continue
        }
        set values [dict get $printed $name]
        if {[llength $values] != 1} {
            lappend problems "$name printed [llength $values] times"
            continue
        }
        set value [lindex $values 0]
        if {![string is double -strict $value]} {
            lappend problems "$name = $value is not a number"
        } elseif {$value < $low || $value > $high} {
            lappend problems "$name = $value outside $low to $high"
        }
    }

    report $case $problems "($seconds s)"
}

finish
