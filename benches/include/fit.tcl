namespace eval fit {
    variable pi [expr {acos(-1.0)}]

    # Sane ranges of a fitted biquad, outside which the fit fails
    variable f0_range {5e6 50e6}
    variable q_range {0.3 10}
    variable gain_range {0.1 10}
    variable residual_bound_db 0.1

    # Largest departure of the gain change from the square of the drive
    variable square_law_bound 0.2
}

# TABLES

# A finite number. Tcl reads nan and inf as doubles, which no table may hold.
proc fit::is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs($text) < 1e300}} finite]} {
        return 0
    }
    return $finite
}

# Three numbers a line, frequency first and rising, with blank lines and # comments skipped
proc fit::read_table {path columns} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $number: expected $columns, got '$line'"
        }
        foreach field $fields {
            if {![fit::is_number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    fit::check_grid $path $rows
    return $rows
}

# ngspice wrdata of one complex vector
proc fit::read_complex_table {path} {
    return [fit::read_table $path "frequency, real and imaginary"]
}

# model sweep
proc fit::read_gain_table {path} {
    return [fit::read_table $path "frequency, gain and phase"]
}

proc fit::check_grid {path rows} {
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows, too few for a response"
    }
    set previous 0.0
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$frequency <= $previous} {
            error "$path: frequency $frequency is not above the one before it ($previous)"
        }
        set previous $frequency
    }
}

# Complex rows to {frequency gain_db}
proc fit::gain_db_rows {rows} {
    set result {}
    foreach row $rows {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "zero response at $frequency Hz"
        }
        lappend result [list $frequency [expr {20*log10($magnitude)}]]
    }
    return $result
}

# BAND MEASURE
# The definition of benches/include/trim.spi: peak, the -3 dB crossings nearest the peak on
# either side, fc = sqrt(flo fhi) and the gain at fc, each interpolated linearly in frequency.
proc fit::interpolate {x0 y0 x1 y1 x} {
    return [expr {$y0 + ($y1 - $y0)*($x - $x0)/double($x1 - $x0)}]
}

proc fit::band {rows} {
    set count [llength $rows]
    set peak_index 0
    set peak [lindex $rows 0 1]
    for {set i 1} {$i < $count} {incr i} {
        set value [lindex $rows $i 1]
        if {$value > $peak} {
            set peak $value
            set peak_index $i
        }
    }
    set level [expr {$peak - 3.0}]

    set flo ""
    for {set i $peak_index} {$i > 0} {incr i -1} {
        lassign [lindex $rows [expr {$i - 1}]] fa ya
        lassign [lindex $rows $i] fb yb
        if {($ya - $level)*($yb - $level) <= 0 && $ya != $yb} {
            set flo [fit::interpolate $ya $fa $yb $fb $level]
            break
        }
    }
    set fhi ""
    for {set i $peak_index} {$i < $count - 1} {incr i} {
        lassign [lindex $rows $i] fa ya
        lassign [lindex $rows [expr {$i + 1}]] fb yb
        if {($ya - $level)*($yb - $level) <= 0 && $ya != $yb} {
            set fhi [fit::interpolate $ya $fa $yb $fb $level]
            break
        }
    }
    if {$flo eq "" || $fhi eq ""} {
        error "no -3 dB crossing on both sides of the peak at [lindex $rows $peak_index 0] Hz"
    }

    set fc [expr {sqrt($flo*$fhi)}]
    set centre ""
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $rows $i] fa ya
        lassign [lindex $rows [expr {$i + 1}]] fb yb
        if {$fa <= $fc && $fc <= $fb} {
            set centre [fit::interpolate $fa $ya $fb $yb $fc]
            break
        }
    }
    return [dict create fpeak [lindex $rows $peak_index 0] peak_db $peak \
        flo $flo fhi $fhi fc $fc centre_db $centre]
}

# LINEAR ALGEBRA
# Solves the square system m x = v by Gaussian elimination with partial pivoting
proc fit::solve {m v} {
    set n [llength $v]
    for {set i 0} {$i < $n} {incr i} {
        lset m $i [concat [lindex $m $i] [lindex $v $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $m $row $column]) > abs([lindex $m $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $m $pivot $column] == 0} {
            error "singular normal equations"
        }
        set swap [lindex $m $column]
        lset m $column [lindex $m $pivot]
        lset m $pivot $swap
        set head [lindex $m $column]
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $m $row $column]/double([lindex $head $column])}]
            set line {}
            foreach a [lindex $m $row] b $head {
                lappend line [expr {$a - $factor*$b}]
            }
            lset m $row $line
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $m $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $m $row $k]*[lindex $x $k]}]
        }
        lset x $row [expr {$sum/double([lindex $m $row $row])}]
    }
    return $x
}

