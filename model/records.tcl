#!/usr/bin/env tclsh
# Long records on the model: compression at 15 MHz and the in-band two-tone products at
# the five corners, each beside one transistor spot check. Writes doc/model_records.rst
# and doc/ashen_compression.png; run by `make records`.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set build [file join $root build records]
file mkdir $build

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc read_figures {path} {
    if {![file exists $path]} {
        fail "no file $path"
    }
    set handle [open $path]
    set figures [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    close $handle
    return $figures
}

proc figure {figures key path} {
    if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
        fail "$path holds no number for $key"
    }
    return [dict get $figures $key]
}

proc run {args} {
    puts "records: $args"
    if {[catch {exec {*}$args >@stdout 2>@stderr} message]} {
        fail "$args: $message"
    }
}

# RUNS
# The model bench fits the extracted biquad at each corner and leaves its parameter file in
# its run folder. The spot checks run the extracted filter at its trimmed code.
set corner_list [join $corners ,]
run signoff sim signoff/ashen.toml model --corner $corner_list --samples 0 -j 5
run signoff sim benches/records.toml compression --corner $corner_list --samples 0 -j 5
run signoff sim benches/records.toml two_tone --corner $corner_list --samples 0 -j 5
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}

# MODEL BUILD
set sources [lmap name {ashen_biquad.sv ashen.sv ashen_tb.sv} {file join $root model $name}]
run iverilog -g2012 -o [file join $build model.vvp] {*}$sources

proc tones {params out args} {
    global build
    if {[catch {exec vvp -n [file join $build model.vvp] +params=$params +mode=tones +out=$out {*}$args} message]} {
        fail "model run: $message"
    }
    set result [dict create]
    set handle [open $out]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 4} {
            dict set result [lindex $line 0] [lindex $line 2]
        }
    }
    close $handle
    return $result
}

# MODEL RECORDS
# Amplitudes are peak-to-peak and differential. 1 mVpp gives the small-signal gain.
set levels {1 20 50 100 200 300 400 500 600 800 1000}
set records [dict create]
foreach corner $corners {
    set params [file join $root build signoff ashen.sim.model spec model $corner params.txt]
    if {![file exists $params]} {
        fail "no parameter file $params"
    }
    set curve {}
    # The cubics turn over at 1/sqrt(3 |a3|), and beyond it the model runs away, so the
    # curve ends at the first level that gives no finite tone.
    foreach level $levels {
        set peak [expr {$level/2000.0}]
        set result [tones $params [file join $build tone_$corner.txt] \
            +f1=15e6 +a1=$peak +tsettle=1e-6 +tmeas=2e-6]
        # expr refuses a nan, which catch turns into the end of the curve
        if {![dict exists $result fund1]
            || [catch {expr {[dict get $result fund1] > 0 && [dict get $result fund1] < 1e3}} finite]
            || !$finite} {
            break
        }
        lappend curve [list $level [expr {20*log10([dict get $result fund1]/$peak)}]]
    }
    if {[llength $curve] < 2} {
        fail "the model at $corner gives no compression curve"
    }
    set small [lindex $curve 0 1]
    set compression [lmap point $curve {list [lindex $point 0] [expr {$small - [lindex $point 1]}]}]
    set two [tones $params [file join $build two_tone_$corner.txt] \
        +f1=14.5e6 +a1=0.05 +f2=15.5e6 +a2=0.05 +tsettle=1e-6 +tmeas=2e-6]
    dict set records $corner compression $compression
    dict set records $corner two $two

    set spot [file join $root build signoff ashen_records.sim.compression spec compression $corner run.log]
    set figures [read_figures $spot]
    dict set records $corner spot_compression [figure $figures record_compression_db $spot]
    dict set records $corner spot_input [figure $figures record_input_vpp $spot]
    set spot [file join $root build signoff ashen_records.sim.two_tone spec two_tone $corner run.log]
    set figures [read_figures $spot]
    foreach key {record_fund_low_v record_fund_high_v record_im3_low_dbc record_im3_high_dbc} {
        dict set records $corner $key [figure $figures $key $spot]
    }
}

# TABLES
# compression at a level, or the word diverged where the curve ended before it
proc compression_at {curve level {format %.3f}} {
    foreach point $curve {
        if {[lindex $point 0] == $level} {
            return [format $format [lindex $point 1]]
        }
    }
    return diverged
}

