# Plate pairs of MIM-unit size, each drawn twice: with the MIM between its met4 and
# met3 plates (cell plates_mim) and without it (cell plates_bare). Run by Magic with
# SILICON_CASE_FOLDER set; writes plates_mim.gds and plates_bare.gds there.
crashbackups stop
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc name {text layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
    port make
}

# PAIRS
# name, met3 plate, capm, capm contacts and met4 plates, other met4 (a net of its own)
# The first is the kit unit of 14.05 um, the second has another net's met4 strip
# 1.355 um off its edge as the bottom-plate contact of the kit unit sits, the third
# covers half of its capm with met4, the fourth is a 10 by 20 um unit.
set pairs {
    {1 {0 0 14.45 14.45} {0.2 0.2 14.25 14.25} {{0.395 0.395 14.055 14.055}} {}}
    {2 {30 0 45.91 14.45} {30.2 0.2 44.25 14.25} {{30.395 0.395 44.055 14.055}} {45.41 0.06 45.89 14.39}}
    {3 {60 0 74.45 14.45} {60.2 0.2 74.25 14.25} {{60.395 0.395 67 14.055}} {}}
    {4 {90 0 100.4 20.4} {90.2 0.2 100.2 20.2} {{90.4 0.4 100 20}} {}}
}

foreach cell {plates_mim plates_bare} {
    load $cell
    foreach pair $pairs {
        lassign $pair index plate capm tops other
        rect metal3 {*}$plate
        name B$index metal3 [expr {[lindex $plate 0] + 0.1}] [expr {[lindex $plate 1] + 0.1}]
        if {$cell eq "plates_mim"} {rect mimcap {*}$capm}
        foreach top $tops {
            rect metal4 {*}$top
            if {$cell eq "plates_mim"} {
                lassign $top x1 y1 x2 y2
                rect mimcc [expr {$x1 + 0.005}] [expr {$y1 + 0.005}] [expr {$x2 - 0.005}] [expr {$y2 - 0.005}]
            }
        }
        name T$index metal4 [expr {[lindex $tops 0 0] + 1}] [expr {[lindex $tops 0 1] + 1}]
        if {$other ne {}} {
            rect metal4 {*}$other
            name S$index metal4 [expr {[lindex $other 0] + 0.1}] [expr {[lindex $other 1] + 1}]
        }
    }
    select top cell
    gds write [file join $env(SILICON_CASE_FOLDER) $cell.gds]
}
quit -noprompt
