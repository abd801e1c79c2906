#------------------------------------------------------------------------------
# pair_common_gate.tcl  Matched nMOS pair on one gate, common centroid
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc pair_common_gate_check {params} {
        set me cesmo::pair_common_gate
        set p [cesmo::lib::unit_params $me $params {
            {units {int 2 64} 2}
            {rows {int 1 16} 1}
            {g net G} {da net DA} {db net DB} {sa net SA} {sb net SB}
            {rep_units {int 0 64} 0} {rep_s net RS}
        }]
        dict with p {}
        if {$units % 2} {
            error "$me: units = $units must be even (rows are (ABBA)^k)"
        }
        if {$rows != 1 && $rows % 2} {
            error "$me: rows = $rows must be 1 or even (rows pair up mirrored)"
        }
        set nets [list $g $da $db $sa $sb]
        if {[llength [lsort -unique $nets]] != 5} {
            error "$me: the nets g da db sa sb must differ, got $nets"
        }

        # replica
        if {!$rep_units} {return $p}
        if {$rows == 1} {
            error "$me: rep_units = $rep_units needs rows of a pair, the\
                replica's drains landing on the G bus below the lower row"
        }
        if {$rep_s in $nets} {
            error "$me: the replica's source rep_s = $rep_s must differ from\
                the nets $nets"
        }
        return $p
    }

    proc pair_common_gate {params} {
        set me cesmo::pair_common_gate
        set p [pair_common_gate_check $params]
        dict with p {}
        set nets [list $g $da $db $sa $sb]

        # cell name from parameters
        set U cesmo::lib::name_um
        set name "pair_cg_[string map {sky130_fd_pr__ {}} $device]_w[$U $w]"
        append name "_l[$U $l]_nf${nf}_u${units}_r${rows}_d${dummies}"
        append name "_b[$U $bus_w]"
        if {$gate_ends == 2} {append name _e2}
        if {$nets ne {G DA DB SA SB}} {append name _[join $nets _]}
        if {$rep_units} {append name _rep$rep_units}
        if {$rep_units && $rep_s ne "RS"} {append name _$rep_s}

        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            cesmo::pair_common_gate_draw $p
        }]
    }

    #------------------------------------------------------------- drawing ----
    # Rows are (ABBA)^k and the lower row of a pair is the complement
    # (BAAB)^k with its gate contacts below. A and B have sources of their
    # own, so each run of one device is a diffusion ending in its dummies,
    # and the two rows' diffusions line up column by column.
    #
    # Between the rows the buses read sa sb da db da db sa sb. A lower
    # slot's bus then lies below that of the slot above it, and the stack
    # flipped in y with A and B exchanged is the same stack, so each net of
    # A has the mirror of its B net's wiring. A's nets are labelled on their
    # left straps and B's on their right ones, in mirrored strap columns,
    # so the cell turned by 180 degrees with A and B exchanged is itself,
    # ports included. A single row is not symmetric: its buses lie at
    # different distances from the row.
    #
    # A replica is a diode on G, one diffusion of rep_units units at the
    # right end of the top row. Its sources land on a bus RS in the middle
    # of the top pair's stack, where the flip maps it onto itself, and its
    # drains run past the shorter lower row to the G bus below it. A and B
    # keep their places, so their common centroid does not move.
    proc pair_common_gate_draw {p} {
        dict with p {}
        set unit [dict create A [list $g $da $sa] B [list $g $db $sb]]
        set upper {}
        for {set k 0} {$k < $units / 2} {incr k} {lappend upper A B B A}
        set lower [string map {A B B A} $upper]
        set rowlist [list [lmap c $upper {dict get $unit $c}] \
                          [lmap c $lower {dict get $unit $c}]]

        # replica at the top row's right end
        set nets [list $sa $da $g $db $sb]
        set middle {}
        set top 0
        if {$rep_units} {
            lappend rowlist [concat [lindex $rowlist 0] \
                [lrepeat $rep_units [list $g $g $rep_s]]]
            set middle [list [list bus $rep_s]]
            set top 2
            lappend nets $rep_s
        }

        # A single row has no complement to even out its diffusions: A's
        # runs at both ends would give it one diffusion more than B, with
        # its extra dummy slots on SA. There every unit stands alone.
        set stack {}
        if {$rows == 1} {
            set alone {}
            foreach u [lindex $rowlist 0] {
                if {[llength $alone]} {lappend alone {}}
                lappend alone $u
            }
            set rowlist [list $alone]
            foreach net [list $db $da $sb $sa] {lappend stack [list bus $net]}
            lappend stack {row 0 top} [list bus $g]
        } else {
            set last [expr {$rows / 2 - 1}]
            for {set pr 0} {$pr <= $last} {incr pr} {
                if {$pr > 0} {lappend stack {space 0.6}}
                lappend stack [list bus $g] {row 1 bottom}
                foreach net [list $sa $sb $da $db] {lappend stack [list bus $net]}
                if {$pr == $last} {lappend stack {*}$middle}
                foreach net [list $da $db $sa $sb] {lappend stack [list bus $net]}
                lappend stack [list row [expr {$pr == $last ? $top : 0}] top] \
                    [list bus $g]
            }
        }
        cesmo::lib::unit_array [dict create w $w l $l nf $nf dummies $dummies \
            bus_w $bus_w gap 0.3 seg_gap 1.0 rows $rowlist stack $stack \
            ends $gate_ends nets $nets right_ports [list $db $sb]]
    }
}
