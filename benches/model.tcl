#!/usr/bin/env tclsh

set root [pwd]
set mode [lindex $argv 0]
if {$mode ni {agreement linearity}} {
    puts stderr "model bench: usage: model.tcl agreement|linearity"
    exit 1
}
source [file join $root benches include fit.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc figure {name value {digits 3}} {
    puts [format "%s = %.*f" $name $digits $value]
}

# ENVIRONMENT
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set run_dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file exists $path]} {
        fail "no file $path"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found on PATH"
    }
}
set include_dir [file join $root benches include]
set model_sources {}
foreach name {ashen_biquad.sv ashen.sv ashen_tb.sv} {
    set path [file join $root model $name]
    if {![file exists $path]} {
        fail "no model source $path"
    }
    lappend model_sources $path
}

# SIMULATION HELPERS
# ngbehavior must be set before a deck is read, so it goes in the .spiceinit of the run
# folder, where every simulation starts. Every deck also takes KLU, and no plain Newton
# pass ahead of gmin stepping, which each operating point of the macro needs: both only
# shorten the runs.
cd $run_dir
file delete times.txt
set handle [open .spiceinit w]
puts $handle "set num_threads=1"
puts $handle "set ngbehavior=hsa"
puts $handle "set ng_nomodcheck"
close $handle

# Seconds of every simulation, a line each in times.txt of the run folder
proc timed {step script} {
    set start [clock milliseconds]
    catch {uplevel 1 $script} result options
    set handle [open times.txt a]
    puts $handle [format "%-24s %8.1f" $step [expr {([clock milliseconds] - $start)/1000.0}]]
    close $handle
    return -options $options $result
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs a deck in the run folder and returns the figures of its log as a dict of lists
proc run_deck {name} {
    if {[catch {timed $name {exec ngspice -b $name.sp >$name.log 2>@1}} message]} {
        fail "ngspice failed on $name.sp ($message), see $name.log"
    }
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$} $line -> key value]} {
            dict lappend figures $key $value
        }
        if {[regexp {^\s*Error\M|\merror:} $line]} {
            fail "$name.sp: $line"
        }
    }
    return $figures
}

proc number {figures key deck} {
    if {![dict exists $figures $key]} {
        fail "$deck printed no $key"
    }
    set value [lindex [dict get $figures $key] end]
    if {![fit::is_number $value]} {
        fail "$deck printed $key = $value, not a number"
    }
    return $value
}

# TOP LEVEL
# The decks carry the filter subcircuit itself, without the includes of spice/ashen.spice,
# because the biquad and the bias come from the sign-off netlist.
set handle [open [file join $root spice ashen.spice]]
set top_level {}
foreach line [split [read $handle] \n] {
    if {![regexp -nocase {^\s*\.include} $line]} {
        lappend top_level $line
    }
}
close $handle
set top_level [join $top_level \n]

# A deck of the whole filter: title, the fixture's parameters, then the bench's own lines
proc filter_deck {name title parameters body} {
    global env include_dir top_level
    set template [string map [list %TITLE% $title %PARAMETERS% $parameters %BODY% $body] \
{ASHEN model bench, %TITLE%

.include %HEADER%
.include %NETLIST%
.options klu noopiter
%PARAMETERS%
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.include %INCLUDE%/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
%TOP%
.include %INCLUDE%/tuner_reset.spi

%BODY%
.end
}]
    write_file $name.sp [string map [list %HEADER% $env(SIGNOFF_HEADER) %NETLIST% $env(SIGNOFF_NETLIST) \
        %TOP% $top_level %INCLUDE% $include_dir] $template]
}

