source [file join [file dirname [info script]] plotting.tcl]

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set run [plotting::simulate benches/plots.toml plot_ac $corners]
set footer [plotting::stamp [dict get $run command]]

# RESPONSE AT THE TRIMMED CODES
set data ""
set curves {}
foreach corner $corners {
    set rows {}
    foreach row [plotting::run_table $run $corner ac_response.dat] {
        lassign $row frequency gain
        lappend rows [list [expr {$frequency/1e6}] $gain]
    }
    append data [plotting::datablock $corner $rows]
    set code [plotting::figure $run $corner plot_code]
    lappend curves "\$$corner using 1:2 with lines linewidth 1.5 [plotting::corner_style $corner] title \"$corner, code $code\""
}

plotting::render doc/ashen_response.png $footer "$data
set title \"ASHEN response, extracted biquad x3, each corner at its trimmed code\"
set xlabel \"Frequency (MHz)\"
set ylabel \"(outp - outn)/(inp - inn) (dB)\"
set logscale x
set xrange \[1:100\]
set yrange \[-80:10\]
set ytics 10
set grid xtics mxtics ytics linecolor rgb \"#dddddd\"
set bmargin 5
set key top left box opaque samplen 4
plot [join $curves {, }]
"

# CENTRE FREQUENCY AGAINST CODE
set data ""
set curves {}
foreach corner $corners {
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        lappend rows [list $code [plotting::figure $run $corner trim_fc_code$code]]
    }
    append data [plotting::datablock $corner $rows]
    set trimmed [plotting::figure $run $corner plot_code]
    append data [plotting::datablock ${corner}_trimmed [list [lindex $rows $trimmed]]]
    set style [plotting::corner_style $corner]
    lappend curves "\$$corner using 1:2 with linespoints linewidth 1.5 pointtype 7 pointsize 0.6 $style title \"$corner\""
    lappend curves "\$${corner}_trimmed using 1:2 with points pointtype 6 pointsize 2.2 linewidth 1.5 $style notitle"
}

plotting::render doc/ashen_fc_code.png $footer "$data
set title \"ASHEN centre frequency against tuning code\"
set xlabel \"Code D3..D0\"
set ylabel \"Centre frequency (MHz)\"
set xrange \[-0.5:15.5\]
set xtics 1
set yrange \[0:50\]
set ytics 5
set grid xtics ytics linecolor rgb \"#dddddd\"
set bmargin 5
set object 1 rectangle from graph 0, first 13.5 to graph 1, first 16.5 fillcolor rgb \"#e4f2e4\" fillstyle solid noborder behind
set arrow 1 from graph 0, first 15 to graph 1, first 15 nohead dashtype 2 linecolor rgb \"#408040\"
set key top right box opaque
plot [join $curves {, }], \\
     NaN with points pointtype 6 pointsize 2.2 linecolor rgb \"#000000\" title \"trimmed code\", \\
     NaN with filledcurves y1=0 fillstyle solid fillcolor rgb \"#e4f2e4\" title \"13.5 to 16.5 MHz\", \\
     NaN with lines dashtype 2 linecolor rgb \"#408040\" title \"15 MHz\"
"
