#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set case_dir [file join $root tests cases]
source [file join $root benches include fit.tcl]

# KNOWN MISSES, case name and reason
set known_misses {}

source [file join [file dirname [info script]] report.tcl]

proc near {name value expected tolerance} {
    if {$expected == 0} {
        set deviation [expr {abs($value)}]
    } else {
        set deviation [expr {abs($value/$expected - 1)}]
    }
    if {$deviation > $tolerance} {
        return [list "$name = [format %.6g $value], expected [format %.6g $expected]"]
    }
    return {}
}

# The AC table of a biquad as ngspice's wrdata prints it, 200 points a decade from 1 to 100 MHz
proc synthetic_rows {parameters} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set frequency [expr {1e6*pow(10, $i/200.0)}]
        lassign [fit::response $parameters $frequency] re im
        lappend rows [list [format %.8e $frequency] [format %.8e $re] [format %.8e $im]]
    }
    return $rows
}

proc write_rows {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle " [join $row {  }] "
    }
    close $handle
}

set scratch [file join $root build tests fit]
file mkdir $scratch

# FIT OF KNOWN BIQUADS
# Each table goes through a file, so the reader of ngspice tables is in the loop.
set handle [open [file join $case_dir fit_biquads.txt]]
set biquads {}
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lappend biquads [regexp -all -inline {\S+} $line]
}
close $handle
if {[llength $biquads] == 0} {
    report fit_biquads [list "no biquads in fit_biquads.txt"]
}
foreach biquad $biquads {
    lassign $biquad name f0 q gain fz
    set known [dict create f0_hz $f0 q $q gain $gain fz_hz $fz]
    set path [file join $scratch fit_$name.txt]
    write_rows $path [synthetic_rows $known]
    set problems {}
    if {[catch {fit::biquad [fit::read_complex_table $path]} fitted]} {
        lappend problems "fit failed: $fitted"
    } else {
        foreach key {f0_hz q gain fz_hz} {
            lappend problems {*}[near $key [dict get $fitted $key] [dict get $known $key] 1e-3]
        }
        if {[dict get $fitted residual_db] > 1e-3} {
            lappend problems "residual [dict get $fitted residual_db] dB on an exact table"
        }
    }
    report fit_$name $problems
}

# NOT A BIQUAD
# A flat table has no peak to fit, so the fit must stop rather than return a number.
set rows {}
for {set i 0} {$i <= 400} {incr i} {
    lappend rows [list [expr {1e6*pow(10, $i/200.0)}] 1.0 0.0]
}
set problems {}
if {![catch {fit::biquad $rows} fitted]} {
    lappend problems "a flat table gave $fitted"
}
report fit_flat_refused $problems

# A biquad with 10% ripple on its magnitude: the fit must stop on the residual bound.
set rows {}
foreach row [synthetic_rows [dict create f0_hz 14.91e6 q 1.225 gain 1.107 fz_hz 0.43e6]] {
    lassign $row frequency re im
    set ripple [expr {1 + 0.1*sin(2*acos(-1)*$frequency/2e6)}]
    lappend rows [list $frequency [expr {$re*$ripple}] [expr {$im*$ripple}]]
}
set problems {}
if {![catch {fit::biquad $rows} fitted]} {
    lappend problems "a rippled table gave $fitted"
} elseif {![string match "*misses the table*" $fitted]} {
    lappend problems "stopped for another reason: $fitted"
}
report fit_residual_bound $problems

# COMPLEX GAIN AND ITS CHANGE
# x = c cos + s sin: an output of cos against an input of 2 sin leads by 90 degrees at
# half the amplitude. The change between two gains is read in both orders.
set problems {}
lassign [fit::complex_gain 1 0 0 2] re im
lappend problems {*}[near re $re 0 1e-12] {*}[near im $im 0.5 1e-12]
lassign [fit::gain_change {0 2} {1 0}] change_db change_deg
lappend problems {*}[near change_db $change_db [expr {20*log10(2)}] 1e-12] {*}[near change_deg $change_deg 90 1e-12]
lassign [fit::gain_change {1 0} {0 2}] change_db change_deg
lappend problems {*}[near change_db $change_db [expr {-20*log10(2)}] 1e-12] {*}[near change_deg $change_deg -90 1e-12]
if {![catch {fit::complex_gain 1 0 0 0}]} {
    lappend problems "a gain without a drive was accepted"
}
report fit_complex_gain $problems

