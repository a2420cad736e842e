#!/usr/bin/env tclsh
# Builds the model bench in Icarus and checks the ashen model against known answers, with inputs in tests/cases/model_*.params.

# KNOWN MISSES, case name and reason
set known_misses {}

set root [file normalize [file join [file dirname [info script]] ..]]
set case_dir [file join $root tests cases]
set build_dir [file join $root build model]
set vvp_file [file join $build_dir ashen_tb.vvp]
set pi [expr {acos(-1.0)}]
set step 1e-9                  ;# STEP_S of the bench
set tolerance 1e-3             ;# q and gain
set f0_tolerance 1e-4          ;# the pre-warp puts the centre exactly, so a missing one shows
source [file join [file dirname [info script]] report.tcl]
source [file join $root benches include fit.tcl]

# PARAMETER FILES
proc read_params {name} {
    set handle [open [file join $::case_dir $name]]
    set params [dict create]
    foreach line [split [read $handle] \n] {
        regsub {#.*} $line {} line
        if {[llength $line] == 2} {
            dict set params {*}$line
        }
    }
    close $handle
    return $params
}

# w0 and wz of the stage at a code, in rad/s
proc tuned {params code} {
    set scale [expr {([dict get $params cfix] + [dict get $params code]) / ([dict get $params cfix] + $code)}]
    return [list [expr {2*$::pi*[dict get $params f0_hz]*$scale}] [expr {2*$::pi*[dict get $params fz_hz]*$scale}]]
}

# BENCH RUNS
# A run that does not finish, or finishes with a non-zero status, becomes an error.
proc bench {args} {
    set status [catch {exec timeout 120 vvp -n $::vvp_file {*}$args 2>@1} output]
    if {$status} {
        error "vvp $args failed: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

proc read_table {path columns} {
    set handle [open $path]
    set rows {}
    foreach line [split [string trim [read $handle]] \n] {
        if {[llength $line] != $columns} {
            close $handle
            error "unparsed line in [file tail $path]: $line"
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        error "[file tail $path] is empty"
    }
    return $rows
}

# COMPLEX ARITHMETIC
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc cadd {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}
proc cpow {z n} {
    set result {1.0 0.0}
    for {set i 0} {$i < $n} {incr i} {
        set result [cmul $result $z]
    }
    return $result
}
proc cconj {z} {
    return [list [lindex $z 0] [expr {-[lindex $z 1]}]]
}
proc cabs {z} {
    return [expr {hypot([lindex $z 0], [lindex $z 1])}]
}

# Response of one discrete stage at f. The bilinear map with the pre-warp at w0 gives
# exactly the analog response at k tan(w T / 2).
proc stage_response {params code f} {
    lassign [tuned $params $code] w0 wz
    set q [dict get $params q]
    set a [expr {[dict get $params gain]*$w0*$w0 / ($q*sqrt($w0*$w0 + $wz*$wz))}]
    set k [expr {$w0 / tan(0.5*$w0*$::step)}]
    set w [expr {$k*tan($::pi*$f*$::step)}]
    return [cdiv [list [expr {$a*$wz}] [expr {$a*$w}]] [list [expr {$w0*$w0 - $w*$w}] [expr {$w*$w0/$q}]]]
}

# SWEEP FIT
# The sweep is unwarped to the analog frequency W = k tan(w T / 2), at which the discrete
# response is exactly the analog one, and k follows from the fitted w0 (three passes
# converge because k depends on w0 only weakly). Removing the zero, G = H (jW) / (jW + wz)
# per stage, leaves a plain bandpass with
#   |1/G|^2 = p0 + p1 u^2 + p2 / u^2,  u = W / wref,
# which is linear in p, and w0, q and the gain follow exactly from p. The corrected phase
# of the cascade is 0 at w0 for a positive gain and 180 degrees for a negative one.
proc solve3 {m r} {
    set det [expr {
        [lindex $m 0 0]*([lindex $m 1 1]*[lindex $m 2 2] - [lindex $m 1 2]*[lindex $m 2 1])
      - [lindex $m 0 1]*([lindex $m 1 0]*[lindex $m 2 2] - [lindex $m 1 2]*[lindex $m 2 0])
      + [lindex $m 0 2]*([lindex $m 1 0]*[lindex $m 2 1] - [lindex $m 1 1]*[lindex $m 2 0])}]
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set mc $m
        for {set row 0} {$row < 3} {incr row} {
            lset mc $row $column [lindex $r $row]
        }
        lappend result [expr {
            ([lindex $mc 0 0]*([lindex $mc 1 1]*[lindex $mc 2 2] - [lindex $mc 1 2]*[lindex $mc 2 1])
           - [lindex $mc 0 1]*([lindex $mc 1 0]*[lindex $mc 2 2] - [lindex $mc 1 2]*[lindex $mc 2 0])
           + [lindex $mc 0 2]*([lindex $mc 1 0]*[lindex $mc 2 1] - [lindex $mc 1 1]*[lindex $mc 2 0])) / $det}]
    }
    return $result
}

proc fit_sweep {rows wz} {
    set k [expr {2.0/$::step}]
    set wref [expr {2*$::pi*sqrt([lindex $rows 0 0]*[lindex $rows end 0])}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set m {{0 0 0} {0 0 0} {0 0 0}}
        set r {0 0 0}
        foreach row $rows {
            lassign $row f gain_db
            set w [expr {$k*tan($::pi*$f*$::step)}]
            set u [expr {$w/$wref}]
            set g [expr {pow(10.0, $gain_db/60.0) * $w / hypot($w, $wz)}]
            set v [expr {1.0/($g*$g)}]
            set basis [list [expr {1.0/$v}] [expr {$u*$u/$v}] [expr {1.0/($u*$u*$v)}]]
            for {set i 0} {$i < 3} {incr i} {
                lset r $i [expr {[lindex $r $i] + [lindex $basis $i]}]
                for {set j 0} {$j < 3} {incr j} {
                    lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i]*[lindex $basis $j]}]
                }
            }
        }
        lassign [solve3 $m $r] p0 p1 p2
        set w0 [expr {$wref*sqrt(sqrt($p2/$p1))}]
        set a [expr {$wref/sqrt($p1)}]
        set q [expr {1.0/sqrt($p0*$a*$a/($w0*$w0) + 2.0)}]
        set k [expr {$w0/tan(0.5*$w0*$::step)}]
    }
    set gain [expr {$a*$q*hypot($w0, $wz)/($w0*$w0)}]

    # residual of the fit and the corrected phase at w0
    set residual 0.0
    set previous {}
    set phase_at_w0 {}
    foreach row $rows {
        lassign $row f gain_db phase_deg
        set w [expr {$k*tan($::pi*$f*$::step)}]
        set u [expr {$w/$wref}]
        set g [expr {pow(10.0, $gain_db/60.0) * $w / hypot($w, $wz)}]
        set error [expr {abs(sqrt(($p0 + $p1*$u*$u + $p2/($u*$u))*$g*$g) - 1.0)}]
        if {$error > $residual} {
            set residual $error
        }
        set corrected [expr {$phase_deg + 3.0*(90.0 - atan2($w, $wz)*180.0/$::pi)}]
        if {[llength $previous] && [lindex $previous 0] <= $w0 && $w > $w0} {
            lassign $previous w_low phase_low
            set step_deg [expr {fmod($corrected - $phase_low + 540.0, 360.0) - 180.0}]
            set phase_at_w0 [expr {$phase_low + $step_deg*($w0 - $w_low)/($w - $w_low)}]
        }
        set previous [list $w $corrected]
    }
    if {$phase_at_w0 eq {}} {
        error "the sweep does not cross the fitted f0"
    }
    set phase_at_w0 [expr {fmod($phase_at_w0 + 540.0, 360.0) - 180.0}]
    return [dict create f0 [expr {$w0/(2*$::pi)}] q $q gain $gain residual $residual phase $phase_at_w0]
}

