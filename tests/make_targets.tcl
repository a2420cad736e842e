#!/usr/bin/env tclsh
# Checks from make's database that each make command named in README.md builds every generated file that its signoff configurations and their decks read.

# KNOWN MISSES, case name and reason
set known_misses {}

source [file join [file dirname [info script]] report.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set case_dir [file join $root tests cases]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# MAKE DATABASE
# Returns a dict of target to its prerequisites, normal and order-only, from the
# "# Files" part of make -p.
proc database {directory makefile} {
    if {[catch {exec make -C $directory -f $makefile -pnq 2>@1} output options]} {
        # -q exits 1 for a target out of date, which is not a failure here
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || [lindex [dict get $options -errorcode] 2] != 1} {
            error "make -p failed: $output"
        }
    }
    set graph [dict create]
    set in_files 0
    set target_next 1
    foreach line [split $output \n] {
        if {[string match "# Files*" $line]} {
            set in_files 1
            continue
        }
        if {!$in_files} continue
        if {[string match "# files hash-table stats*" $line]} break
        if {[string match "# Not a target*" $line]} {
            set target_next 0
            continue
        }
        if {[regexp {^([^#\t\s][^:=]*):(?!=)\s*(.*)$} $line -> target prerequisites]} {
            if {$target_next} {
                set prerequisites [string map {| { }} $prerequisites]
                dict lappend graph [string trim $target] {*}$prerequisites
            }
            set target_next 1
        }
    }
    if {[dict size $graph] == 0} {
        error "no targets read from make -p"
    }
    return $graph
}

proc closure {graph target} {
    set seen [dict create $target 1]
    set queue [list $target]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        if {![dict exists $graph $current]} continue
        foreach next [dict get $graph $current] {
            if {![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return [dict keys $seen]
}

# WHAT A TARGET READS
# The dry run's commands name configurations directly or through Tcl scripts; a shell
# loop over a list is unrolled first.
proc commands {directory makefile target} {
    if {[catch {exec make -C $directory -f $makefile -n -B $target 2>@1} output]} {
        error "make -n $target failed: $output"
    }
    set result {}
    foreach line [split [string map [list "\\\n" " "] $output] \n] {
        if {[regexp {for (\w+) in ([^;]+);(.*)$} $line -> variable items body]} {
            foreach item $items {
                lappend result [string map [list "\$\$$variable" $item "\$$variable" $item] $body]
            }
        } else {
            lappend result $line
        }
    }
    return $result
}

proc configurations {directory lines} {
    set result {}
    foreach line $lines {
        set texts [list $line]
        foreach script [regexp -all -inline {tclsh\s+(\S+\.tcl)} $line] {
            if {[string match tclsh* $script]} continue
            set path [file join $directory $script]
            if {![file exists $path]} {
                error "script $script not found"
            }
            lappend texts [slurp $path]
        }
        foreach text $texts {
            foreach name [regexp -all -inline {[A-Za-z0-9_./*-]+\.toml} $text] {
                # a shell case pattern, not a file
                if {[string match {[*]*} $name]} continue
                set found [glob -nocomplain -directory $directory $name]
                if {[llength $found] == 0} {
                    error "configuration $name not found"
                }
                foreach path $found {
                    lappend result [file normalize $path]
                }
            }
        }
    }
    return [lsort -unique $result]
}

# Generated files that a configuration, its includes and its decks read, relative to
# the project's root.
proc generated_inputs {directory config {depth 0}} {
    if {$depth > 8} {
        error "include loop at $config"
    }
    if {![file exists $config]} {
        error "configuration $config not found"
    }
    set text [slurp $config]
    set cells {}
    if {[regexp {(?n)^\s*cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
    }
    set result {}
    foreach {- key value} [regexp -all -inline {(?n)^\s*(include|layout|schematic|extracted|deck)\s*=\s*"([^"]*)"} $text] {
        switch $key {
            include {
                lappend result {*}[generated_inputs $directory [file join $directory $value] [expr {$depth + 1}]]
            }
            deck {
                set deck [file join $directory $value]
                if {![file exists $deck]} {
                    error "deck $value not found"
                }
                foreach {- include} [regexp -all -inline {(?n)^\s*\.include\s+(\S+)} [slurp $deck]] {
                    set path [file normalize [file join [file dirname $deck] $include]]
                    set relative [string range $path [string length [file normalize $directory]/] end]
                    if {[string match build/* $relative]} {
                        lappend result $relative
                    }
                }
            }
            default {
                if {![string match build/* $value]} continue
                if {[string match "*\{cell\}*" $value]} {
                    foreach cell $cells {
                        lappend result [string map [list "\{cell\}" $cell] $value]
                    }
                } else {
                    lappend result $value
                }
            }
        }
    }
    return [lsort -unique $result]
}

# Files that the target reads but does not build, or a list holding the error.
proc unbuilt {directory makefile target} {
    if {[catch {
        set graph [database $directory $makefile]
        if {![dict exists $graph $target]} {
            error "no target $target"
        }
        set built [closure $graph $target]
        set configs [configurations $directory [commands $directory $makefile $target]]
        if {[llength $configs] == 0 && $target ne "layout"} {
            error "no configuration found in the commands of $target"
        }
        set missing {}
        foreach config $configs {
            foreach input [generated_inputs $directory $config] {
                if {$input ni $built} {
                    lappend missing $input
                }
            }
        }
    } message]} {
        return [list "error: $message"]
    }
    return [lsort -unique $missing]
}

# README COMMANDS
set use_section {}
set in_use 0
foreach line [split [slurp [file join $root README.md]] \n] {
    if {[regexp {^## } $line]} {
        set in_use [expr {$line eq "## Use"}]
    }
    if {$in_use} {
        lappend use_section $line
    }
}
set commands {}
foreach {- target} [regexp -all -inline {(?:^|\s|`)make\s+([a-z][a-z0-9-]*)} [join $use_section " "]] {
    lappend commands $target
}
set commands [lsort -unique $commands]
report readme_commands_found [expr {[llength $commands] >= 3 ? {} : [list "only [llength $commands] make commands in README's Use section"]}] $commands

foreach target $commands {
    report "readme_make_$target" [lmap file [unbuilt $root Makefile $target] {string cat "reads but does not build $file"}]
}

# KNOWN CASES
# A target that runs signoff on a configuration with a drawn cell but builds only the
# schematics must be caught, and the same target with the layout added must pass.
set missing [unbuilt $case_dir make_targets_short.mk response]
report make_targets_catches_missing_layout [expr {$missing eq {build/layout/ashen_case.gds} ? {} : [list "read $missing"]}]
set missing [unbuilt $case_dir make_targets_whole.mk response]
report make_targets_whole_passes [expr {$missing eq {} ? {} : [list "read $missing"]}]

# A configuration that is not there, or a garbled makefile, must fail.
set missing [unbuilt $case_dir make_targets_absent.mk response]
report make_targets_absent_config_fails [expr {[string match "error:*" [lindex $missing 0]] ? {} : [list "read $missing"]}]
set missing [unbuilt $case_dir make_targets_garbled.mk response]
report make_targets_garbled_makefile_fails [expr {[string match "error:*" [lindex $missing 0]] ? {} : [list "read $missing"]}]

finish
