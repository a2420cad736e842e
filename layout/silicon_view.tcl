#!/usr/bin/env tclsh
# Writes the silicon view of a drawn cell: Magic's netlist less the met4-over-met3
# coupling that Magic finds inside each MIM footprint, where capm shields it in silicon.
# Usage: tclsh layout/silicon_view.tcl GDS CELL MAGIC_NETLIST OUTPUT [WORK_FOLDER]

namespace eval silicon_view {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]

    # Magic's distributed fringe model: the share of an edge's fringe that lands
    # within d of it is (2/pi) atan(m d), with m = 0.02 times the overlap coefficient.
    variable fringe_shape 0.6366
    variable fringe_mult 0.02
    variable bucket 4000                ;# spatial index pitch, internal units
}

proc silicon_view::fail {message} {
    error "silicon_view: $message"
}

# TECHNOLOGY

proc silicon_view::tech_file {} {
    variable pdk_root
    variable pdk
    return [file join $pdk_root $pdk libs.tech magic $pdk.tech]
}

proc silicon_view::magicrc {} {
    variable pdk_root
    variable pdk
    return [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
}

# Layer classes by plane, with contacts in every plane of their residues, and the
# coupling coefficients of the default variant of the ngspice extraction style.
proc silicon_view::read_tech {path} {
    if {![file readable $path]} {fail "cannot read the Magic tech file $path"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set section ""
    set plane_of [dict create]
    set canonical [dict create]
    set residues [dict create]
    set style ""
    set active {}
    set units ""
    set halo ""
    set coefficients [dict create]
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {continue}
        set words [regexp -all -inline {\S+} $line]
        if {$section eq ""} {
            if {[lindex $words 0] in {types contact extract}} {set section [lindex $words 0]}
            continue
        }
        if {$line eq "end"} {set section ""; continue}
        switch -- $section {
            types {
                set plane [lindex $words 0]
                if {[string match -* $plane]} {continue}
                set names [split [lindex $words 1] ,]
                foreach name $names {dict set canonical $name [lindex $names 0]}
                dict set plane_of [lindex $names 0] $plane
            }
            contact {
                if {[llength $words] < 3 || ![dict exists $canonical [lindex $words 0]]} {continue}
                set contact [dict get $canonical [lindex $words 0]]
                set list {}
                foreach name [lrange $words 1 end] {
                    if {![dict exists $canonical $name]} {fail "tech contact $contact has unknown residue $name"}
                    lappend list [dict get $canonical $name]
                }
                dict set residues $contact $list
            }
            extract {
                switch -- [lindex $words 0] {
                    style {
                        if {$style ne ""} {set style done}
                        if {$style eq ""} {set style [lindex $words 1]}
                        set active {*}
                    }
                    variants {set active [split [join [lrange $words 1 end] ""] ,]}
                    units {if {$style ne "done"} {set units [lindex $words 1]}}
                    sidehalo {
                        if {$style ne "done" && ("()" in $active || "*" in $active)} {set halo [lindex $words 1]}
                    }
                    defaultoverlap - defaultsideoverlap {
                        if {$style eq "done" || !("()" in $active || "*" in $active)} {continue}
                        if {[llength $words] != 6} {continue}
                        lassign $words keyword inner inner_plane outer outer_plane value
                        set key [list $keyword $inner $inner_plane $outer $outer_plane]
                        if {[dict exists $coefficients $key]} {fail "tech has two values for $key"}
                        dict set coefficients $key $value
                    }
                }
            }
        }
    }
    if {$units ne "microns"} {fail "the extract section of $path is not in microns"}
    if {![string is double -strict $halo] || $halo <= 0} {fail "no sidehalo in the extract section of $path"}

    set wanted [dict create \
        overlap {defaultoverlap allm4 metal4 allm3 metal3} \
        down {defaultsideoverlap allm4 metal4 allm3 metal3} \
        up {defaultsideoverlap allm3 metal3 allm4 metal4}]
    set tech [dict create halo $halo]
    dict for {name key} $wanted {
        if {![dict exists $coefficients $key]} {fail "no '$key' in the nominal extract style of $path"}
        set value [dict get $coefficients $key]
        if {![string is double -strict $value] || $value <= 0} {fail "bad coefficient '$value' for $key"}
        dict set tech $name $value
    }

    # classes of layout types
    set classes [dict create metal3 {} metal4 {} capm {} top_contact {}]
    dict for {type plane} $plane_of {
        set planes [list $plane]
        if {[dict exists $residues $type]} {
            set planes {}
            foreach residue [dict get $residues $type] {lappend planes [dict get $plane_of $residue]}
        }
        foreach class {metal3 metal4} {
            if {$class in $planes} {dict lappend classes $class $type}
        }
        if {"cap1" in $planes} {dict lappend classes capm $type}
        if {"cap1" in $planes && "metal4" in $planes} {dict lappend classes top_contact $type}
    }
    dict for {class types} $classes {
        if {$types eq {}} {fail "no layout types of class $class in $path"}
    }
    dict set tech classes $classes
    return $tech
}

# MAGIC RUN
# Magic flattens the cell, saves the flat layout and extracts it with the settings of
# the sign-off extraction, so that its nets and devices are those of Magic's netlist.

proc silicon_view::run_magic {gds cell folder} {
    if {![file readable $gds]} {fail "cannot read the layout $gds"}
    if {[auto_execok magic] eq ""} {fail "magic not found on PATH"}
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder flat.*] {file delete $stale}
    set script [file join $folder magic.tcl]
    set handle [open $script w]
    puts $handle [string map [list @GDS@ [file normalize $gds] @CELL@ $cell @FOLDER@ [file normalize $folder]] {
crashbackups stop
drc off
if {[catch {
    cd @FOLDER@
    gds read @GDS@
    if {[cellname list exists @CELL@] eq 0} {error "no cell @CELL@ in @GDS@"}
    load @CELL@
    select top cell
    expand
    flatten flat
    load flat
    select top cell
    save @FOLDER@/flat
    puts "UNIT [cif scale out]"
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o @FOLDER@/flat.spice
} problem]} {puts "MAGIC ERROR: $problem"} else {puts "MAGIC DONE"}
quit -noprompt
}]
    close $handle
    set log [file join $folder magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile [magicrc] $script > $log 2>@1} problem]} {
        fail "magic failed ($problem), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp {MAGIC ERROR: ([^\n]*)} $text -> problem]} {fail "magic stopped: $problem"}
    if {![regexp {MAGIC DONE} $text]} {fail "magic did not finish, see $log"}
    if {![regexp {UNIT ([0-9.eE+-]+)} $text -> unit]} {fail "magic gave no unit, see $log"}
    foreach name {flat.mag flat.ext flat.spice} {
        if {![file exists [file join $folder $name]]} {fail "magic wrote no $name, see $log"}
    }
    return $unit
}

