# SIZES
set unit_width 14.45                 ;# switched unit Cu, 0.43 pF at tt (um)
set unit_length 14.45
set fixed_width 14.0                 ;# C0 units, smaller so that C0 need not be whole units
set fixed_length 14.0
set fixed_units 4                   ;# C0 a side, first code step 0.159 at ss with the MIM high
set bit_units {1 2 4 8}             ;# units a side for D0 D1 D2 D3
set switch_width {3 6 12 24}        ;# total a bit (um), scaled with its caps for w Ron C under 0.02
set switch_length {0.15 0.15 0.15 0.15} ;# minimum length for the lowest Ron
set switch_fingers {1 2 4 8}        ;# one 3 um finger a unit
set active_rows 5                   ;# signal rows, the columns follow from the counts
set dummy_ring 1                    ;# rings of dummy units tied to VSS

# PITCHES AND CLEARANCES
set row_gap 1.6                     ;# met3 to met3 between rows, above the capm.11 reach
set track_pitch 1.0
set track_width 0.5
set lane_width 2.0                  ;# met4 top-plate strap in each channel
set bus_width 3.0
set code_pitch 1.0
set code_width 0.5
set device_gap 0.5

proc ashen_cap_array_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ashen_cap_array_rect {layer x1 y1 x2 y2} {
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [format %.3fum [ashen_cap_array_grid $value]]
    }
    box values {*}$coordinates
    paint $layer
}

