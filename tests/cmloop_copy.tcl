#!/usr/bin/env tclsh
# Known-answer cases for the cm_loop bench's copy of the biquad.

set root [file normalize [file join [file dirname [info script]] ..]]
set generator [file join $root benches include cmloop_biquad.tcl]
set cases [file join $root tests cases]
set out_dir [file join $root build tests]
file mkdir $out_dir
set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

proc generate {input output} {
    global generator
    return [catch {exec tclsh $generator $input $output 2>@1} message]
}

# TWO G3 UNITS BROKEN OUT
set output [file join $out_dir biquad_two_g3.spi]
file delete $output
set status [generate [file join $cases biquad_two_g3.spice] $output]
set text ""
if {[file exists $output]} {
    set handle [open $output]
    set text [read $handle]
    close $handle
}
report copy_runs [expr {$status == 0}] "generator exited $status"
report copy_header [regexp -line {^\.subckt cmloop_biquad INP INN OUTP OUTN v2p v2n G3P G3N VP } $text] "port list not as expected"
report copy_g3_count [expr {[regexp -all -line {^xg3[ab] G3P G3N OUTN OUTP } $text] == 2}] "G3 units not both broken out with their crossing kept"
report copy_g2_kept [regexp -line {^xg2a OUTP OUTN v2p v2n } $text] "G2 rewired"
report copy_ends [regexp -line {^\.ends cmloop_biquad$} $text] "no .ends cmloop_biquad"

# GARBLED INPUTS FAIL
foreach case {biquad_no_g3 biquad_no_outn} {
    set status [generate [file join $cases $case.spice] [file join $out_dir $case.spi]]
    report $case [expr {$status != 0}] "generator accepted it"
}
set status [generate [file join $cases missing.spice] [file join $out_dir missing.spi]]
report biquad_missing [expr {$status != 0}] "generator accepted a missing file"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
