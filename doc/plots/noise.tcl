source [file join [file dirname [info script]] plotting.tcl]

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set run [plotting::simulate benches/plots.toml plot_noise $corners]
set footer [plotting::stamp [dict get $run command]]

set data ""
set curves {}
foreach corner $corners {
    set rows {}
    foreach row [plotting::run_table $run $corner noise_density.dat] {
        lassign $row frequency density
        lappend rows [list [expr {$frequency/1e6}] $density]
    }
    append data [plotting::datablock $corner $rows]
    set code [plotting::figure $run $corner plot_code]
    set total [plotting::figure $run $corner noise_uv]
    lappend curves "\$$corner using 1:2 with lines linewidth 1.5 [plotting::corner_style $corner] title \"$corner, code $code, $total uV rms\""
}

plotting::render doc/ashen_noise.png $footer "$data
set title \"ASHEN input-referred noise, extracted biquad x3, each corner at its trimmed code\"
set xlabel \"Frequency (MHz)\"
set ylabel \"Input-referred noise (nV/sqrt(Hz))\"
set logscale xy
set xrange \[1:100\]
set yrange \[1:1e5\]
set format y \"%g\"
set grid xtics mxtics ytics linecolor rgb \"#dddddd\"
set bmargin 5
set object 1 rectangle from first 10, graph 0 to first 20, graph 1 fillcolor rgb \"#e4f2e4\" fillstyle solid noborder behind
set label 1 \"10 to 20 MHz\\n(rms band)\" at first 14.1, graph 0.92 center textcolor rgb \"#408040\"
set key bottom left box opaque samplen 4
plot [join $curves {, }]
"
