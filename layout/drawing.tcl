# DRAWING HELPERS
# Lambdas shared by the cell scripts. A draw procedure takes the ones it uses with
# namespace upvar and calls them with apply, so they can be handed on to each other.
namespace eval drawing {
    variable snap {{value} {format %.3f [expr {round($value / 0.005) * 0.005}]}}
    variable rect {{snap layer x1 y1 x2 y2} {
        box values [apply $snap $x1]um [apply $snap $y1]um [apply $snap $x2]um [apply $snap $y2]um
        paint $layer
    }}
    variable mcon {{snap rect x y} {
        apply $rect $snap mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        apply $rect $snap metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }}
    variable via1 {{snap rect x y} {
        apply $rect $snap via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        apply $rect $snap metal1 [expr {$x - 0.18}] [expr {$y - 0.145}] [expr {$x + 0.18}] [expr {$y + 0.145}]
    }}
    # Devices are placed by their own origin, the centre of the finger array.
    variable place {{name type x y args} {
        box values 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
        set definition [instance list celldef $name]
        select cell $name
        delete
        getcell $definition child 0 0 parent ${x}um ${y}um
        identify $name
    }}
}