proc relative {value expected} {
    return [expr {abs($value/$expected - 1.0)}]
}

# Sweeps around f0 at a code and compares the fit with the file.
proc check_sweep {name code} {
    set params [read_params $name]
    lassign [tuned $params $code] w0 wz
    set f0 [expr {$w0/(2*$::pi)}]
    set out [file join $::build_dir [file rootname $name]_code$code.sweep]
    bench +params=[file join $::case_dir $name] +out=$out +mode=sweep +code=$code \
        +fstart=[expr {$f0/3}] +fstop=[expr {$f0*3}] +ppd=100
    set fit [fit_sweep [read_table $out 3] $wz]

    set problems {}
    if {[relative [dict get $fit f0] $f0] > $::f0_tolerance} {
        lappend problems [format "f0 %.6g Hz, expected %.6g Hz" [dict get $fit f0] $f0]
    }
    if {[relative [dict get $fit q] [dict get $params q]] > $::tolerance} {
        lappend problems [format "q %.6g, expected %.6g" [dict get $fit q] [dict get $params q]]
    }
    if {[relative [dict get $fit gain] [expr {abs([dict get $params gain])}]] > $::tolerance} {
        lappend problems [format "|gain| %.6g, expected %.6g" [dict get $fit gain] [expr {abs([dict get $params gain])}]]
    }
    if {[dict get $fit residual] > 1e-4} {
        lappend problems [format "response departs from a bandpass with the zero at fz by %.2g" [dict get $fit residual]]
    }
    set expected_phase [expr {[dict get $params gain] > 0 ? 0.0 : 180.0}]
    set phase_error [expr {abs(fmod([dict get $fit phase] - $expected_phase + 540.0, 360.0) - 180.0)}]
    if {$phase_error > 1.0} {
        lappend problems [format "phase at f0 %.2f deg with the zero removed, expected %.0f deg" [dict get $fit phase] $expected_phase]
    }
    set note [format "code %d: f0 %.7g Hz, q %.7g, gain %.7g, phase %.3f deg" $code \
        [dict get $fit f0] [dict get $fit q] [dict get $fit gain] [dict get $fit phase]]
    return [list $problems $note [dict get $fit f0]]
}

