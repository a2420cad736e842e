#!/usr/bin/env tclsh
# Checks the silicon view script on drawn plate pairs against Magic, and that it refuses bad input.

# KNOWN MISSES, case name and reason
set known_misses {}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests report.tcl]
source [file join $root layout silicon_view.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests silicon_view]
file delete -force $scratch
file mkdir $scratch

# DRAWN CASE
set env(SILICON_CASE_FOLDER) $scratch
if {[catch {exec magic -dnull -noconsole -rcfile [silicon_view::magicrc] \
        [file join $cases silicon_plates.tcl] > [file join $scratch draw.log] 2>@1} problem]
        || ![file exists [file join $scratch plates_mim.gds]]
        || ![file exists [file join $scratch plates_bare.gds]]} {
    report silicon_draw [list "Magic did not draw the plates, see [file join $scratch draw.log]"]
    finish
}

# Magic's coupling between each pair's plates with no MIM between them, in aF
set bare {}
if {[catch {
    set unit [silicon_view::run_magic [file join $scratch plates_bare.gds] plates_bare [file join $scratch bare]]
    set netlist [silicon_view::read_netlist [file join $scratch bare flat.spice]]
    foreach cap [dict get $netlist caps] {
        lassign $cap index name one two value
        if {[regexp {^T(\d+)$} $one -> first] && $two eq "B$first"
                || [regexp {^B(\d+)$} $one -> first] && $two eq "T$first"} {
            dict set bare $first [expr {$value * 1e18}]
        }
    }
} problem]} {
    report silicon_bare_extraction [list $problem]
}

# The MIM cell's own extraction stands in for Magic's netlist of a drawn cell.
set view {}
if {[catch {
    silicon_view::run_magic [file join $scratch plates_mim.gds] plates_mim [file join $scratch reference]
    file copy -force [file join $scratch reference flat.spice] [file join $scratch plates_mim.spice]
    set view [silicon_view::make [file join $scratch plates_mim.gds] plates_mim \
        [file join $scratch plates_mim.spice] [file join $scratch plates_mim_silicon.spice] [file join $scratch work]]
} problem]} {
    report silicon_view_plates [list $problem]
}

# REMOVED AGAINST MAGIC
foreach pair {1 2 3 4} {
    set problems {}
    set removed ""
    dict for {nets entry} $view {
        if {[lsort $nets] eq [lsort [list T$pair B$pair]]} {set removed [dict get $entry removed_af]}
    }
    if {$removed eq ""} {
        lappend problems "nothing removed between T$pair and B$pair"
    } elseif {![dict exists $bare $pair]} {
        lappend problems "Magic gave no capacitance between the bare plates"
    } else {
        set magic [dict get $bare $pair]
        set error [expr {100.0 * ($removed - $magic) / $magic}]
        if {abs($error) > 5.0} {lappend problems [format "removed %.2f fF, Magic %.2f fF (%+.1f%%)" \
            [expr {$removed / 1000.0}] [expr {$magic / 1000.0}] $error]}
    }
    if {[llength $problems]} {
        report silicon_plates_$pair $problems
    } else {
        report silicon_plates_$pair {} [format "(removed %.2f fF, Magic without the MIM %.2f fF, %+.2f%%)" \
            [expr {$removed / 1000.0}] [expr {$magic / 1000.0}] $error]
    }
}

# The silicon view must keep everything else of Magic's netlist.
set problems {}
if {[file exists [file join $scratch plates_mim_silicon.spice]]} {
    set before [silicon_view::read_netlist [file join $scratch plates_mim.spice]]
    set after [silicon_view::read_netlist [file join $scratch plates_mim_silicon.spice]]
    if {[dict get $before devices] ne [dict get $after devices]} {lappend problems "devices changed"}
    if {[llength [dict get $before caps]] != [llength [dict get $after caps]]} {lappend problems "capacitors added or lost"}
    foreach old [dict get $before caps] new [dict get $after caps] {
        set pair [lsort [lrange $old 2 3]]
        if {$pair ne [lsort [lrange $new 2 3]]} {lappend problems "capacitor [lindex $old 1] moved"; continue}
        set plates [regexp {^[TB](\d+) [TB]\1$} $pair]
        if {!$plates && abs([lindex $old 4] - [lindex $new 4]) > 1e-21} {
            lappend problems "capacitor [lindex $old 1] between [join $pair] changed"
        }
        if {$plates && [lindex $new 4] >= [lindex $old 4]} {
            lappend problems "capacitor [lindex $old 1] between [join $pair] not reduced"
        }
    }
} else {
    lappend problems "no silicon view written"
}
report silicon_view_rest $problems

# REFUSED INPUT
# Each must stop with an error that names the fault, and leave no output behind. Two
# are Magic's netlist of the plates with the T1 to B1 capacitor dropped or halved.
set variants [dict create silicon_cap_dropped {} silicon_cap_changed {}]
if {[file exists [file join $scratch plates_mim.spice]]} {
    set handle [open [file join $scratch plates_mim.spice]]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $words 0]] && [lsort [lrange $words 1 2]] eq {B1 T1}} {
            dict lappend variants silicon_cap_changed "[lrange $words 0 2] [expr {[silicon_view::spice_value [lindex $words 3]] / 2}]"
            continue
        }
        dict lappend variants silicon_cap_dropped $line
        dict lappend variants silicon_cap_changed $line
    }
}
dict for {name lines} $variants {
    set handle [open [file join $scratch $name.in.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

set refusals [list \
    silicon_cap_dropped [list [file join $scratch plates_mim.gds] plates_mim [file join $scratch silicon_cap_dropped.in.spice]] \
        {0 capacitors between} \
    silicon_cap_changed [list [file join $scratch plates_mim.gds] plates_mim [file join $scratch silicon_cap_changed.in.spice]] \
        {differs} \
    silicon_missing_netlist [list [file join $scratch plates_mim.gds] plates_mim [file join $cases silicon_none.spice]] \
        {cannot read the netlist} \
    silicon_garbled_netlist [list [file join $scratch plates_mim.gds] plates_mim [file join $cases silicon_garbled.spice]] \
        {cannot read} \
    silicon_foreign_netlist [list [file join $scratch plates_mim.gds] plates_mim [file join $cases silicon_foreign.spice]] \
        {devices|not found} \
    silicon_missing_layout [list [file join $scratch none.gds] plates_mim [file join $scratch plates_mim.spice]] \
        {cannot read the layout} \
    silicon_wrong_cell [list [file join $scratch plates_mim.gds] no_such_cell [file join $scratch plates_mim.spice]] \
        {no cell no_such_cell} \
    silicon_no_mim [list [file join $scratch plates_bare.gds] plates_bare [file join $scratch bare flat.spice]] \
        {no MIM} \
]
foreach {case arguments pattern} $refusals {
    set output [file join $scratch $case.spice]
    set status [catch {exec tclsh [file join $root layout silicon_view.tcl] {*}$arguments $output \
        [file join $scratch work_$case]} message]
    set problems {}
    if {!$status} {
        lappend problems "accepted"
    } elseif {![regexp -- $pattern $message]} {
        lappend problems "stopped for another reason: [lindex [split $message \n] 0]"
    }
    if {[file exists $output]} {lappend problems "left $output behind"}
    report $case $problems
}

finish
