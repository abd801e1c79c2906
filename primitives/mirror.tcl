#------------------------------------------------------------------------------
# mirror.tcl  nMOS current mirror 1:N, units interleaved
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc mirror {params} {
        set me cesmo::mirror
        set p [cesmo::lib::unit_params $me $params {
            {units {int 1 64} 2}
            {ratio {int 1 16} 1}
            {run {int 1 16} 1}
            {split bool 0}
            {g net G} {do net DO} {s net S} {sr net SR} {so net SO}
        }]
        dict with p {}
        if {$units % $run} {
            error "$me: units = $units is no whole number of runs of $run"
        }
        set rr [expr {$units / $run}]
        set ro [expr {$ratio * $units / $run}]
        if {$rr % 2 && $ro % 2} {
            error "$me: $rr runs of the reference and $ro of the output have\
                no symmetric order (one of them must be even)"
        }
        set nets [expr {$split ? [list $g $do $sr $so] : [list $g $do $s]}]
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "$me: the nets [join $nets { }] must differ"
        }

        # cell name from parameters
        set U cesmo::lib::name_um
        set name "mirror_[string map {sky130_fd_pr__ {}} $device]_w[$U $w]"
        append name "_l[$U $l]_nf${nf}_u${units}_n${ratio}_r${run}"
        append name "_s${split}_d${dummies}_b[$U $bus_w]"
        if {$gate_ends == 2} {append name _e2}
        set base [expr {$split ? {G DO SR SO} : {G DO S}}]
        if {$nets ne $base} {append name _[join $nets _]}

        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            cesmo::mirror_draw $name $p \
                [string map {S R F O} [cesmo::lib::symmetric_order $rr $ro]]
        }]
    }

    #------------------------------------------------------------- drawing ----
    # The reference is diode-connected: its drain slots are on the gate net.
    proc mirror_draw {name p order} {
        dict with p {}
        if {!$split} {
            set sr $s
            set so $s
        }
        set unit [dict create R [list $g $g $sr] O [list $g $do $so]]
        set row {}
        foreach r $order {
            for {set k 0} {$k < $run} {incr k} {lappend row [dict get $unit $r]}
        }
        set stack {}
        set sources [expr {$split ? [list $so $sr] : [list $s]}]
        foreach net [list $do $g {*}$sources] {lappend stack [list bus $net]}
        lappend stack {row 0 top} [list bus $g]
        cesmo::lib::unit_array [dict create w $w l $l nf $nf dummies $dummies \
            bus_w $bus_w gap 0.3 seg_gap 1.0 rows [list $row] stack $stack \
            ends $gate_ends nets [list {*}$sources $do $g]]
    }
}
