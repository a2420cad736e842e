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
# The first is the kit unit of 14.05 um. The second is a 16 um unit whose met3 runs on
# 4 um past its capm under another net's met4 strip, 0.3 um off the top plate's edge, so
# the strip stops about 3% of the pair's coupling. The third is a 12 um unit with met4
# over half of its capm, and the fourth an 8 by 20 um unit. Their couplings lie at least
# 20% apart, so a pair that takes another's term shows.
set pairs {
    {1 {0 0 14.45 14.45} {0.2 0.2 14.25 14.25} {{0.395 0.395 14.055 14.055}} {}}
    {2 {30 0 50.2 16.4} {30.2 0.2 46.2 16.2} {{30.395 0.395 46.005 16.005}} {46.305 0.06 46.805 16.34}}
    {3 {60 0 72.4 12.4} {60.2 0.2 72.2 12.2} {{60.395 0.395 66.5 12.005}} {}}
    {4 {90 0 98.4 20.4} {90.2 0.2 98.2 20.2} {{90.4 0.4 98 20}} {}}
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
