# Magic batch driver: draws the cell named by ASHEN_CELL from layout/CELL.tcl and
# writes build/layout/CELL.gds. Run from the project root:
#   ASHEN_CELL=ashen_hold magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/draw.tcl

set layout_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $layout_dir]
if {![info exists env(ASHEN_CELL)]} {
    puts stderr "draw.tcl: set ASHEN_CELL to the cell to draw"
    exit 2
}
set cell $env(ASHEN_CELL)
set out_dir [file join $project_dir build layout]
file mkdir $out_dir

if {[catch {
    source [file join $layout_dir $cell.tcl]
    draw_$cell
    load $cell
    select top cell
    gds write [file join $out_dir $cell.gds]
} message]} {
    puts stderr "draw.tcl: $cell: $message"
    exit 1
}
puts "draw.tcl: wrote [file join $out_dir $cell.gds]"
exit 0
