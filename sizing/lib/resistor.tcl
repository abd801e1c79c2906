#------------------------------------------------------------------------------
# resistor.tcl  Poly resistor geometry and value at a corner
#------------------------------------------------------------------------------

# Table key of each resistor kind
proc sizing::res_kind_key {kind} {
    switch -- $kind {
        xhigh_po {return res}
        high_po  {return hpo}
        default  {error "resistor: no kind '$kind' (xhigh_po or high_po)"}
    }
}

# Unit resistance a + b l of a width of a kind at a corner
proc sizing::res_line {tab c w {kind xhigh_po}} {
    set key [res_kind_key $kind]
    if {![dict exists $tab $key $c $w]} {
        error "table: no $kind units of width $w at $c"
    }
    set pts [dict get $tab $key $c $w]
    set ls [lsort -real [dict keys $pts]]
    if {[llength $ls] < 2} {error "table: one length only for width $w at $c"}
    set l0 [lindex $ls 0]
    set l1 [lindex $ls end]
    set r0 [dict get $pts $l0]
    set r1 [dict get $pts $l1]
    set b [expr {($r1 - $r0) / ($l1 - $l0)}]
    list [expr {$r0 - $b * $l0}] $b
}

# Parallel units n and series units s of length l for a value at typ
proc sizing::res_geometry {tab value spec lmax} {
    set w [dict get $spec w]
    set lmin [dict get $spec lmin]
    set kind [res_kind $spec]
    lassign [res_line $tab typ $w $kind] a b
    if {$value <= 0} {error "resistor: value $value ohm is not positive"}
    set n [expr {max(1, int(ceil(($a + $b * $lmin) / $value)))}]
    set s 1
    set l [expr {($value * $n / $s - $a) / $b}]
    while {$l > $lmax} {
        incr s
        set l [expr {($value * $n / $s - $a) / $b}]
    }
    set l [expr {round($l * 100) / 100.0}]
    return [dict create kind $kind w $w l $l n $n s $s]
}

# One resistor of a matched pair. One unit a side is drawn as two half
# units in series, A B B A, so that the pair is common centroid.
proc sizing::res_pair_geometry {tab value spec lmax} {
    set g [res_geometry $tab $value $spec $lmax]
    if {[dict get $g n] == 1 && [dict get $g s] == 1} {
        lassign [res_line $tab typ [dict get $g w] [res_kind $g]] a b
        dict set g s 2
        dict set g l [expr {round(($value / 2.0 - $a) / $b * 100) / 100.0}]
    }
    return $g
}

# Rb from one unit: RBT of nt chains and RBB of nb chains, each of s units
# in series, so that the tap nt / (nt + nb) is a ratio of counts. The
# fewest chains whose tap lies in the VLO window are taken, nearest its
# middle, and s is the most series units of at least lmin. An array with
# odd counts both sides draws only with an even s, and a chain too short
# for one unit of lmin doubles both counts. A window that no ratio of up to
# 64 chains reaches takes two lengths at its middle, which no one array
# draws.
proc sizing::divider {tab rbv window spec lmax} {
    lassign $window lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    set best {}
    for {set total 2} {$total <= 64 && ![llength $best]} {incr total} {
        for {set nb 1} {$nb < $total} {incr nb} {
            set nt [expr {$total - $nb}]
            set tap [expr {double($nt) / $total}]
            if {$tap < $lo || $tap > $hi} continue
            if {![llength $best] || abs($tap - $mid) < abs([lindex $best 2] - $mid)} {
                set best [list $nt $nb $tap]
            }
        }
    }
    if {![llength $best]} {
        return [list [res_geometry $tab [expr {(1 - $mid) * $rbv}] $spec $lmax] \
            [res_geometry $tab [expr {$mid * $rbv}] $spec $lmax] $mid]
    }
    lassign $best nt nb tap
    set w [dict get $spec w]
    set kind [res_kind $spec]
    lassign [res_line $tab typ $w $kind] a b
    while 1 {
        set chain [expr {$rbv / (1.0 / $nt + 1.0 / $nb)}]
        set s [expr {int(floor($chain / ($a + $b * [dict get $spec lmin])))}]
        if {$nt % 2 && $nb % 2 && $s % 2 && $s > 1} {incr s -1}
        if {$s < 1 || ($nt % 2 && $nb % 2 && $s % 2)} {
            set nt [expr {2 * $nt}]
            set nb [expr {2 * $nb}]
            continue
        }
        break
    }
    set l [expr {round(($chain / $s - $a) / $b * 100) / 100.0}]
    list [dict create kind $kind w $w l $l n $nt s $s] \
        [dict create kind $kind w $w l $l n $nb s $s] $tap
}

# A resistor's kind, xhigh_po where the spec names none
proc sizing::res_kind {g} {
    expr {[dict exists $g kind] ? [dict get $g kind] : "xhigh_po"}
}

proc sizing::res_value {tab c g} {
    lassign [res_line $tab $c [dict get $g w] [res_kind $g]] a b
    expr {($a + $b * [dict get $g l]) * [dict get $g s] / double([dict get $g n])}
}
