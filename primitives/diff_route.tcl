#------------------------------------------------------------------------------
# diff_route.tcl  Shielded differential route, metal3 over a metal2 plane
#------------------------------------------------------------------------------
# The lines P and N run on metal3 along a Manhattan path, between two
# shield lines on metal3 and over a metal2 plane, both on the shield net S.
# At a bend the inner line is shorter by one pitch. Where a bend would
# add to the difference already there, the lines swap sides in the middle
# of the segment before it: N jogs across on metal3 and P bridges over it
# on metal4, so each line is inside at as many bends as the other.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc diff_route_check {params} {
        set me cesmo::diff_route
        set p [cesmo::lib::params $me $params {
            {path points}
            {w {um 0.4} 0.8}
            {space {um 0.3} 0.8}
            {plus net P} {minus net N} {shield net S}
        }]
        dict with p {}
        set pts [diff_route_points $me $path]
        set nets [list $plus $minus $shield]
        if {[llength [lsort -unique $nets]] != 3} {
            error "$me: the nets plus minus shield must differ, got $nets"
        }
        return $p
    }

    proc diff_route {params} {
        set me cesmo::diff_route
        set p [diff_route_check $params]
        dict with p {}
        set pts [diff_route_points $me $path]
        set nets [list $plus $minus $shield]
        set name "route_[join [lmap v [concat {*}$pts] {cesmo::lib::name_um $v}] _]"
        append name "_w[cesmo::lib::name_um $w]_s[cesmo::lib::name_um $space]"
        if {$nets ne {P N S}} {append name _[join $nets _]}
        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {cesmo::diff_route_draw $p $pts}]
    }

    # Path as points; each segment along x or y and longer than the swap
    proc diff_route_points {me path} {
        set pts {}
        foreach {x y} $path {lappend pts [list $x $y]}
        for {set i 1} {$i < [llength $pts]} {incr i} {
            lassign [lindex $pts [expr {$i - 1}]] x0 y0
            lassign [lindex $pts $i] x1 y1
            if {($x0 != $x1) == ($y0 != $y1)} {
                error "$me: segment $i of the path runs neither along x nor\
                    along y"
            }
            if {abs($x1 - $x0) + abs($y1 - $y0) < 10} {
                error "$me: segment $i of the path is under 10 um"
            }
        }
        return $pts
    }

    #------------------------------------------------------------- drawing ----
    proc diff_route_draw {params pts} {
        dict with params {}
        set pitch [expr {$w + $space}]
        set k [expr {[llength $pts] - 1}]

        # directions, left normals, turn senses (+1 left)
        set dirs {}
        set norms {}
        for {set i 0} {$i < $k} {incr i} {
            lassign [lindex $pts $i] x0 y0
            lassign [lindex $pts [expr {$i + 1}]] x1 y1
            set dx [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}]
            set dy [expr {$y1 > $y0 ? 1 : ($y1 < $y0 ? -1 : 0)}]
            lappend dirs [list $dx $dy]
            lappend norms [list [expr {-$dy}] $dx]
        }

        # swaps: before a bend that would widen the difference
        set side 1
        set diff 0
        set swaps {}
        for {set j 1} {$j < $k} {incr j} {
            lassign [lindex $dirs [expr {$j - 1}]] ax ay
            lassign [lindex $dirs $j] bx by
            set turn [expr {$ax * $by - $ay * $bx}]
            if {$diff * $turn * $side > 0} {
                lappend swaps [expr {$j - 1}]
                set side [expr {-$side}]
            }
            incr diff [expr {$turn * $side}]
        }

        # offset point of a track at point j
        set at {apply {{pts norms j o} {
            lassign [lindex $pts $j] x y
            set k [llength $norms]
            set sx 0
            set sy 0
            foreach s [list [expr {$j - 1}] $j] {
                if {$s < 0 || $s >= $k} continue
                lassign [lindex $norms $s] nx ny
                set sx [expr {$sx + $nx}]
                set sy [expr {$sy + $ny}]
            }
            list [expr {$x + $o * $sx}] [expr {$y + $o * $sy}]
        }}}

        # shields and plane
        set half [expr {1.5 * $pitch}]
        for {set i 0} {$i < $k} {incr i} {
            foreach o [list $half [expr {-$half}]] {
                cesmo::lib::track metal3 [{*}$at $pts $norms $i $o] \
                    [{*}$at $pts $norms [expr {$i + 1}] $o] $w
            }
            cesmo::lib::track metal2 [lindex $pts $i] [lindex $pts [expr {$i + 1}]] \
                [expr {4 * $pitch}]
        }
        diff_route_vias $pts $norms $at $half $w

        # lines, with the swaps
        set op [expr {-0.5 * $pitch}]
        set start [list [{*}$at $pts $norms 0 $op] [{*}$at $pts $norms 0 [expr {-$op}]]]
        for {set i 0} {$i < $k} {incr i} {
            set a_p [{*}$at $pts $norms $i $op]
            set a_n [{*}$at $pts $norms $i [expr {-$op}]]
            set b_p [{*}$at $pts $norms [expr {$i + 1}] $op]
            set b_n [{*}$at $pts $norms [expr {$i + 1}] [expr {-$op}]]
            if {$i ni $swaps} {
                cesmo::lib::track metal3 $a_p $b_p $w
                cesmo::lib::track metal3 $a_n $b_n $w
                continue
            }
            lassign [lindex $dirs $i] dx dy
            set g [expr {$w + 0.3}]
            set mid_p [list [expr {([lindex $a_p 0] + [lindex $b_p 0]) / 2.0}] \
                            [expr {([lindex $a_p 1] + [lindex $b_p 1]) / 2.0}]]
            set mid_n [list [expr {([lindex $a_n 0] + [lindex $b_n 0]) / 2.0}] \
                            [expr {([lindex $a_n 1] + [lindex $b_n 1]) / 2.0}]]
            set shift {apply {{pt dx dy t} {
                list [expr {[lindex $pt 0] + $dx * $t}] [expr {[lindex $pt 1] + $dy * $t}]
            }}}
            # N: on its track to the middle, across on metal3, on P's track on
            cesmo::lib::track metal3 $a_n $mid_n $w
            cesmo::lib::track metal3 $mid_n $mid_p $w
            cesmo::lib::track metal3 $mid_p $b_p $w
            # P: up before the middle, across and along on metal4, down after
            set p0 [{*}$shift $mid_p $dx $dy [expr {-$g}]]
            set p1 [{*}$shift $mid_n $dx $dy [expr {-$g}]]
            set p2 [{*}$shift $mid_n $dx $dy $g]
            cesmo::lib::track metal3 $a_p $p0 $w
            cesmo::lib::track metal4 $p0 $p1 $w
            cesmo::lib::track metal4 $p1 $p2 $w
            cesmo::lib::track metal3 $p2 $b_n $w
            foreach v [list $p0 $p2] {
                lassign $v vx vy
                cesmo::lib::rect via3 [expr {$vx - 0.16}] [expr {$vy - 0.16}] \
                    [expr {$vx + 0.16}] [expr {$vy + 0.16}]
            }
            set op [expr {-$op}]
        }

        # ports: P at its start, N at its end, and on a shield
        set h [expr {$w / 2.0}]
        set end_n [{*}$at $pts $norms $k [expr {-$op}]]
        foreach net [list $plus $minus] pt [list [lindex $start 0] $end_n] {
            lassign $pt x y
            cesmo::lib::port $net metal3 [expr {$x - $h}] [expr {$y - $h}] \
                [expr {$x + $h}] [expr {$y + $h}]
        }
        lassign [{*}$at $pts $norms 0 $half] x y
        cesmo::lib::port $shield metal3 [expr {$x - $h}] [expr {$y - $h}] \
            [expr {$x + $h}] [expr {$y + $h}]
    }

    # via2 from the shield lines to the plane, every 5 um and at each end
    proc diff_route_vias {pts norms at half w} {
        set k [llength $norms]
        for {set i 0} {$i < $k} {incr i} {
            foreach o [list $half [expr {-$half}]] {
                lassign [{*}$at $pts $norms $i $o] x0 y0
                lassign [{*}$at $pts $norms [expr {$i + 1}] $o] x1 y1
                set len [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
                set n [expr {max(1, int($len / 5.0))}]
                for {set m 0} {$m <= $n} {incr m} {
                    set x [expr {$x0 + ($x1 - $x0) * $m / double($n)}]
                    set y [expr {$y0 + ($y1 - $y0) * $m / double($n)}]
                    cesmo::lib::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] \
                        [expr {$x + 0.14}] [expr {$y + 0.14}]
                }
            }
        }
    }
}
