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

# LEAST SQUARES
# A mildly nonlinear pair with a known root, three values of two unknowns with a known
# least-squares point, and a map that has no inverse.
proc known_pair {point} {
    lassign $point x y
    return [list [expr {$x + 2*$y + 0.1*$x*$x}] [expr {3*$x - $y + 0.05*$y*$y*$y}]]
}
set problems {}
if {[catch {fit::least_squares2 known_pair [known_pair {-0.7 1.3}] {0 0} {1e-6 1e-6} {10 10} {1e-12 1e-12}} found]} {
    lappend problems "solver failed: $found"
} else {
    lassign $found point
    lappend problems {*}[near x [lindex $point 0] -0.7 1e-6] {*}[near y [lindex $point 1] 1.3 1e-6]
}

# (x - 1)^2 + (y - 2)^2 + (x + y - 4)^2 is least at x = 4/3, y = 7/3
proc sum_triple {point} {
    lassign $point x y
    return [list $x $y [expr {$x + $y}]]
}
if {[catch {fit::least_squares2 sum_triple {1 2 4} {0 0} {1e-3 1e-3} {10 10} {1e-12 1e-12}} found]} {
    lappend problems "overdetermined fit failed: $found"
} else {
    lassign $found point values
    lappend problems {*}[near x [lindex $point 0] [expr {4/3.0}] 1e-9] {*}[near y [lindex $point 1] [expr {7/3.0}] 1e-9]
    lappend problems {*}[near "x + y" [lindex $values 2] [expr {11/3.0}] 1e-9]
}

