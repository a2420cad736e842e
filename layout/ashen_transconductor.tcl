# DEVICE SIZES
# W is the total width of a device and nf its finger count, as in the schematic.
set transconductor(input_w) 2.2    ;# M1 M2 nfet_01v8_lvt, 75 uS and 10 uA a branch at tt
set transconductor(input_l) 1.75
set transconductor(input_nf) 1
set transconductor(load_w) 1.45     ;# M3 M4 pfet_01v8_lvt loads in saturation, lvt keeps Vp up at ss_cold
set transconductor(load_l) 1
set transconductor(load_nf) 1
set transconductor(tail_w) 1.75       ;# M5 M6 nfet_01v8 triode tail, higher threshold keeps r below 1
set transconductor(tail_l) 1.5
set transconductor(tail_nf) 1
set transconductor(header_w) 4     ;# M7 pfet_01v8, L = 0.5 cuts its off leakage in power-down
set transconductor(header_l) 0.5
set transconductor(header_nf) 2
set transconductor(footer_w) 4     ;# M8 nfet_01v8, under 5 mV of drop at 38 uA (ff_cold)
set transconductor(footer_l) 0.15
set transconductor(footer_nf) 2

# TILE
set transconductor(pitch) 1.2      ;# met2 stripe pitch, the tile is seven pitches wide
set transconductor(rail) 0.96      ;# VSS and VDD rails, about 3 mV of drop mid-row at ff_cold when fed from both ends

source [file join [file dirname [info script]] drawing.tcl]

