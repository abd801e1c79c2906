#------------------------------------------------------------------------------
# res_array.tcl  Matched poly resistors in common-centroid rows
#------------------------------------------------------------------------------
# A resistor is units in parallel, each a chain of series units. Rows
# alternate in direction, so that two rows share the channel of buses
# between them. Each metal2 bus has a metal3 strap with a via2 at every
# unit and is fed at its centre; a net with buses in several channels
# joins them with a metal4 column whose centre is the port.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #--------------------------------------------------------- parameters ----
    proc res_array_check {params} {
        set me cesmo::res_array
        set p [cesmo::lib::params $me $params {
            {device {device res_xhigh res_high} sky130_fd_pr__res_xhigh_po_1p41}
            {l {um 0.51}}
            {units_a {int 1 64} 2}
            {units_b {int 1 64} 1}
            {series {int 1 16} 1}
            {rows {int 1 8} 1}
            {bus_w {um 0.32} 1.0}
            {a1 net A1} {a2 net A2} {b1 net B1} {b2 net B2}
        }]
        dict with p {}
        if {$units_a % $rows || $units_b % $rows} {
            error "$me: $units_a units of A and $units_b of B do not share\
                out over $rows rows"
        }
        if {$series % 2 && ($units_a / $rows) % 2 && ($units_b / $rows) % 2} {
            error "$me: $units_a units of A and $units_b of B have no\
                symmetric order (one count a row must be even, or the series\
                count even, as series 2 draws one unit a side as A B B A)"
        }
        set nets [list $a1 $a2 $b1 $b2]
        if {[llength [lsort -unique $nets]] != 4} {
            error "$me: the nets a1 a2 b1 b2 must differ, got $nets"
        }
        return $p
    }

    proc res_array {params} {
        set me cesmo::res_array
        set p [res_array_check $params]
        dict with p {}
        set nets [list $a1 $a2 $b1 $b2]
        set w [expr {[string map {p .} [lindex [split $device _] end]] + 0.0}]
        dict set p w $w
        set class [dict get [cesmo::kit::device_info $me $device] class]
        dict set p body_layer [dict get {res_xhigh xpolyres res_high ppolyres} $class]
        set name "[string map {sky130_fd_pr__ {}} $device]_l[cesmo::lib::name_um $l]"
        append name "_a${units_a}_b${units_b}_b[cesmo::lib::name_um $bus_w]"
        if {$series > 1} {append name _s$series}
        if {$rows > 1} {append name _r$rows}
        if {$nets ne {A1 A2 B1 B2}} {append name _[join $nets _]}
        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {cesmo::res_array_draw $p}]
    }

    #-------------------------------------------------------------- units ----
    # Head and metal1 pad at one end of a unit, from y0 to y1. On the
    # narrowest units the mcon area is one cut wide, centred. The pad takes
    # 0.06 um past the mcon area along y (met1.5).
    proc res_head {x0 x1 y0 y1} {
        cesmo::lib::rect xpolycontact $x0 $y0 $x1 $y1
        cesmo::lib::rect locali $x0 $y0 $x1 $y1
        set xc [expr {($x0 + $x1) / 2.0}]
        set hv [expr {max(($x1 - $x0) / 2.0 - 0.1, 0.085)}]
        set hm [expr {$hv + 0.05}]
        cesmo::lib::rect viali [expr {$xc - $hv}] [expr {$y0 + 0.1}] \
            [expr {$xc + $hv}] [expr {$y1 - 0.1}]
        cesmo::lib::rect metal1 [expr {$xc - $hm}] [expr {$y0 + 0.04}] \
            [expr {$xc + $hm}] [expr {$y1 - 0.04}]
    }

    # P-tap strip from x0 to x1, contacts down its middle
    proc res_tap {x0 x1 y0 y1} {
        set lc [cesmo::kit::rule licon]
        set xc [expr {($x0 + $x1) / 2.0}]
        set in [expr {[cesmo::kit::rule tap_licon] + 0.05}]
        cesmo::lib::rect mvpsd $x0 $y0 $x1 $y1
        cesmo::lib::rect locali $x0 $y0 $x1 $y1
        cesmo::lib::rect mvpsc [expr {$xc - $lc / 2.0}] [expr {$y0 + $in}] \
            [expr {$xc + $lc / 2.0}] [expr {$y1 - $in}]
        cesmo::lib::rect viali [expr {$xc - $lc / 2.0}] [expr {$y0 + $in}] \
            [expr {$xc + $lc / 2.0}] [expr {$y1 - $in}]
        cesmo::lib::rect metal1 $x0 $y0 $x1 $y1
    }

    # Metal1 jumper from the upper head of one unit, at y0, to the lower
    # head of the unit stacked above it, ending at y1, as wide as their pads
    proc res_jumper {x0 x1 y0 y1} {
        set xc [expr {($x0 + $x1) / 2.0}]
        set hm [expr {max(($x1 - $x0) / 2.0 - 0.1, 0.085) + 0.05}]
        cesmo::lib::rect metal1 [expr {$xc - $hm}] [expr {$y0 + 0.04}] \
            [expr {$xc + $hm}] [expr {$y1 - 0.04}]
    }

    # Legs of a row paired into chains, as {i j depth} with i < j indexes
    # into the order. Each leg pairs with the nearest free leg of its kind
    # that leaves no arc crossing another, and an order that reads the same
    # both ways always pairs off. An arc's depth counts the arcs nested in
    # it, one inside the next.
    proc res_arcs {order} {
        set stack {}
        set arcs {}
        set i 0
        foreach u $order {
            if {$u ne "D"} {
                if {[llength $stack] && [lindex $stack end 0] eq $u} {
                    lappend arcs [list [lindex $stack end 1] $i]
                    set stack [lrange $stack 0 end-1]
                } else {
                    lappend stack [list $u $i]
                }
            }
            incr i
        }
        if {[llength $stack]} {
            error "res_array: the legs [join $order {}] do not pair into chains"
        }
        set spans [lmap a $arcs {
            list [expr {[lindex $a 1] - [lindex $a 0]}] {*}$a
        }]
        set out {}
        foreach a [lsort -integer -index 0 $spans] {
            lassign $a - i j
            set depth 0
            foreach inner $out {
                lassign $inner ii jj dd
                if {$ii > $i && $jj < $j} {
                    set depth [expr {max($depth, $dd + 1)}]
                }
            }
            lappend out [list $i $j $depth]
        }
        return $out
    }

    proc res_array_draw {p} {
        dict with p {}
        set R cesmo::kit::rule
        # Magic reads L as the body and 0.08 um of each head, for high_po
        # and xhigh_po alike, as the kit's generator draws both. The body
        # must be 0.35 um long at least, so L starts at 0.51 um.
        set body [expr {$l - 0.16}]
        set head 2.16
        set gap 2.0
        set pitch [expr {$w + $gap}]
        set unit_h [expr {$body + 2 * $head}]
        set clear 0.6
        # Metal3 and metal4 wider than 3 um keep 0.4 um apart (met3.3d,
        # met4.5b), which the straps and columns of res_large are.
        set bus_gap 0.4
        set channel_h [expr {2 * $bus_w + $bus_gap}]
        set stripe_w [expr {max([$R via1], $w - 0.3)}]
        set column_w [expr {3 * $bus_w}]

        #--------------------------------------------------------- chains ----
        # An odd chain is one stack of units, its ends at the bottom and top
        # of the row. An even chain is two stacks, its legs, joined across
        # their upper heads, so both of its ends face the same channel.
        set legs [expr {$series % 2 ? 1 : 2}]
        set tiers [expr {$series / $legs}]
        set stack_h [expr {$tiers * $unit_h + ($tiers - 1) * $gap}]
        set order [concat D [string map {S B F A} [cesmo::lib::symmetric_order \
            [expr {$legs * $units_b / $rows}] [expr {$legs * $units_a / $rows}]]] D]
        set count [llength $order]
        set xr [expr {($count - 1) * $pitch + $w}]
        set xmid [expr {$xr / 2.0}]
        set bus_x0 $pitch
        set bus_x1 [expr {$xr - $pitch}]
        # Arcs keep 0.3 um apart, as metal1 wider than 3 um must keep 0.28 um
        # (met1.3b), and arcs are as wide as the stripes.
        set jump_w $stripe_w
        set jump_space 0.3
        set jump_pitch [expr {$jump_w + $jump_space}]
        set arcs {}
        set arc_h 0.0
        if {$legs == 2} {
            set arcs [res_arcs $order]
            set depth [tcl::mathfunc::max {*}[lmap a $arcs {lindex $a 2}]]
            set arc_h [expr {$jump_space + ($depth + 1) * $jump_pitch}]
        }

        #------------------------------------------------------- channels ----
        # With odd chains, channel c lies below row c. Even channels hold the
        # lower ends of A and B and odd ones the upper ends, A's bus below
        # B's. With even chains, every other row is turned over, so that two
        # rows face one channel of all four buses and turn their arcs to
        # each other.
        set buses {}
        set row_y {}
        set y 0.0
        if {$legs == 1} {
            for {set c 0} {$c <= $rows} {incr c} {
                lassign [expr {$c % 2 ? [list $a1 $b1] : [list $a2 $b2]}] na nb
                lappend buses [list $na $y [expr {$y + $bus_w}]]
                lappend buses [list $nb [expr {$y + $bus_w + $bus_gap}] \
                    [expr {$y + $channel_h}]]
                set y [expr {$y + $channel_h + $clear}]
                lappend row_y $y
                set y [expr {$y + $stack_h + $clear}]
            }
            set row_y [lrange $row_y 0 end-1]
        } else {
            for {set r 0} {$r < $rows} {incr r} {
                if {$r % 2} {
                    set y [expr {$y + $arc_h}]
                    lappend row_y $y
                    set y [expr {$y + $stack_h + $clear}]
                }
                if {$r % 2 || $r == 0} {
                    foreach net [list $a1 $b1 $b2 $a2] {
                        lappend buses [list $net $y [expr {$y + $bus_w}]]
                        set y [expr {$y + $bus_w + $bus_gap}]
                    }
                    set y [expr {$y - $bus_gap}]
                }
                if {$r % 2 == 0} {
                    set y [expr {$y + $clear}]
                    lappend row_y $y
                    set y [expr {$y + $stack_h + $arc_h}]
                }
            }
        }

        #---------------------------------------------------------- units ----
        # With odd chains, odd rows are turned over: their lower heads are
        # the upper ends. Stacked units are joined pad to pad in metal1.
        set legnet [dict create]
        foreach a $arcs {
            lassign $a i j
            set kind [lindex $order $i]
            dict set legnet $i [expr {$kind eq "A" ? $a1 : $b1}]
            dict set legnet $j [expr {$kind eq "A" ? $a2 : $b2}]
        }
        set stripes {}
        for {set r 0} {$r < $rows} {incr r} {
            set y0 [lindex $row_y $r]
            set y1 [expr {$y0 + $stack_h}]
            set ends [dict create \
                A [expr {$r % 2 ? [list $a2 $a1] : [list $a1 $a2]}] \
                B [expr {$r % 2 ? [list $b2 $b1] : [list $b1 $b2]}]]
            set i 0
            foreach u $order {
                set x0 [expr {$i * $pitch}]
                set x1 [expr {$x0 + $w}]
                set xc [expr {($x0 + $x1) / 2.0}]
                for {set k 0} {$k < $tiers} {incr k} {
                    set uy0 [expr {$y0 + $k * ($unit_h + $gap)}]
                    set uy1 [expr {$uy0 + $unit_h}]
                    cesmo::lib::rect $body_layer $x0 [expr {$uy0 + $head}] \
                        $x1 [expr {$uy1 - $head}]
                    res_head $x0 $x1 $uy0 [expr {$uy0 + $head}]
                    res_head $x0 $x1 [expr {$uy1 - $head}] $uy1
                    if {$k && $u ne "D"} {
                        res_jumper $x0 $x1 [expr {$uy0 - $gap - $head}] \
                            [expr {$uy0 + $head}]
                    }
                }
                if {$u eq "D"} {
                    incr i
                    continue
                }
                if {$legs == 1} {
                    lassign [dict get $ends $u] top bottom
                    lappend stripes [list $top $xc [expr {$y1 - 0.05}] 1]
                    lappend stripes [list $bottom $xc [expr {$y0 + 0.05}] -1]
                } elseif {$r % 2} {
                    set net [dict get $legnet $i]
                    lappend stripes [list $net $xc [expr {$y1 - 0.05}] 1]
                } else {
                    set net [dict get $legnet $i]
                    lappend stripes [list $net $xc [expr {$y0 + 0.05}] -1]
                }
                incr i
            }

            #--------------------------------------------------------- arcs ----
            # Each arc runs on its own track, the innermost nearest the row.
            set hj [expr {$jump_w / 2.0}]
            foreach a $arcs {
                lassign $a i j depth
                set xi [expr {$i * $pitch + $w / 2.0}]
                set xj [expr {$j * $pitch + $w / 2.0}]
                if {$r % 2} {
                    set yt [expr {$y0 - $jump_space - $depth * $jump_pitch}]
                    set yb [expr {$yt - $jump_w}]
                    set ypad [expr {$y0 + 0.05}]
                } else {
                    set yb [expr {$y1 + $jump_space + $depth * $jump_pitch}]
                    set yt [expr {$yb + $jump_w}]
                    set ypad [expr {$y1 - 0.05}]
                }
                foreach x [list $xi $xj] {
                    cesmo::lib::rect metal1 [expr {$x - $hj}] $ypad \
                        [expr {$x + $hj}] [expr {$r % 2 ? $yb : $yt}]
                }
                cesmo::lib::rect metal1 [expr {$xi - $hj}] $yb \
                    [expr {$xj + $hj}] $yt
            }
        }

        #-------------------------------------------------------- dummies ----
        # A dummy's heads and the whole left or right half of it are one
        # metal1 piece down to a p-tap strip, which ties it to the substrate.
        # Heads tied only to each other float, and ngspice then finds no
        # operating point.
        set tap_w 0.6
        set tap_gap 1.0
        set ty0 [lindex $row_y 0]
        set ty1 [expr {[lindex $row_y end] + $stack_h}]
        foreach {xt xd} [list [expr {-$tap_gap - $tap_w}] [expr {$w / 2.0 + 0.2}] \
                [expr {$xr + $tap_gap + $tap_w}] [expr {$xr - $w / 2.0 - 0.2}]] {
            set xi [expr {$xt < 0 ? -$tap_gap : $xr + $tap_gap}]
            res_tap $xt $xi $ty0 $ty1
            foreach y0 $row_y {
                cesmo::lib::rect metal1 $xt [expr {$y0 + 0.05}] $xd \
                    [expr {$y0 + $stack_h - 0.05}]
            }
        }

        #-------------------------------------------------------- stripes ----
        # Each stripe runs in metal1 to its own bus, under any other bus on
        # the way, and lands on it with via1. The metal3 strap above takes
        # via2 over the same span.
        set half [expr {$stripe_w / 2.0}]
        set half2 [expr {max($half, [$R via2] / 2.0)}]
        foreach s $stripes {
            lassign $s net xc yfrom dir
            if {[catch {cesmo::lib::nearest_bus $buses $net $yfrom $dir} best]} {
                error "res_array: $best"
            }
            lassign $best - ylo yhi
            set yend [expr {$dir > 0 ? $yhi : $ylo}]
            cesmo::lib::rect metal1 [expr {$xc - $half}] $yfrom \
                [expr {$xc + $half}] $yend
            cesmo::lib::rect via1 [expr {$xc - $half}] [expr {$ylo + [$R via1_m]}] \
                [expr {$xc + $half}] [expr {$yhi - [$R via1_m]}]
            cesmo::lib::rect via2 [expr {$xc - $half2}] [expr {$ylo + [$R via2_m2]}] \
                [expr {$xc + $half2}] [expr {$yhi - [$R via2_m2]}]
        }

        #-------------------------------------------------------- columns ----
        # A net with buses in several channels joins them with a metal4
        # column. The first column takes the centre, the others the free
        # places to the right and left of it in turn. The buses reach under
        # every column, as far on both sides.
        set columns {}
        set step [expr {$column_w + $bus_gap}]
        set reach [expr {$xmid - $bus_x0}]
        set k 0
        foreach net [list $a2 $a1 $b2 $b1] {
            set own [lsearch -all -inline -index 0 $buses $net]
            if {[llength $own] < 2} continue
            set n [expr {($k + 1) / 2}]
            set xc [expr {$xmid + ($k % 2 ? $n : -$n) * $step}]
            incr k
            lappend columns [list $net $xc $own]
            set reach [expr {max($reach, abs($xc - $xmid) + $column_w / 2.0)}]
        }
        set bus_x0 [expr {$xmid - $reach}]
        set bus_x1 [expr {$xmid + $reach}]

        #---------------------------------------------------------- buses ----
        # A net with one bus is fed on its strap at the centre.
        foreach b $buses {
            lassign $b net ylo yhi
            cesmo::lib::rect metal2 $bus_x0 $ylo $bus_x1 $yhi
            cesmo::lib::rect metal3 $bus_x0 $ylo $bus_x1 $yhi
            if {[llength [lsearch -all -index 0 $buses $net]] == 1} {
                cesmo::lib::port $net metal3 [expr {$xmid - $bus_w / 2.0}] $ylo \
                    [expr {$xmid + $bus_w / 2.0}] $yhi
            }
        }

        #---------------------------------------------------------- joins ----
        foreach c $columns {
            lassign $c net xc own
            set cx0 [expr {$xc - $column_w / 2.0}]
            set cx1 [expr {$xc + $column_w / 2.0}]
            set ylo [lindex $own 0 1]
            set yhi [lindex $own end 2]
            cesmo::lib::rect metal4 $cx0 $ylo $cx1 $yhi
            foreach b $own {
                lassign $b - bylo byhi
                cesmo::lib::rect via3 [expr {$cx0 + 0.1}] [expr {$bylo + 0.1}] \
                    [expr {$cx1 - 0.1}] [expr {$byhi - 0.1}]
            }
            set ym [expr {($ylo + $yhi) / 2.0}]
            cesmo::lib::port $net metal4 $cx0 [expr {$ym - $column_w / 2.0}] \
                $cx1 [expr {$ym + $column_w / 2.0}]
        }
    }
}
