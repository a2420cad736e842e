#!/usr/bin/env tclsh
# Checks the silicon view script on drawn plate pairs against Magic, and that it refuses bad input.

# KNOWN MISSES, case name and reason
set known_misses {}

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests report.tcl]
source [file join $root layout silicon_view.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests silicon_view]
file delete -force $scratch
file mkdir $scratch

# DRAWN CASE
set env(SILICON_CASE_FOLDER) $scratch
if {[catch {exec magic -dnull -noconsole -rcfile [silicon_view::magicrc] \
        [file join $cases silicon_plates.tcl] > [file join $scratch draw.log] 2>@1} problem]
        || ![file exists [file join $scratch plates_mim.gds]]
        || ![file exists [file join $scratch plates_bare.gds]]} {
    report silicon_draw [list "Magic did not draw the plates, see [file join $scratch draw.log]"]
    finish
}

# Magic's coupling between each pair's plates with no MIM between them, in aF
set bare {}
if {[catch {
    set unit [silicon_view::run_magic [file join $scratch plates_bare.gds] plates_bare [file join $scratch bare]]
    set netlist [silicon_view::read_netlist [file join $scratch bare flat.spice]]
    foreach cap [dict get $netlist caps] {
        lassign $cap index name one two value
        if {[regexp {^T(\d+)$} $one -> first] && $two eq "B$first"
                || [regexp {^B(\d+)$} $one -> first] && $two eq "T$first"} {
            dict set bare $first [expr {$value * 1e18}]
        }
    }
} problem]} {
    report silicon_bare_extraction [list $problem]
}

# The pairs' couplings must lie at least 10% apart, so a pair that takes another's term shows.
set problems {}
set values [lsort -real [dict values $bare]]
if {[dict size $bare] != 4} {
    lappend problems "Magic gave [dict size $bare] bare plate pairs, not 4"
}
foreach lower [lrange $values 0 end-1] upper [lrange $values 1 end] {
    if {$upper < 1.1 * $lower} {
        lappend problems [format "bare couplings of %.2f and %.2f fF lie within 10%%" [expr {$lower / 1000.0}] [expr {$upper / 1000.0}]]
    }
}
report silicon_pairs_distinct $problems

# The MIM cell's own extraction stands in for Magic's netlist of a drawn cell.
set view {}
if {[catch {
    silicon_view::run_magic [file join $scratch plates_mim.gds] plates_mim [file join $scratch reference]
    file copy -force [file join $scratch reference flat.spice] [file join $scratch plates_mim.spice]
    set view [silicon_view::make [file join $scratch plates_mim.gds] plates_mim \
        [file join $scratch plates_mim.spice] [file join $scratch plates_mim_silicon.spice] [file join $scratch work]]
} problem]} {
    report silicon_view_plates [list $problem]
}