# FILTER AT ITS TRIMMED CODE
# The trim search halves the code range after visiting both ends, whose fc set the
# array's fixed capacitance. The agreement run also writes the AC at the trimmed code and
# at both ends of the array.
# 2.5 to 60 MHz holds the -3 dB band of every code at every corner, and 500 points a
# decade put the band measure within 0.001% and 0.001 dB of a fine grid.
set filter_body {.control
set trim_bisect = 1
set trim_ends = 1
.endc
.include %INCLUDE%/trim.spi
.include %INCLUDE%/opcheck.spi

.control
echo "filter_trim_ok = $trim_ok"
echo "filter_op_ok = $op_ok"
.endc}
if {$mode eq "agreement"} {
    append filter_body {
.control
save inp inn outp outn
setplot new
ac dec 500 2.5meg 60meg
let filter_h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata filter_ac.txt filter_h
alterparam code = 0
reset
setplot new
ac dec 500 2.5meg 60meg
let filter_h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata filter_ac_code0.txt filter_h
alterparam code = 15
reset
setplot new
ac dec 500 2.5meg 60meg
let filter_h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata filter_ac_code15.txt filter_h
.endc}
}
filter_deck filter "filter at its trimmed code" {.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param code=5} $filter_body
file delete filter_ac.txt filter_ac_code0.txt filter_ac_code15.txt
set filter [run_deck filter]
if {[number $filter filter_trim_ok filter.sp] != 1 || [number $filter filter_op_ok filter.sp] != 1} {
    fail "the filter failed its trim search or operating-point check, see filter.log"
}
set code [number $filter trim_code filter.sp]
if {$code != int($code) || $code < 0 || $code > 15} {
    fail "trim code $code is not a code"
}
set code [expr {int($code)}]
set fc_code0 [expr {1e6*[number $filter trim_fc_code0 filter.sp]}]
set fc_code15 [expr {1e6*[number $filter trim_fc_code15 filter.sp]}]
if {[catch {fit::fixed_capacitance $fc_code0 $fc_code15} cfix]} {
    fail $cfix
}

# ONE BIQUAD AT THE SAME CODE
# An AC run gives the linear fit. Then three tones at the biquad's own centre, on from
# the start, leave the operating point alone. The envelope of one biquad settles in about
# 0.4 us. The window that follows must hold whole periods of the tone and its third
# harmonic in whole steps of the 0.05 ns grid that window.spi samples, so it is 0.2 us
# for a multiple of 5 MHz and 0.4 us for any other multiple of 2.5 MHz. A 0.5 ns step
# moves the gain change between the drives by less than 0.001 dB and 0.01 degrees against
# 0.25 ns. The change of the complex gain between the drives carries the cubic of the
# input cell (magnitude) and of the loop cells (mainly phase), which is why the tone sits
# at the centre, where the phase is steepest.
proc biquad_deck {name amplitude frequency body} {
    global env include_dir code
    set template [string map [list %BODY% $body] {ASHEN model bench, one biquad at code %CODE%

.include %HEADER%
.include %NETLIST%
.options klu noopiter
.param amp1=%AMPLITUDE% f1=%FREQUENCY% td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=%CODE%
.include %INCLUDE%/drive.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 ashen_single

* ONE BIQUAD WITH ITS BIAS
.subckt ashen_single VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3
xcore VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3 ashen_single_core
.ends ashen_single

* The inner level keeps the bias at the macro's probe path, xdut.xcore.xbias.
.subckt ashen_single_core VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3
xbias IREF PD vp vpark pdi pdbi VDD VSS ashen_replica_bias
xbq INP INN OUTP OUTN vp vpark pdi pdbi D0 D1 D2 D3 VDD VSS ashen_biquad
.ends ashen_single_core

.control
set opcheck_branches = 46
.endc
.include %INCLUDE%/opcheck.spi

.control
echo "biquad_op_ok = $op_ok"
echo "biquad_vcm = $&opcheck_cm"
.endc
%BODY%
.end
}]
    write_file $name.sp [string map [list %HEADER% $env(SIGNOFF_HEADER) %NETLIST% $env(SIGNOFF_NETLIST) \
        %INCLUDE% $include_dir %CODE% $code %AMPLITUDE% $amplitude %FREQUENCY% $frequency] $template]
}

# LINEAR FIT
biquad_deck biquad_ac 0 15meg {.control
save inp inn outp outn
setplot new
ac dec 200 1meg 100meg
let biquad_h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata biquad_ac.txt biquad_h
.endc}
file delete biquad_ac.txt
set biquad_ac [run_deck biquad_ac]
if {[number $biquad_ac biquad_op_ok biquad_ac.sp] != 1} {
    fail "biquad_ac.sp failed its operating-point check, see biquad_ac.log"
}
set vcm [number $biquad_ac biquad_vcm biquad_ac.sp]
if {[catch {
    set biquad_rows [fit::read_complex_table biquad_ac.txt]
    set fitted [fit::biquad $biquad_rows]
} message]} {
    fail "biquad fit: $message"
}
set drive_multiple [expr {max(2, round([dict get $fitted f0_hz]/2.5e6))}]
set drive_hz [expr {2.5e6*$drive_multiple}]
set window_stop [expr {$drive_multiple % 2 == 0 ? "0.6u" : "0.8u"}]

