# Metal routing shared by the matched-device primitives:
#   buses         horizontal metal2 buses, one per {net ylo yhi}
#   stripes       vertical metal1 stripes from a device edge to the first
#                 bus of their net in their direction, with a via1 there
#   strap_columns x places of vertical metal3 straps beside an array
#   straps        the metal3 straps, with a via2 onto every bus of their net
# Stripes cross the buses of other nets in metal1 under metal2, and straps
# cross them in metal3 over metal2; only the own net gets a via.
# Units: um.

namespace eval cesmo::lib {
    # Paints every bus {net ylo yhi} in metal2 from x0 to x1.
    proc buses {buses x0 x1} {
        foreach b $buses {
            lassign $b net ylo yhi
            rect metal2 $x0 $ylo $x1 $yhi
        }
    }

    # Paints metal1 stripes {net xc yfrom dir} (dir +1 up, -1 down), each
    # to the first bus of its own net in its direction, with a via1 that
    # fills the crossing less the metal1 overlap at the stripe's end.
    proc stripes {stripes buses} {
        set R cesmo::kit::rule
        set hw [expr {[$R via1] / 2.0}]
        set m [$R via1_m]
        foreach s $stripes {
            lassign $s net xc yfrom dir
            set best ""
            foreach b $buses {
                lassign $b bnet ylo yhi
                if {$bnet ne $net} continue
                if {$dir > 0 && $ylo >= $yfrom} {
                    if {$best eq "" || $ylo < [lindex $best 1]} {set best $b}
                } elseif {$dir < 0 && $yhi <= $yfrom} {
                    if {$best eq "" || $yhi > [lindex $best 2]} {set best $b}
                }
            }
            if {$best eq ""} {
                error "stripes: no bus of net $net beyond y = $yfrom um in\
                    direction $dir"
            }
            lassign $best - ylo yhi
            set yend [expr {$dir > 0 ? $yhi : $ylo}]
            rect metal1 [expr {$xc - $hw}] $yfrom [expr {$xc + $hw}] $yend
            rect via1 [expr {$xc - $hw}] [expr {$ylo + $m}] \
                [expr {$xc + $hw}] [expr {$yhi - $m}]
        }
    }

    # X ranges of straps for NETS beside an array from xl to xr: the first
    # net nearest the array on both sides. Output: dict net -> {left {x0 x1}
    # right {x0 x1}}, and the key extent -> {x0 x1} over all straps.
    proc strap_columns {nets xl xr width gap} {
        set out [dict create]
        set i 0
        foreach net $nets {
            set off [expr {$gap + $i * ($width + [cesmo::kit::rule m3_space])}]
            dict set out $net left \
                [list [expr {$xl - $off - $width}] [expr {$xl - $off}]]
            dict set out $net right \
                [list [expr {$xr + $off}] [expr {$xr + $off + $width}]]
            incr i
        }
        set n [llength $nets]
        set off [expr {$gap + ($n - 1) * ($width + [cesmo::kit::rule m3_space])}]
        dict set out extent [list [expr {$xl - $off - $width}] \
            [expr {$xr + $off + $width}]]
        return $out
    }

    # Paints, for each net of COLUMNS, a metal3 strap on each side from the
    # lowest to the highest bus of that net, with a via2 onto each of them.
    # Output: dict net -> {x0 y0 x1 y1} of the left strap.
    proc straps {columns buses} {
        set R cesmo::kit::rule
        set out [dict create]
        dict for {net sides} $columns {
            if {$net eq "extent"} continue
            set ys {}
            foreach b $buses {
                if {[lindex $b 0] eq $net} {lappend ys [lindex $b 1] [lindex $b 2]}
            }
            if {[llength $ys] == 0} {
                error "straps: no bus of net $net"
            }
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            foreach side {left right} {
                lassign [dict get $sides $side] x0 x1
                rect metal3 $x0 $y0 $x1 $y1
                foreach b $buses {
                    lassign $b bnet ylo yhi
                    if {$bnet ne $net} continue
                    rect via2 [expr {$x0 + [$R via2_m3]}] \
                        [expr {$ylo + [$R via2_m2]}] \
                        [expr {$x1 - [$R via2_m3]}] \
                        [expr {$yhi - [$R via2_m2]}]
                }
                if {$side eq "left"} {dict set out $net [list $x0 $y0 $x1 $y1]}
            }
        }
        return $out
    }
}
