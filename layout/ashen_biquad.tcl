# UNIT COUNTS
set biquad(g1_units) 6     ;# input, INP/INN to V1
set biquad(g2_units) 6     ;# V1 to V2
set biquad(g3_units) 6     ;# V2 back to V1, crossed
set biquad(g4_units) 5     ;# V1 to V1, crossed, damping

# FLOORPLAN
set biquad(array_gap) 6.0  ;# between the two arrays, holds the VSS strap
set biquad(row_gap) 4.0    ;# from the arrays up to the transistor row
set biquad(bus_width) 0.5
set biquad(buses) {VPARK PDBI PDI VSS V2P V2N VSS V1P V1N VSS INP INN VSS VP}   ;# bottom to top

source [file join [file dirname [info script]] ashen_transconductor.tcl]
source [file join [file dirname [info script]] ashen_hold.tcl]
source [file join [file dirname [info script]] ashen_cap_array.tcl]

proc draw_ashen_biquad {} {
    global biquad
    foreach key [array names biquad] {
        set $key $biquad($key)
    }

    # DRAWING HELPERS
    namespace upvar ::drawing snap snap rect rect
    set port_label {{snap name index layer x1 y1 x2 y2} {
        box values [apply $snap $x1]um [apply $snap $y1]um [apply $snap $x2]um [apply $snap $y2]um
        label $name c $layer
        if {$index > 0} {port make $index}
    }}

    # CELLS
    set unit [draw_ashen_transconductor]
    set hold [draw_ashen_hold [dict get $unit height]]
    set array [draw_ashen_cap_array]
    load ashen_biquad

    # ROW ORDER
    # G1 sits at the centre and every other group is split in two halves
    # mirrored about it, so each group has its centroid on the row's centre.
    set order {}
    for {set index 0} {$index < $g1_units} {incr index} {lappend order g1}
    foreach group {g4 g3 g2} {
        set count [set ${group}_units]
        set left [expr {($count + 1) / 2}]
        set order [concat [lrepeat $left $group] $order [lrepeat [expr {$count - $left}] $group]]
    }

    # ROLES
    # Nets on the INP INN OUTP OUTN stripes of a unit in each group
    set role(g1) {INP INN V1P V1N}
    set role(g2) {V1P V1N V2P V2N}
    set role(g3) {V2P V2N V1N V1P}
    set role(g4) {V1P V1N V1N V1P}
    # Every second unit of a group has both its inputs and its outputs swapped, which
    # leaves its function alone and puts V1P and V1N, and V2P and V2N, equally often
    # on the OUTP stripe beside VP and the OUTN stripe beside PDBI.
    foreach group {g1 g2 g3 g4} {
        lassign $role($group) a b c d
        set swapped($group) [list $b $a $d $c]
    }

    # ARRAYS
    # Array 1 is mirrored so that both arrays turn their top-plate ports and
    # their code and VSS line ends towards the gap between them.
    set array_width [dict get $array width]
    set array_height [dict get $array height]
    set second_x [apply $snap [expr {$array_width + $array_gap}]]
    box values 0um 0um 0um 0um
    getcell ashen_cap_array h child lr parent 0um 0um
    identify xca1
    getcell ashen_cap_array child ll parent ${second_x}um 0um
    identify xca2
    foreach name {P N D0 D1 D2 D3 VSS} {
        lassign [dict get $array $name] layer x1 y1 x2 y2
        set first($name) [list $layer [expr {$array_width - $x2}] $y1 [expr {$array_width - $x1}] $y2]
        set second($name) [list $layer [expr {$second_x + $x1}] $y1 [expr {$second_x + $x2}] $y2]
    }

    # ROW
    # A dummy unit at each end of the row, the right one between the last unit and
    # the hold cell, so that every unit has a unit on both sides.
    set unit_width [dict get $unit width]
    set row_height [dict get $unit height]
    set row_y [apply $snap [expr {$array_height + $row_gap}]]
    set row_width [expr {[llength $order] * $unit_width}]
    set row_x [apply $snap [expr {$array_width + $array_gap / 2.0 - $row_width / 2.0}]]
    set dummy_x [list [expr {$row_x - $unit_width}] [expr {$row_x + $row_width}]]
    foreach x $dummy_x suffix {a b} {
        box values 0um 0um 0um 0um
        getcell ashen_transconductor child 0 0 parent [apply $snap $x]um ${row_y}um
        identify xdummy$suffix
    }
    set x $row_x
    set counter [dict create]
    set instances {}
    foreach group $order {
        dict incr counter $group
        set name x$group[string index abcdefghijklmnopqrstuvwxyz [expr {[dict get $counter $group] - 1}]]
        box values 0um 0um 0um 0um
        getcell ashen_transconductor child 0 0 parent [apply $snap $x]um ${row_y}um
        identify $name
        lappend instances [list $name $group $x [expr {[dict get $counter $group] % 2 == 0}]]
        set x [expr {$x + $unit_width}]
    }
    set hold_x [expr {$x + $unit_width}]
    box values 0um 0um 0um 0um
    getcell ashen_hold child 0 0 parent [apply $snap $hold_x]um ${row_y}um
    identify xhold
    set row_right [expr {$hold_x + [dict get $hold width]}]

    # BUSES
    # Each signal pair runs side by side between two VSS shields, so both members
    # see the same neighbours. The shields reach over the dummies, whose stripes
    # tie them to the VSS rail.
    set rail [lindex [dict get $unit VSS] 4]
    set pitch [expr {($row_height - 2 * $rail) / [llength $buses]}]
    foreach name $buses index [lsearch -all $buses *] {
        lappend bus_ys($name) [expr {$row_y + $rail + ($index + 0.5) * $pitch}]
        set bus_y($name) [lindex $bus_ys($name) 0]
        set bus_left($name) $row_x
        set bus_right($name) $row_right
    }
    set bus_left(VSS) [lindex $dummy_x 0]
    set bus_right(VSS) [expr {[lindex $dummy_x 1] + $unit_width}]
    foreach {name side} {V1P P V1N N} {
        set center [expr {([lindex $first($side) 1] + [lindex $first($side) 3]) / 2.0}]
        set bus_left($name) [expr {min($bus_left($name), $center - 1.0)}]
        set bus_right($name) [expr {max($bus_right($name), $center + 1.0)}]
    }
    foreach {name side} {V2P P V2N N} {
        set center [expr {([lindex $second($side) 1] + [lindex $second($side) 3]) / 2.0}]
        set bus_left($name) [expr {min($bus_left($name), $center - 1.0)}]
        set bus_right($name) [expr {max($bus_right($name), $center + 1.0)}]
    }
    set half [expr {$bus_width / 2.0}]
    foreach name [array names bus_ys] {
        foreach y $bus_ys($name) {
            apply $rect $snap metal3 $bus_left($name) [expr {$y - $half}] $bus_right($name) [expr {$y + $half}]
        }
    }

    # UNIT CONNECTIONS
    # One via2 where each stripe crosses the bus of its net.
    set taps {}
    foreach instance $instances {
        lassign $instance name group x flipped
        foreach port {INP INN OUTP OUTN} net [expr {$flipped ? $swapped($group) : $role($group)}] {
            lappend taps [list $x $unit $port $net]
        }
        foreach port {VP PDI PDBI} {
            lappend taps [list $x $unit $port $port]
        }
    }
    foreach port {V1P V1N V2P V2N VPARK PDI} {
        lappend taps [list $hold_x $hold $port $port]
    }
    foreach x $dummy_x {
        foreach port {INP INN} {
            lappend taps [list $x $unit $port VSS]
        }
    }
    foreach tap $taps {
        lassign $tap x cell port net
        lassign [dict get $cell $port] layer x1 y1 x2 y2
        set center [expr {$x + ($x1 + $x2) / 2.0}]
        foreach y $bus_ys($net) {
            apply $rect $snap via2 [expr {$center - 0.14}] [expr {$y - 0.14}] [expr {$center + 0.14}] [expr {$y + 0.14}]
        }
    }

    # DUMMY TIES
    # Every stripe of a dummy goes down to VSS except PDI, which goes up to VDD and
    # keeps the dummy's header off.
    foreach x $dummy_x {
        foreach port {INP INN OUTP OUTN VP PDI PDBI} {
            lassign [dict get $unit $port] layer x1 y1 x2 y2
            set center [expr {$x + ($x1 + $x2) / 2.0}]
            if {$port eq "PDI"} {
                set level [expr {$row_y + $row_height - $rail / 2.0}]
                apply $rect $snap metal2 [expr {$x + $x1}] [expr {$row_y + $y2 - 0.1}] [expr {$x + $x2}] [expr {$level + 0.2}]
            } else {
                set level [expr {$row_y + $rail / 2.0}]
                apply $rect $snap metal2 [expr {$x + $x1}] [expr {$level - 0.2}] [expr {$x + $x2}] [expr {$row_y + $y1 + 0.1}]
            }
            apply $rect $snap via1 [expr {$center - 0.13}] [expr {$level - 0.13}] [expr {$center + 0.13}] [expr {$level + 0.13}]
        }
    }

    # TOP PLATES
    # A met4 riser from each top-plate port lands on its bus through via3.
    foreach {net side} {V1P P V1N N} {
        lassign $first($side) layer x1 y1 x2 y2
        lappend risers [list $net $x1 $y1 $x2]
    }
    foreach {net side} {V2P P V2N N} {
        lassign $second($side) layer x1 y1 x2 y2
        lappend risers [list $net $x1 $y1 $x2]
    }
    foreach riser $risers {
        lassign $riser net x1 y1 x2
        apply $rect $snap metal4 $x1 $y1 $x2 [expr {$bus_y($net) + $half}]
        apply $rect $snap via3 [expr {$x1 + 0.2}] [expr {$bus_y($net) - 0.16}] [expr {$x2 - 0.2}] [expr {$bus_y($net) + 0.16}]
    }

    # CODE LINES AND VSS
    # The code and VSS ports of both arrays face the gap, where they are bridged;
    # a met1 strap up the gap joins the array VSS to the row's VSS rail.
    foreach name {D0 D1 D2 D3 VSS} {
        lassign $first($name) layer left
        lassign $second($name) layer x1 y1 right y2
        set bridge($name) [list $layer $left $y1 $right $y2]
        apply $rect $snap {*}$bridge($name)
    }
    lassign $second(VSS) layer x1 y1 x2 y2
    set strap [expr {$array_width + $array_gap / 2.0}]
    apply $rect $snap metal1 [expr {$strap - 1.0}] $y1 [expr {$strap + 1.0}] [expr {$row_y + $rail}]

    # PORTS
    set ports {}
    foreach {name bus} {INP INP INN INN OUTP V1P OUTN V1N VP VP VPARK VPARK PDI PDI PDBI PDBI} {
        lappend ports $name [list metal3 $bus_left($bus) [expr {$bus_y($bus) - $half}] \
            [expr {$bus_left($bus) + 1.0}] [expr {$bus_y($bus) + $half}]]
    }
    foreach name {D0 D1 D2 D3} {
        lappend ports $name $bridge($name)
    }
    set row_left [lindex $dummy_x 0]
    lappend ports VDD [list metal1 $row_left [expr {$row_y + $row_height - $rail}] [expr {$row_left + 1.0}] [expr {$row_y + $row_height}]]
    lappend ports VSS [list metal1 $row_left $row_y [expr {$row_left + 1.0}] [expr {$row_y + $rail}]]
    set result [dict create]
    set index 1
    foreach {name shape} $ports {
        apply $port_label $snap $name $index {*}$shape
        dict set result $name [lmap value $shape {
            if {[string is double $value]} {apply $snap $value} else {set value}
        }]
        incr index
    }
    # The supply rails are pinned at both row ends, to be fed from both.
    foreach name {VDD VSS} {
        lassign [dict get $result $name] layer x1 y1 x2 y2
        set index [lsearch -exact [dict keys $ports] $name]
        apply $port_label $snap $name [expr {$index + 1}] $layer [expr {$row_right - 1.0}] $y1 $row_right $y2
    }
    # The second integrator node is named after the schematic, without a port.
    foreach bus {V2P V2N} {
        apply $port_label $snap [string tolower $bus] 0 metal3 $bus_left($bus) [expr {$bus_y($bus) - $half}] \
            [expr {$bus_left($bus) + 1.0}] [expr {$bus_y($bus) + $half}]
    }

    select top cell
    set extent [select bbox]
    select clear
    if {[lindex $extent 0] != 0 || [lindex $extent 1] != 0} {
        error "ashen_biquad: the bounding box does not start at the origin ($extent)"
    }
    dict set result width [expr {[lindex $extent 2] / 200.0}]
    dict set result height [expr {[lindex $extent 3] / 200.0}]
    return $result
}
