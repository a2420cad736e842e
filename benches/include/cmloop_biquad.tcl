#!/usr/bin/env tclsh
# Writes the cm_loop bench's copy of the biquad from spice/ashen_biquad.spice, with
# the inputs of every unit driven from V2 (G3) brought out on G3P and G3N and V2 made
# a port, so the two-integrator loop can be broken at G3.
# Usage: tclsh benches/include/cmloop_biquad.tcl spice/ashen_biquad.spice OUTPUT

if {[llength $argv] != 2} {
    puts stderr "usage: cmloop_biquad.tcl BIQUAD.spice OUTPUT"
    exit 2
}
lassign $argv source output

set handle [open $source]
set text [read $handle]
close $handle

# SUBCIRCUIT HEADER
set header_count 0
set broken 0
set lines {}
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+ashen_biquad\s+(.*)$} $line -> ports]} {
        set ports [regexp -all -inline {\S+} $ports]
        set at [lsearch -exact $ports OUTN]
        if {$at < 0} {
            puts stderr "cmloop_biquad: no OUTN port in $source"
            exit 1
        }
        set ports [linsert $ports [expr {$at + 1}] v2p v2n G3P G3N]
        set line ".subckt cmloop_biquad [join $ports]"
        incr header_count
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set line ".ends cmloop_biquad"

    # G3 INPUTS OUT
    } elseif {[regexp {^(x\S+)\s+v2p\s+v2n\s+(.*\mashen_transconductor)\s*$} $line -> name rest]} {
        set line "$name G3P G3N $rest"
        incr broken
    }
    lappend lines $line
}
if {$header_count != 1} {
    puts stderr "cmloop_biquad: expected one .subckt ashen_biquad in $source, found $header_count"
    exit 1
}
if {$broken == 0} {
    puts stderr "cmloop_biquad: no unit driven from v2p v2n in $source"
    exit 1
}

set handle [open $output w]
puts $handle "* Made by benches/include/cmloop_biquad.tcl from $source; G3 inputs on G3P and G3N ($broken units)"
puts $handle [join $lines \n]
close $handle