# NEWTON SOLVER
# A mildly nonlinear pair with a known root, and a map that has no inverse.
proc known_pair {point} {
    lassign $point x y
    return [list [expr {$x + 2*$y + 0.1*$x*$x}] [expr {3*$x - $y + 0.05*$y*$y*$y}]]
}
set problems {}
set root_point {-0.7 1.3}
if {[catch {fit::newton2 known_pair [known_pair $root_point] {0 0} {1e-6 1e-6} {1e-12 1e-12} {10 10}} found]} {
    lappend problems "solver failed: $found"
} else {
    lappend problems {*}[near x [lindex $found 0] -0.7 1e-6] {*}[near y [lindex $found 1] 1.3 1e-6]
}
proc flat_pair {point} {
    lassign $point x y
    return [list [expr {$x + $y}] [expr {2*($x + $y)}]]
}
if {![catch {fit::newton2 flat_pair {1 3} {0 0} {1e-3 1e-3} {1e-9 1e-9} {10 10}}]} {
    lappend problems "a singular map was solved"
}
# A map that fails beyond |x| = 1.5, where the first step from the start lands even
# when cut to the limit of 2, so the step must be halved: the root at x = 1 must still
# be found.
proc walled_pair {point} {
    lassign $point x y
    if {abs($x) > 1.5} {
        error "diverged at $x"
    }
    return [list [expr {$x*$x*$x}] [expr {$y}]]
}
if {[catch {fit::newton2 walled_pair {1 0.5} {0.2 0} {1e-6 1e-6} {1e-10 1e-10} {2 2} 40} found]} {
    lappend problems "walled map: $found"
} else {
    lappend problems {*}[near "walled x" [lindex $found 0] 1.0 1e-6] {*}[near "walled y" [lindex $found 1] 0.5 1e-6]
}
report fit_newton $problems

# UNIT COUNTS
set problems {}
if {[catch {fit::unit_ratio [file join $case_dir fit_units.spice] g4 g1} ratio]} {
    lappend problems "count failed: $ratio"
} else {
    lappend problems {*}[near ratio $ratio 0.75 1e-12]
}
if {[catch {fit::unit_ratio [file join $case_dir fit_units.spice] g1 g4} ratio]} {
    lappend problems "count failed: $ratio"
} else {
    lappend problems {*}[near ratio $ratio [expr {4/3.0}] 1e-12]
}
if {![catch {fit::unit_ratio [file join $case_dir fit_units.spice] g5 g1}]} {
    lappend problems "a group with no units was counted"
}
if {![catch {fit::unit_ratio [file join $scratch no_such_netlist.spice] g4 g1} message]} {
    lappend problems "a missing netlist was counted"
} elseif {![string match "no netlist *" $message]} {
    lappend problems "unclear error: $message"
}
report fit_unit_ratio $problems

# FIXED CAPACITANCE
# fc proportional to 1/(cfix + code) with cfix = 7.1 LSB
set scale 1.96e8
set problems [near cfix [fit::fixed_capacitance [expr {$scale/7.1}] [expr {$scale/22.1}]] 7.1 1e-9]
if {![catch {fit::fixed_capacitance 8e6 25e6}]} {
    lappend problems "a code 15 above code 0 was accepted"
}
report fit_cfix $problems