# BIQUAD
# H(s) = A (s + wz)/(s^2 + (w0/Q) s + w0^2) with A = gain w0^2/(Q sqrt(w0^2 + wz^2)), so
# |H(j w0)| = |gain| and the sign of gain is that of the transfer at the centre
proc fit::response {parameters frequency} {
    variable pi
    dict with parameters {}
    set w [expr {2*$pi*$frequency}]
    set w0 [expr {2*$pi*$f0_hz}]
    set wz [expr {2*$pi*$fz_hz}]
    set a [expr {$gain*$w0*$w0/($q*sqrt($w0*$w0 + $wz*$wz))}]
    # numerator A (jw + wz), denominator w0^2 - w^2 + j w w0/Q
    set nr [expr {$a*$wz}]
    set ni [expr {$a*$w}]
    set dr [expr {$w0*$w0 - $w*$w}]
    set di [expr {$w*$w0/$q}]
    set scale [expr {$dr*$dr + $di*$di}]
    return [list [expr {($nr*$dr + $ni*$di)/$scale}] [expr {($ni*$dr - $nr*$di)/$scale}]]
}

# Fits the biquad to complex rows over its own -3 dB band, the contiguous run of points
# around the peak within 3 dB of it, which holds the cascade's passband. Levy's linearised
# least squares gives the start, and Sanathanan-Koerner reweighting by the last denominator
# removes its bias towards high frequencies.
proc fit::biquad {rows {iterations 4}} {
    variable pi
    variable f0_range
    variable q_range
    variable gain_range
    variable residual_bound_db

    set magnitudes {}
    foreach row $rows {
        lassign $row frequency re im
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set peak_index 0
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $peak_index]} {
            set peak_index $i
        }
    }
    set peak_frequency [lindex $rows $peak_index 0]
    set floor [expr {[lindex $magnitudes $peak_index]/sqrt(2.0)}]
    set first $peak_index
    while {$first > 0 && [lindex $magnitudes [expr {$first - 1}]] >= $floor} {
        incr first -1
    }
    set last $peak_index
    while {$last < [llength $rows] - 1 && [lindex $magnitudes [expr {$last + 1}]] >= $floor} {
        incr last
    }
    if {$first == 0 || $last == [llength $rows] - 1} {
        error "the -3 dB band around the peak at $peak_frequency Hz runs off the table"
    }
    set band [lrange $rows $first $last]
    if {[llength $band] < 8} {
        error "only [llength $band] points within 3 dB of the peak at $peak_frequency Hz"
    }

    # Frequencies are normalised to the peak to keep the normal equations well conditioned.
    set reference [expr {2*$pi*$peak_frequency}]
    set weights [lrepeat [llength $band] 1.0]
    for {set pass 0} {$pass <= $iterations} {incr pass} {
        set normal [lrepeat 4 [lrepeat 4 0.0]]
        set right [lrepeat 4 0.0]
        foreach row $band weight $weights {
            lassign $row frequency hr hi
            set x [expr {2*$pi*$frequency/$reference}]
            # real and imaginary parts of H (s^2 + a1 s + a0) = b1 s + b0 in a1 a0 b1 b0
            set equations [list \
                [list [list [expr {-$hi*$x}] $hr 0.0 -1.0] [expr {$x*$x*$hr}]] \
                [list [list [expr {$hr*$x}] $hi [expr {-$x}] 0.0] [expr {$x*$x*$hi}]]]
            foreach equation $equations {
                lassign $equation coefficients target
                set w2 [expr {$weight*$weight}]
                for {set i 0} {$i < 4} {incr i} {
                    set ci [lindex $coefficients $i]
                    lset right $i [expr {[lindex $right $i] + $w2*$ci*$target}]
                    for {set k 0} {$k < 4} {incr k} {
                        lset normal $i $k [expr {[lindex $normal $i $k] + $w2*$ci*[lindex $coefficients $k]}]
                    }
                }
            }
        }
        lassign [fit::solve $normal $right] a1 a0 b1 b0

        set weights {}
        foreach row $band {
            set x [expr {2*$pi*[lindex $row 0]/$reference}]
            set dr [expr {$a0 - $x*$x}]
            set di [expr {$a1*$x}]
            set magnitude [expr {hypot($dr, $di)}]
            if {$magnitude <= 0} {
                error "fitted denominator vanishes at [lindex $row 0] Hz"
            }
            lappend weights [expr {1.0/$magnitude}]
        }
    }

    if {$a0 <= 0 || $a1 <= 0} {
        error "fitted denominator is unstable (a1 = $a1, a0 = $a0)"
    }
    if {$b1 == 0} {
        error "fitted numerator has no s term"
    }
    set w0 [expr {$reference*sqrt($a0)}]
    set q [expr {sqrt($a0)/$a1}]
    set wz [expr {$reference*$b0/$b1}]
    set a [expr {$reference*$b1}]
    set gain [expr {$a*$q*sqrt($w0*$w0 + $wz*$wz)/($w0*$w0)}]
    set result [dict create f0_hz [expr {$w0/(2*$pi)}] q $q gain $gain fz_hz [expr {$wz/(2*$pi)}]]

    # RESIDUAL
    set residual 0.0
    foreach row $band {
        lassign $row frequency hr hi
        lassign [fit::response $result $frequency] fr fi
        set deviation [expr {abs(20*log10(hypot($fr, $fi)/hypot($hr, $hi)))}]
        if {$deviation > $residual} {
            set residual $deviation
        }
    }
    dict set result residual_db $residual
    dict set result band [list [lindex $band 0 0] [lindex $band end 0]]

    # SANITY
    set f0 [dict get $result f0_hz]
    if {$f0 < [lindex $f0_range 0] || $f0 > [lindex $f0_range 1]} {
        error "fitted f0 [format %.4g $f0] Hz is outside $f0_range Hz"
    }
    if {$q < [lindex $q_range 0] || $q > [lindex $q_range 1]} {
        error "fitted Q [format %.4g $q] is outside $q_range"
    }
    if {abs($gain) < [lindex $gain_range 0] || abs($gain) > [lindex $gain_range 1]} {
        error "fitted centre gain [format %.4g $gain] is outside $gain_range in magnitude"
    }
    if {abs($wz) > $w0} {
        error "fitted zero [format %.4g [expr {$wz/(2*$pi)}]] Hz lies beyond f0"
    }
    if {$residual > $residual_bound_db} {
        error "fit misses the table by [format %.3f $residual] dB, more than $residual_bound_db dB"
    }
    return $result
}

