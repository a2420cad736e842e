#!/usr/bin/env tclsh

set root [pwd]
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
# folder, where every simulation starts.
cd $run_dir
set handle [open .spiceinit w]
puts $handle "set num_threads=1"
puts $handle "set ngbehavior=hsa"
puts $handle "set ng_nomodcheck"
close $handle

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs a deck in the run folder and returns the figures of its log as a dict of lists
proc run_deck {name} {
    if {[catch {exec ngspice -b $name.sp >$name.log 2>@1} message]} {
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
# The deck carries the filter subcircuit itself, without the includes of spice/ashen.spice,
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

# FILTER AT ITS TRIMMED CODE
set deck [string map [list %HEADER% $env(SIGNOFF_HEADER) %NETLIST% $env(SIGNOFF_NETLIST) \
    %TOP% $top_level %INCLUDE% $include_dir] {ASHEN model bench, filter at its trimmed code

.include %HEADER%
.include %NETLIST%
.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include %INCLUDE%/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 ashen
%TOP%

.include %INCLUDE%/trim.spi
.include %INCLUDE%/opcheck.spi

.control
echo "filter_trim_ok = $trim_ok"
echo "filter_op_ok = $op_ok"
save inp inn outp outn
setplot new
ac dec 2000 1meg 100meg
let filter_h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata filter_ac.txt filter_h
.endc
.end
}]
write_file filter.sp $deck
file delete filter_ac.txt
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
# The tone is on from the start, which leaves the operating point and AC alone. The
# envelope of one biquad settles in about 0.4 us, and the 0.4 us window then holds whole
# periods of 15 and 45 MHz. At 400 mVpp the biquad compresses by a tenth of a dB or more,
# well above the error of the transient. The tone is 400 mVpp, where the biquad compresses by a tenth
# of a dB or more, well above the error of the transient.
set deck [string map [list %HEADER% $env(SIGNOFF_HEADER) %NETLIST% $env(SIGNOFF_NETLIST) \
    %INCLUDE% $include_dir %CODE% $code] {ASHEN model bench, one biquad at code %CODE%

.include %HEADER%
.include %NETLIST%
.param amp1=0.2 f1=15meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=%CODE%
.include %INCLUDE%/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 ashen_single

* ONE BIQUAD WITH ITS BIAS
.subckt ashen_single VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3
xbias IREF PD vp vpark pdi pdbi VDD VSS ashen_replica_bias
xbq INP INN OUTP OUTN vp vpark pdi pdbi D0 D1 D2 D3 VDD VSS ashen_biquad
.ends ashen_single

.control
set opcheck_branches = 46
.endc
.include %INCLUDE%/opcheck.spi

.control
echo "biquad_op_ok = $op_ok"
echo "biquad_vcm = $&opcheck_cm"
save inp inn outp outn
setplot new
ac dec 200 1meg 100meg
let biquad_h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata biquad_ac.txt biquad_h
set window_start = 0.4u
set window_stop = 0.8u
set window_tmax = 0.25n
set window_freqs = ( 15e6 45e6 )
.endc
.include %INCLUDE%/window.spi

.control
echo "biquad_window_ok = $window_ok"
let biquad_in = window_in[0]
let biquad_fundamental = window_out[0]
let biquad_third = window_out[1]
echo "biquad_in = $&biquad_in"
echo "biquad_fundamental = $&biquad_fundamental"
echo "biquad_third = $&biquad_third"
.endc
.end
}]
write_file biquad.sp $deck
file delete biquad_ac.txt
set biquad [run_deck biquad]
if {[number $biquad biquad_op_ok biquad.sp] != 1} {
    fail "the biquad failed its operating-point check, see biquad.log"
}
if {[number $biquad biquad_window_ok biquad.sp] != 1} {
    fail "the biquad transient did not give a whole-period window, see biquad.log"
}
set vcm [number $biquad biquad_vcm biquad.sp]
set input_peak [number $biquad biquad_in biquad.sp]
set fundamental [number $biquad biquad_fundamental biquad.sp]
set third [number $biquad biquad_third biquad.sp]
if {abs($input_peak/0.2 - 1) > 0.02} {
    fail "the biquad was driven at $input_peak V peak, not 200 mV"
}

# FIT
if {[catch {
    set biquad_rows [fit::read_complex_table biquad_ac.txt]
    set fitted [fit::biquad $biquad_rows]
} message]} {
    fail "biquad fit: $message"
}
set gain_15mhz ""
foreach row $biquad_rows next [lrange $biquad_rows 1 end] {
    if {$next ne "" && [lindex $row 0] <= 15e6 && 15e6 <= [lindex $next 0]} {
        set low [expr {hypot([lindex $row 1], [lindex $row 2])}]
        set high [expr {hypot([lindex $next 1], [lindex $next 2])}]
        set gain_15mhz [fit::interpolate [lindex $row 0] $low [lindex $next 0] $high 15e6]
    }
}
if {$gain_15mhz eq ""} {
    fail "biquad table does not cover 15 MHz"
}
set gain_ratio [expr {$fundamental/($gain_15mhz*$input_peak)}]
set compression [expr {-20*log10($gain_ratio)}]
if {[catch {fit::third_order $input_peak $gain_ratio} a3]} {
    fail $a3
}

# PARAMETERS
set parameters [dict merge $fitted [dict create corner $corner code $code cfix $cfix a3 $a3 vcm $vcm]]
if {[catch {fit::write_parameters params.txt $parameters} message]} {
    fail $message
}

# MODEL
file delete model.vvp model_ac.txt
if {[catch {exec iverilog -g2012 -o model.vvp {*}$model_sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {
    exec vvp -n model.vvp +params=params.txt +mode=sweep +fstart=1e6 +fstop=100e6 +ppd=200 \
        +amp=1e-3 +out=model_ac.txt >model.log 2>@1
} message]} {
    fail "the model run failed ($message), see model.log"
}
set handle [open model.log]
set text [read $handle]
close $handle
if {[regexp -line {^\s*(ERROR|FATAL|VVP error)\M.*$} $text line]} {
    fail "model run: $line"
}

# COMPARISON
if {[catch {
    set model_rows [fit::read_gain_table model_ac.txt]
    if {[llength $model_rows] < 400} {
        error "model_ac.txt holds [llength $model_rows] rows, too few for 1 to 100 MHz at 200 a decade"
    }
    set model_band [fit::band $model_rows]
    set filter_band [fit::band [fit::gain_db_rows [fit::read_complex_table filter_ac.txt]]]
} message]} {
    fail $message
}
set model_fc [dict get $model_band fc]
set filter_fc [dict get $filter_band fc]
set model_centre [dict get $model_band centre_db]
set filter_centre [dict get $filter_band centre_db]

# FIGURES
figure trim_code $code 0
figure cfix $cfix
figure fit_f0_mhz [expr {[dict get $fitted f0_hz]/1e6}] 4
figure fit_q [dict get $fitted q] 4
figure fit_gain_db [expr {20*log10(abs([dict get $fitted gain]))}]
figure fit_gain_sign [expr {[dict get $fitted gain] < 0 ? -1 : 1}] 0
figure fit_fz_mhz [expr {[dict get $fitted fz_hz]/1e6}] 4
figure fit_a3 $a3 4
figure fit_residual_db [dict get $fitted residual_db] 4
figure biquad_hd3_dbc [expr {20*log10($third/$fundamental)}] 2
figure biquad_compression_db $compression 4
figure biquad_vcm $vcm 4
figure model_fc_mhz [expr {$model_fc/1e6}] 4
figure filter_fc_mhz [expr {$filter_fc/1e6}] 4
figure model_centre_gain_db $model_centre
figure filter_centre_gain_db $filter_centre
figure gain_error_db [expr {abs($model_centre - $filter_centre)}]
figure fc_error_pct [expr {100*abs($model_fc - $filter_fc)/$filter_fc}]