# The same netlist with every net renamed, in the reverse order of the pairs, as the
# sign-off netlist carries the schematic's names. The MIM units differ in size, so each
# net is matched by its device alone.
set renames {T1 ZT B1 ZB T2 YT B2 YB S2 YS T3 XT B3 XB T4 WT B4 WB}
set renamed_view {}
if {[catch {
    set handle [open [file join $scratch plates_mim.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set renamed {}
    foreach line $lines {
        set words {}
        foreach word [regexp -all -inline {\S+} $line] {
            lappend words [expr {[dict exists $renames $word] ? [dict get $renames $word] : $word}]
        }
        lappend renamed [join $words " "]
    }
    set handle [open [file join $scratch plates_renamed.spice] w]
    puts $handle [join $renamed \n]
    close $handle
    set renamed_view [silicon_view::make [file join $scratch plates_mim.gds] plates_mim \
        [file join $scratch plates_renamed.spice] [file join $scratch plates_renamed_silicon.spice] \
        [file join $scratch work_renamed]]
} problem]} {
    report silicon_renamed_netlist [list $problem]
}

# REMOVED AND LEFT AGAINST MAGIC
# Each pair's removed term must match Magic's coupling of the bare plates within 0.5%,
# and the silicon view must leave at most 0.5% of the pair's capacitance. Everything
# else of Magic's netlist must come through unchanged.
proc check_view {prefix view before_path after_path names} {
    global bare
    set problems [dict create rest {}]
    set notes [dict create]
    foreach pair {1 2 3 4} {
        dict set problems $pair {}
        lassign [dict get $names $pair] top bottom
        set removed ""
        dict for {nets entry} $view {
            if {[lsort $nets] eq [lsort [list $top $bottom]]} {set removed [dict get $entry removed_af]}
        }
        if {$removed eq ""} {
            dict lappend problems $pair "nothing removed between $top and $bottom"
        } elseif {![dict exists $bare $pair]} {
            dict lappend problems $pair "Magic gave no capacitance between the bare plates"
        } else {
            set magic [dict get $bare $pair]
            set error [expr {100.0 * ($removed - $magic) / $magic}]
            set text [format "removed %.3f fF, Magic without the MIM %.3f fF, %+.2f%%" \
                [expr {$removed / 1000.0}] [expr {$magic / 1000.0}] $error]
            if {abs($error) > 0.5} {dict lappend problems $pair $text} else {dict set notes $pair $text}
        }
    }

    if {[file exists $after_path]} {
        set before [silicon_view::read_netlist $before_path]
        set after [silicon_view::read_netlist $after_path]
        if {[dict get $before devices] ne [dict get $after devices]} {dict lappend problems rest "devices changed"}
        if {[llength [dict get $before caps]] != [llength [dict get $after caps]]} {
            dict lappend problems rest "capacitors added or lost"
        }
        set plate_pairs [dict create]
        dict for {pair nets} $names {dict set plate_pairs [lsort $nets] $pair}
        foreach old [dict get $before caps] new [dict get $after caps] {
            set nets [lsort [lrange $old 2 3]]
            if {$nets ne [lsort [lrange $new 2 3]]} {
                dict lappend problems rest "capacitor [lindex $old 1] moved"
            } elseif {![dict exists $plate_pairs $nets]} {
                if {abs([lindex $old 4] - [lindex $new 4]) > 1e-21} {
                    dict lappend problems rest "capacitor [lindex $old 1] between [join $nets] changed"
                }
            } elseif {[lindex $new 4] > 0.005 * [lindex $old 4]} {
                dict lappend problems [dict get $plate_pairs $nets] [format "the silicon view keeps %.3f fF of %.3f fF" \
                    [expr {[lindex $new 4] * 1e15}] [expr {[lindex $old 4] * 1e15}]]
            }
        }
    } else {
        foreach key [dict keys $problems] {dict lappend problems $key "no silicon view written"}
    }

    foreach pair {1 2 3 4} {
        set detail [expr {[dict exists $notes $pair] ? "([dict get $notes $pair])" : ""}]
        report ${prefix}_$pair [dict get $problems $pair] $detail
    }
    report ${prefix}_rest [dict get $problems rest]
}

set names {}
foreach pair {1 2 3 4} {dict set names $pair [list T$pair B$pair]}
check_view silicon_plates $view [file join $scratch plates_mim.spice] [file join $scratch plates_mim_silicon.spice] $names

set names {}
foreach pair {1 2 3 4} {dict set names $pair [list [dict get $renames T$pair] [dict get $renames B$pair]]}
check_view silicon_renamed $renamed_view [file join $scratch plates_renamed.spice] \
    [file join $scratch plates_renamed_silicon.spice] $names

# REFUSED INPUT
# Each must stop with an error that names the fault, and leave no output behind. Two
# are Magic's netlist of the plates with the T1 to B1 capacitor dropped or halved.
set variants [dict create silicon_cap_dropped {} silicon_cap_changed {}]
if {[file exists [file join $scratch plates_mim.spice]]} {
    set handle [open [file join $scratch plates_mim.spice]]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match C* [lindex $words 0]] && [lsort [lrange $words 1 2]] eq {B1 T1}} {
            dict lappend variants silicon_cap_changed "[lrange $words 0 2] [expr {[silicon_view::spice_value [lindex $words 3]] / 2}]"
            continue
        }
        dict lappend variants silicon_cap_dropped $line
        dict lappend variants silicon_cap_changed $line
    }
}
dict for {name lines} $variants {
    set handle [open [file join $scratch $name.in.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

set refusals [list \
    silicon_cap_dropped [list [file join $scratch plates_mim.gds] plates_mim [file join $scratch silicon_cap_dropped.in.spice]] \
        {0 capacitors between} \
    silicon_cap_changed [list [file join $scratch plates_mim.gds] plates_mim [file join $scratch silicon_cap_changed.in.spice]] \
        {differs} \
    silicon_missing_netlist [list [file join $scratch plates_mim.gds] plates_mim [file join $cases silicon_none.spice]] \
        {cannot read the netlist} \
    silicon_garbled_netlist [list [file join $scratch plates_mim.gds] plates_mim [file join $cases silicon_garbled.spice]] \
        {cannot read} \
    silicon_foreign_netlist [list [file join $scratch plates_mim.gds] plates_mim [file join $cases silicon_foreign.spice]] \
        {devices|not found} \
    silicon_missing_layout [list [file join $scratch none.gds] plates_mim [file join $scratch plates_mim.spice]] \
        {cannot read the layout} \
    silicon_wrong_cell [list [file join $scratch plates_mim.gds] no_such_cell [file join $scratch plates_mim.spice]] \
        {no cell no_such_cell} \
    silicon_no_mim [list [file join $scratch plates_bare.gds] plates_bare [file join $scratch bare flat.spice]] \
        {no MIM} \
]
foreach {case arguments pattern} $refusals {
    set output [file join $scratch $case.spice]
    set status [catch {exec tclsh [file join $root layout silicon_view.tcl] {*}$arguments $output \
        [file join $scratch work_$case]} message]
    set problems {}
    if {!$status} {
        lappend problems "accepted"
    } elseif {![regexp -- $pattern $message]} {
        lappend problems "stopped for another reason: [lindex [split $message \n] 0]"
    }
    if {[file exists $output]} {lappend problems "left $output behind"}
    report $case $problems
}

finish
