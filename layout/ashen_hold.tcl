# DEVICE SIZES
set hold(switch_w) 0.42    ;# M1 to M4 nfet_01v8, minimum: they only hold the nodes near VPARK
set hold(switch_l) 0.15
set hold(switch_nf) 1

# The row height, stripe pitch and rails come from the unit transconductor.
source [file join [file dirname [info script]] ashen_transconductor.tcl]

proc draw_ashen_hold {{height {}}} {
    global hold transconductor
    foreach key [array names hold] {
        set $key $hold($key)
    }
    set pitch $transconductor(pitch)
    set rail $transconductor(rail)
    if {$height eq {}} {
        set height [dict get [draw_ashen_transconductor] height]
    }

    # DRAWING HELPERS
    namespace upvar ::drawing snap snap rect rect mcon mcon via1 via1 place place

    # COLUMNS
    set stripes {V1P V1N V2P V2N VPARK PDI}
    set width [expr {[llength $stripes] * $pitch}]
    foreach name $stripes index {0 1 2 3 4 5} {
        set column($name) [expr {($index + 0.5) * $pitch}]
    }
    set finger [expr {$switch_w / double($switch_nf)}]
    set sd [expr {ceil(($switch_l / 2.0 + 0.29) / 0.005 - 1e-6) * 0.005 - 0.145}]

    # ROWS
    set row [expr {$rail + 2.0 + $finger / 2.0}]
    set diff_top [expr {$row + $finger / 2.0}]
    set diff_bottom [expr {$row - $finger / 2.0}]
    set pad_top [expr {$diff_top + 0.275}]
    set park_bar [expr {$diff_bottom - 0.85}]
    set drain_via [expr {$pad_top + 0.55}]
    set gate_land [expr {$pad_top + 0.4}]

    # CELL
    load ashen_hold

    # SWITCHES
    # Each drain sits under its own stripe and the sources face right.
    set index 1
    foreach node {V1P V1N V2P V2N} {
        set drain $column($node)
        set gate [expr {$drain + $sd}]
        set source [expr {$drain + 2 * $sd}]
        apply $place M$index nfet_01v8 $gate $row w $finger l $switch_l nf $switch_nf guard 0 viagate 0
        apply $rect $snap metal1 [expr {$drain - 0.115}] $diff_bottom [expr {$drain + 0.115}] [expr {$drain_via + 0.145}]
        apply $via1 $snap $rect $drain $drain_via
        apply $rect $snap metal1 [expr {$source - 0.115}] [expr {$park_bar - 0.15}] [expr {$source + 0.115}] $diff_top
        lappend sources $source
        lappend gates $gate
        incr index
    }

    # VPARK
    apply $rect $snap metal1 [expr {[lindex $sources 0] - 0.115}] [expr {$park_bar - 0.15}] [expr {$column(VPARK) + 0.18}] [expr {$park_bar + 0.15}]
    apply $via1 $snap $rect $column(VPARK) $park_bar

    # PDI
    apply $rect $snap locali [lindex $gates 0] [expr {$pad_top - 0.085}] [expr {$column(PDI) + 0.085}] [expr {$pad_top + 0.085}]
    apply $rect $snap locali [expr {$column(PDI) - 0.085}] $pad_top [expr {$column(PDI) + 0.085}] [expr {$gate_land + 0.085}]
    apply $mcon $snap $rect $column(PDI) $gate_land
    apply $via1 $snap $rect $column(PDI) $gate_land

    # TAPS AND RAILS
    # The VDD rail only continues the row and carries no label, so the cell has no VDD port.
    set tap_y [expr {$rail / 2.0}]
    box values 0.3um [apply $snap [expr {$tap_y - 0.085}]]um [apply $snap [expr {$width - 0.3}]]um [apply $snap [expr {$tap_y + 0.085}]]um
    sky130::subconn_draw
    apply $rect $snap mcon 0.5 [expr {$tap_y - 0.085}] [expr {$width - 0.5}] [expr {$tap_y + 0.085}]
    apply $rect $snap metal1 0 0 $width $rail
    apply $rect $snap metal1 0 [expr {$height - $rail}] $width $height

    # STRIPES AND PORTS
    set ports [dict create width [apply $snap $width] height $height]
    set top [expr {$height - $rail}]
    foreach name $stripes {
        set x1 [apply $snap [expr {$column($name) - 0.15}]]
        set x2 [apply $snap [expr {$column($name) + 0.15}]]
        apply $rect $snap metal2 $x1 $rail $x2 $top
        dict set ports $name [list metal2 $x1 $rail $x2 $top]
    }
    dict set ports VSS [list metal1 0 0 [apply $snap $width] $rail]
    foreach name {V1P V1N V2P V2N VPARK PDI VSS} index {1 2 3 4 5 6 7} {
        lassign [dict get $ports $name] layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
    }
    select top cell
    return $ports
}
