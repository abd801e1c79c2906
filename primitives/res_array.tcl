#------------------------------------------------------------------------------
# res_array.tcl  Matched xhigh_po resistors, common-centroid row
#------------------------------------------------------------------------------
# Units of resistors A and B stand side by side in one row that reads the
# same from both ends, each unit a body with a contact head at either end.
# The units of a resistor are in parallel: the upper heads run to a metal2
# bus above the row and the lower heads to one below. A dummy unit closes
# each end of the row, its two heads tied together over it in metal1.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc res_array {params} {
        set me cesmo::res_array
        set p [cesmo::lib::params $me $params {
            {device {device res_xhigh} sky130_fd_pr__res_xhigh_po_1p41}
            {l {um 0.51}}
            {units_a {int 1 64} 2}
            {units_b {int 1 64} 1}
            {bus_w {um 0.32} 1.0}
            {a1 net A1} {a2 net A2} {b1 net B1} {b2 net B2}
        }]
        dict with p {}
        if {$units_a % 2 && $units_b % 2} {
            error "$me: $units_a units of A and $units_b of B have no\
                symmetric order (one count must be even)"
        }
        set nets [list $a1 $a2 $b1 $b2]
        if {[llength [lsort -unique $nets]] != 4} {
            error "$me: the nets a1 a2 b1 b2 must differ, got $nets"
        }
        set w [expr {[string map {p .} [lindex [split $device _] end]] + 0.0}]
        dict set p w $w
        set name "res_[lindex [split $device _] end]_l[cesmo::lib::name_um $l]"
        append name "_a${units_a}_b${units_b}_b[cesmo::lib::name_um $bus_w]"
        if {$nets ne {A1 A2 B1 B2}} {append name _[join $nets _]}
        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {cesmo::res_array_draw $p}]
    }

    #--------------------------------------------------------------- units ----
    # Head and metal1 pad at one end of a unit, from y0 to y1. On the
    # narrowest units the mcon area is one cut wide, centred.
    proc res_head {x0 x1 y0 y1} {
        cesmo::lib::rect xpolycontact $x0 $y0 $x1 $y1
        cesmo::lib::rect locali $x0 $y0 $x1 $y1
        set xc [expr {($x0 + $x1) / 2.0}]
        set hv [expr {max(($x1 - $x0) / 2.0 - 0.1, 0.085)}]
        set hm [expr {$hv + 0.05}]
        cesmo::lib::rect viali [expr {$xc - $hv}] [expr {$y0 + 0.1}] \
            [expr {$xc + $hv}] [expr {$y1 - 0.1}]
        cesmo::lib::rect metal1 [expr {$xc - $hm}] [expr {$y0 + 0.05}] \
            [expr {$xc + $hm}] [expr {$y1 - 0.05}]
    }

    proc res_array_draw {p} {
        dict with p {}
        # Magic reads L as the body and 0.08 um of each head, as the kit's
        # generator draws it. The body must be 0.35 um long at least, so L
        # starts at 0.51 um.
        set body [expr {$l - 0.16}]
        set head 2.16
        set gap 2.0
        set pitch [expr {$w + $gap}]
        set order [concat D [string map {S B F A} \
            [cesmo::lib::symmetric_order $units_b $units_a]] D]
        set ends [dict create A [list $a1 $a2] B [list $b1 $b2]]

        # units and the stripes from their heads
        set stripes {}
        set i 0
        foreach u $order {
            set x0 [expr {$i * $pitch}]
            set x1 [expr {$x0 + $w}]
            incr i
            cesmo::lib::rect xpolyres $x0 0 $x1 $body
            res_head $x0 $x1 [expr {-$head}] 0
            res_head $x0 $x1 $body [expr {$body + $head}]
            set xc [expr {($x0 + $x1) / 2.0}]
            if {$u eq "D"} {
                cesmo::lib::rect metal1 [expr {$xc - 0.2}] [expr {-$head + 0.05}] \
                    [expr {$xc + 0.2}] [expr {$body + $head - 0.05}]
                continue
            }
            lassign [dict get $ends $u] top bottom
            lappend stripes [list $top $xc [expr {$body + $head - 0.05}] 1]
            lappend stripes [list $bottom $xc [expr {-$head + 0.05}] -1]
        }
        set xr [expr {($i - 1) * $pitch + $w}]

        # buses: each resistor has one bus next to the row and one farther
        set buses {}
        set y [expr {$body + $head + 0.6}]
        foreach net [list $a1 $b1] {
            lappend buses [list $net $y [expr {$y + $bus_w}]]
            set y [expr {$y + $bus_w + 0.3}]
        }
        set y [expr {-$head - 0.6}]
        foreach net [list $b2 $a2] {
            lappend buses [list $net [expr {$y - $bus_w}] $y]
            set y [expr {$y - $bus_w - 0.3}]
        }
        cesmo::lib::stripes $stripes $buses
        cesmo::lib::buses $buses -0.5 [expr {$xr + 0.5}]
        foreach b $buses {
            lassign $b net ylo yhi
            cesmo::lib::port $net metal2 -0.5 $ylo 0.0 $yhi
        }
    }
}