proc flat_pair {point} {
    lassign $point x y
    return [list [expr {$x + $y}] [expr {2*($x + $y)}]]
}
if {![catch {fit::least_squares2 flat_pair {1 3} {0 0} {1e-3 1e-3} {10 10} {1e-9 1e-9}}]} {
    lappend problems "a singular map was solved"
}
if {![catch {fit::least_squares2 flat_pair {1} {0 0} {1e-3 1e-3} {10 10} {1e-9 1e-9}}]} {
    lappend problems "a single target value was accepted"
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
if {[catch {fit::least_squares2 walled_pair {1 0.5} {0.2 0} {1e-6 1e-6} {2 2} {1e-10 1e-10} 40} found]} {
    lappend problems "walled map: $found"
} else {
    lassign $found point
    lappend problems {*}[near "walled x" [lindex $point 0] 1.0 1e-6] {*}[near "walled y" [lindex $point 1] 0.5 1e-6]
}

# Full Gauss-Newton steps on atan(x) from 1.5 overshoot and grow, so only a step that is
# halved until the sum of squares falls reaches the root at 0.
proc arctan_pair {point} {
    lassign $point x y
    return [list [expr {atan($x)}] $y]
}
if {[catch {fit::least_squares2 arctan_pair {0 0.5} {1.5 0} {1e-7 1e-7} {10 10} {1e-10 1e-10} 40} found]} {
    lappend problems "arctan map: $found"
} else {
    lassign $found point
    if {abs([lindex $point 0]) > 1e-8} {
        lappend problems "arctan x = [lindex $point 0], expected 0"
    }
    lappend problems {*}[near "arctan y" [lindex $point 1] 0.5 1e-8]
}
report fit_least_squares $problems

# SQUARE LAW OF THREE DRIVES
# Gains G0 (1 + c X^2 + d X^4) at 20, 50 and 100 mV peak. With d = 0 the changes against
# 20 mV are c (X^2 - X0^2)/(1 + c X0^2) exactly, and the slopes of the two larger drives
# depart from each other by |d| (X3^2 - X2^2)/|c + d (X2^2 + X0^2)|.
proc complex_gain_at {gain0 c d amplitude} {
    lassign $c cr ci
    lassign $d dr di
    set x2 [expr {$amplitude*$amplitude}]
    set factor [list [expr {1.0 + $cr*$x2 + $dr*$x2*$x2}] [expr {$ci*$x2 + $di*$x2*$x2}]]
    lassign $gain0 gr gi
    lassign $factor fr fi
    return [list [expr {$gr*$fr - $gi*$fi}] [expr {$gr*$fi + $gi*$fr}]]
}
proc synthetic_drives {c d {amplitudes {0.02 0.05 0.1}}} {
    return [lmap amplitude $amplitudes {list $amplitude [complex_gain_at {1.1 -0.3} $c $d $amplitude]}]
}
set slope {-1.2 -4.5}
set problems {}
if {[catch {fit::square_law [synthetic_drives $slope {0 0}]} law]} {
    lappend problems "a true square law was refused: $law"
} else {
    set x0 0.0004
    lassign $slope cr ci
    set scale [expr {(1 + $cr*$x0)**2 + ($ci*$x0)**2}]
    foreach amplitude {0.05 0.1} change [dict get $law changes] {
        set span [expr {$amplitude**2 - $x0}]
        # c span / (1 + c x0)
        set expected_re [expr {$span*($cr*(1 + $cr*$x0) + $ci*$ci*$x0)/$scale}]
        set expected_im [expr {$span*($ci*(1 + $cr*$x0) - $cr*$ci*$x0)/$scale}]
        lappend problems {*}[near "change re at $amplitude V" [lindex $change 0] $expected_re 1e-9]
        lappend problems {*}[near "change im at $amplitude V" [lindex $change 1] $expected_im 1e-9]
    }
    if {[dict get $law departure] > 1e-9} {
        lappend problems "departure [dict get $law departure] on a true square law"
    }
    if {[dict get $law amplitudes] ne {0.02 0.05 0.1}} {
        lappend problems "amplitudes [dict get $law amplitudes]"
    }
}
# the same drives in the other order
if {[catch {fit::square_law [lreverse [synthetic_drives $slope {0 0}]]} reversed]} {
    lappend problems "reversed drives were refused: $reversed"
} elseif {[info exists law] && [dict exists $law changes] && [dict get $reversed changes] ne [dict get $law changes]} {
    lappend problems "reversed drives gave [dict get $reversed changes]"
}
report fit_square_law_known $problems

# d chosen for departures of 15% and 25% about the 20% bound
proc quartic_for {departure slope} {
    # |d| (X3^2 - X2^2) = departure |c + d (X2^2 + X0^2)| with d = k c, k real
    set k [expr {$departure/((0.01 - 0.0025) - $departure*(0.0025 + 0.0004))}]
    return [lmap part $slope {expr {$k*$part}}]
}
set problems {}
if {[catch {fit::square_law [synthetic_drives $slope [quartic_for 0.15 $slope]]} law]} {
    lappend problems "a 15% departure was refused: $law"
} else {
    lappend problems {*}[near departure [dict get $law departure] 0.15 1e-9]
}
if {![catch {fit::square_law [synthetic_drives $slope [quartic_for 0.25 $slope]]} message]} {
    lappend problems "a 25% departure was accepted"
} elseif {![string match "*departs from the square of the drive by 25.0%*" $message]} {
    lappend problems "unclear error: $message"
}
report fit_square_law_bound $problems

# A drive read as peak to peak instead of peak, and the gains of two drives swapped.
set problems {}
set drives [synthetic_drives $slope {0 0}]
set doubled [lreplace $drives 2 2 [list 0.2 [lindex $drives 2 1]]]
if {![catch {fit::square_law $doubled} message]} {
    lappend problems "a drive at twice its amplitude was accepted"
} elseif {![string match "*departs from the square*" $message]} {
    lappend problems "unclear error: $message"
}
set swapped [list [lindex $drives 0] [list 0.05 [lindex $drives 2 1]] [list 0.1 [lindex $drives 1 1]]]
if {![catch {fit::square_law $swapped} message]} {
    lappend problems "swapped gains were accepted"
}
report fit_square_law_factor_two $problems

# Garbled drive lists must stop with a message.
set problems {}
foreach {what drives pattern} [list \
    "two drives" [lrange [synthetic_drives $slope {0 0}] 0 1] "*needs three drives*" \
    "a nan" [lreplace [synthetic_drives $slope {0 0}] 1 1 {0.05 {nan 0.1}}] "*'nan' is not a number*" \
    "a gain without its imaginary part" [lreplace [synthetic_drives $slope {0 0}] 1 1 {0.05 1.1}] "*is not {amplitude {re im}}*" \
    "a zero drive" [lreplace [synthetic_drives $slope {0 0}] 0 0 {0 {1.1 -0.3}}] "*is not positive*" \
    "equal drives" [synthetic_drives $slope {0 0} {0.02 0.05 0.05}] "*too close*" \
    "a dead biquad" [lreplace [synthetic_drives $slope {0 0}] 0 0 {0.02 {0 0}}] "*non-zero gains*"] {
    if {![catch {fit::square_law $drives} message]} {
        lappend problems "$what was accepted"
    } elseif {![string match $pattern $message]} {
        lappend problems "$what: unclear error: $message"
    }
}
report fit_square_law_garbled $problems

# CUBICS OF ONE STAGE
# A stand-in stage whose gain falls with the input cubic and whose loop cubic moves its
# phase: G = G0 (1 + 3/4 a3 X^2)/(1 + 3/4 a3_loop X^2 p). The biquad's drives come from
# the same stage with known coefficients, which the fit must give back.
proc standin_stage {amplitudes point} {
    lassign $point a3 a3_loop
    set p {0.2 0.9}
    set gains {}
    foreach amplitude $amplitudes {
        set x2 [expr {0.75*$amplitude*$amplitude}]
        set nr [expr {1.1*(1.0 + $a3*$x2)}]
        set ni [expr {-0.3*(1.0 + $a3*$x2)}]
        set dr [expr {1.0 + $a3_loop*$x2*[lindex $p 0]}]
        set di [expr {$a3_loop*$x2*[lindex $p 1]}]
        set norm [expr {$dr*$dr + $di*$di}]
        lappend gains [list [expr {($nr*$dr + $ni*$di)/$norm}] [expr {($ni*$dr - $nr*$di)/$norm}]]
    }
    return $gains
}
proc standin_drives {point amplitudes} {
    return [lmap amplitude $amplitudes gain [standin_stage $amplitudes $point] {list $amplitude $gain}]
}
set problems {}
set detail {}
set known {-7.13 -8.57}
if {[catch {fit::cubic [standin_drives $known {0.1 0.02 0.06}] standin_stage} cubic]} {
    lappend problems "fit failed: $cubic"
} else {
    lappend problems {*}[near a3 [dict get $cubic a3] -7.13 1e-5] {*}[near a3_loop [dict get $cubic a3_loop] -8.57 1e-5]
    if {[dict get $cubic residual_db] > 1e-6 || [dict get $cubic residual_deg] > 1e-5} {
        lappend problems "residual [dict get $cubic residual_db] dB and [dict get $cubic residual_deg] deg on exact data"
    }
    set detail "a3 [dict get $cubic a3], a3_loop [dict get $cubic a3_loop]"
}
report fit_cubic_known $problems $detail

# A stage whose changes against the smallest drive are linear in both coefficients,
# (X^2 - X0^2)(a3 u + a3_loop v). Drives from it at known coefficients, less e2 at the
# middle drive and plus e3 at the large one, with (e2, e3) = z (X3^2 - X0^2, X2^2 - X0^2),
# lie off the stage by a vector normal to both columns of its Jacobian: the least-squares
# point is the known one, and the residual is that of e alone.
proc linear_stage {amplitudes point} {
    lassign $point a3 a3_loop
    set x0 [expr {[lindex [lsort -real $amplitudes] 0]**2}]
    set gains {}
    foreach amplitude $amplitudes {
        set span [expr {$amplitude**2 - $x0}]
        lappend gains [complex_gain_at {1.1 -0.3} [list [expr {$span*(0.3*$a3 - 0.1*$a3_loop)/$amplitude**2}] \
            [expr {$span*(0.05*$a3 + 0.9*$a3_loop)/$amplitude**2}]] {0 0} $amplitude]
    }
    return $gains
}
set amplitudes {0.02 0.04 0.07}
set z {0.1 -0.15}
set problems {}
set drives {}
set expected_db 0.0
set expected_deg 0.0
foreach amplitude $amplitudes gain [linear_stage $amplitudes $known] sign {0 -1 1} other {0 0.07 0.04} {
    set change [fit::relative_change $gain [lindex [linear_stage $amplitudes $known] 0]]
    set shift [expr {$sign == 0 ? 0.0 : $sign*($other**2 - 0.0004)}]
    set moved [lmap part $change offset $z {expr {$part + $shift*$offset}}]
    lappend drives [list $amplitude [complex_gain_at {1.1 -0.3} [list [expr {[lindex $moved 0]/$amplitude**2}] \
        [expr {[lindex $moved 1]/$amplitude**2}]] {0 0} $amplitude]]
    if {$sign != 0} {
        lassign [fit::gain_change [list [expr {1 + [lindex $change 0]}] [lindex $change 1]] \
            [list [expr {1 + [lindex $moved 0]}] [lindex $moved 1]]] miss_db miss_deg
        set expected_db [expr {max($expected_db, abs($miss_db))}]
        set expected_deg [expr {max($expected_deg, abs($miss_deg))}]
    }
}
if {[catch {fit::cubic $drives linear_stage} cubic]} {
    lappend problems "fit failed: $cubic"
} else {
    lappend problems {*}[near a3 [dict get $cubic a3] -7.13 1e-6] {*}[near a3_loop [dict get $cubic a3_loop] -8.57 1e-6]
    lappend problems {*}[near residual_db [dict get $cubic residual_db] $expected_db 1e-4]
    lappend problems {*}[near residual_deg [dict get $cubic residual_deg] $expected_deg 1e-4]
}
report fit_cubic_residual $problems [format "residual %.4f dB and %.3f deg" $expected_db $expected_deg]

# Drives recorded at twice their amplitude (peak to peak) give a quarter of each
# coefficient, which the known-answer bound must see.
set problems {}
set drives [lmap drive [standin_drives $known {0.02 0.06 0.1}] {list [expr {2*[lindex $drive 0]}] [lindex $drive 1]}]
if {[catch {fit::cubic $drives standin_stage} cubic]} {
    lappend problems "fit failed: $cubic"
} else {
    lappend problems {*}[near "a3 at double drive" [dict get $cubic a3] [expr {-7.13/4}] 1e-4]
    if {[llength [near a3 [dict get $cubic a3] -7.13 1e-5]] == 0} {
        lappend problems "the known-answer bound passes a3 = [dict get $cubic a3] against -7.13"
    }
}
report fit_cubic_factor_two $problems

# An extracted biquad that departs from the square law is not fitted.
set problems {}
set drives [synthetic_drives $slope [quartic_for 0.4 $slope]]
if {![catch {fit::cubic $drives standin_stage} message]} {
    lappend problems "a fit was made beyond the square law"
} elseif {![string match "*departs from the square*" $message]} {
    lappend problems "unclear error: $message"
}
proc broken_stage {amplitudes point} {
    return [lrange [standin_stage $amplitudes $point] 0 1]
}
if {![catch {fit::cubic [standin_drives $known {0.02 0.06 0.1}] broken_stage} message]} {
    lappend problems "a stage with two gains for three drives was fitted"
} elseif {![string match "*2 gains for three drives*" $message]} {
    lappend problems "unclear error: $message"
}
report fit_cubic_refused $problems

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