# BAND MEASURE
set problems {}
if {[catch {fit::band [fit::read_gain_table [file join $case_dir fit_band.txt]]} band]} {
    lappend problems "measure failed: $band"
} else {
    lappend problems {*}[near flo [dict get $band flo] 10.5e6 1e-9]
    lappend problems {*}[near fhi [dict get $band fhi] 21e6 1e-9]
    lappend problems {*}[near fc [dict get $band fc] [expr {sqrt(10.5e6*21e6)}] 1e-9]
    lappend problems {*}[near centre_db [dict get $band centre_db] [expr {1.8 + 0.2*(sqrt(10.5*21) - 14)}] 1e-9]
}
report fit_band_table $problems

# The cascade of three known biquads on a fine grid against its closed form: the band
# edges lie where |H| is 1 dB below its peak.
set known [dict create f0_hz 15e6 q 1.2 gain 1.1 fz_hz 0]
set rows {}
for {set i 0} {$i <= 4000} {incr i} {
    set frequency [expr {1e6*pow(10, $i/2000.0)}]
    lassign [fit::response $known $frequency] re im
    lappend rows [list $frequency [expr {60*log10(hypot($re, $im))}]]
}
# with fz = 0 the biquad is a pure bandpass, so its edges sit at
# f0 (sqrt(1 + 1/(4 Q^2) k^2) -+ k/(2 Q)), k^2 = 10^0.1 - 1, and fc = f0
set problems {}
if {[catch {fit::band $rows} band]} {
    lappend problems "measure failed: $band"
} else {
    set k [expr {sqrt(pow(10, 0.1) - 1)}]
    set root_term [expr {sqrt(1 + $k*$k/(4*1.2*1.2))}]
    lappend problems {*}[near flo [dict get $band flo] [expr {15e6*($root_term - $k/2.4)}] 1e-5]
    lappend problems {*}[near fhi [dict get $band fhi] [expr {15e6*($root_term + $k/2.4)}] 1e-5]
    lappend problems {*}[near fc [dict get $band fc] 15e6 1e-5]
    lappend problems {*}[near centre_db [dict get $band centre_db] [expr {60*log10(1.1)}] 1e-5]
}
report fit_band_cascade $problems

# GARBLED TABLES
# Each read must stop with a message that names the fault.
proc refused {case read path what pattern} {
    set problems {}
    if {![catch {$read $path} message]} {
        lappend problems "$what was read"
    } elseif {![string match $pattern $message]} {
        lappend problems "unclear error: $message"
    }
    report $case $problems
}

refused fit_garbled fit::read_complex_table [file join $case_dir fit_garbled.txt] \
    "a garbled table" "*line 12: expected frequency, real and imaginary*"

set path [file join $scratch fit_nan.txt]
write_rows $path [lreplace [synthetic_rows [dict create f0_hz 15e6 q 1.2 gain 1.1 fz_hz 0]] 30 30 {3.0e6 nan 0.1}]
refused fit_nan fit::read_complex_table $path "a table with nan" "*line 31: 'nan' is not a number*"

refused fit_missing_table fit::read_gain_table [file join $scratch no_such_table.txt] \
    "a missing table" "no table *"

# PARAMETER FILE
set path [file join $scratch params.txt]
fit::write_parameters $path [dict create corner tt code 5 cfix 7.105 f0_hz 14.91e6 q 1.225 \
    gain -1.107 fz_hz 0.43e6 a3 -2.5 vcm 0.893 a3_loop -0.6 g4_ratio 0.8333 residual_db 0.01]
set handle [open $path]
set lines {}
foreach line [split [read $handle] \n] {
    if {$line ne "" && [string index $line 0] ne "#"} {
        lappend lines $line
    }
}
close $handle
set expected {{corner tt} {code 5} {cfix 7.105} {f0_hz 14910000} {q 1.225} {gain -1.107} {fz_hz 430000} {a3 -2.5} {vcm 0.893} {a3_loop -0.6} {g4_ratio 0.8333}}
set problems {}
if {$lines ne $expected} {
    lappend problems "wrote {$lines}"
}
if {![catch {fit::write_parameters [file join $scratch params_short.txt] [dict create corner tt code 5]}]} {
    lappend problems "a parameter set without cfix was written"
}
report fit_parameter_file $problems

finish