set text {}
lappend text ".. Generated by model/records.tcl (make records); edit the script, not this file."
lappend text ""
lappend text "Model records"
lappend text "============="
lappend text ""
lappend text "The model of each corner is fitted by the model bench to the extracted biquad at the"
lappend text "filter's trimmed code, and the spot checks run the extracted filter at the same code,"
lappend text "from \`\`make records\`\` on commit $commit. Amplitudes are differential peak to"
lappend text "peak at the filter input."
lappend text ""
lappend text "Compression at 15 MHz"
lappend text "---------------------"
lappend text ""
lappend text "Compression is the small-signal gain less the gain at the given input (dB), on the"
lappend text "model, with the transistor spot check at 400 mVpp in the last rows."
lappend text ""
lappend text ".. list-table::"
lappend text "   :header-rows: 1"
lappend text ""
lappend text "   * - Input (mVpp)"
foreach corner $corners {
    lappend text "     - $corner"
}
foreach level [lrange $levels 1 end] {
    lappend text "   * - $level"
    foreach corner $corners {
        lappend text "     - [compression_at [dict get $records $corner compression] $level]"
    }
}
lappend text "   * - 400, transistors"
foreach corner $corners {
    lappend text "     - [format %.3f [dict get $records $corner spot_compression]]"
}
lappend text "   * - 400, model less transistors"
foreach corner $corners {
    set model [compression_at [dict get $records $corner compression] 400 %.6f]
    if {$model eq "diverged"} {
        lappend text "     - diverged"
    } else {
        lappend text "     - [format %+.3f [expr {$model - [dict get $records $corner spot_compression]}]]"
    }
}
lappend text ""
lappend text "Two tones in band"
lappend text "-----------------"
lappend text ""
lappend text "14.5 and 15.5 MHz at 100 mVpp each. The third-order products fall at 13.5 and"
lappend text "16.5 MHz and are given against the tone beside them (dBc)."
lappend text ""
lappend text ".. list-table::"
lappend text "   :header-rows: 1"
lappend text ""
lappend text "   * - Corner"
lappend text "     - Tones out, model (mVpp)"
lappend text "     - Tones out, transistors (mVpp)"
lappend text "     - IM3 at 13.5 MHz, model"
lappend text "     - IM3 at 13.5 MHz, transistors"
lappend text "     - IM3 at 16.5 MHz, model"
lappend text "     - IM3 at 16.5 MHz, transistors"
foreach corner $corners {
    set two [dict get $records $corner two]
    set low [expr {20*log10([dict get $two im3_low]/[dict get $two fund1])}]
    set high [expr {20*log10([dict get $two im3_high]/[dict get $two fund2])}]
    lappend text "   * - $corner"
    lappend text "     - [format {%.1f, %.1f} [expr {2000*[dict get $two fund1]}] [expr {2000*[dict get $two fund2]}]]"
    lappend text "     - [format {%.1f, %.1f} [expr {2000*[dict get $records $corner record_fund_low_v]}] [expr {2000*[dict get $records $corner record_fund_high_v]}]]"
    lappend text "     - [format %.1f $low]"
    lappend text "     - [format %.1f [dict get $records $corner record_im3_low_dbc]]"
    lappend text "     - [format %.1f $high]"
    lappend text "     - [format %.1f [dict get $records $corner record_im3_high_dbc]]"
}
set handle [open [file join $root doc model_records.rst] w]
puts $handle [join $text \n]
close $handle

# COMPRESSION PLOT
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot not found on PATH"
}
set plot {}
lappend plot "set terminal pngcairo size 640,420 font ',10' noenhanced"
lappend plot "set output '[file join $root doc ashen_compression.png]'"
lappend plot "set logscale x"
lappend plot "set xlabel 'Input at 15 MHz (mVpp, differential)'"
lappend plot "set ylabel 'Compression (dB)'"
lappend plot "set key top left"
lappend plot "set grid"
lappend plot "set title 'Model (lines) and transistors (points), make records on commit $commit' font ',9'"
lappend plot "set yrange \[-3:12\]"
set series {}
set index 0
foreach corner $corners {
    incr index
    set data [file join $build compression_$corner.txt]
    set handle [open $data w]
    foreach point [lrange [dict get $records $corner compression] 1 end] {
        puts $handle [join $point " "]
    }
    puts $handle "\n"
    puts $handle "[expr {1000*[dict get $records $corner spot_input]}] [dict get $records $corner spot_compression]"
    close $handle
    set data [string map {\\ /} $data]
    lappend series "'$data' index 0 with lines linecolor $index title '$corner'"
    lappend series "'$data' index 1 with points linecolor $index pointtype 7 notitle"
}
lappend plot "plot [join $series {, }]"
set handle [open [file join $build compression.gp] w]
puts $handle [join $plot \n]
close $handle
run gnuplot [file join $build compression.gp]
puts "records: wrote doc/model_records.rst and doc/ashen_compression.png"
