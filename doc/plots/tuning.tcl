source [file join [file dirname [info script]] plotting.tcl]

# The search runs on the schematic view, since on the sign-off view it takes more than
# an hour.

set run [plotting::simulate benches/plots.toml plot_tuning tt --schematic]
set footer [plotting::stamp [dict get $run command]]

set done [plotting::figure $run tt plot_done_us]
set kept [plotting::figure $run tt plot_kept_code]

# TIME IN US, OUTPUT IN MV
set rows {}
foreach row [plotting::run_table $run tt tuning.dat] {
    lassign $row time tune search ready code differential
    lappend rows [list [expr {1e6*$time}] $tune $search $ready $code [expr {1e3*$differential}]]
}
if {[llength $rows] < 1000} {
    plotting::fail "plot_tuning: only [llength $rows] samples"
}

plotting::render doc/ashen_tuning.png $footer "[plotting::datablock tuning $rows]
set multiplot layout 3,1 title \"ASHEN search from reset, tt, schematic view, TCLK 32 MHz, kept code $kept\" margins 0.13,0.97,0.13,0.92 spacing 0,0.025
set xrange \[0:62\]
set xtics 5 format \"\"
set grid xtics ytics linecolor rgb \"#dddddd\"
set arrow 1 from first $done, graph 0 to first $done, graph 1 nohead dashtype 3 linecolor rgb \"#c03030\"

set ylabel \"Pins (V)\"
set yrange \[-0.2:5.8\]
set ytics (\"TUNE\" 0.9, \"SRCH\" 2.9, \"DONE\" 4.9)
set key off
set label 2 \"DONE at [format %.2f $done] us\" at first $done, graph 0.5 right offset -0.5,0 textcolor rgb \"#c03030\"
plot \$tuning using 1:2 with lines linewidth 1.5 linecolor rgb \"#303030\", \
     \$tuning using 1:(\$3 + 2) with lines linewidth 1.5 linecolor rgb \"#1f77b4\", \
     \$tuning using 1:(\$4 + 4) with lines linewidth 1.5 linecolor rgb \"#2ca02c\"
unset label 2

set ylabel \"Code on the arrays\"
set yrange \[-0.5:15.5\]
set ytics 0,5,15
plot \$tuning using 1:5 with steps linewidth 1.5 linecolor rgb \"#9467bd\"

set ylabel \"OUTP - OUTN (mV)\"
set yrange \[*:*\]
set ytics autofreq
set xlabel \"Time (us)\"
set xtics format \"% g\"
plot \$tuning using 1:6 with lines linewidth 0.5 linecolor rgb \"#ff7f0e\"
unset multiplot
" 640 520