# THIRD-ORDER COEFFICIENT
# The biquad's in-band distortion is referred to its input: y = H(x + a3 x^3). A tone of
# peak X in band comes out at |H(f)| X (1 + 3 a3 X^2/4), so a3 follows from the gain at X
# over the small-signal gain. One cubic does not give both the cell's compression and its
# third harmonic at 45 MHz, so a3 is taken from compression, the in-band effect that the
# model is run for.
# Complex gain, out over in, from the cosine and sine parts of each (x = c cos + s sin)
proc fit::complex_gain {out_cos out_sin in_cos in_sin} {
    set norm [expr {double($in_cos)*$in_cos + double($in_sin)*$in_sin}]
    if {$norm <= 0} {
        error "complex gain needs a drive"
    }
    # phasors c - j s, divided
    set re [expr {($out_cos*$in_cos + $out_sin*$in_sin)/$norm}]
    set im [expr {($out_cos*$in_sin - $out_sin*$in_cos)/$norm}]
    return [list $re $im]
}

# Change of a complex gain from a small to a large drive, in dB and degrees
proc fit::gain_change {large small} {
    lassign $large lr li
    lassign $small sr si
    if {hypot($sr, $si) <= 0 || hypot($lr, $li) <= 0} {
        error "gain change needs two non-zero gains"
    }
    set phase [expr {(atan2($li, $lr) - atan2($si, $sr))*180.0/$fit::pi}]
    set phase [expr {$phase - 360.0*round($phase/360.0)}]
    return [list [expr {20.0*log10(hypot($lr, $li)/hypot($sr, $si))}] $phase]
}

# Relative change of a complex gain against a reference, gain/reference - 1, as {re im}
proc fit::relative_change {gain reference} {
    lassign $gain gr gi
    lassign $reference rr ri
    set norm [expr {double($rr)*$rr + double($ri)*$ri}]
    if {$norm <= 0 || hypot($gr, $gi) <= 0} {
        error "relative change needs two non-zero gains"
    }
    return [list [expr {($gr*$rr + $gi*$ri)/$norm - 1.0}] [expr {($gi*$rr - $gr*$ri)/$norm}]]
}

