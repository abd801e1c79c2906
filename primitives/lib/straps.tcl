#------------------------------------------------------------------------------
# straps.tcl  Metal buses, stripes and straps
#------------------------------------------------------------------------------
# Stripes pass under the buses of other nets in metal1 and straps pass over
# them in metal3. A via is placed only where a net meets its own bus.

namespace eval cesmo::lib {
    # Metal2 buses {net ylo yhi}
    proc buses {buses x0 x1} {
        foreach b $buses {
            lassign $b net ylo yhi
            rect metal2 $x0 $ylo $x1 $yhi
        }
    }

    # Nearest bus {net ylo yhi} of net beyond yfrom (dir +1 up, -1 down)
    proc nearest_bus {buses net yfrom dir} {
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
            error "no bus of net $net beyond y = $yfrom um in direction $dir"
        }
        return $best
    }

    # Metal1 stripes {net xc yfrom dir} to the nearest own bus. The via1
    # fills the crossing less the metal1 overlap via1_m.
    proc stripes {stripes buses} {
        set R cesmo::kit::rule
        set hw [expr {[$R via1] / 2.0}]
        set m [$R via1_m]
        foreach s $stripes {
            lassign $s net xc yfrom dir
            if {[catch {nearest_bus $buses $net $yfrom $dir} best]} {
                error "stripes: $best"
            }
            lassign $best - ylo yhi
            set yend [expr {$dir > 0 ? $yhi : $ylo}]
            rect metal1 [expr {$xc - $hw}] $yfrom [expr {$xc + $hw}] $yend
            rect via1 [expr {$xc - $hw}] [expr {$ylo + $m}] \
                [expr {$xc + $hw}] [expr {$yhi - $m}]
        }
    }

    # Strap x ranges per side. The first net is nearest the array on the
    # left and farthest on the right, so each net's straps together lie as
    # far out as any other's. The extra key extent holds the span of all.
    proc strap_columns {nets xl xr width gap} {
        set out [dict create]
        set n [llength $nets]
        set pitch [expr {$width + [cesmo::kit::rule m3_space]}]
        set i 0
        foreach net $nets {
            set offl [expr {$gap + $i * $pitch}]
            set offr [expr {$gap + ($n - 1 - $i) * $pitch}]
            dict set out $net left \
                [list [expr {$xl - $offl - $width}] [expr {$xl - $offl}]]
            dict set out $net right \
                [list [expr {$xr + $offr}] [expr {$xr + $offr + $width}]]
            incr i
        }
        set off [expr {$gap + ($n - 1) * $pitch}]
        dict set out extent [list [expr {$xl - $off - $width}] \
            [expr {$xr + $off + $width}]]
        return $out
    }

    # Metal3 straps with via2 on own buses, on the given sides. The
    # result holds each net's strap on its first side.
    proc straps {columns buses {sides {left right}}} {
        set R cesmo::kit::rule
        set out [dict create]
        dict for {net spans} $columns {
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
            foreach side $sides {
                lassign [dict get $spans $side] x0 x1
                rect metal3 $x0 $y0 $x1 $y1
                foreach b $buses {
                    lassign $b bnet ylo yhi
                    if {$bnet ne $net} continue
                    rect via2 [expr {$x0 + [$R via2_m3]}] \
                        [expr {$ylo + [$R via2_m2]}] \
                        [expr {$x1 - [$R via2_m3]}] \
                        [expr {$yhi - [$R via2_m2]}]
                }
                if {![dict exists $out $net]} {
                    dict set out $net [list $x0 $y0 $x1 $y1]
                }
            }
        }
        return $out
    }
}
