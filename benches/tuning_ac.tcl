#!/usr/bin/env tclsh
# Runs after the tuning deck in its run folder. The deck's circuit is run again with the
# logic held in reset in place of the co-simulation, AUTO low, through the AC search of
# the specified filter, and the code that the search kept is set against its result.

set root [pwd]

proc fail {message} {
    puts stderr "tuning_ac: $message"
    exit 1
}

proc slurp {path} {
    if {![file exists $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# RUN FOLDER
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)
set deck [slurp [file join $work run.sp]]
set log [slurp [file join $work run.log]]
if {![regexp -line {^kept_code = (\d+)\s*$} $log -> kept] || $kept > 15} {
    fail "the search printed no kept code, see [file join $work run.log]"
}

# CIRCUIT
# Everything up to the first control block, less the co-simulated logic, then the view of
# the specified filter's benches. The tail of the deck holds the tool's own parameters.
set start [string first "\n.control" $deck]
set tail_start [string last "\n.endc" $deck]
if {$start < 0 || $tail_start < 0} {
    fail "no control block in run.sp"
}
set circuit [string range $deck 0 $start]
set tail [string range $deck [expr {$tail_start + 6}] end]
set logic_start [string first "\n.subckt ashen_tuner " $circuit]
set logic_end [string first "\n.ends ashen_tuner" $circuit $logic_start]
if {$logic_start < 0 || $logic_end < 0} {
    fail "no ashen_tuner subcircuit in run.sp"
}
set logic_end [string first "\n" $circuit [expr {$logic_end + 1}]]
set logic [string range $circuit [expr {$logic_start + 1}] $logic_end]
set held [slurp [file join $root benches include tuner_reset.spi]]
set circuit [string map [list $logic $held] $circuit]
if {[regexp {d_cosim} $circuit]} {
    fail "the co-simulation is still in the AC circuit"
}

# AUTO low, TCLK quiet and RSTN high, set beside the deck's own tuner pins, since a
# parameter set after the subcircuits leaves the kit's parameters undefined
set pins [string last "\n.param auto=" $circuit]
if {$pins < 0} {
    fail "no tuner pin parameters in run.sp"
}
set pins [string first "\n" $circuit [expr {$pins + 1}]]
set circuit [string replace $circuit $pins $pins "\n.param auto=0 tclk_on=0 trst=-1\n"]

# CONTROL
set control ".control\nset trim_watch = $kept\n.endc\n"
append control [slurp [file join $root benches include trim.spi]]
append control {
* TUNED FIGURES
.control
let tuning_fc_mhz = $trim_watch_fc/1e6
let tuning_error = 100*abs(tuning_fc_mhz/15 - 1)
let tuning_step = $trim_watch - $trim_code
echo "tuned_fc_mhz = $&tuning_fc_mhz"
echo "tuned_fc_error_pct = $&tuning_error"
echo "tuned_code_step = $&tuning_step"
.endc
}

set path [file join $work tuning_ac.sp]
set handle [open $path w]
puts $handle "$circuit$control$tail"
close $handle

# AC SEARCH
# ngspice must read the tool's own init file, which sets the kit's compatibility mode
if {![info exists env(SPICE_USERINIT_DIR)] || ![file exists [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
    fail "no .spiceinit from the sign-off tool (SPICE_USERINIT_DIR)"
}
cd $work
if {[catch {exec ngspice -b tuning_ac.sp > tuning_ac.log 2>@1} message]} {
    fail "ngspice failed on the AC search: $message, see [file join $work tuning_ac.log]"
}
set result [slurp [file join $work tuning_ac.log]]
if {[regexp -line {^trim_failed_code = } $result]} {
    fail "the AC search failed at a code, see [file join $work tuning_ac.log]"
}
foreach name {trim_code tuned_fc_mhz tuned_fc_error_pct tuned_code_step} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*$" $result -> value]} {
        fail "the AC search printed no $name, see [file join $work tuning_ac.log]"
    }
    if {$name eq "tuned_fc_mhz" && $value <= 0} {
        fail "the AC search gave no fc at code $kept"
    }
    puts "$name = $value"
}