# SQUARE LAW OF THREE DRIVES
# While a cubic cell compresses little, the biquad's complex gain at a drive of peak X is
# G0 (1 + c X^2), so the change against the smallest drive X0, G/G(X0) - 1, is
# c (X^2 - X0^2)/(1 + c X0^2): the same complex slope per V^2 at both larger drives.
# drives holds three {amplitude {re im}} in any order. The slopes of the two larger drives
# must agree within square_law_bound of the middle one's, or the drives reach beyond the
# cubic and the fit stops. Returns the amplitudes in rising order, the two changes and the
# departure of the slopes.
proc fit::square_law {drives} {
    variable square_law_bound
    if {[llength $drives] != 3} {
        error "the square law needs three drives, not [llength $drives]"
    }
    foreach drive $drives {
        if {[llength $drive] != 2 || [llength [lindex $drive 1]] != 2} {
            error "drive '$drive' is not {amplitude {re im}}"
        }
        foreach value [concat [lindex $drive 0] [lindex $drive 1]] {
            if {![fit::is_number $value]} {
                error "drive '$drive': '$value' is not a number"
            }
        }
        if {[lindex $drive 0] <= 0} {
            error "drive amplitude [lindex $drive 0] V is not positive"
        }
    }
    set drives [lsort -real -index 0 $drives]
    set amplitudes [lmap drive $drives {lindex $drive 0}]
    for {set i 1} {$i < 3} {incr i} {
        if {[lindex $amplitudes $i] < 1.2*[lindex $amplitudes [expr {$i - 1}]]} {
            error "drives of $amplitudes V are too close to tell a square law"
        }
    }

    lassign $drives reference
    set changes {}
    set slopes {}
    foreach drive [lrange $drives 1 2] {
        set change [fit::relative_change [lindex $drive 1] [lindex $reference 1]]
        set span [expr {[lindex $drive 0]**2 - [lindex $reference 0]**2}]
        lappend changes $change
        lappend slopes [lmap part $change {expr {$part/$span}}]
    }
    lassign $slopes middle large
    set size [expr {hypot([lindex $middle 0], [lindex $middle 1])}]
    if {$size <= 0} {
        error "the gain does not change between drives of $amplitudes V"
    }
    set departure [expr {hypot([lindex $large 0] - [lindex $middle 0], [lindex $large 1] - [lindex $middle 1])/$size}]
    if {$departure > $square_law_bound} {
        error [format "the gain change departs from the square of the drive by %.1f%% between %.4g and %.4g V peak, more than %.0f%%" \
            [expr {100*$departure}] [lindex $amplitudes 1] [lindex $amplitudes 2] [expr {100*$square_law_bound}]]
    }
    return [dict create amplitudes $amplitudes changes $changes departure $departure]
}

# LEAST SQUARES IN TWO UNKNOWNS
proc fit::sum_of_squares {values target} {
    set sum 0.0
    foreach value $values goal $target {
        set sum [expr {$sum + ($value - $goal)**2}]
    }
    return $sum
}

# Gauss-Newton with a forward-difference Jacobian. command takes {x1 x2} and returns as
# many values as target holds, at least two. steps are the differences, limits bound each
# component of a step, and the fit ends once a step moves each unknown by less than its
# tolerance. A step is halved while command fails at its end (a model that diverges there)
# or the sum of squares grows, up to six times. Returns {x y} with y = command(x).
proc fit::least_squares2 {command target start steps limits tolerances {iterations 12}} {
    if {[llength $target] < 2} {
        error "least squares needs at least two target values"
    }
    set x $start
    set y [{*}$command $x]
    if {[llength $y] != [llength $target]} {
        error "the command returned [llength $y] values for [llength $target] targets"
    }
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set columns {}
        foreach index {0 1} {
            set moved $x
            lset moved $index [expr {[lindex $x $index] + [lindex $steps $index]}]
            set shifted [{*}$command $moved]
            lappend columns [lmap value $shifted base $y {expr {($value - $base)/[lindex $steps $index]}}]
        }

        # normal equations
        lassign $columns first second
        set a11 0.0
        set a12 0.0
        set a22 0.0
        set b1 0.0
        set b2 0.0
        foreach j1 $first j2 $second value $y goal $target {
            set r [expr {$value - $goal}]
            set a11 [expr {$a11 + $j1*$j1}]
            set a12 [expr {$a12 + $j1*$j2}]
            set a22 [expr {$a22 + $j2*$j2}]
            set b1 [expr {$b1 - $j1*$r}]
            set b2 [expr {$b2 - $j2*$r}]
        }
        set det [expr {$a11*$a22 - $a12*$a12}]
        if {$det <= 1e-12*$a11*$a22} {
            error "least squares with a singular Jacobian at {$x}"
        }
        set delta [list [expr {($a22*$b1 - $a12*$b2)/$det}] [expr {($a11*$b2 - $a12*$b1)/$det}]]
        if {abs([lindex $delta 0]) <= [lindex $tolerances 0] && abs([lindex $delta 1]) <= [lindex $tolerances 1]} {
            set x [lmap value $x change $delta {expr {$value + $change}}]
            return [list $x [{*}$command $x]]
        }

        set shrink 1.0
        foreach value $delta limit $limits {
            if {abs($value)*$shrink > $limit} {
                set shrink [expr {$limit/abs($value)}]
            }
        }
        set before [fit::sum_of_squares $y $target]
        for {set halving 0} {1} {incr halving} {
            set trial [lmap value $x change $delta {expr {$value + $shrink*$change}}]
            if {![catch {{*}$command $trial} found] && [fit::sum_of_squares $found $target] <= $before} {
                break
            }
            if {$halving == 6} {
                error "no step from {$x} lowers the residual where the command runs"
            }
            set shrink [expr {$shrink/2.0}]
        }
        set x $trial
        set y $found
    }
    error "no convergence within $iterations steps, at {$x}"
}