# CASES
proc case_known {} {
    return [lrange [check_sweep model_known.params 5] 0 1]
}

proc case_inverted {} {
    return [lrange [check_sweep model_inverted.params 9] 0 1]
}

# f0 at codes 0 and 15 against the scaling from the code of the fit
proc case_code {} {
    set params [read_params model_code.params]
    set cfix [dict get $params cfix]
    set problems {}
    foreach code {0 15} {
        lassign [check_sweep model_code.params $code] found note f0($code)
        lappend problems {*}$found
    }
    set ratio [expr {$f0(0)/$f0(15)}]
    set expected [expr {($cfix + 15)/$cfix}]
    if {[relative $ratio $expected] > $::f0_tolerance} {
        lappend problems [format "f0 ratio of codes 0 and 15 is %.6f, expected %.6f" $ratio $expected]
    }
    return [list $problems [format "f0 %.6g Hz at code 0 and %.6g Hz at code 15, ratio %.6f, expected %.6f" \
        $f0(0) $f0(15) $ratio $expected]]
}

# One tone, then two, against the first-order cubic through the three stages: the stage
# k output carries a3/4 U^3 at 3f (3 a3/4 U1^2 conj(U2) at 2f1 - f2), with U the tone
# phasor at the stage k input, and passes it on through the stages after it.
proc tone_table {name tag args} {
    set out [file join $::build_dir [file rootname $name]_$tag.tones]
    bench +params=[file join $::case_dir $name] +out=$out +mode=tones +tsettle=1e-6 +tmeas=2e-6 {*}$args
    set table [dict create]
    foreach row [read_table $out 4] {
        dict set table [lindex $row 0] [lindex $row 2]
        dict set table [lindex $row 0]_phase [lindex $row 3]
    }
    return $table
}

proc product_level {params code inputs f_product kind} {
    # inputs: list of {frequency amplitude}; kind 3 is 3f1, kind 2 is 2f1 - f2
    set a3 [dict get $params a3]
    lassign [lindex $inputs 0] f1 a1
    set h1 [stage_response $params $code $f1]
    set hp [stage_response $params $code $f_product]
    set total {0.0 0.0}
    for {set stage 0} {$stage < 3} {incr stage} {
        set u1 [cmul [list $a1 0.0] [cpow $h1 $stage]]
        if {$kind == 3} {
            set made [cmul [list [expr {$a3/4.0}] 0.0] [cpow $u1 3]]
        } else {
            lassign [lindex $inputs 1] f2 a2
            set u2 [cmul [list $a2 0.0] [cpow [stage_response $params $code $f2] $stage]]
            set made [cmul [list [expr {3.0*$a3/4.0}] 0.0] [cmul [cpow $u1 2] [cconj $u2]]]
        }
        set total [cadd $total [cmul $made [cpow $hp [expr {3 - $stage}]]]]
    }
    return [cabs $total]
}

proc db {ratio} {
    return [expr {20.0*log10($ratio)}]
}

