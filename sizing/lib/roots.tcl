#------------------------------------------------------------------------------
# roots.tcl  Bracketed root finding
#------------------------------------------------------------------------------

# Root of a rising or falling function inside a bracket (Illinois)
proc sizing::root {f lo hi} {
    set flo [{*}$f $lo]
    set fhi [{*}$f $hi]
    if {$flo * $fhi > 0} {
        error "solve: no operating point between $lo and $hi A"
    }
    set side 0
    for {set k 0} {$k < 200} {incr k} {
        set x [expr {($lo * $fhi - $hi * $flo) / ($fhi - $flo)}]
        set fx [{*}$f $x]
        if {abs($fx) < 1e-9 || $hi - $lo < 1e-12} {return $x}
        if {$fx * $fhi > 0} {
            set hi $x
            set fhi $fx
            if {$side == -1} {set flo [expr {$flo / 2.0}]}
            set side -1
        } else {
            set lo $x
            set flo $fx
            if {$side == 1} {set fhi [expr {$fhi / 2.0}]}
            set side 1
        }
    }
    return $x
}