# CUBICS OF ONE STAGE
# a3 of the input cell and a3_loop of the loop cells are fitted by least squares so that
# one model stage changes its complex gain between the three drives as the extracted
# biquad does. stage_gains is a command that takes the amplitudes and {a3 a3_loop} and
# returns the stage's complex gain at each amplitude. The residual is the largest miss of
# the two changes, in magnitude and phase.
proc fit::stage_changes {stage_gains amplitudes point} {
    set gains [{*}$stage_gains $amplitudes $point]
    if {[llength $gains] != 3} {
        error "the stage gave [llength $gains] gains for three drives"
    }
    lassign $gains reference middle large
    return [concat [fit::relative_change $middle $reference] [fit::relative_change $large $reference]]
}

proc fit::cubic {drives stage_gains} {
    set law [fit::square_law $drives]
    set amplitudes [dict get $law amplitudes]
    set target [concat {*}[dict get $law changes]]
    lassign [fit::least_squares2 [list fit::stage_changes $stage_gains $amplitudes] $target {0 0} \
        {0.1 0.1} {10 10} {0.001 0.001}] point values

    set residual_db 0.0
    set residual_deg 0.0
    foreach i {0 2} {
        set model [list [expr {1.0 + [lindex $values $i]}] [lindex $values [expr {$i + 1}]]]
        set biquad [list [expr {1.0 + [lindex $target $i]}] [lindex $target [expr {$i + 1}]]]
        lassign [fit::gain_change $model $biquad] miss_db miss_deg
        set residual_db [expr {max($residual_db, abs($miss_db))}]
        set residual_deg [expr {max($residual_deg, abs($miss_deg))}]
    }
    return [dict create a3 [lindex $point 0] a3_loop [lindex $point 1] amplitudes $amplitudes \
        departure [dict get $law departure] residual_db $residual_db residual_deg $residual_deg]
}

# Transconductor units of two groups in a biquad subcircuit, from the instance names
# (xg1a, xg1b ... against xg4a ...) and the cell they instantiate
proc fit::unit_ratio {path numerator denominator} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach group [list $numerator $denominator] {
        set count($group) [llength [regexp -all -inline -line "^\\s*x${group}\\w*\\s.*\\mashen_transconductor\\s*$" $text]]
        if {$count($group) == 0} {
            error "no units of $group in $path"
        }
    }
    return [expr {double($count($numerator))/$count($denominator)}]
}

# Fixed capacitance of an integrator node in LSB units, from fc proportional to 1/(cfix + code)
proc fit::fixed_capacitance {fc_code0 fc_code15} {
    if {$fc_code0 <= $fc_code15 || $fc_code15 <= 0} {
        error "code 0 ($fc_code0) must tune above code 15 ($fc_code15)"
    }
    return [expr {15.0/($fc_code0/double($fc_code15) - 1.0)}]
}

# PARAMETER FILE
proc fit::write_parameters {path parameters} {
    set lines {}
    foreach key {corner code cfix f0_hz q gain fz_hz a3 vcm a3_loop g4_ratio} {
        if {![dict exists $parameters $key]} {
            error "parameter $key is missing"
        }
        set value [dict get $parameters $key]
        if {$key ne "corner" && $key ne "code"} {
            set value [format %.9g $value]
        }
        lappend lines "$key $value"
    }
    set handle [open $path w]
    puts $handle "# ASHEN biquad, fitted at corner [dict get $parameters corner]"
    puts $handle [join $lines \n]
    close $handle
}