# One stage with a cubic on its loop cells alone, against the describing function of
# the cells: a cell driven by the phasor X passes X (1 + 3 a3_loop |X|^2 / 4). The node
# equations are solved by iteration at the analog frequency W = k tan(w T / 2), where the
# trapezoidal step is exact for the linear part, and the third harmonic is left out.
proc describing_response {params code f amplitude} {
    lassign [tuned $params $code] w0 wz
    set q [dict get $params q]
    set a3 [dict get $params a3_loop]
    set a [expr {[dict get $params gain]*$w0*$w0 / ($q*sqrt($w0*$w0 + $wz*$wz))}]
    set damping [expr {$w0/$q - $wz}]
    set loop [expr {sqrt($w0*$w0 - $damping*$wz)}]
    set g4 [expr {min([dict get $params g4_ratio]*abs($a), $damping)}]
    set loss [expr {$damping - $g4}]
    set k [expr {$w0 / tan(0.5*$w0*$::step)}]
    set w [expr {$k*tan($::pi*$f*$::step)}]
    set u [list [expr {$a*$amplitude}] 0.0]
    set v1 [cmul [list $amplitude 0.0] [stage_response $params $code $f]]
    for {set pass 0} {$pass < 200} {incr pass} {
        set e1 [expr {1.0 + 0.75*$a3*[cabs $v1]**2}]
        set v2 [cdiv [cmul [list [expr {$loop*$e1}] 0.0] $v1] [list $wz $w]]
        set e2 [expr {1.0 + 0.75*$a3*[cabs $v2]**2}]
        set v1 [cdiv [cadd $u [cmul [list [expr {-$loop*$e2}] 0.0] $v2]] [list [expr {$g4*$e1 + $loss}] $w]]
    }
    return $v1
}

proc case_tones_loop {} {
    set params [read_params model_loop.params]
    set f [dict get $params f0_hz]
    set table [tone_table model_loop.params loop +stages=1 +f1=$f +a1=0.1]
    set linear [cmul {0.1 0.0} [stage_response $params [dict get $params code] $f]]
    set expected [describing_response $params [dict get $params code] $f 0.1]
    set problems {}
    set magnitude [db [expr {[dict get $table fund1]/[cabs $expected]}]]
    set phase_expected [expr {atan2([lindex $expected 1], [lindex $expected 0])*180.0/$::pi}]
    set phase_linear [expr {atan2([lindex $linear 1], [lindex $linear 0])*180.0/$::pi}]
    set phase_error [expr {[dict get $table fund1_phase] - $phase_expected}]
    set phase_error [expr {$phase_error - 360.0*round($phase_error/360.0)}]
    if {abs($magnitude) > 0.05} {
        lappend problems [format "fund1 %.3f dB from the describing function" $magnitude]
    }
    if {abs($phase_error) > 0.3} {
        lappend problems [format "fund1 phase %.2f deg from the describing function" $phase_error]
    }
    # the loop cubic must move the phase well beyond the tolerance, or the case sees nothing
    set shift [expr {$phase_expected - $phase_linear}]
    if {abs($shift) < 1.5} {
        lappend problems [format "the loop cubic moves the phase by only %.2f deg" $shift]
    }
    return [list $problems [format "phase shift %.2f deg, error %.3f dB and %.3f deg" $shift $magnitude $phase_error]]
}

proc case_tones_linear {} {
    set params [read_params model_known.params]
    set table [tone_table model_known.params one +f1=1.5e7 +a1=0.1]
    set problems {}
    foreach name {fund1 hd3} {
        if {![dict exists $table $name]} {
            return [list [list "$name not written"] {}]
        }
    }
    set hd3 [db [expr {max([dict get $table hd3], 1e-300)/[dict get $table fund1]}]]
    if {$hd3 > -120.0} {
        lappend problems [format "hd3 %.1f dBc with a3 = 0" $hd3]
    }
    set expected [expr {0.1*pow([cabs [stage_response $params 5 1.5e7]], 3)}]
    if {abs([db [expr {[dict get $table fund1]/$expected}]]) > 0.01} {
        lappend problems [format "fund1 %.6g V, expected %.6g V" [dict get $table fund1] $expected]
    }
    return [list $problems [format "hd3 %.1f dBc" $hd3]]
}

