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

# A resistor's kind, xhigh_po where the spec names none
proc sizing::res_kind {g} {
    expr {[dict exists $g kind] ? [dict get $g kind] : "xhigh_po"}
}

proc sizing::res_value {tab c g} {
    lassign [res_line $tab $c [dict get $g w] [res_kind $g]] a b
    expr {($a + $b * [dict get $g l]) * [dict get $g s] / double([dict get $g n])}
}