# via box with both metals around it, centred on x y
proc ashen_cap_array_via {via x y size lower upper} {
    set half [expr {$size / 2.0}]
    set metal [expr {$half + 0.06}]
    ashen_cap_array_rect $lower [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    ashen_cap_array_rect $upper [expr {$x - $metal}] [expr {$y - $metal}] [expr {$x + $metal}] [expr {$y + $metal}]
    ashen_cap_array_rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Layer extents of a generated device, in um from its placement corner. The
# generators shift their geometry with the parameters, so it is read back
# from the drawn cell instead of being assumed.
proc ashen_cap_array_measure {top definition layers} {
    load $definition
    set fixed [property FIXED_BBOX]
    set result [dict create]
    foreach layer $layers {
        box values -100000 -100000 100000 100000
        select clear
        select area $layer
        set extent [select bbox]
        select clear
        set relative {}
        foreach value $extent corner {0 1 0 1} {
            lappend relative [expr {($value - [lindex $fixed $corner]) / 200.0}]
        }
        dict set result $layer $relative
    }
    load $top
    return $result
}

proc ashen_cap_array_place {device name x y arguments} {
    set corner [list [format %.3fum [ashen_cap_array_grid $x]] [format %.3fum [ashen_cap_array_grid $y]]]
    box values {*}$corner {*}$corner
    magic::gencell sky130::$device $name {*}$arguments
    return [instance list celldef $name]
}

proc ashen_cap_array_column_x {column} {
    upvar 1 column_pitch column_pitch channel_width channel_width
    return [expr {$column * $column_pitch + $channel_width}]
}

proc ashen_cap_array_row_y {row} {
    upvar 1 array_bottom array_bottom row_pitch row_pitch
    return [expr {$array_bottom + $row * $row_pitch}]
}

proc ashen_cap_array_track_x {column track} {
    upvar 1 column_pitch column_pitch track_pitch track_pitch
    return [expr {$column * $column_pitch + 0.5 + $track * $track_pitch}]
}

proc draw_ashen_cap_array {} {
    foreach variable {unit_width unit_length fixed_width fixed_length fixed_units bit_units switch_width
        switch_length switch_fingers active_rows dummy_ring row_gap track_pitch
        track_width lane_width bus_width code_pitch code_width device_gap} {
        upvar #0 $variable $variable
    }
    set top ashen_cap_array
    load $top
    set bits [llength $bit_units]

    # UNIT GEOMETRY
    box values 0 0 0 0
    set definition [ashen_cap_array_place sky130_fd_pr__cap_mim_m3_1 probe_unit 0 0 \
        [list w $unit_width l $unit_length]]
    set unit [ashen_cap_array_measure $top $definition {metal3 mimcc via3}]
    select cell probe_unit
    delete
    set plate_width [lindex [dict get $unit metal3] 2]
    set plate_height [lindex [dict get $unit metal3] 3]
    set contact [dict get $unit mimcc]
    set bottom_contact [dict get $unit via3]

    # The C0 units sit in the same grid slots, from the slot's lower left corner.
    set definition [ashen_cap_array_place sky130_fd_pr__cap_mim_m3_1 probe_fixed 0 0 \
        [list w $fixed_width l $fixed_length]]
    set fixed_unit [ashen_cap_array_measure $top $definition {metal3 mimcc}]
    select cell probe_fixed
    delete
    if {[lindex [dict get $fixed_unit metal3] 2] > $plate_width || [lindex [dict get $fixed_unit metal3] 3] > $plate_height} {
        error "the C0 units must not be larger than the switched units"
    }
    set outline(unit) [list $unit_width $unit_length $plate_height [lindex $contact 0]]
    set outline(fixed) [list $fixed_width $fixed_length [lindex [dict get $fixed_unit metal3] 3] [lindex [dict get $fixed_unit mimcc] 0]]

    # SLOTS OF P AND N PAIRS
    # Each slot holds one P unit and the N unit beside it. Slots are taken in
    # point-symmetric pairs from the centre outwards, so every even group sits on
    # a common centroid and the odd groups share the innermost pair.
    set side_units [expr {$fixed_units + [tcl::mathop::+ {*}$bit_units]}]
    set pair_columns [expr {($side_units + $active_rows - 1) / $active_rows}]
    set channel_tracks [expr {1 + min($bits, $active_rows)}]
    set channel_width [expr {0.5 + $channel_tracks * $track_pitch + 0.3 + $lane_width + 0.5}]
    set column_pitch [expr {$plate_width + $channel_width}]
    set row_pitch [expr {$plate_height + $row_gap}]

    set orbits {}
    for {set pair 0} {$pair < $pair_columns} {incr pair} {
        for {set row 0} {$row < $active_rows} {incr row} {
            set index [expr {$pair * $active_rows + $row}]
            set mirror [expr {($pair_columns - 1 - $pair) * $active_rows + ($active_rows - 1 - $row)}]
            if {$mirror < $index} {continue}
            set dx [expr {($pair - ($pair_columns - 1) / 2.0) * 2.0 * $column_pitch}]
            set dy [expr {($row - ($active_rows - 1) / 2.0) * $row_pitch}]
            set slots [lsort -unique -integer [list $index $mirror]]
            lappend orbits [list [expr {hypot($dx, $dy)}] $index $slots]
        }
    }
    set orbits [lsort -real -index 0 [lsort -integer -index 1 $orbits]]

    set need [dict create fixed $fixed_units]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set need $bit [lindex $bit_units $bit]
    }
    set order [concat [lreverse [dict keys [dict remove $need fixed]]] fixed]
    set turn 0
    set group [dict create]
    foreach orbit $orbits {
        set slots [lindex $orbit 2]
        set odd {}
        set open {}
        foreach name [concat [dict keys [dict remove $need fixed]] fixed] {
            if {[dict get $need $name] % 2 == 1} {lappend odd $name}
            if {[dict get $need $name] > 0} {lappend open $name}
        }
        if {[llength $slots] == 1} {
            set chosen [lindex [concat $odd $open filler] 0]
            dict set group [lindex $slots 0] $chosen
            if {$chosen ne "filler"} {dict incr need $chosen -1}
            continue
        }
        if {[llength $odd] >= 2} {
            foreach slot $slots name [lrange $odd 0 1] {
                dict set group $slot $name
                dict incr need $name -1
            }
            continue
        }
        set chosen ""
        for {set step 0} {$step < [llength $order]} {incr step} {
            set name [lindex $order [expr {($turn + $step) % [llength $order]}]]
            if {[dict get $need $name] >= 2} {
                set chosen $name
                set turn [expr {($turn + $step + 1) % [llength $order]}]
                break
            }
        }
        foreach slot $slots {
            set name $chosen
            if {$name eq ""} {
                set name [lindex [concat $open filler] 0]
                set open [lrange $open 1 end]
            }
            dict set group $slot $name
            if {$name ne "filler"} {dict incr need $name -1}
        }
    }

    # UNIT MAP
    # Signal columns run P N N P so that both sides share one centroid.
    set columns [expr {2 * $pair_columns + 2 * $dummy_ring}]
    set all_rows [expr {$active_rows + 2 * $dummy_ring}]
    set units [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $all_rows} {incr row} {
            set active_column [expr {$column - $dummy_ring}]
            set active_row [expr {$row - $dummy_ring}]
            if {$active_column < 0 || $active_column >= 2 * $pair_columns
                    || $active_row < 0 || $active_row >= $active_rows} {
                dict set units $column,$row {dummy VSS VSS}
                continue
            }
            set side [lindex {P N N P} [expr {$active_column % 4}]]
            set slot [expr {($active_column / 2) * $active_rows + $active_row}]
            set name [dict get $group $slot]
            if {$name eq "filler"} {
                dict set units $column,$row {dummy VSS VSS}
            } elseif {$name eq "fixed"} {
                dict set units $column,$row [list active $side VSS]
            } else {
                dict set units $column,$row [list active $side b$name[string tolower $side]]
            }
        }
    }

    # SWITCHES PER COLUMN
    # Every unit has its own fingers right under its column, so the switch
    # current of a bottom plate stays in its channel. The buses under the array
    # only join the columns of one bit and side.
    set column_nets [dict create]
    set devices [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set nets {}
        set counts [dict create]
        for {set row 0} {$row < $all_rows} {incr row} {
            lassign [dict get $units $column,$row] kind side bottom
            if {$bottom ne "VSS"} {
                lappend nets $bottom
                dict incr counts $bottom
            }
        }
        set nets [concat VSS [lsearch -all -inline -not -exact [lsort -unique $nets] VSS]]
        dict set column_nets $column $nets
        foreach net [lrange $nets 1 end] {
            set bit [string index $net 1]
            set per_unit [expr {max(1, int(ceil(double([lindex $switch_fingers $bit]) / [lindex $bit_units $bit])))}]
            set finger [expr {double([lindex $switch_width $bit]) / ([lindex $bit_units $bit] * $per_unit)}]
            for {set copy 0} {$copy < [dict get $counts $net] * $per_unit} {incr copy} {
                dict lappend devices $column [list $net $finger [lindex $switch_length $bit] $bit]
            }
        }
    }

    # VERTICAL PLAN
    set code_top [expr {($bits - 1) * $code_pitch + $code_width}]
    set gate_floor [expr {$code_top + 0.6}]
    set device_measure [dict create]
    set device_top 0.0
    foreach column [dict keys $devices] {
        foreach device [dict get $devices $column] {
            lassign $device net finger length bit
            set key $finger,$length
            if {![dict exists $device_measure $key]} {
                set definition [ashen_cap_array_place sky130_fd_pr__nfet_01v8 probe_switch 0 0 \
                    [list w [ashen_cap_array_grid $finger] l $length nf 1 topc 0 botc 1]]
                dict set device_measure $key [ashen_cap_array_measure $top $definition {ndiffc polycont psubdiff}]
                select cell probe_switch
                delete
            }
            set shape [dict get $device_measure $key]
            set lift [expr {$gate_floor - ([lindex [dict get $shape polycont] 1] - 0.8)}]
            set drain_top [expr {$lift + [lindex [dict get $shape ndiffc] 3] + 0.6}]
            set guard_top [expr {$lift + [lindex [dict get $shape psubdiff] 3]}]
            set device_top [expr {max($device_top, $drain_top, $guard_top)}]
        }
    }
    set rail_bottom [expr {$device_top + 0.5}]
    set rail_top [expr {$rail_bottom + 1.0}]
    set bus_names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend bus_names b${bit}p b${bit}n
    }
    set bus_base [expr {$rail_top + 0.6}]
    set array_bottom [expr {$bus_base + ([llength $bus_names] - 1) * $track_pitch + $track_width + 1.5}]
    set array_top [expr {$array_bottom + $all_rows * $row_pitch - $row_gap}]
    set p_bus_bottom [expr {$array_top + 4.0}]
    set p_bus_top [expr {$p_bus_bottom + $bus_width}]
    set n_bus_bottom [expr {$p_bus_top + 3.5}]
    set n_bus_top [expr {$n_bus_bottom + $bus_width}]
    set width [expr {$columns * $column_pitch}]

    # UNITS AND BOTTOM-PLATE TABS
    set track_top [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set x [ashen_cap_array_column_x $column]
        set nets [dict get $column_nets $column]
        for {set row 0} {$row < $all_rows} {incr row} {
            set y [ashen_cap_array_row_y $row]
            lassign [dict get $units $column,$row] kind side bottom
            set size [expr {$kind eq "active" && $bottom eq "VSS" ? "fixed" : "unit"}]
            lassign $outline($size) w l height
            ashen_cap_array_place sky130_fd_pr__cap_mim_m3_1 unit_${column}_$row $x $y [list w $w l $l]
            set track [lsearch -exact $nets $bottom]
            set left [ashen_cap_array_track_x $column $track]
            set middle [expr {$y + $height / 2.0}]
            ashen_cap_array_rect metal3 $left [expr {$middle - 0.5}] [expr {$x + 1.0}] [expr {$middle + 0.5}]
            ashen_cap_array_via via2 [expr {$left + $track_width / 2.0}] $middle 0.3 metal2 metal3
            dict set track_top $column,$track [expr {$middle + 0.5}]
            if {$kind eq "dummy"} {
                # dummy plates shorted on met4 between the top contact and the bottom-plate contact
                set x1 [expr {$x + [lindex $contact 2] - 0.5}]
                set x2 [expr {$x + [lindex $bottom_contact 0] + 0.1}]
                ashen_cap_array_rect metal4 $x1 [expr {$middle - 1.0}] $x2 [expr {$middle + 1.0}]
            }
        }
    }

    # TOP-PLATE LANES
    set lane_range [dict create P {} N {}]
    for {set column $dummy_ring} {$column < $columns - $dummy_ring} {incr column} {
        set x [ashen_cap_array_column_x $column]
        set lane_right [expr {$x - 0.5}]
        set lane_left [expr {$lane_right - $lane_width}]
        set lane_bottom ""
        set side ""
        for {set row 0} {$row < $all_rows} {incr row} {
            lassign [dict get $units $column,$row] kind unit_side bottom
            if {$kind ne "active"} {continue}
            set side $unit_side
            set y [ashen_cap_array_row_y $row]
            lassign $outline([expr {$bottom eq "VSS" ? "fixed" : "unit"}]) w l height contact_left
            set tab_bottom [expr {$y + 0.75 * $height - 1.0}]
            if {$lane_bottom eq ""} {set lane_bottom $tab_bottom}
            set lane_bottom [expr {min($lane_bottom, $tab_bottom)}]
            ashen_cap_array_rect metal4 $lane_left $tab_bottom [expr {$x + $contact_left + 1.0}] [expr {$tab_bottom + 2.0}]
        }
        if {$lane_bottom eq ""} {continue}
        dict lappend lane_range $side [list $lane_left $lane_right]
        if {$side eq "P"} {
            ashen_cap_array_rect metal4 $lane_left $lane_bottom $lane_right $p_bus_top
        } else {
            # N crosses the P bus on met3
            set dip_bottom [expr {$p_bus_bottom - 1.8}]
            set dip_top [expr {$p_bus_top + 1.8}]
            ashen_cap_array_rect metal4 $lane_left $lane_bottom $lane_right [expr {$p_bus_bottom - 0.8}]
            ashen_cap_array_rect metal3 $lane_left $dip_bottom $lane_right $dip_top
            ashen_cap_array_rect metal4 $lane_left [expr {$p_bus_top + 0.8}] $lane_right $n_bus_top
            foreach level [list [expr {$dip_bottom + 0.5}] [expr {$dip_top - 0.5}]] {
                ashen_cap_array_rect via3 [expr {$lane_left + 0.2}] [expr {$level - 0.25}] [expr {$lane_right - 0.2}] [expr {$level + 0.25}]
            }
        }
    }
    set p_lanes [lsort -real -index 0 [dict get $lane_range P]]
    set n_lanes [lsort -real -index 0 [dict get $lane_range N]]
    set p_left [lindex $p_lanes 0 0]
    set p_right [lindex $p_lanes end 1]
    set n_left [lindex $n_lanes 0 0]
    set n_right [lindex $n_lanes end 1]
    if {$p_left >= $n_left} {
        error "the leftmost signal column must be a P column"
    }
    ashen_cap_array_rect metal4 $p_left $p_bus_bottom $p_right $p_bus_top
    ashen_cap_array_rect metal4 $p_left $p_bus_top [lindex $p_lanes 0 1] $n_bus_top
    ashen_cap_array_rect metal4 $n_left $n_bus_bottom $n_right $n_bus_top

    # CODE LINES AND VSS RAIL
    for {set bit 0} {$bit < $bits} {incr bit} {
        set y [expr {$bit * $code_pitch}]
        ashen_cap_array_rect metal1 0 $y $width [expr {$y + $code_width}]
    }
    ashen_cap_array_rect metal1 0 $rail_bottom $width $rail_top

    # SWITCHES
    set device_count 0
    set bus_reach [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set nets [dict get $column_nets $column]
        set x [ashen_cap_array_column_x $column]

        # VSS track to the rail
        set track_left [ashen_cap_array_track_x $column 0]
        if {[dict exists $track_top $column,0]} {
            ashen_cap_array_rect metal2 $track_left [expr {$rail_bottom + 0.2}] [expr {$track_left + $track_width}] [dict get $track_top $column,0]
            ashen_cap_array_via via1 [expr {$track_left + $track_width / 2.0}] [expr {($rail_bottom + $rail_top) / 2.0}] 0.29 metal1 metal2
        }

        if {![dict exists $devices $column]} {continue}
        foreach device [dict get $devices $column] {
            lassign $device net finger length bit
            set shape [dict get $device_measure $finger,$length]
            lassign [dict get $shape ndiffc] diff_left diff_bottom diff_right diff_top
            lassign [dict get $shape polycont] gate_left gate_bottom gate_right gate_top
            lassign [dict get $shape psubdiff] guard_left guard_bottom guard_right guard_top
            set lift [expr {$gate_floor - ($gate_bottom - 0.8)}]
            set name switch_$device_count
            ashen_cap_array_place sky130_fd_pr__nfet_01v8 $name $x $lift \
                [list w [ashen_cap_array_grid $finger] l $length nf 1 topc 0 botc 1]

            # source and body to the VSS rail
            set source_left [expr {$x + $diff_left - 0.03}]
            ashen_cap_array_rect metal1 $source_left [expr {$lift + $diff_top - 0.2}] [expr {$x + $diff_left + 0.2}] $rail_top
            set middle [expr {$lift + ($diff_bottom + $diff_top) / 2.0}]
            ashen_cap_array_rect locali [expr {$x + $guard_left}] [expr {$middle - 0.3}] [expr {$x + $diff_left + 0.17}] [expr {$middle + 0.3}]

            # drain up to its bus
            set drain_left [expr {$x + $diff_right - 0.2}]
            set drain_right [expr {$drain_left + 0.37}]
            ashen_cap_array_rect metal1 $drain_left [expr {$lift + $diff_top - 0.2}] $drain_right [expr {$lift + $diff_top + 0.6}]
            set bus_bottom [expr {$bus_base + [lsearch -exact $bus_names $net] * $track_pitch}]
            ashen_cap_array_rect metal2 $drain_left [expr {$lift + $diff_top + 0.21}] $drain_right [expr {$bus_bottom + $track_width}]
            ashen_cap_array_via via2 [expr {$drain_left + 0.185}] [expr {$bus_bottom + $track_width / 2.0}] 0.3 metal2 metal3
            dict lappend bus_reach $net [expr {$drain_left + 0.185}]
            ashen_cap_array_rect via1 [expr {$drain_left + 0.04}] [expr {$lift + $diff_top + 0.25}] [expr {$drain_left + 0.33}] [expr {$lift + $diff_top + 0.54}]

            # gate down to its code line
            set gate_x [expr {$x + ($gate_left + $gate_right) / 2.0}]
            ashen_cap_array_rect metal1 [expr {$gate_x - 0.185}] [expr {$lift + $gate_bottom - 0.8}] [expr {$gate_x + 0.185}] [expr {$lift + $gate_top + 0.03}]
            set via_y [expr {$lift + $gate_bottom - 0.615}]
            ashen_cap_array_rect via1 [expr {$gate_x - 0.145}] [expr {$via_y - 0.145}] [expr {$gate_x + 0.145}] [expr {$via_y + 0.145}]
            set code_y [expr {$bit * $code_pitch + $code_width / 2.0}]
            ashen_cap_array_rect metal2 [expr {$gate_x - 0.185}] [expr {$code_y - 0.185}] [expr {$gate_x + 0.185}] [expr {$via_y + 0.185}]
            ashen_cap_array_rect via1 [expr {$gate_x - 0.145}] [expr {$code_y - 0.145}] [expr {$gate_x + 0.145}] [expr {$code_y + 0.145}]

            set x [expr {$x + ($guard_right - $guard_left) + $device_gap}]
            incr device_count
        }
        if {$x > [ashen_cap_array_column_x $column] + $plate_width} {
            error "switches of column $column do not fit under it"
        }

        # bottom-plate tracks down to their buses
        for {set track 1} {$track < [llength $nets]} {incr track} {
            set net [lindex $nets $track]
            set track_left [ashen_cap_array_track_x $column $track]
            set track_middle [expr {$track_left + $track_width / 2.0}]
            set bus_bottom [expr {$bus_base + [lsearch -exact $bus_names $net] * $track_pitch}]
            ashen_cap_array_rect metal2 $track_left $bus_bottom [expr {$track_left + $track_width}] [dict get $track_top $column,$track]
            ashen_cap_array_via via2 $track_middle [expr {$bus_bottom + $track_width / 2.0}] 0.3 metal2 metal3
            dict lappend bus_reach $net $track_middle
        }
    }

    # BOTTOM-PLATE BUSES
    # Units of one bit sit in several columns and the schematic has one node a
    # bit and side, so the columns are joined on met3 under the array.
    foreach net $bus_names {
        if {![dict exists $bus_reach $net]} {continue}
        set reach [lsort -real [dict get $bus_reach $net]]
        set bus_bottom [expr {$bus_base + [lsearch -exact $bus_names $net] * $track_pitch}]
        ashen_cap_array_rect metal3 [expr {[lindex $reach 0] - 0.3}] $bus_bottom [expr {[lindex $reach end] + 0.3}] [expr {$bus_bottom + $track_width}]
    }

    # PORTS
    select top cell
    set extent [select bbox]
    select clear
    set origin_x [expr {[lindex $extent 0] / 200.0}]
    set origin_y [expr {[lindex $extent 1] / 200.0}]
    set cell_width [expr {([lindex $extent 2] - [lindex $extent 0]) / 200.0}]
    set cell_height [expr {([lindex $extent 3] - [lindex $extent 1]) / 200.0}]
    set p_stub [lindex $p_lanes 0]
    set ports [list \
        P [list metal4 [lindex $p_stub 0] [expr {$n_bus_top - 1.0}] [lindex $p_stub 1] $n_bus_top] \
        N [list metal4 $n_left [expr {$n_bus_top - 1.0}] [expr {$n_left + $lane_width}] $n_bus_top]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set y [expr {$bit * $code_pitch}]
        lappend ports D$bit [list metal1 0 $y 1.0 [expr {$y + $code_width}]]
    }
    lappend ports VSS [list metal1 0 $rail_bottom 1.0 $rail_top]

    set result [dict create width $cell_width height $cell_height]
    set index 1
    foreach {name shape} $ports {
        lassign $shape layer x1 y1 x2 y2
        set coordinates {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend coordinates [format %.3fum [ashen_cap_array_grid $value]]
        }
        box values {*}$coordinates
        label $name c $layer
        port make $index
        incr index
        set relative {}
        foreach value [list $x1 $y1 $x2 $y2] origin [list $origin_x $origin_y $origin_x $origin_y] {
            lappend relative [ashen_cap_array_grid [expr {$value - $origin}]]
        }
        dict set result $name [list $layer {*}$relative]
    }
    return $result
}