proc case_tones_cubic {} {
    set params [read_params model_tones.params]
    set problems {}
    set notes {}

    set table [tone_table model_tones.params one +f1=1.5e7 +a1=0.02]
    set fund [expr {0.02*pow([cabs [stage_response $params 5 1.5e7]], 3)}]
    set hd3 [product_level $params 5 {{1.5e7 0.02}} 4.5e7 3]
    foreach {name expected} [list fund1 $fund hd3 $hd3] {
        if {![dict exists $table $name]} {
            lappend problems "$name not written"
            continue
        }
        set error [db [expr {[dict get $table $name]/$expected}]]
        if {abs($error) > 0.1} {
            lappend problems [format "%s %.6g V, expected %.6g V (%.3f dB)" $name [dict get $table $name] $expected $error]
        }
    }
    if {[llength $problems] == 0} {
        set found [db [expr {[dict get $table hd3]/[dict get $table fund1]}]]
        set expected [db [expr {$hd3/$fund}]]
        lappend notes [format "hd3 %.3f dBc, off by %.4f dB" $found [expr {$found - $expected}]]
    }

    set table [tone_table model_tones.params two +f1=1.4e7 +a1=0.02 +f2=1.6e7 +a2=0.02]
    set tones {{1.4e7 0.02} {1.6e7 0.02}}
    set low [product_level $params 5 $tones 1.2e7 2]
    set high [product_level $params 5 [lreverse $tones] 1.8e7 2]
    foreach {name expected} [list im3_low $low im3_high $high] {
        if {![dict exists $table $name]} {
            lappend problems "$name not written"
            continue
        }
        set error [db [expr {[dict get $table $name]/$expected}]]
        if {abs($error) > 0.1} {
            lappend problems [format "%s %.6g V, expected %.6g V (%.3f dB)" $name [dict get $table $name] $expected $error]
        } else {
            lappend notes [format "%s off by %.4f dB" $name $error]
        }
    }
    foreach name {fund1 fund2 hd3} {
        if {![dict exists $table $name]} {
            lappend problems "$name not written in the two-tone run"
        }
    }
    return [list $problems [join $notes {, }]]
}

# The three-drive fit of the model bench, with the model's own first stage as the biquad:
# drives of 20, 40 and 70 mV peak at known cubics must give back both coefficients, and
# the square law must hold there.
proc stage_gains {name amplitudes point} {
    set params [dict merge [read_params $name] [dict create a3 [lindex $point 0] a3_loop [lindex $point 1]]]
    set path [file join $::build_dir cubic_stage.params]
    set handle [open $path w]
    dict for {key value} $params {
        puts $handle "$key $value"
    }
    close $handle
    set gains {}
    foreach amplitude $amplitudes {
        set out [file join $::build_dir cubic_stage.tones]
        bench +params=$path +out=$out +mode=tones +stages=1 +f1=1.5e7 +a1=$amplitude +tsettle=0.6e-6 +tmeas=0.4e-6
        set table [dict create]
        foreach row [read_table $out 4] {
            dict set table [lindex $row 0] [lrange $row 2 3]
        }
        lassign [dict get $table fund1] level phase
        lappend gains [list [expr {$level/$amplitude*cos($phase*$::pi/180)}] [expr {$level/$amplitude*sin($phase*$::pi/180)}]]
    }
    return $gains
}

proc case_cubic_fit {} {
    set params [read_params model_cubic.params]
    set known [list [dict get $params a3] [dict get $params a3_loop]]
    set amplitudes {0.02 0.04 0.07}
    set drives [lmap amplitude $amplitudes gain [stage_gains model_cubic.params $amplitudes $known] {list $amplitude $gain}]
    set cubic [fit::cubic $drives [list stage_gains model_cubic.params]]
    set problems {}
    foreach key {a3 a3_loop} expected $known {
        if {[relative [dict get $cubic $key] $expected] > 1e-3} {
            lappend problems [format "%s %.5f, expected %.5f" $key [dict get $cubic $key] $expected]
        }
    }
    if {[dict get $cubic residual_db] > 1e-4 || [dict get $cubic residual_deg] > 1e-3} {
        lappend problems [format "residual %.2g dB and %.2g deg on the model's own drives" \
            [dict get $cubic residual_db] [dict get $cubic residual_deg]]
    }
    return [list $problems [format "a3 %.5f, a3_loop %.5f, square law within %.2f%%" \
        [dict get $cubic a3] [dict get $cubic a3_loop] [expr {100*[dict get $cubic departure]}]]]
}