# LAYOUT AND EXTRACTION READERS

# rectangles by type, in Magic's internal units
proc silicon_view::read_mag {path} {
    set handle [open $path]
    set type ""
    set rects [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set type $name
        } elseif {[string match "rect *" $line] && $type ni {labels end ""}} {
            lassign $line keyword x1 y1 x2 y2
            dict lappend rects $type [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $rects
}

# MIM devices of the .ext file: position and top and bottom node
proc silicon_view::read_ext_mims {path} {
    set handle [open $path]
    set mims {}
    while {[gets $handle line] >= 0} {
        if {![string match "device *" $line]} {continue}
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        if {![string match "*cap_mim*" [lindex $words 2]]} {continue}
        if {[lindex $words 2] ne "sky130_fd_pr__cap_mim_m3_1"} {
            fail "device [lindex $words 2] is a MIM this script does not handle"
        }
        set nodes [lsearch -all -inline -regexp [lrange $words 7 end] {^"}]
        if {[llength $nodes] != 3} {fail "cannot read the MIM device record: $line"}
        lappend mims [list [lindex $words 3] [lindex $words 4] \
            [string trim [lindex $nodes 1] \"] [string trim [lindex $nodes 2] \"]]
    }
    close $handle
    return $mims
}

proc silicon_view::spice_value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        fail "cannot read the value '$text'"
    }
    if {$suffix eq ""} {return [expr {double($number)}]}
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# A flat netlist: ports, devices (model, parameters, nets) and capacitors. Any other
# element is refused, because the subtraction would be wrong around it.
proc silicon_view::read_netlist {path} {
    if {![file readable $path]} {fail "cannot read the netlist $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set netlist [dict create ports {} devices {} caps {} lines $lines subckts 0]
    set index -1
    foreach line [dict get $netlist lines] {
        incr index
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {continue}
        set words [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                dict incr netlist subckts
                dict set netlist ports [lrange $words 2 end]
            }
            .ends - .end {}
            x* {
                set nets {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {lappend parameters $word} else {lappend nets $word}
                }
                if {[llength $nets] < 2} {fail "cannot read the device line: $line"}
                set model [lindex $nets end]
                dict lappend netlist devices [list $model [lsort $parameters] [lrange $nets 0 end-1]]
            }
            c* {
                if {[llength $words] < 4} {fail "cannot read the capacitor line: $line"}
                lassign $words name one two value
                dict lappend netlist caps [list $index $name $one $two [spice_value $value]]
            }
            default {fail "cannot read this line of $path: $line"}
        }
    }
    if {[dict get $netlist subckts] != 1} {fail "$path must hold exactly one .subckt"}
    return $netlist
}

# NET MATCH
# Magic names unlabelled nets by position; the sign-off netlist carries the
# schematic's names. Both come from the same extraction, so their nets are matched
# by colour refinement from the names they share (the labelled nets), with the
# parasitic capacitors left out. A wrong start shows as a net without a match.

proc silicon_view::pin_classes {model count} {
    if {[string match *fet* $model] && $count == 4} {return {ds g ds b}}
    set classes {}
    for {set pin 0} {$pin < $count} {incr pin} {lappend classes p$pin}
    return $classes
}

proc silicon_view::match_nets {reference candidate} {
    set sides [dict create reference $reference candidate $candidate]
    set names [dict create]
    dict for {side netlist} $sides {
        foreach device [dict get $netlist devices] {
            foreach net [lindex $device 2] {dict set names $side [string tolower $net] 1}
        }
    }
    set colour [dict create]
    dict for {side netlist} $sides {
        foreach device [dict get $netlist devices] {
            foreach net [lindex $device 2] {
                set start ?
                if {[dict exists $names reference [string tolower $net]]
                        && [dict exists $names candidate [string tolower $net]]} {
                    set start "name [string tolower $net]"
                }
                dict set colour $side $net $start
            }
        }
    }
    set classes 0
    for {set round 0} {$round < 100} {incr round} {
        set signature [dict create]
        dict for {side netlist} $sides {
            set incident [dict create]
            foreach device [dict get $netlist devices] {
                lassign $device model parameters nets
                set roles [pin_classes $model [llength $nets]]
                set pins {}
                foreach net $nets role $roles {
                    lappend pins [list $role [dict get $colour $side $net]]
                }
                foreach net $nets role $roles {
                    dict lappend incident $net [list $model $parameters $role [lsort $pins]]
                }
            }
            dict for {net list} $incident {
                dict set signature $side $net [list [dict get $colour $side $net] [lsort $list]]
            }
        }
        set names [dict create]
        dict for {side nets} $signature {
            dict for {net text} $nets {dict set names $text 1}
        }
        set number 0
        foreach text [lsort [dict keys $names]] {dict set names $text [incr number]}
        dict for {side nets} $signature {
            dict for {net text} $nets {dict set colour $side $net [dict get $names $text]}
        }
        if {$number == $classes} {break}
        set classes $number
    }

    # nets whose colour is unique on both sides
    set members [dict create]
    dict for {side nets} $colour {
        dict for {net value} $nets {dict lappend members $value [list $side $net]}
    }
    set map [dict create]
    dict for {value list} $members {
        if {[llength $list] != 2} {continue}
        lassign $list one two
        if {[lindex $one 0] eq [lindex $two 0]} {continue}
        if {[lindex $one 0] eq "reference"} {lassign [list $two $one] one two}
        dict set map [lindex $one 1] [lindex $two 1]
    }
    return $map
}

# FOOTPRINT GEOMETRY

proc silicon_view::bucket_index {rects size} {
    set index [dict create]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set bx [expr {$x1 / $size}]} {$bx <= ($x2 - 1) / $size} {incr bx} {
            for {set by [expr {$y1 / $size}]} {$by <= ($y2 - 1) / $size} {incr by} {
                dict lappend index $bx,$by $rect
            }
        }
    }
    return $index
}

proc silicon_view::rects_in {index size x1 y1 x2 y2} {
    set found [dict create]
    for {set bx [expr {$x1 / $size}]} {$bx <= ($x2 - 1) / $size} {incr bx} {
        for {set by [expr {$y1 / $size}]} {$by <= ($y2 - 1) / $size} {incr by} {
            if {![dict exists $index $bx,$by]} {continue}
            foreach rect [dict get $index $bx,$by] {
                lassign $rect a b c d
                if {$c <= $x1 || $a >= $x2 || $d <= $y1 || $b >= $y2} {continue}
                dict set found $rect 1
            }
        }
    }
    return [dict keys $found]
}

proc silicon_view::find {parentVar i} {
    upvar 1 $parentVar parent
    while {[dict get $parent $i] != $i} {set i [dict get $parent $i]}
    return $i
}

# Connected footprints of the capm plane, each a rectangle (capm.7)
proc silicon_view::footprints {rects} {
    variable bucket
    set parent [dict create]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {dict set parent $i $i}
    set index [bucket_index $rects $bucket]
    set position [dict create]
    for {set i 0} {$i < $count} {incr i} {dict set position [lindex $rects $i] $i}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x1 y1 x2 y2
        foreach other [rects_in $index $bucket [expr {$x1 - 1}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]] {
            lassign $other a b c d
            # touching along an edge, not at a corner only
            set dx [expr {min($x2, $c) - max($x1, $a)}]
            set dy [expr {min($y2, $d) - max($y1, $b)}]
            if {$dx < 0 || $dy < 0 || ($dx == 0 && $dy == 0)} {continue}
            set j [dict get $position $other]
            dict set parent [find parent $i] [find parent $j]
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {dict lappend groups [find parent $i] [lindex $rects $i]}
    set result {}
    dict for {root list} $groups {
        set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
        set area 0
        foreach rect $list {
            lassign $rect a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
            set area [expr {$area + ($c - $a) * ($d - $b)}]
        }
        if {$area != ($x2 - $x1) * ($y2 - $y1)} {
            fail "the MIM footprint at ($x1 $y1) is not one rectangle"
        }
        lappend result [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $result]]
}

# The coupling Magic puts between the top plate's met4 and the bottom plate's met3
# inside one footprint, in aF: their overlap plus the fringe of every edge that lies
# in the footprint, on a grid cut at every rectangle edge of the window around it.
proc silicon_view::footprint_term {footprint layers tech unit} {
    variable fringe_shape
    variable fringe_mult
    variable bucket
    lassign $footprint fx1 fy1 fx2 fy2
    set halo [expr {round([dict get $tech halo] / $unit)}]
    set wx1 [expr {$fx1 - $halo}]; set wy1 [expr {$fy1 - $halo}]
    set wx2 [expr {$fx2 + $halo}]; set wy2 [expr {$fy2 + $halo}]

    # window contents, clipped
    set xs [list $wx1 $wx2 $fx1 $fx2]
    set ys [list $wy1 $wy2 $fy1 $fy2]
    set shapes [dict create]
    foreach class {metal3 metal4 top_contact} {
        set list {}
        foreach rect [rects_in [dict get $layers $class] $bucket $wx1 $wy1 $wx2 $wy2] {
            lassign $rect a b c d
            set clipped [list [expr {max($a, $wx1)}] [expr {max($b, $wy1)}] [expr {min($c, $wx2)}] [expr {min($d, $wy2)}]]
            lappend list $clipped
            lappend xs [lindex $clipped 0] [lindex $clipped 2]
            lappend ys [lindex $clipped 1] [lindex $clipped 3]
        }
        dict set shapes $class $list
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set column_of [dict create]
    set row_of [dict create]
    for {set i 0} {$i <= $columns} {incr i} {dict set column_of [lindex $xs $i] $i}
    for {set j 0} {$j <= $rows} {incr j} {dict set row_of [lindex $ys $j] $j}

    foreach class {metal3 metal4 top_contact} {
        array unset $class
        array set $class {}
        foreach rect [dict get $shapes $class] {
            lassign $rect a b c d
            for {set i [dict get $column_of $a]} {$i < [dict get $column_of $c]} {incr i} {
                for {set j [dict get $row_of $b]} {$j < [dict get $row_of $d]} {incr j} {
                    set ${class}($i,$j) 1
                }
            }
        }
    }

    # connected pieces of each metal in the window
    foreach class {metal3 metal4} {
        array unset piece_$class
        array set piece_$class {}
        set number 0
        foreach cell [array names $class] {
            if {[info exists piece_${class}($cell)]} {continue}
            incr number
            set stack [list $cell]
            set piece_${class}($cell) $number
            while {[llength $stack]} {
                set here [lindex $stack end]
                set stack [lrange $stack 0 end-1]
                lassign [split $here ,] i j
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set next [expr {$i + $di}],[expr {$j + $dj}]
                    if {[info exists ${class}($next)] && ![info exists piece_${class}($next)]} {
                        set piece_${class}($next) $number
                        lappend stack $next
                    }
                }
            }
        }
    }

    # top plate: met4 pieces on the capm contact; bottom plate: the met3 under the footprint
    set inside_i [list [dict get $column_of $fx1] [dict get $column_of $fx2]]
    set inside_j [list [dict get $row_of $fy1] [dict get $row_of $fy2]]
    set top [dict create]
    set bottom [dict create]
    for {set i [lindex $inside_i 0]} {$i < [lindex $inside_i 1]} {incr i} {
        for {set j [lindex $inside_j 0]} {$j < [lindex $inside_j 1]} {incr j} {
            if {[info exists top_contact($i,$j)]} {
                if {![info exists piece_metal4($i,$j)]} {fail "capm contact without met4 at footprint ($fx1 $fy1)"}
                dict set top $piece_metal4($i,$j) 1
            }
            if {![info exists piece_metal3($i,$j)]} {
                fail "the MIM footprint at ($fx1 $fy1) is not wholly over met3"
            }
            dict set bottom $piece_metal3($i,$j) 1
        }
    }
    if {[dict size $top] == 0} {fail "the MIM footprint at ($fx1 $fy1) has no top-plate contact"}
    if {[dict size $bottom] != 1} {fail "the MIM footprint at ($fx1 $fy1) sits on more than one met3 piece"}
    set bottom [lindex [dict keys $bottom] 0]

    set overlap [dict get $tech overlap]
    set mult [expr {$fringe_mult * $overlap * $unit}]
    set area 0.0
    set fringe 0.0
    for {set i [lindex $inside_i 0]} {$i < [lindex $inside_i 1]} {incr i} {
        for {set j [lindex $inside_j 0]} {$j < [lindex $inside_j 1]} {incr j} {
            set is_top [expr {[info exists piece_metal4($i,$j)] && [dict exists $top $piece_metal4($i,$j)]}]
            set is_bottom [expr {[info exists piece_metal3($i,$j)] && $piece_metal3($i,$j) == $bottom}]
            set width [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
            set height [expr {[lindex $ys [expr {$j + 1}]] - [lindex $ys $j]}]
            if {$is_top && $is_bottom} {
                set area [expr {$area + double($width) * $height}]
            }

            # Fringe walks out from an edge until other metal of its own plane or the halo.
            foreach {edge source target coefficient} [list \
                    $is_top metal4 metal3 [dict get $tech down] \
                    $is_bottom metal3 metal4 [dict get $tech up]] {
                if {!$edge} {continue}
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set length [expr {$di != 0 ? $height : $width}]
                    set near 0
                    set step_i [expr {$i + $di}]
                    set step_j [expr {$j + $dj}]
                    while {$step_i >= 0 && $step_i < $columns && $step_j >= 0 && $step_j < $rows && $near < $halo} {
                        if {[info exists ${source}($step_i,$step_j)]} {break}
                        set span [expr {$di != 0
                            ? [lindex $xs [expr {$step_i + 1}]] - [lindex $xs $step_i]
                            : [lindex $ys [expr {$step_j + 1}]] - [lindex $ys $step_j]}]
                        set far [expr {min($near + $span, $halo)}]
                        set hit 0
                        if {$target eq "metal3"} {
                            set hit [expr {[info exists piece_metal3($step_i,$step_j)] && $piece_metal3($step_i,$step_j) == $bottom}]
                        } else {
                            set hit [expr {[info exists piece_metal4($step_i,$step_j)] && [dict exists $top $piece_metal4($step_i,$step_j)]}]
                        }
                        if {$hit} {
                            set fringe [expr {$fringe + $coefficient * $length * $unit
                                * $fringe_shape * (atan($mult * $far) - atan($mult * $near))}]
                        }
                        set near $far
                        incr step_i $di
                        incr step_j $dj
                    }
                }
            }
        }
    }
    set area_um2 [expr {$area * $unit * $unit}]
    return [dict create area_um2 $area_um2 overlap_af [expr {$area_um2 * $overlap}] fringe_af $fringe \
        total_af [expr {$area_um2 * $overlap + $fringe}]]
}

# Every MIM of the layout: footprint, Magic's top and bottom node, and its term
proc silicon_view::measure {folder unit tech} {
    variable bucket
    set rects [read_mag [file join $folder flat.mag]]
    set layers [dict create]
    foreach class {metal3 metal4 capm top_contact} {
        set list {}
        foreach type [dict get $tech classes $class] {
            if {[dict exists $rects $type]} {lappend list {*}[dict get $rects $type]}
        }
        dict set layers $class [bucket_index $list $bucket]
        dict set layers ${class}_list $list
    }
    set footprints [footprints [dict get $layers capm_list]]
    set mims [read_ext_mims [file join $folder flat.ext]]
    if {[llength $mims] == 0} {fail "the layout has no MIM"}
    if {[llength $footprints] != [llength $mims]} {
        fail "[llength $footprints] capm footprints but [llength $mims] MIM devices in the extraction"
    }
    set result {}
    set used [dict create]
    foreach mim $mims {
        lassign $mim x y top bottom
        set owner ""
        foreach footprint $footprints {
            lassign $footprint x1 y1 x2 y2
            if {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2} {set owner $footprint; break}
        }
        if {$owner eq ""} {fail "the MIM device at ($x $y) lies in no capm footprint"}
        if {[dict exists $used $owner]} {fail "two MIM devices in the footprint at ($x $y)"}
        dict set used $owner 1
        set term [footprint_term $owner $layers $tech $unit]
        lappend result [dict merge $term [dict create footprint $owner top $top bottom $bottom]]
    }
    return $result
}

# SILICON VIEW

proc silicon_view::make {gds cell magic_netlist output folder} {
    set tech [read_tech [tech_file]]
    set reference [read_netlist $magic_netlist]
    set unit [run_magic $gds $cell $folder]
    set ours [read_netlist [file join $folder flat.spice]]
    set mims [measure $folder $unit $tech]

    # Magic's netlist and ours must be one circuit
    if {[llength [dict get $reference devices]] != [llength [dict get $ours devices]]} {
        fail "$magic_netlist has [llength [dict get $reference devices]] devices, Magic's extraction of $gds [llength [dict get $ours devices]]"
    }
    set map [match_nets $reference $ours]

    # terms by the pair of nets in the sign-off netlist
    set pairs [dict create]
    set shorted 0
    foreach mim $mims {
        set names {}
        foreach node [list [dict get $mim top] [dict get $mim bottom]] {
            if {![dict exists $map $node]} {fail "the MIM net $node of $gds is not found in $magic_netlist"}
            lappend names [dict get $map $node]
        }
        if {[lindex $names 0] eq [lindex $names 1]} {incr shorted; continue}
        dict update pairs $names entry {
            if {![info exists entry]} {set entry [dict create units 0 removed_af 0.0 area_um2 0.0]}
            dict incr entry units
            dict set entry removed_af [expr {[dict get $entry removed_af] + [dict get $mim total_af]}]
            dict set entry area_um2 [expr {[dict get $entry area_um2] + [dict get $mim area_um2]}]
        }
    }
    if {[dict size $pairs] == 0} {fail "no MIM of $gds joins two different nets"}

    # the MIM devices of Magic's netlist must be the same units on the same nets
    set listed [dict create]
    foreach device [dict get $reference devices] {
        lassign $device model parameters nets
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {continue}
        if {[lindex $nets 0] eq [lindex $nets 1]} {continue}
        dict incr listed $nets
    }
    dict for {nets entry} $pairs {
        if {![dict exists $listed $nets] || [dict get $listed $nets] != [dict get $entry units]} {
            fail "the layout has [dict get $entry units] MIM units on $nets, $magic_netlist lists [expr {[dict exists $listed $nets] ? [dict get $listed $nets] : 0}]"
        }
    }
    if {[dict size $listed] != [dict size $pairs]} {fail "$magic_netlist has MIM net pairs that the layout does not"}

    # our capacitors must be Magic's, net for net
    set ours_caps [dict create]
    foreach cap [dict get $ours caps] {
        lassign $cap index name one two value
        set key [lsort [list $one $two]]
        dict set ours_caps $key [expr {[dict exists $ours_caps $key] ? [dict get $ours_caps $key] + $value : $value}]
    }

    # subtraction
    set lines [dict get $reference lines]
    set before 0.0
    foreach cap [dict get $reference caps] {set before [expr {$before + [lindex $cap 4]}]}
    set removed_total 0.0
    set report {}
    dict for {nets entry} $pairs {
        set found {}
        foreach cap [dict get $reference caps] {
            lassign $cap index name one two value
            if {[lsort [list $one $two]] eq [lsort $nets]} {lappend found $cap}
        }
        if {[llength $found] != 1} {fail "[llength $found] capacitors between $nets in $magic_netlist, expected one"}
        lassign [lindex $found 0] index name one two value
        set removed [expr {[dict get $entry removed_af] * 1e-18}]

        set check_key ""
        foreach node_top [dict keys $map] {
            if {[dict get $map $node_top] ne [lindex $nets 0]} {continue}
            foreach node_bottom [dict keys $map] {
                if {[dict get $map $node_bottom] ne [lindex $nets 1]} {continue}
                set check_key [lsort [list $node_top $node_bottom]]
            }
        }
        if {$check_key eq "" || ![dict exists $ours_caps $check_key]
                || abs([dict get $ours_caps $check_key] - $value) > 1e-3 * $value} {
            fail "the capacitance between $nets differs between $magic_netlist and Magic's extraction of $gds"
        }

        # Magic prints six digits, so a plate pair with nothing else between its nets
        # can come out a rounding step below zero.
        set remainder [expr {$value - $removed}]
        if {$remainder < 0 && $remainder > -1e-5 * $value} {set remainder 0.0}
        if {$remainder < 0} {
            fail "removing [format %.2f [expr {$removed * 1e15}]] fF between $nets leaves [format %.2f [expr {$remainder * 1e15}]] fF"
        }
        lset lines $index "$name $one $two [format %g $remainder]"
        set removed_total [expr {$removed_total + $removed}]
        lappend report [format "%-28s %3d %9.2f %9.2f %9.2f" "[lindex $nets 0] [lindex $nets 1]" \
            [dict get $entry units] [expr {$value * 1e15}] [expr {$removed * 1e15}] [expr {$remainder * 1e15}]]
    }

    set header "* $cell, silicon view: Magic's netlist less the met4-over-met3 coupling inside [expr {[llength $mims] - $shorted}] MIM footprints"
    set handle [open $output w]
    puts $handle $header
    puts -nonewline $handle [join $lines \n]
    close $handle

    puts [format "%-28s %3s %9s %9s %9s" "top bottom" units "Magic fF" "less fF" "left fF"]
    foreach line [lsort $report] {puts $line}
    puts [format "removed %.1f fF of %.1f fF of wiring capacitance (%.1f%%); %d MIMs with both plates on one net left alone" \
        [expr {$removed_total * 1e15}] [expr {$before * 1e15}] [expr {100.0 * $removed_total / $before}] $shorted]
    puts "wrote $output"
    return $pairs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: tclsh layout/silicon_view.tcl GDS CELL MAGIC_NETLIST OUTPUT \[WORK_FOLDER\]"
        exit 2
    }
    lassign $argv gds cell magic_netlist output folder
    if {$folder eq ""} {set folder [file join [file dirname $output] work_$cell]}
    if {[catch {silicon_view::make $gds $cell $magic_netlist $output $folder} problem]} {
        puts stderr "error: $problem"
        file delete $output
        exit 1
    }
}
