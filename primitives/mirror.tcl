#------------------------------------------------------------------------------
# mirror.tcl  nMOS current mirror 1:N, units interleaved
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc mirror_check {params} {
        set me cesmo::mirror
        set p [cesmo::lib::unit_params $me $params {
            {units {int 1 64} 2}
            {ratio {int 1 16} 1}
            {run {int 1 16} 1}
            {split bool 0}
            {g net G} {do net DO} {s net S} {sr net SR} {so net SO}
            {rep_units {int 0 64} 0} {rep_g net GR} {rep_s net RS}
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

        # replica run
        if {!$rep_units} {return $p}
        if {!$split} {
            error "$me: rep_units = $rep_units needs split = 1, the replica\
                having a source of its own"
        }
        if {($rr + $ro) % 2} {
            error "$me: rep_units = $rep_units takes the middle of the row,\
                and $rr runs of the reference and $ro of the output put a run\
                there (their sum must be even)"
        }
        set all [concat $nets [list $rep_g $rep_s]]
        if {[llength [lsort -unique $all]] != [llength $all]} {
            error "$me: the nets [join $all { }] must differ"
        }
        return $p
    }

    proc mirror {params} {
        set me cesmo::mirror
        set p [mirror_check $params]
        dict with p {}
        set rr [expr {$units / $run}]
        set ro [expr {$ratio * $units / $run}]
        set nets [expr {$split ? [list $g $do $sr $so] : [list $g $do $s]}]

        # cell name from parameters
        set U cesmo::lib::name_um
        set name "mirror_[string map {sky130_fd_pr__ {}} $device]_w[$U $w]"
        append name "_l[$U $l]_nf${nf}_u${units}_n${ratio}_r${run}"
        append name "_s${split}_d${dummies}_b[$U $bus_w]"
        if {$gate_ends == 2} {append name _e2}
        set base [expr {$split ? {G DO SR SO} : {G DO S}}]
        if {$nets ne $base} {append name _[join $nets _]}
        if {$rep_units} {append name _rep$rep_units}
        if {$rep_units && "$rep_g $rep_s" ne "GR RS"} {
            append name _${rep_g}_$rep_s
        }

        if {[cesmo::lib::exists $me $name]} {return $name}
        set order [string map {S R F O} [cesmo::lib::symmetric_order $rr $ro]]
        if {$split && $ratio == 1} {set order [cesmo::mirror_balanced $order]}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            cesmo::mirror_draw $name $p $order
        }]
    }

    #--------------------------------------------------------------- order ----
    # Mean drop of one device's runs on a bus of its own fed from the left
    # end, in run currents times the bus resistance of one run pitch
    proc mirror_drop {order kind} {
        set xs {}
        set i 0
        foreach c $order {
            if {$c eq $kind} {lappend xs [expr {$i + 0.5}]}
            incr i
        }
        set m [llength $xs]
        set sum 0.0
        set k 0
        foreach x $xs {
            set sum [expr {$sum + $x * (2 * ($m - $k) - 1)}]
            incr k
        }
        return [expr {$sum / $m}]
    }

    proc mirror_imbalance {order} {
        expr {abs([mirror_drop $order R] - [mirror_drop $order O])}
    }

    # A symmetric order still lets the device nearer the middle see more of
    # its bus, because the drop grows along each bus. Mirrored pairs of R
    # and O are swapped, best swap first, while that brings the two mean
    # drops closer. Only a 1:1 mirror with split sources is refined. With a
    # common source both devices share one bus, and in a 1:N mirror the
    # output's buses carry N times the current whatever the order.
    proc mirror_balanced {order} {
        set n [llength $order]
        set h [expr {$n / 2}]
        set best [mirror_imbalance $order]
        while {1} {
            set next {}
            for {set a 0} {$a < $h} {incr a} {
                if {[lindex $order $a] ne "R"} continue
                for {set b 0} {$b < $h} {incr b} {
                    if {[lindex $order $b] ne "O"} continue
                    set trial $order
                    foreach {i c} [list $a O $b R [expr {$n - 1 - $a}] O \
                            [expr {$n - 1 - $b}] R] {
                        lset trial $i $c
                    }
                    set e [mirror_imbalance $trial]
                    if {$e < $best - 1e-9} {
                        set best $e
                        set next $trial
                    }
                }
            }
            if {![llength $next]} break
            set order $next
        }
        return $order
    }

    #------------------------------------------------------------- drawing ----
    # The reference is diode-connected: its drain slots are on the gate net.
    # The two G buses are joined by one strap only, and G is labelled on its
    # drain bus as DO is, so that the reference current flows neither along
    # the gate bus nor through the strap. Every gate then sits at one
    # voltage and both drain buses are fed alike.
    #
    # A replica of the reference is one run of rep_units diode units in the
    # middle of the row, on rep_g and rep_s. Its rep_g buses lie outside the
    # G buses and are wired as G's are. Its source piece takes no via2 to
    # the SR and SO bands and carries the rep_s port.
    proc mirror_draw {name p order} {
        dict with p {}
        set gap 0.3
        if {!$split} {
            set sr $s
            set so $s
        }
        set unit [dict create R [list $g $g $sr] O [list $g $do $so] \
            P [list $rep_g $rep_g $rep_s]]
        if {$rep_units} {
            set half [expr {[llength $order] / 2}]
            set order [linsert $order $half P]
        }
        set row {}
        foreach r $order {
            if {$split && [llength $row]} {lappend row {}}
            set count [expr {$r eq "P" ? $rep_units : $run}]
            for {set k 0} {$k < $count} {incr k} {lappend row [dict get $unit $r]}
        }
        set outer [expr {$rep_units ? [list [list bus $rep_g]] : {}}]
        set array [dict create w $w l $l nf $nf dummies $dummies \
            bus_w $bus_w gap $gap seg_gap 1.0 rows [list $row] \
            ends $gate_ends strap_sides left \
            bus_ports [expr {$rep_units ? [list $g $rep_g] : [list $g]}]]

        # common source
        if {!$split} {
            dict set array stack [list [list bus $do] [list bus $g] \
                [list bus $s] {row 0 top} [list bus $g]]
            dict set array nets [list $s $do $g]
            cesmo::lib::unit_array $array
            return
        }

        # split sources
        # Every run is a diffusion of its own and every source stripe lands
        # on a metal2 piece under its diffusion, at one distance from the
        # row for SR and SO. The pieces reach metal3 bands of equal size
        # placed symmetrically about the stripes' via1, SR above and SO
        # below, so either source sees the same wiring.
        set band [expr {2 * $bus_w}]
        set reach [expr {$band - $bus_w / 2.0 + $gap / 2.0}]
        dict set array stack [list {*}$outer [list bus $do] [list bus $g] \
            [list space $reach] {local 0} [list space $reach] \
            {row 0 top} [list bus $g] {*}$outer]
        dict set array nets [expr {$rep_units ? [list $do $g $rep_g] \
            : [list $do $g]}]
        set drawn [cesmo::lib::unit_array $array]

        set pieces [dict get $drawn pieces]
        lassign [lindex $pieces 0] - ylo yhi
        set mid [expr {($ylo + $yhi) / 2.0}]
        set bands [dict create \
            $sr [list [expr {$mid + $gap / 2.0}] [expr {$yhi + $reach}]] \
            $so [list [expr {$ylo - $reach}] [expr {$mid - $gap / 2.0}]]]
        set m [expr {max([cesmo::kit::rule via2_m2], [cesmo::kit::rule via2_m3])}]
        foreach piece $pieces {
            lassign $piece net - - px0 px1
            cesmo::lib::rect metal2 $px0 [expr {$ylo - $reach}] \
                $px1 [expr {$yhi + $reach}]
            if {$rep_units && $net eq $rep_s} {
                cesmo::lib::port $net metal2 $px0 $ylo $px1 $yhi
                continue
            }
            lassign [dict get $bands $net] b0 b1
            cesmo::lib::rect via2 [expr {$px0 + $m}] [expr {$b0 + $m}] \
                [expr {$px1 - $m}] [expr {$b1 - $m}]
        }
        set x1 [dict get $drawn x1]
        dict for {net span} $bands {
            lassign $span b0 b1
            cesmo::lib::rect metal3 0 $b0 $x1 $b1
            cesmo::lib::port $net metal3 0 $b0 0.5 $b1
        }
    }
}
