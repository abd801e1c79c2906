#------------------------------------------------------------------------------
# window.tcl  Window, narrowest corner and worst figure
#------------------------------------------------------------------------------

# Common part of ranges {lo hi}: greatest low end, least high end
proc sizing::window {ranges} {
    if {![llength $ranges]} {error "window: no ranges"}
    set lo -1e300
    set hi 1e300
    foreach r $ranges {
        lassign $r a b
        set lo [expr {max($lo, $a)}]
        set hi [expr {min($hi, $b)}]
    }
    list $lo $hi
}

# Corner whose VLO range {low high ...} is narrowest
proc sizing::tightest {bounds} {
    if {![dict size $bounds]} {error "tightest: no corners"}
    set best ""
    dict for {c b} $bounds {
        set span [expr {[lindex $b 1] - [lindex $b 0]}]
        if {$best eq "" || $span < $least} {
            set best $c
            set least $span
        }
    }
    return $best
}

# Greatest of a list of dB figures
proc sizing::worst {values} {
    if {![llength $values]} {error "worst: no values"}
    set w [lindex $values 0]
    foreach v $values {set w [expr {max($w, $v)}]}
    return $w
}