# THREE DRIVES
# 40, 80 and 140 mVpp. At ss_cold the gain change per V^2 departs from its value at
# 100 mVpp by 5% at 140 mVpp, 16% at 200 and 70% at 400 mVpp, where the loop cells
# compress by about a quarter, so a cubic fitted there reads the in-band products low.
set drives {small 0.02 middle 0.04 large 0.07}
foreach {drive amplitude} $drives {
    biquad_deck biquad_$drive $amplitude $drive_hz [string map [list %THIRD% [expr {3*$drive_hz}] \
        %STOP% $window_stop] {.control
set window_start = 0.4u
set window_stop = %STOP%
set window_tmax = 0.5n
set window_freqs = ( %FREQUENCY% %THIRD% )
.endc
.include %INCLUDE%/window.spi

.control
echo "biquad_window_ok = $window_ok"
let biquad_in = window_in[0]
let biquad_out = window_out[0]
let biquad_in_cos = window_in_cos[0]
let biquad_in_sin = window_in_sin[0]
let biquad_out_cos = window_out_cos[0]
let biquad_out_sin = window_out_sin[0]
echo "biquad_window_in = $&biquad_in"
echo "biquad_window_out = $&biquad_out"
echo "biquad_window_in_cos = $&biquad_in_cos"
echo "biquad_window_in_sin = $&biquad_in_sin"
echo "biquad_window_out_cos = $&biquad_out_cos"
echo "biquad_window_out_sin = $&biquad_out_sin"
let biquad_third = window_out[1]
echo "biquad_third = $&biquad_third"
.endc}]
    set biquad($drive) [run_deck biquad_$drive]
    foreach key {biquad_op_ok biquad_window_ok} {
        if {[number $biquad($drive) $key biquad_$drive.sp] != 1} {
            fail "biquad_$drive.sp failed its $key check, see biquad_$drive.log"
        }
    }
    set input_peak($drive) [number $biquad($drive) biquad_window_in biquad_$drive.sp]
    if {abs($input_peak($drive)/$amplitude - 1) > 0.02} {
        fail "the biquad was driven at $input_peak($drive) V peak, not $amplitude V"
    }
    set parts {}
    foreach part {window_out_cos window_out_sin window_in_cos window_in_sin} {
        lappend parts [number $biquad($drive) biquad_$part biquad_$drive.sp]
    }
    set gain($drive) [fit::complex_gain {*}$parts]
}
set fundamental [number $biquad(large) biquad_window_out biquad_large.sp]
set third [number $biquad(large) biquad_third biquad_large.sp]
lassign [fit::gain_change $gain(middle) $gain(small)] middle_change_db middle_change_deg
lassign [fit::gain_change $gain(large) $gain(small)] change_db change_deg

if {[catch {fit::unit_ratio [file join $root spice ashen_biquad.spice] g4 g1} g4_ratio]} {
    fail $g4_ratio
}

# MODEL BUILD
set parameters [dict merge $fitted [dict create corner $corner code $code cfix $cfix a3 0 vcm $vcm \
    a3_loop 0 g4_ratio $g4_ratio]]
file delete model.vvp
if {[catch {exec iverilog -g2012 -o model.vvp {*}$model_sources 2>@1} message]} {
    fail "iverilog: $message"
}

# Runs the model with the parameters and plusargs given and returns its table as a dict
# of name to {amplitude phase}, or of frequency to gain for a sweep
proc model_run {name parameters args} {
    if {[catch {fit::write_parameters $name.params $parameters} message]} {
        fail $message
    }
    file delete $name.txt
    if {[catch {timed $name {exec vvp -n model.vvp +params=$name.params +out=$name.txt {*}$args >$name.log 2>@1}} message]} {
        fail "the model run $name failed ($message), see $name.log"
    }
    set handle [open $name.log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\s*(ERROR|FATAL|VVP error)\M.*$} $text line]} {
        fail "model run $name: $line"
    }
}

