#!/usr/bin/env tclsh

set root [pwd]

proc fail {message} {
    puts stderr "tuner_logic bench: $message"
    exit 1
}

# ENVIRONMENT
foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
set sources {}
foreach name {ashen_tuner.sv ashen_tuner_tb.sv} {
    set path [file join $root rtl $name]
    if {![file exists $path]} {
        fail "no source $path"
    }
    lappend sources $path
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build rtl]
}
file mkdir $work

# BUILD AND RUN
set image [file join $work ashen_tuner_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}

# The bench stops itself after 60 ms of simulated time; the wall-clock limit catches a
# simulation that no longer advances.
set log [file join $work tuner_logic.log]
set status [catch {exec timeout 600 vvp -n $image >$log 2>@1} message]
set handle [open $log]
set text [read $handle]
close $handle
puts -nonewline $text
if {$status} {
    fail "vvp failed ($message), see $log"
}

# FIGURES
foreach name {tuner_logic_cases tuner_logic_failures tune_time_us} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        fail "the bench printed $name [expr {[llength $values] / 2}] times"
    }
    set figure($name) [lindex $values 1]
}
if {![string is integer -strict $figure(tuner_logic_cases)] || $figure(tuner_logic_cases) == 0} {
    fail "no cases were run"
}
set listed [regexp -all -line {^case \S+: (pass|FAIL)} $text]
if {$listed != $figure(tuner_logic_cases)} {
    fail "$listed case lines for $figure(tuner_logic_cases) cases"
}
