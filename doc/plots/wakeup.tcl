source [file join [file dirname [info script]] plotting.tcl]

set run [plotting::simulate benches/plots.toml plot_wakeup tt --at temp=85]
set footer [plotting::stamp [dict get $run command]]

set release [plotting::figure $run tt plot_release_s]
set amplitude [expr {[plotting::figure $run tt plot_pp_ref]/2}]
set common_mode [plotting::figure $run tt plot_cm_ref]
set wake [plotting::figure $run tt wake_us]
set code [plotting::figure $run tt plot_code]
if {$wake >= 99} {
    plotting::fail "plot_wakeup: the filter did not wake (wake_us = $wake)"
}

# WINDOW AROUND THE RELEASE, TIME IN US, OUTPUT IN MV
set rows {}
foreach row [plotting::run_table $run tt wakeup.dat] {
    lassign $row time pd vp differential cm
    set time [expr {1e6*($time - $release)}]
    if {$time >= -0.35 && $time <= 1.05} {
        lappend rows [list $time $pd $vp [expr {1e3*$differential}] [expr {1e3*($cm - $common_mode)}]]
    }
}
if {[llength $rows] < 100} {
    plotting::fail "plot_wakeup: only [llength $rows] samples around the release"
}

set high [expr {1e3*$amplitude*pow(10, 1/20.0)}]
set low [expr {1e3*$amplitude*pow(10, -1/20.0)}]

plotting::render doc/ashen_wakeup.png $footer "[plotting::datablock wakeup $rows]
set multiplot layout 4,1 title \"ASHEN wake-up after 1 ms in power-down, tt, 85 C, code $code, 100 mVpp 15 MHz input\" margins 0.13,0.97,0.13,0.92 spacing 0,0.025
set xrange \[-0.3:1\]
set xtics 0.1 format \"\"
set grid xtics ytics linecolor rgb \"#dddddd\"
unset key
set arrow 1 from first 0, graph 0 to first 0, graph 1 nohead dashtype 2 linecolor rgb \"#808080\"
set arrow 2 from first $wake, graph 0 to first $wake, graph 1 nohead dashtype 3 linecolor rgb \"#c03030\"

set ylabel \"PD (V)\"
set yrange \[-0.2:2.0\]
set ytics 0.9
set label 2 \"wake-up [format %.3f $wake] us\" at first $wake, graph 0.5 left offset 0.5,0 textcolor rgb \"#c03030\"
plot \$wakeup using 1:2 with lines linewidth 1.5 linecolor rgb \"#303030\" notitle
unset label 99
unset label 2

set ylabel \"Vp (V)\"
set yrange \[*:*\]
set ytics 0.02
plot \$wakeup using 1:3 with lines linewidth 1.5 linecolor rgb \"#1f77b4\" notitle

set ylabel \"OUTP - OUTN (mV)\"
set yrange \[*:*\]
set ytics 40
set label 3 \"+/- 1 dB\" at first -0.28, first 25 left textcolor rgb \"#c03030\"
plot \$wakeup using 1:4 with lines linewidth 1 linecolor rgb \"#2ca02c\" notitle, \
     $high with lines dashtype 2 linecolor rgb \"#c03030\" notitle, \
     $low with lines dashtype 2 linecolor rgb \"#c03030\" notitle, \
     -$high with lines dashtype 2 linecolor rgb \"#c03030\" notitle, \
     -$low with lines dashtype 2 linecolor rgb \"#c03030\" notitle
unset label 3

set ylabel \"CM - settled (mV)\"
set ytics 50
set label 4 \"+/- 30 mV\" at first -0.28, first -75 left textcolor rgb \"#c03030\"
set xlabel \"Time from PD release (us)\"
set xtics format \"% g\"
set yrange \[*:*\]
plot \$wakeup using 1:5 with lines linewidth 1.5 linecolor rgb \"#9467bd\" notitle, \
     30 with lines dashtype 2 linecolor rgb \"#c03030\" notitle, \
     -30 with lines dashtype 2 linecolor rgb \"#c03030\" notitle
unset multiplot
" 640 560