proc model_tones {name parameters args} {
    model_run $name $parameters +mode=tones {*}$args
    set table [dict create]
    set handle [open $name.txt]
    foreach line [split [string trim [read $handle]] \n] {
        if {[llength $line] != 4 || ![fit::is_number [lindex $line 2]] || ![fit::is_number [lindex $line 3]]} {
            close $handle
            error "model run $name: unparsed line '$line'"
        }
        dict set table [lindex $line 0] [lrange $line 2 3]
    }
    close $handle
    return $table
}

# CUBIC FIT
# One model stage runs at the measured drives. It settles in 0.6 us, over 20 time
# constants of its envelope, and 0.4 us holds whole periods of any multiple of 2.5 MHz.
proc stage_gains {parameters amplitudes point} {
    set parameters [dict merge $parameters [dict create a3 [lindex $point 0] a3_loop [lindex $point 1]]]
    set gains {}
    set index 0
    foreach amplitude $amplitudes {
        set table [model_tones cubic_[incr index] $parameters +stages=1 +f1=$::drive_hz +a1=$amplitude \
            +tsettle=0.6e-6 +tmeas=0.4e-6]
        lassign [dict get $table fund1] level phase
        lappend gains [list [expr {$level/$amplitude*cos($phase*$fit::pi/180)}] \
            [expr {$level/$amplitude*sin($phase*$fit::pi/180)}]]
    }
    return $gains
}
set measured [lmap drive {small middle large} {list $input_peak($drive) $gain($drive)}]
if {[catch {fit::cubic $measured [list stage_gains $parameters]} cubic]} {
    fail "cubic fit: $cubic"
}
set a3 [dict get $cubic a3]
set a3_loop [dict get $cubic a3_loop]
dict set parameters a3 $a3
dict set parameters a3_loop $a3_loop
if {[catch {fit::write_parameters params.txt $parameters} message]} {
    fail $message
}

# FIGURES OF THE FIT
figure trim_code $code 0
figure cfix $cfix
figure fit_f0_mhz [expr {[dict get $fitted f0_hz]/1e6}] 4
figure fit_q [dict get $fitted q] 4
figure fit_gain_db [expr {20*log10(abs([dict get $fitted gain]))}]
figure fit_gain_sign [expr {[dict get $fitted gain] < 0 ? -1 : 1}] 0
figure fit_fz_mhz [expr {[dict get $fitted fz_hz]/1e6}] 4
figure fit_residual_db [dict get $fitted residual_db] 4
figure fit_g4_ratio $g4_ratio 4
figure fit_a3 $a3 4
figure fit_a3_loop $a3_loop 4
figure fit_cubic_residual_db [dict get $cubic residual_db] 5
figure fit_cubic_residual_deg [dict get $cubic residual_deg] 4
figure biquad_square_law_departure_pct [expr {100*[dict get $cubic departure]}] 2
figure biquad_gain_change_db_middle $middle_change_db 5
figure biquad_phase_change_deg_middle $middle_change_deg 4
figure biquad_gain_change_db $change_db 5
figure biquad_phase_change_deg $change_deg 4
figure biquad_hd3_dbc [expr {20*log10($third/$fundamental)}] 2
figure biquad_vcm $vcm 4

