#------------------------------------------------------------------------------
# gilbert_quad.tcl  Gilbert switching quad, common centroid
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc gilbert_quad_check {params} {
        set me cesmo::gilbert_quad
        set p [cesmo::lib::unit_params $me $params {
            {units {int 1 32} 1}
            {rows {int 2 16} 2}
            {ta net TA} {tb net TB} {lp net LP} {ln net LN} {op net OP}
            {on net ON}
        }]
        dict with p {}
        if {$rows % 2} {
            error "$me: rows = $rows must be even (rows pair up crossed)"
        }
        set nets [list $ta $tb $lp $ln $op $on]
        if {[llength [lsort -unique $nets]] != 6} {
            error "$me: the nets ta tb lp ln op on must differ, got $nets"
        }
        return $p
    }

    proc gilbert_quad {params} {
        set me cesmo::gilbert_quad
        set p [gilbert_quad_check $params]
        dict with p {}
        set nets [list $ta $tb $lp $ln $op $on]

        # cell name from parameters
        set U cesmo::lib::name_um
        set name "quad_[string map {sky130_fd_pr__ {}} $device]_w[$U $w]"
        append name "_l[$U $l]_nf${nf}_u${units}_r${rows}_d${dummies}"
        append name "_b[$U $bus_w]"
        if {$gate_ends == 2} {append name _e2}
        if {$nets ne {TA TB LP LN OP ON}} {append name _[join $nets _]}

        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            cesmo::gilbert_quad_draw $name $p
        }]
    }

    #------------------------------------------------------------- drawing ----
    # Q1 and Q2 share tail TA, Q3 and Q4 tail TB. Q1 and Q4 drive OP, Q2
    # and Q3 drive ON; Q1 and Q3 switch on LP, Q2 and Q4 on LN. Each tail's
    # units read Q Q' Q' Q in their own diffusion, and the rows of a pair
    # hold the two tails in crossed order, so all four share one centroid.
    #
    # A slot of the lower row and the slot above it in the upper row share a
    # column, so the lower one's bus must lie below the upper one's. Between
    # the rows each net has two buses, in the order ta tb on op on op ta tb,
    # which also gives each output's and each tail's stripes the same total
    # length over a column pair. Below and above, lp ln and lp ln put the
    # other LO net next to each row.
    proc gilbert_quad_draw {name p} {
        dict with p {}
        set q1 [list $lp $op $ta]
        set q2 [list $ln $on $ta]
        set q3 [list $lp $on $tb]
        set q4 [list $ln $op $tb]
        set a {}
        set b {}
        for {set k 0} {$k < $units} {incr k} {
            lappend a $q1 $q2 $q2 $q1
            lappend b $q3 $q4 $q4 $q3
        }
        set rowlist [list [concat $a $b] [concat $b $a]]

        set stack {}
        for {set pr 0} {$pr < $rows / 2} {incr pr} {
            if {$pr > 0} {lappend stack {space 0.6}}
            lappend stack [list bus $lp] [list bus $ln] {row 1 bottom}
            foreach net [list $ta $tb $on $op $on $op $ta $tb] {
                lappend stack [list bus $net]
            }
            lappend stack {row 0 top} [list bus $lp] [list bus $ln]
        }
        cesmo::lib::unit_array [dict create w $w l $l nf $nf dummies $dummies \
            bus_w $bus_w gap 0.3 seg_gap 1.0 rows $rowlist stack $stack \
            ends $gate_ends nets [list $ta $tb $op $on $lp $ln]]
    }
}