# held at vcm in power-down, then the same samples as a run from time zero
proc case_pd {} {
    set params [read_params model_code.params]
    set vcm [dict get $params vcm]
    set held [file join $::build_dir model_pd_held.txt]
    set fresh [file join $::build_dir model_pd_fresh.txt]
    bench +params=[file join $::case_dir model_code.params] +out=$held +pdtest
    bench +params=[file join $::case_dir model_code.params] +out=$fresh +pdtest +fresh

    set problems {}
    set counts [dict create busy 0 pd 0 run 0]
    set swing 0.0
    set off_vcm 0.0
    set after {}
    foreach row [read_table $held 4] {
        lassign $row phase n outp outn
        dict incr counts $phase
        switch -- $phase {
            busy {set swing [expr {max($swing, abs($outp - $outn))}]}
            pd {set off_vcm [expr {max($off_vcm, abs($outp - $vcm), abs($outn - $vcm))}]}
            run {lappend after [list $outp $outn]}
        }
    }
    set before {}
    foreach row [read_table $fresh 4] {
        if {[lindex $row 0] ne "run"} {
            lappend problems "fresh run wrote a [lindex $row 0] line"
            break
        }
        lappend before [lrange $row 2 3]
    }
    if {[dict get $counts busy] == 0 || [dict get $counts pd] == 0 || [dict get $counts run] == 0} {
        lappend problems "missing phases: $counts"
    }
    if {$swing < 1e-3} {
        lappend problems [format "output swing %.3g V before power-down, the filter was not running" $swing]
    }
    if {$off_vcm > 1e-12} {
        lappend problems [format "output %.3g V away from vcm in power-down" $off_vcm]
    }
    if {[llength $after] != [llength $before]} {
        lappend problems "[llength $after] samples after release, [llength $before] from time zero"
    }
    set mismatch 0
    foreach a $after b $before {
        if {$a ne $b} {
            incr mismatch
        }
    }
    if {$mismatch} {
        lappend problems "$mismatch of [llength $after] samples after release differ from a fresh start"
    }
    return [list $problems [format "%d samples held at vcm, %d after release equal to a fresh start" \
        [dict get $counts pd] [expr {[llength $after] - $mismatch}]]]
}

# Each broken file must stop the run with a non-zero status and a message that names the
# file and the key.
proc expect_stop {file key} {
    set path [file join $::case_dir $file]
    set out [file join $::build_dir stop.txt]
    set status [catch {exec timeout 60 vvp -n $::vvp_file +params=$path +out=$out +mode=sweep \
        +fstart=1e7 +fstop=1e7 +ppd=1 2>@1} output]
    set problems {}
    if {!$status} {
        lappend problems "the run did not stop"
    } elseif {[regexp {timed out|couldn't execute} $output]} {
        lappend problems "vvp did not run: $output"
    }
    if {[string first $path $output] < 0} {
        lappend problems "message does not name $file"
    }
    if {$key ne {} && [string first '$key' $output] < 0} {
        lappend problems "message does not name the key $key"
    }
    set message [lindex [lsearch -all -inline [split $output \n] *ashen:*] 0]
    return [list $problems [string trim $message]]
}

proc case_missing_file {} {
    return [expect_stop model_no_such_file.params {}]
}
proc case_missing_key {} {
    return [expect_stop model_missing_key.params q]
}
proc case_unknown_key {} {
    return [expect_stop model_unknown_key.params gian]
}
proc case_garbled_value {} {
    return [expect_stop model_garbled_value.params f0_hz]
}
proc case_nonphysical {} {
    return [expect_stop model_nonphysical.params q]
}

# BUILD
file mkdir $build_dir
set sources [lmap name {ashen_tb ashen ashen_biquad} {file join $root model $name.sv}]
if {[catch {exec iverilog -g2012 -o $vvp_file {*}$sources 2>@1} output]} {
    puts "FAIL build: $output"
    puts "0 passed, 1 failed"
    exit 1
}

# RUN
set cases {
    model_known case_known
    model_inverted case_inverted
    model_code case_code
    model_tones_linear case_tones_linear
    model_tones_cubic case_tones_cubic
    model_tones_loop case_tones_loop
    model_cubic_fit case_cubic_fit
    model_pd case_pd
    model_missing_file case_missing_file
    model_missing_key case_missing_key
    model_unknown_key case_unknown_key
    model_garbled_value case_garbled_value
    model_nonphysical case_nonphysical
}
foreach {case command} $cases {
    set start [clock milliseconds]
    if {[catch {$command} result]} {
        set problems [list "error: $result"]
        set note {}
    } else {
        lassign $result problems note
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start)/1000.0}]]
    report $case $problems "($seconds s) $note"
}

finish