if {$mode eq "agreement"} {

    # FC AND CENTRE GAIN
    # At the trimmed code, then at both ends of the array, each against the filter's AC
    # at the same code. The sweep runs at 1 mV, where the cubics move nothing, so they are
    # left out to spare the model's iterations. It spans f0/1.5 to 1.5 f0 of the code,
    # beyond the -3 dB band of the cascade (0.78 to 1.29 f0 for a Q of 1).
    set small_signal [dict merge $parameters [dict create a3 0 a3_loop 0]]
    foreach {tag table model_code} [list trimmed filter_ac.txt $code code0 filter_ac_code0.txt 0 \
        code15 filter_ac_code15.txt 15] {
        set f0_code [expr {[dict get $parameters f0_hz]*($cfix + $code)/($cfix + $model_code)}]
        set fstart [format %.6g [expr {$f0_code/1.5}]]
        set fstop [format %.6g [expr {$f0_code*1.5}]]
        model_run sweep_$tag $small_signal +mode=sweep +code=$model_code +fstart=$fstart +fstop=$fstop +ppd=200 +amp=1e-3
        if {[catch {
            set model_rows [fit::read_gain_table sweep_$tag.txt]
            set expected [expr {int(floor(200*log10($fstop/$fstart) + 1e-9)) + 1}]
            if {[llength $model_rows] != $expected} {
                error "sweep_$tag.txt holds [llength $model_rows] rows, not $expected for $fstart to $fstop Hz at 200 a decade"
            }
            set model_band [fit::band $model_rows]
            set filter_band [fit::band [fit::gain_db_rows [fit::read_complex_table $table]]]
        } message]} {
            fail $message
        }
        set model_fc [dict get $model_band fc]
        set filter_fc [dict get $filter_band fc]
        set model_centre [dict get $model_band centre_db]
        set filter_centre [dict get $filter_band centre_db]
        if {$tag eq "trimmed"} {
            figure model_fc_mhz [expr {$model_fc/1e6}] 4
            figure filter_fc_mhz [expr {$filter_fc/1e6}] 4
            figure model_centre_gain_db $model_centre
            figure filter_centre_gain_db $filter_centre
            figure gain_error_db [expr {abs($model_centre - $filter_centre)}]
            figure fc_error_pct [expr {100*abs($model_fc - $filter_fc)/$filter_fc}]
        } else {
            figure filter_fc_mhz_$tag [expr {$filter_fc/1e6}] 4
            figure gain_error_db_$tag [expr {abs($model_centre - $filter_centre)}]
            figure fc_error_pct_$tag [expr {100*abs($model_fc - $filter_fc)/$filter_fc}]
        }
    }

} else {

    # IN-BAND INTERMODULATION
    # The filter runs the intermodulation measure of its own bench at the trimmed code, and
    # the model gets the same tones at the pins, without refitting.
    set fixed_code ".control\nset trim_ok = 1\nset trim_code = $code\n.endc"
    filter_deck intermod "in-band intermodulation at code $code" ".param amp1=0.025 f1=14.5meg td1=0 amp2=0.025 f2=15.5meg
.param code=$code" "$fixed_code\n.include %INCLUDE%/opcheck.spi\n.include %INCLUDE%/intermod.spi"
    set intermod [run_deck intermod]
    set filter_im3 [number $intermod im3_inband_dbc intermod.sp]
    if {$filter_im3 >= 0} {
        fail "the filter gave no in-band intermodulation figure, see intermod.log"
    }
    set tone [expr {[number $intermod intermod_tone_mv intermod.sp]/1e3}]
    set table [model_tones model_intermod $parameters +f1=14.5e6 +a1=$tone +f2=15.5e6 +a2=$tone \
        +tsettle=3e-6 +tmeas=2e-6]
    set low [expr {20*log10([lindex [dict get $table im3_low] 0]/[lindex [dict get $table fund1] 0])}]
    set high [expr {20*log10([lindex [dict get $table im3_high] 0]/[lindex [dict get $table fund2] 0])}]
    set model_im3 [expr {max($low, $high)}]
    figure filter_im3_dbc $filter_im3 2
    figure model_im3_low_dbc $low 2
    figure model_im3_high_dbc $high 2
    figure model_im3_dbc $model_im3 2
    figure model_im3_error_db [expr {abs($model_im3 - $filter_im3)}] 2

    # DESENSITISATION
    filter_deck desense "desensitisation at code $code" ".param amp1=0.01 f1=15meg td1=0 amp2=0.15 f2=1meg
.param code=$code" "$fixed_code\n.include %INCLUDE%/opcheck.spi\n.include %INCLUDE%/desense.spi"
    set desense [run_deck desense]
    set filter_desense [number $desense desense_db desense.sp]
    if {$filter_desense == 99} {
        fail "the filter gave no desensitisation figure, see desense.log"
    }
    set wanted [expr {[number $desense desense_wanted_mvpp desense.sp]/2e3}]
    set blocker [expr {[number $desense desense_blocker_mvpp desense.sp]/2e3}]
    set with [model_tones model_blocked $parameters +f1=15e6 +a1=$wanted +f2=1e6 +a2=$blocker \
        +tsettle=3e-6 +tmeas=2e-6]
    set without [model_tones model_clear $parameters +f1=15e6 +a1=$wanted +tsettle=3e-6 +tmeas=2e-6]
    set model_desense [expr {20*log10([lindex [dict get $without fund1] 0]/[lindex [dict get $with fund1] 0])}]
    figure filter_desense_db $filter_desense 2
    figure model_desense_db $model_desense 2
    figure model_desense_error_db [expr {abs($model_desense - $filter_desense)}] 2
}
