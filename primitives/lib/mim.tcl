#------------------------------------------------------------------------------
# mim.tcl  One MIM capacitor unit
#------------------------------------------------------------------------------

namespace eval cesmo::lib {
    # One unit with its lower left mimcap corner at (x, y); the top plate's
    # metal4 box is returned.
    proc mim_unit {x y w} {
        set x1 [expr {$x + $w}]
        set y1 [expr {$y + $w}]
        rect mimcap $x $y $x1 $y1
        rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] \
            [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        set m4 [list [expr {$x + 0.195}] [expr {$y + 0.195}] \
                     [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]]
        rect metal4 {*}$m4
        return $m4
    }
}
