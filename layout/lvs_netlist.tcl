#!/usr/bin/env tclsh
# Writes the LVS netlist of a drawn SPICE level: the level with its wire-load
# capacitors removed, followed by the LVS netlists of the leaves it uses.
# Usage: tclsh layout/lvs_netlist.tcl OUTPUT LEVEL.spice LEAF.spice ...

if {[llength $argv] < 2} {
    puts stderr "usage: lvs_netlist.tcl OUTPUT LEVEL.spice ?LEAF.spice ...?"
    exit 2
}
set output [lindex $argv 0]
set level [lindex $argv 1]
set leaves [lrange $argv 2 end]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# WIRE LOADS OUT
# The drawn block carries its own wiring capacitance, so every bare capacitor of the
# level goes. Includes go too, since the leaves follow.
set kept {}
set dropped 0
foreach line [split [slurp $level] \n] {
    if {[regexp -nocase {^\s*c\S*\s} $line]} {
        incr dropped
        continue
    }
    if {[regexp -nocase {^\s*\.include} $line]} {
        continue
    }
    lappend kept $line
}
if {$dropped == 0} {
    puts stderr "lvs_netlist: no wire-load capacitor found in $level"
    exit 1
}

set handle [open $output w]
puts $handle "* LVS netlist made by layout/lvs_netlist.tcl from $level"
puts $handle [join $kept \n]
foreach leaf $leaves {
    set text [slurp $leaf]
    if {![regexp {\.subckt} $text]} {
        puts stderr "lvs_netlist: $leaf has no .subckt"
        exit 1
    }
    puts $handle $text
}
close $handle
