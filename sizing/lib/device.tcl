#------------------------------------------------------------------------------
# device.tcl  nMOS bias from the kit table
#------------------------------------------------------------------------------

namespace eval sizing {
    # drain voltage of the table's sweep (V)
    variable vds_table 1.0
}

# Values per um at one bias, VDS of the table: id in uA, gm gmb gds in uS,
# cgg css in fF. Log of id and the rest linear in VGS, linear in VSB.
proc sizing::slice {tab c vsb vgs {cols {0 1 2 3 4 5}}} {
    set lo [dict get $tab vgs0]
    set step [dict get $tab step]
    set rows [dict get $tab rows $c $vsb]
    if {$vgs < $lo - 1e-12 || $vgs > [dict get $tab vgs1] + 1e-12} {
        error "nfet: VGS = [format %.3f $vgs] V is outside the table"
    }
    set i [expr {min(int(($vgs - $lo) / $step), [llength $rows] - 2)}]
    set a [lindex $rows $i]
    set b [lindex $rows [expr {$i + 1}]]
    set t [expr {($vgs - $lo) / $step - $i}]
    set out {}
    foreach k $cols {
        set x [lindex $a $k]
        set y [lindex $b $k]
        if {$k == 0} {
            lappend out [expr {$x * exp($t * log($y / $x))}]
        } else {
            lappend out [expr {$x + $t * ($y - $x)}]
        }
    }
    return $out
}

# Bracketing VSB slices and the weight of the upper one
proc sizing::vsb_pair {tab vsb} {
    set grid [dict get $tab vsb]
    if {$vsb < [lindex $grid 0] - 1e-9 || $vsb > [lindex $grid end] + 1e-9} {
        error "nfet: VSB = [format %.3f $vsb] V is outside the table"
    }
    set vsb [expr {max([lindex $grid 0], min($vsb, [lindex $grid end]))}]
    set i 0
    while {$i < [llength $grid] - 2 && $vsb > [lindex $grid [expr {$i + 1}]]} {
        incr i
    }
    set v0 [lindex $grid $i]
    set v1 [lindex $grid [expr {$i + 1}]]
    list $v0 $v1 [expr {($vsb - $v0) / ($v1 - $v0)}]
}

proc sizing::table_at {tab c vsb vgs cols} {
    lassign [vsb_pair $tab $vsb] v0 v1 t
    set a [slice $tab $c $v0 $vgs $cols]
    set b [slice $tab $c $v1 $vgs $cols]
    set out {}
    foreach x $a y $b k $cols {
        if {$k == 0} {
            lappend out [expr {$x * exp($t * log($y / $x))}]
        } else {
            lappend out [expr {$x + $t * ($y - $x)}]
        }
    }
    return $out
}

proc sizing::nfet {tab c vsb vgs} {
    lassign [table_at $tab $c $vsb $vgs {0 1 2 3 4 5}] id gm gmb gds cgg css
    return [dict create id $id gm $gm gmb $gmb gds $gds cgg $cgg css $css]
}

# Current per um at a drain voltage other than the table's
proc sizing::id_at {tab c vsb vgs vds} {
    variable vds_table
    lassign [table_at $tab $c $vsb $vgs {0 3}] id gds
    expr {$id + $gds * ($vds - $vds_table)}
}

# VGS that carries a current density (uA/um)
proc sizing::vgs_for {tab c density vsb vds} {
    variable vds_table
    set grid [dict get $tab vgs]
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {[id_at $tab $c $vsb $hi $vds] < $density} {
        error "nfet: $density uA/um at VSB = [format %.2f $vsb] V is past\
            the table at $c"
    }
    if {[id_at $tab $c $vsb $lo $vds] > $density} {
        error "nfet: $density uA/um at VSB = [format %.2f $vsb] V is under\
            the table at $c"
    }
    # Newton on log(id), kept inside the bracket
    set v [expr {($lo + $hi) / 2.0}]
    for {set k 0} {$k < 100} {incr k} {
        lassign [table_at $tab $c $vsb $v {0 1 3}] id gm gds
        set ie [expr {$id + $gds * ($vds - $vds_table)}]
        if {$ie < $density} {set lo $v} else {set hi $v}
        set step [expr {$ie > 0 && $gm > 0 ? log($density / $ie) * $ie / $gm : 1e9}]
        set next [expr {$v + $step}]
        if {$next <= $lo || $next >= $hi} {set next [expr {($lo + $hi) / 2.0}]}
        if {abs($next - $v) < 1e-8 || $hi - $lo < 1e-8} {return $next}
        set v $next
    }
    return $v
}

# Bias point of a device of width w (um) carrying i (A)
proc sizing::bias {tab c w i vsb vds} {
    set j [expr {1e6 * $i / $w}]
    set vgs [vgs_for $tab $c $j $vsb $vds]
    set p [nfet $tab $c $vsb $vgs]
    set out [dict create vgs $vgs vsb $vsb vds $vds i $i]
    foreach k {gm gmb gds} {dict set out $k [expr {1e-6 * $w * [dict get $p $k]}]}
    foreach k {cgg css} {dict set out $k [expr {1e-15 * $w * [dict get $p $k]}]}
    dict set out gmid [expr {[dict get $p gm] / [dict get $p id]}]
    dict set out vdsat [expr {max(2.0 / [dict get $out gmid], 0.1)}]
    return $out
}

# Density (uA/um) at which gm/Id has a value, VSB held
proc sizing::density_for_gmid {tab c gmid vsb} {
    set lo 0.01
    set hi 200.0
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {sqrt($lo * $hi)}]
        set vgs [vgs_for $tab $c $mid $vsb 1.0]
        set p [nfet $tab $c $vsb $vgs]
        if {[dict get $p gm] / [dict get $p id] > $gmid} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    expr {sqrt($lo * $hi)}
}