proc draw_ashen_transconductor {} {
    global transconductor
    foreach key [array names transconductor] {
        set $key $transconductor($key)
    }

    # DRAWING HELPERS
    namespace upvar ::drawing snap snap rect rect mcon mcon via1 via1 place place

    # A landing takes an li wire up to a met2 stripe through a stacked mcon and via1.
    # The li wire must cover the landing centre by 0.085 on every side.
    set landing {{snap rect mcon via1 x y} {
        apply $mcon $snap $rect $x $y
        apply $via1 $snap $rect $x $y
    }}
    # Finger geometry of the kit generator: S/D centres, gate centres and the
    # half width of the diffusion, all from the device origin.
    set fingers {{l nf} {
        set half [expr {$l / 2.0}]
        if {$nf > 1 && $half < 0.0925} {set half 0.0925}
        set edge [expr {ceil(($half + 0.29) / 0.005 - 1e-6) * 0.005}]
        set pitch [expr {2 * $edge - 0.29}]
        set regions {}
        for {set j 0} {$j <= $nf} {incr j} {lappend regions [expr {($j - $nf / 2.0) * $pitch}]}
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {($i - ($nf - 1) / 2.0) * $pitch}]}
        set extent [expr {($nf * $pitch + 0.29) / 2.0}]
        return [list $regions $gates $extent]
    }}
    set pad_half {{l} {expr {max($l - 0.16, 0.17) / 2.0 + 0.08}}}

    # FINGER WIDTHS
    foreach device {input load tail header footer} {
        set ${device}_fw [expr {[set ${device}_w] / double([set ${device}_nf])}]
        lassign [apply $fingers [set ${device}_l] [set ${device}_nf]] \
            ${device}_regions ${device}_gates ${device}_extent
    }

    # COLUMNS
    # Stripe order left to right. The P half (M1 M3 M5) is left of the axis.
    set stripes {INP OUTN PDBI PDI VP OUTP INN}
    set width [expr {7 * $pitch}]
    set axis [expr {$width / 2.0}]
    foreach name $stripes index {0 1 2 3 4 5 6} {
        set column($name) [expr {($index + 0.5) * $pitch}]
    }
    # M5 gate clears the OUTN landing so that the crossed gate wires never meet.
    set tail_sd [expr {$tail_l / 2.0 + 0.145}]
    set input_sd [expr {$input_l / 2.0 + 0.145}]
    set load_sd [expr {$load_l / 2.0 + 0.145}]
    set tail_gate [expr {$column(OUTN) - 0.45}]
    set tail_outer [expr {$tail_gate - $tail_sd}]
    set input_gate [expr {$tail_outer + $input_sd}]
    set load_gate [expr {$column(OUTN) + $load_sd}]

    # FIT
    # The tile is laid out for single-finger signal devices and an even number of
    # header and footer fingers. A larger device needs a larger stripe pitch.
    foreach device {input load tail} {
        if {[set ${device}_nf] != 1} {
            error "ashen_transconductor: the $device device must have one finger"
        }
    }
    foreach device {header footer} {
        if {[set ${device}_nf] % 2 != 0} {
            error "ashen_transconductor: the $device device needs an even finger count"
        }
    }
    set tail_edge [expr {$tail_l / 2.0 + 0.29}]
    set loop_x [expr {$axis + $footer_extent + 0.2}]
    set fits [list \
        [expr {$tail_gate - $tail_edge >= 0.3}] "M5 crosses the cell edge" \
        [expr {$input_gate - $input_l / 2.0 - 0.29 >= 0.3}] "M1 crosses the cell edge" \
        [expr {$input_gate + $input_l / 2.0 + 0.29 <= $axis - 0.15}] "M1 and M2 overlap" \
        [expr {$load_gate + $load_l / 2.0 + 0.29 <= $axis - 0.15}] "M3 and M4 overlap" \
        [expr {$header_extent <= $axis - 0.3}] "M7 crosses the cell edge" \
        [expr {$column(PDBI) - 0.255 >= $tail_gate + max([apply $pad_half $tail_l], $tail_sd + 0.085)}] "the PDBI landing meets M5" \
        [expr {$column(PDBI) + 0.32 <= $axis - $footer_extent}] "the PDBI landing meets M8" \
        [expr {$loop_x + 0.255 <= $width - $tail_gate - max([apply $pad_half $tail_l], $tail_sd + 0.085)}] "the footer gate loop meets M6"]
    foreach {fit message} $fits {
        if {!$fit} {error "ashen_transconductor: $message, raise the stripe pitch"}
    }

    # ROWS
    set nfet_pad 0.275
    set pfet_pad 0.32
    set row_b [expr {$rail + 0.62 + $nfet_pad + max($tail_w, $footer_fw) / 2.0}]
    set pad_b [expr {$row_b + max($tail_w, $footer_fw) / 2.0 + $nfet_pad}]
    set track_1 [expr {$pad_b + 0.34}]
    set track_2 [expr {$pad_b + 0.68}]
    set tail_bar [expr {$track_2 + 0.5}]
    set row_c [expr {$tail_bar + 0.45 + $input_w / 2.0}]
    set pad_c [expr {$row_c + $input_w / 2.0 + $nfet_pad}]
    set row_d [expr {$pad_c + 0.8 + $pfet_pad + $load_w / 2.0}]
    set pad_d [expr {$row_d - $load_w / 2.0 - $pfet_pad}]
    set well_edge [expr {$row_d - $load_w / 2.0 - 0.3}]
    set head_bar [expr {$row_d + $load_w / 2.0 + 0.65}]
    set row_e [expr {$head_bar + 0.7 + $header_fw / 2.0}]
    set pad_e [expr {$row_e + $header_fw / 2.0 + $pfet_pad}]
    set height [apply $snap [expr {$pad_e + 0.75 + $rail}]]

    # CELL
    load ashen_transconductor

    # DEVICES
    set common {guard 0 viagate 0}
    apply $place M5 nfet_01v8 $tail_gate $row_b w $tail_fw l $tail_l nf $tail_nf {*}$common
    apply $place M6 nfet_01v8 [expr {$width - $tail_gate}] $row_b w $tail_fw l $tail_l nf $tail_nf {*}$common
    apply $place M8 nfet_01v8 $axis $row_b w $footer_fw l $footer_l nf $footer_nf {*}$common
    apply $place M1 nfet_01v8_lvt $input_gate $row_c w $input_fw l $input_l nf $input_nf {*}$common
    apply $place M2 nfet_01v8_lvt [expr {$width - $input_gate}] $row_c w $input_fw l $input_l nf $input_nf {*}$common
    apply $place M3 pfet_01v8_lvt $load_gate $row_d w $load_fw l $load_l nf $load_nf {*}$common
    apply $place M4 pfet_01v8_lvt [expr {$width - $load_gate}] $row_d w $load_fw l $load_l nf $load_nf {*}$common
    apply $place M7 pfet_01v8 $axis $row_e w $header_fw l $header_l nf $header_nf {*}$common

    # WELL AND TAPS
    apply $rect $snap nwell 0 $well_edge $width $height
    set tap_y [expr {$rail / 2.0}]
    box values 0.3um [apply $snap [expr {$tap_y - 0.085}]]um [apply $snap [expr {$width - 0.3}]]um [apply $snap [expr {$tap_y + 0.085}]]um
    sky130::subconn_draw
    apply $rect $snap mcon 0.5 [expr {$tap_y - 0.085}] [expr {$width - 0.5}] [expr {$tap_y + 0.085}]
    set tap_y [expr {$height - $rail / 2.0 - 0.04}]
    apply $rect $snap nsd 0.3 [expr {$tap_y - 0.085}] [expr {$width - 0.3}] [expr {$tap_y + 0.085}]
    apply $rect $snap nsc 0.42 [expr {$tap_y - 0.085}] [expr {$width - 0.42}] [expr {$tap_y + 0.085}]
    apply $rect $snap locali 0.34 [expr {$tap_y - 0.085}] [expr {$width - 0.34}] [expr {$tap_y + 0.085}]
    apply $rect $snap mcon 0.5 [expr {$tap_y - 0.085}] [expr {$width - 0.5}] [expr {$tap_y + 0.085}]

    # RAILS
    apply $rect $snap metal1 0 0 $width $rail
    apply $rect $snap metal1 0 [expr {$height - $rail}] $width $height

    # FOOTER AND FOOT
    # M8 even regions carry foot, joined by a bar above the footer and to the
    # inner tail sources in the row. Its odd regions go down to VSS.
    set footer_top [expr {$row_b + $footer_fw / 2.0}]
    set footer_bottom [expr {$row_b - $footer_fw / 2.0}]
    set regions [lmap offset $footer_regions {expr {$axis + $offset}}]
    foreach x $regions index [lsearch -all $regions *] {
        if {$index % 2 == 1} {
            apply $rect $snap metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $footer_top
        } else {
            apply $rect $snap metal1 [expr {$x - 0.115}] $footer_top [expr {$x + 0.115}] [expr {$footer_top + 0.5}]
        }
    }
    apply $rect $snap metal1 [expr {[lindex $regions 0] - 0.115}] [expr {$footer_top + 0.2}] [expr {[lindex $regions end] + 0.115}] [expr {$footer_top + 0.5}]
    set left_inner [expr {$tail_gate + $tail_sd}]
    set right_inner [expr {$width - $left_inner}]
    apply $rect $snap metal1 [expr {$left_inner - 0.115}] [expr {$row_b - 0.3}] [expr {[lindex $regions 0] + 0.115}] [expr {$row_b + 0.3}]
    apply $rect $snap metal1 [expr {[lindex $regions end] - 0.115}] [expr {$row_b - 0.3}] [expr {$right_inner + 0.115}] [expr {$row_b + 0.3}]

    # FOOTER GATE
    # Short fingers get their poly contacts alternately at the bottom and the top,
    # so li bars along both rows of pads are joined by a loop around the right side.
    set pad_top [expr {$footer_top + $nfet_pad}]
    set pad_bottom [expr {$footer_bottom - $nfet_pad}]
    set first_gate [expr {$axis + [lindex $footer_gates 0]}]
    apply $rect $snap locali $first_gate [expr {$pad_top - 0.085}] [expr {$loop_x + 0.085}] [expr {$pad_top + 0.085}]
    apply $rect $snap locali [expr {$loop_x - 0.085}] [expr {$pad_bottom - 0.085}] [expr {$loop_x + 0.085}] [expr {$pad_top + 0.085}]
    apply $rect $snap locali [expr {$column(PDBI) - 0.085}] [expr {$pad_bottom - 0.085}] [expr {$loop_x + 0.085}] [expr {$pad_bottom + 0.085}]
    apply $landing $snap $rect $mcon $via1 $column(PDBI) $pad_bottom

    # TAIL
    set tail_top [expr {$row_b + $tail_w / 2.0}]
    set input_bottom [expr {$row_c - $input_w / 2.0}]
    foreach x [list $tail_outer [expr {$width - $tail_outer}]] {
        apply $rect $snap metal1 [expr {$x - 0.115}] $tail_top [expr {$x + 0.115}] $input_bottom
    }
    apply $rect $snap metal1 [expr {$tail_outer - 0.115}] [expr {$tail_bar - 0.15}] [expr {$width - $tail_outer + 0.115}] [expr {$tail_bar + 0.15}]

    # CROSSED TAIL GATES
    # M5 takes OUTP on track 1 and M6 takes OUTN on track 2, each li wire rising
    # outside the other's span.
    set right_gate [expr {$width - $tail_gate}]
    set tail_pad [expr {$row_b + $tail_w / 2.0 + $nfet_pad}]
    apply $rect $snap locali [expr {$tail_gate - 0.085}] $tail_pad [expr {$tail_gate + 0.085}] [expr {$track_1 + 0.085}]
    apply $rect $snap locali [expr {$tail_gate - 0.085}] [expr {$track_1 - 0.085}] [expr {$column(OUTP) + 0.085}] [expr {$track_1 + 0.085}]
    apply $landing $snap $rect $mcon $via1 $column(OUTP) $track_1
    apply $rect $snap locali [expr {$right_gate - 0.085}] $tail_pad [expr {$right_gate + 0.085}] [expr {$track_2 + 0.085}]
    apply $rect $snap locali [expr {$column(OUTN) - 0.085}] [expr {$track_2 - 0.085}] [expr {$right_gate + 0.085}] [expr {$track_2 + 0.085}]
    apply $landing $snap $rect $mcon $via1 $column(OUTN) $track_2

    # INPUT PAIR
    set input_inner [expr {$input_gate + $input_sd}]
    foreach x [list $input_inner [expr {$width - $input_inner}]] out {OUTN OUTP} {
        set x1 [expr {min($x, $column($out)) - 0.115}]
        set x2 [expr {max($x, $column($out)) + 0.115}]
        apply $rect $snap metal1 $x1 [expr {$row_c - 0.145}] $x2 [expr {$row_c + 0.145}]
        apply $via1 $snap $rect $column($out) $row_c
    }
    set land_c [expr {$pad_c + 0.3}]
    foreach gate [list $input_gate [expr {$width - $input_gate}]] in {INP INN} {
        set x1 [expr {min($gate, $column($in)) - 0.085}]
        set x2 [expr {max($gate, $column($in)) + 0.085}]
        apply $rect $snap locali $x1 [expr {$pad_c - 0.085}] $x2 [expr {$pad_c + 0.085}]
        apply $rect $snap locali [expr {$column($in) - 0.085}] $pad_c [expr {$column($in) + 0.085}] [expr {$land_c + 0.085}]
        apply $landing $snap $rect $mcon $via1 $column($in) $land_c
    }

    # LOADS
    foreach out {OUTN OUTP} {
        apply $via1 $snap $rect $column($out) $row_d
    }
    set land_d [expr {$pad_d - 0.35}]
    apply $rect $snap locali $load_gate [expr {$pad_d - 0.085}] [expr {$width - $load_gate}] [expr {$pad_d + 0.085}]
    apply $rect $snap locali [expr {$column(VP) - 0.085}] [expr {$land_d - 0.085}] [expr {$column(VP) + 0.085}] $pad_d
    apply $landing $snap $rect $mcon $via1 $column(VP) $land_d

    # HEAD
    set header_bottom [expr {$row_e - $header_fw / 2.0}]
    set load_top [expr {$row_d + $load_w / 2.0}]
    # The middle region is always on head, so the PDI landing above it sits
    # between two VDD strips.
    set regions [lmap offset $header_regions {expr {$axis + $offset}}]
    set head_parity [expr {($header_nf / 2) % 2}]
    foreach x $regions index [lsearch -all $regions *] {
        if {$index % 2 == $head_parity} {
            apply $rect $snap metal1 [expr {$x - 0.115}] [expr {$head_bar - 0.15}] [expr {$x + 0.115}] $header_bottom
        }
    }
    set load_inner [expr {$load_gate + $load_sd}]
    foreach x [list $load_inner [expr {$width - $load_inner}]] {
        apply $rect $snap metal1 [expr {$x - 0.115}] $load_top [expr {$x + 0.115}] $head_bar
    }
    set outer_head [lindex $regions $head_parity]
    set x1 [expr {min($outer_head, $load_inner) - 0.115}]
    apply $rect $snap metal1 $x1 [expr {$head_bar - 0.15}] [expr {$width - $x1}] [expr {$head_bar + 0.15}]

    # HEADER SOURCES AND GATE
    # The gate pads are li only, so the source strips pass over the gate bar to VDD.
    set header_top [expr {$row_e + $header_fw / 2.0}]
    foreach x $regions index [lsearch -all $regions *] {
        if {$index % 2 != $head_parity} {
            apply $rect $snap metal1 [expr {$x - 0.115}] $header_top [expr {$x + 0.115}] [expr {$height - $rail}]
        }
    }
    set first_gate [expr {$axis + [lindex $header_gates 0]}]
    set last_gate [expr {$axis + [lindex $header_gates end]}]
    apply $rect $snap locali $first_gate [expr {$pad_e - 0.085}] $last_gate [expr {$pad_e + 0.085}]
    set land_e [expr {$pad_e + 0.3}]
    apply $rect $snap locali [expr {$column(PDI) - 0.085}] $pad_e [expr {$column(PDI) + 0.085}] [expr {$land_e + 0.085}]
    apply $landing $snap $rect $mcon $via1 $column(PDI) $land_e

    # STRIPES AND PORTS
    set ports [dict create width [apply $snap $width] height $height]
    set bottom $rail
    set top [expr {$height - $rail}]
    foreach name $stripes {
        set x1 [apply $snap [expr {$column($name) - 0.15}]]
        set x2 [apply $snap [expr {$column($name) + 0.15}]]
        apply $rect $snap metal2 $x1 $bottom $x2 $top
        dict set ports $name [list metal2 $x1 $bottom $x2 $top]
    }
    dict set ports VDD [list metal1 0 $top [apply $snap $width] $height]
    dict set ports VSS [list metal1 0 0 [apply $snap $width] $rail]
    foreach name {INP INN OUTP OUTN VP PDI PDBI VDD VSS} index {1 2 3 4 5 6 7 8 9} {
        lassign [dict get $ports $name] layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
    }
    select top cell
    return $ports
}
