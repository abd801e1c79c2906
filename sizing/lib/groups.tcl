#------------------------------------------------------------------------------
# groups.tcl  Layout groups' primitive parameters from the sizes
#------------------------------------------------------------------------------

#------------------------------------------------------------------- quad ----
# The quad draws nf x 2 units x rows fingers a switch, a multiple of 8. The
# width w is kept: the count is the nearest multiple of 8 and the finger is
# widened up to the 5 nm grid, so the drawn width never falls short.
proc sizing::quad_drawn {w wf} {
    set w [expr {double($w)}]
    set n [expr {8 * max(1, round($w / $wf / 8.0))}]
    set grid 0.005
    set wd [expr {$grid * ceil($w / $n / $grid - 1e-6)}]
    list $n [expr {round($wd / $grid) * $grid}]
}

# Quad of n fingers of wf as the search asks, and its drawn form
proc sizing::quad_set {dname n wf} {
    upvar 1 $dname d
    lassign [quad_drawn [expr {$n * $wf}] $wf] nd wd
    dict set d nf_q $n
    dict set d nf_q_drawn $nd
    dict set d wf_q $wd
    dict set d w_q [expr {$nd * $wd}]
}

#----------------------------------------------------------------- shapes ----
# Longest run up to 4 units that leaves an even number of runs a device
proc sizing::mirror_run {units} {
    foreach run {4 3 2} {
        if {$units % $run == 0 && ($units / $run) % 2 == 0} {return $run}
    }
    return 1
}

# Fewest rows of a 1:1 resistor array with an even count a row, at most 8
# units a row where the count allows
proc sizing::res_rows {n} {
    set fit {}
    for {set rows 1} {$rows <= 8} {incr rows} {
        if {$n % $rows == 0 && ($n / $rows) % 2 == 0} {
            if {$n / $rows <= 8} {return $rows}
            lappend fit $rows
        }
    }
    expr {[llength $fit] ? [lindex $fit end] : 1}
}

# Columns of a large-unit MIM array: the least whole row count no taller
# than wide
proc sizing::mim_cols {n} {
    for {set c [expr {int(ceil(sqrt($n)))}]} {$c < $n} {incr c} {
        if {$n % $c == 0} {return $c}
    }
    return $n
}

proc sizing::res_device {g} {
    return sky130_fd_pr__res_[res_kind $g]_[string map {. p} [format %.2f [dict get $g w]]]
}

# A count as the primitive gets it: a whole number, or the fraction that
# the primitive's check refuses
proc sizing::count {x} {
    set x [expr {double($x)}]
    expr {$x == floor($x) ? int($x) : $x}
}

#----------------------------------------------------------------- groups ----
proc sizing::quad_group {nf_drawn wf l} {
    list device sky130_fd_pr__nfet_g5v0d10v5 w $wf l $l nf 2 \
        units [count [expr {$nf_drawn / 8.0}]] rows 2 gate_ends 1
}

# Each group as {name primitive instances parameters}, and the groups whose
# form waits for a primitive as {name devices}. Rings and routes take their
# area and path from the floorplan.
proc sizing::groups {d} {
    set fet sky130_fd_pr__nfet_g5v0d10v5
    set l [dict get $d l_um]
    set wf [dict get $d finger_w_um]
    set units [count [expr {[dict get $d nf_in] / 2.0}]]
    set replica [count [expr {[dict get $d nf_rep] / 2.0}]]
    set placed {}
    set waiting {}

    # transistors, each replica beside the device it copies
    lappend placed [list input_pair mirror 1 [list device $fet w $wf l $l \
        nf 2 units $units ratio 1 run [mirror_run [expr {int($units)}]] \
        split 1 gate_ends 2 rep_units $replica]]
    lappend placed [list quad gilbert_quad 1 \
        [quad_group [dict get $d nf_q_drawn] [dict get $d wf_q] $l]]
    # M3 and M2C share VB3; units count a row of two
    lappend placed [list common_gate pair_common_gate 1 [list device $fet \
        w $wf l $l nf 2 units [count [expr {[dict get $d nf_in] / 4.0}]] \
        rows 2 gate_ends 2 rep_units $replica]]

    # resistors, 1:1 arrays of parallel units
    set arrays 0
    foreach {name devices key instances bus_w} {
        source_res  {R1 R2 R3 R2C} res_r    2 4.0
        load_res    {RLP RLN}      res_rl   1 4.0
        replica_res {RR1 RR3}      res_rrep 1 1.0
        lo_res      {RLOP RLON}    res_rlo  1 1.0
        gate_res    {RGP RGN}      res_rg   1 1.0
    } {
        set g [dict get $d $key]
        set n [dict get $g n]
        set s [dict get $g s]
        if {$n == 1 && $s == 1} {
            lappend waiting $name $devices
            continue
        }
        set params [list device [res_device $g] l [dict get $g l] units_a $n \
            units_b $n rows [res_rows $n] bus_w $bus_w]
        if {$s > 1} {lappend params series $s}
        lappend placed [list $name res_array $instances $params]
        incr arrays $instances
    }
    # The bias divider's two parts are chains of one unit, RBT as A
    set top [dict get $d res_rb_top]
    set bot [dict get $d res_rb_bot]
    if {[dict get $top w] == [dict get $bot w] && [dict get $top l] == [dict get $bot l]
            && [dict get $top s] == [dict get $bot s]} {
        set params [list device [res_device $top] l [dict get $top l] \
            units_a [dict get $top n] units_b [dict get $bot n]]
        if {[dict get $top s] > 1} {lappend params series [dict get $top s]}
        lappend placed [list bias_res res_array 1 $params]
        incr arrays
    } else {
        lappend waiting bias_res {RBT RBB}
    }
    lappend waiting trim_res {RT}

    # capacitors in the large-unit form, a pair as two instances
    set side [dict get $d mim_side]
    foreach {name key instances w} [list \
        dc_block  nc_dc  1 $side  lo_cap  nc_lo 2 $side \
        vb3_cap   nc_b3  1 $side  vlo_cap nc_vlo 1 $side \
        trim_cap  nc_t   1 $side  if_cap  nc_ifh 2 [dict get $d cif_side]] {
        if {$key eq "nc_ifh"} {
            set n [expr {[dict get $d nc_if] / 2}]
        } else {
            set n [dict get $d $key]
        }
        lappend placed [list $name mim_array $instances \
            [list w $w units_a $n cols [mim_cols $n]]]
        incr arrays $instances
    }

    # rings and routes
    lappend placed [list nmos_ring guard_ring 1 \
        {tap_w 0.6 gap 0.5 dnw 1 tap_net B nwell_net VDD outer_net VSS}]
    lappend placed [list passive_ring guard_ring $arrays \
        {tap_w 0.6 gap 0.5 dnw 0 tap_net VSS}]
    foreach {name instances} {lo_route 2 if_route 1 tail_route 1} {
        lappend placed [list $name diff_route $instances {w 0.8 space 0.8}]
    }
    list $placed $waiting
}

# Tcl set lines of the groups for the parameter file
proc sizing::group_lines {d} {
    lassign [groups $d] placed waiting
    set out {}
    lappend out [format "set %-20s %s" groups [list [lmap g $placed {lindex $g 0}]]]
    foreach g $placed {
        lassign $g name primitive instances params
        lappend out [format "set %-20s %s" group_$name \
            [list [list $primitive $instances $params]]]
    }
    lappend out [format "set %-20s %s" groups_waiting [list $waiting]]
    join $out \n
}
