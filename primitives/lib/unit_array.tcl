#------------------------------------------------------------------------------
# unit_array.tcl  Rows of matched nMOS units with buses and straps
#------------------------------------------------------------------------------
# A unit is {gate drain source} over nf fingers, sources outermost. Units
# next to each other share a source slot; where the source net changes, or
# at an empty unit, the row breaks into a new diffusion. Every diffusion
# ends in its dummies, whose gates and slots sit on that diffusion's source
# net.
#
# The stack lists the array from the bottom up: {bus NET}, {row K SIDE}
# with SIDE the edge that takes the gate contacts (top or bottom),
# {local K} and {space UM}. A local band holds one metal2 piece under each
# diffusion of row K, on that diffusion's source net. Slots run to the
# nearest bus or piece of their net away from the gate contacts, and gates
# to the nearest bus beyond them.

namespace eval cesmo::lib {
    # Gate and slot nets of the diffusions of one row
    proc unit_segments {units nf dummies} {
        set runs {}
        set run {}
        foreach u $units {
            if {![llength $u]} {
                if {[llength $run]} {lappend runs $run}
                set run {}
                continue
            }
            if {[llength $run] && [lindex $run end 2] ne [lindex $u 2]} {
                lappend runs $run
                set run {}
            }
            lappend run $u
        }
        if {[llength $run]} {lappend runs $run}

        set out {}
        foreach run $runs {
            set src [lindex $run 0 2]
            set g {}
            set sl [list $src]
            for {set d 0} {$d < $dummies} {incr d} {lappend g $src; lappend sl $src}
            foreach u $run {
                lassign $u gn dn
                for {set f 1} {$f <= $nf} {incr f} {
                    lappend g $gn
                    lappend sl [expr {$f % 2 ? $dn : $src}]
                }
            }
            for {set d 0} {$d < $dummies} {incr d} {lappend g $src; lappend sl $src}
            set n [llength $g]
            set dum {}
            for {set d 0} {$d < $dummies} {incr d} {
                lappend dum $d [expr {$n - 1 - $d}]
            }
            lappend out [list $g $sl $dum]
        }
        return $out
    }

    # Checked parameters of a unit-array primitive: the device and finger
    # entries every one takes, then its own
    proc unit_params {me params own} {
        set p [params $me $params [concat {
            {device {device nmos_hv} sky130_fd_pr__nfet_g5v0d10v5}
            {w {um 0}}
            {l {um 0} 0.5}
            {nf {int 2 64} 2}
            {dummies {int 1 2} 1}
            {bus_w {um 0.32} 1.0}
            {gate_ends {int 1 2} 1}
        } $own]]
        check_size $me [dict get $p device] [dict get $p w] [dict get $p l]
        if {[dict get $p nf] % 2} {
            error "$me: nf = [dict get $p nf] must be even (units share\
                their sources)"
        }
        return $p
    }

    # Draws the array and returns its geometry: buses {net ylo yhi}, pieces
    # {net ylo yhi x0 x1}, the buses' extent {x0 x1} and the rows' right end
    proc unit_array {p} {
        set ends 1
        set strap_sides {left right}
        set bus_ports {}
        set right_ports {}
        dict with p {}
        set R cesmo::kit::rule
        set pad [expr {[$R pc_to_diff] + [$R licon] + [$R mcon_m1_y]}]

        # buses and rows, bottom up
        set buses {}
        set locals {}
        set rowspec {}
        set y 0.0
        foreach item $stack {
            switch -- [lindex $item 0] {
                bus {
                    set y1 [expr {$y + $bus_w}]
                    lappend buses [list [lindex $item 1] $y $y1]
                    set y [expr {$y1 + $gap}]
                }
                local {
                    set y1 [expr {$y + $bus_w}]
                    lappend locals [list [lindex $item 1] $y $y1]
                    set y [expr {$y1 + $gap}]
                }
                space {
                    set y [expr {$y + [lindex $item 1]}]
                }
                row {
                    lassign $item - k side
                    if {$side eq "top"} {
                        lappend rowspec [list $y top $k]
                        set y [expr {$y + $w + $pad + $gap}]
                    } else {
                        set y [expr {$y + $pad}]
                        lappend rowspec [list $y bottom $k]
                        set y [expr {$y + $w + $gap}]
                    }
                }
                default {error "unit_array: unknown stack item '$item'"}
            }
        }

        # diffusions, local pieces and stripes
        set pieces {}
        set reach $buses
        set stripes {}
        set x1 0
        foreach r $rowspec {
            lassign $r yd side k
            set sd_dir [expr {$side eq "top" ? -1 : 1}]
            set x 0.0
            foreach seg [unit_segments [lindex $rows $k] $nf $dummies] {
                lassign $seg g sl dum
                set info [finger_row [dict create x0 $x y0 $yd w $w l $l \
                    gates $g slots $sl dummies $dum side $side ends $ends]]
                set xe [dict get $info x1]
                foreach band $locals {
                    lassign $band row ylo yhi
                    if {$row != $k} continue
                    set src [lindex $sl 0]
                    lappend pieces [list $src $ylo $yhi $x $xe]
                    if {[list $src $ylo $yhi] ni $reach} {
                        lappend reach [list $src $ylo $yhi]
                    }
                }
                set x1 [expr {max($x1, $xe)}]
                set x [expr {$xe + $seg_gap}]
                lassign [dict get $info diff] dy0 dy1
                set sd_from [expr {$side eq "top" ? $dy0 : $dy1}]
                foreach sv [dict get $info slots] {
                    lappend stripes [list {*}$sv $sd_from $sd_dir]
                }
                foreach gv [dict get $info gates] {
                    lassign $gv net xc dummy
                    if {!$dummy} {
                        lappend stripes [list $net $xc \
                            [dict get $info pad_edge] [expr {-$sd_dir}]]
                    }
                }
            }
        }
        stripes $stripes $reach
        foreach piece $pieces {
            lassign $piece - ylo yhi px0 px1
            rect metal2 $px0 $ylo $px1 $yhi
        }

        # straps for nets with more than one bus
        set multi {}
        foreach net $nets {
            set n 0
            foreach b $buses {if {[lindex $b 0] eq $net} {incr n}}
            if {$n > 1} {lappend multi $net}
        }
        set margin 0.5
        if {[llength $multi]} {
            set cols [strap_columns $multi 0.0 $x1 0.5 $margin]
            lassign [dict get $cols extent] bx0 bx1
        } else {
            set bx0 [expr {-$margin}]
            set bx1 [expr {$x1 + $margin}]
        }
        if {"left" ni $strap_sides} {set bx0 [expr {-$margin}]}
        if {"right" ni $strap_sides} {set bx1 [expr {$x1 + $margin}]}
        buses $buses $bx0 $bx1
        set strapped [dict create]
        if {[llength $multi]} {
            set strapped [straps $cols $buses $strap_sides]
        }

        # ports on the left strap or bus end, on the right strap for
        # right_ports, or for bus_ports on the left end of the lowest bus
        foreach net $nets {
            if {[dict exists $strapped $net] && $net in $right_ports
                    && "right" in $strap_sides} {
                lassign [dict get $strapped $net] - y0 - y1
                lassign [dict get $cols $net right] x0 x1
                port $net metal3 $x0 $y0 $x1 $y1
            } elseif {[dict exists $strapped $net] && $net ni $bus_ports} {
                port $net metal3 {*}[dict get $strapped $net]
            } else {
                foreach b $buses {
                    if {[lindex $b 0] eq $net} {
                        lassign $b - ylo yhi
                        port $net metal2 $bx0 $ylo [expr {$bx0 + 0.5}] $yhi
                        break
                    }
                }
            }
        }
        return [dict create buses $buses pieces $pieces \
            extent [list $bx0 $bx1] x1 $x1]
    }
}

namespace eval cesmo::lib {
    # Checked parameters of a two-device pair
    proc pair_check {me params prefix units_spec} {
        set p [unit_params $me $params [list \
            [list units $units_spec 2] \
            {rows {int 1 16} 1} \
            {da net DA} {db net DB} {ga net GA} {gb net GB} {s net S}]]
        dict with p {}
        if {$prefix eq "pair_cc" && $units % 2} {
            error "$me: units = $units must be even (rows are (ABBA)^k)"
        }
        if {$rows != 1 && $rows % 2} {
            error "$me: rows = $rows must be 1 or even (rows pair up mirrored)"
        }
        set nets [list $da $db $ga $gb $s]
        if {[llength [lsort -unique $nets]] != 5} {
            error "$me: the nets da db ga gb s must differ, got $nets"
        }
        return $p
    }

    proc pair_name {p prefix} {
        dict with p {}
        set nets [list $da $db $ga $gb $s]
        set name "${prefix}_[string map {sky130_fd_pr__ {}} $device]_w[name_um $w]"
        append name "_l[name_um $l]_nf${nf}_u${units}_r${rows}_d${dummies}"
        append name "_b[name_um $bus_w]"
        if {$gate_ends == 2} {append name _e2}
        if {$nets ne {DA DB GA GB S}} {append name _[join $nets _]}
        return $name
    }

    # Pair cell drawn once from checked parameters; pattern gives the upper
    # and lower rows' patterns of A and B for a number of units
    proc pair_cell {me p prefix pattern} {
        set name [pair_name $p $prefix]
        if {[exists $me $name]} {return $name}
        begin_cell $me $name
        return [guarded $name {
            lassign [{*}$pattern [dict get $p units]] upper lower
            pair_rows [dict replace $p rows_n [dict get $p rows]] $upper $lower
        }]
    }

    # Two-device pair in one row, or in pairs of rows with the lower row of
    # each pair flipped, from patterns of A and B
    proc pair_rows {p upper lower} {
        dict with p {}
        set unit [dict create A [list $ga $da $s] B [list $gb $db $s]]
        set rows [list [lmap c $upper {dict get $unit $c}] \
                       [lmap c $lower {dict get $unit $c}]]
        set stack {}
        if {$rows_n == 1} {
            foreach net [list $db $da $s] {lappend stack [list bus $net]}
            lappend stack {row 0 top}
            foreach net [list $ga $gb] {lappend stack [list bus $net]}
        } else {
            # A lower slot's bus lies below the bus of the slot above it,
            # and each net of A has the mirror of a net of B's stripes.
            for {set pr 0} {$pr < $rows_n / 2} {incr pr} {
                if {$pr > 0} {lappend stack [list space [expr {2 * 0.3}]]}
                foreach net [list $ga $gb] {lappend stack [list bus $net]}
                lappend stack {row 1 bottom}
                foreach net [list $s $da $db $da $db $s] {
                    lappend stack [list bus $net]
                }
                lappend stack {row 0 top}
                foreach net [list $ga $gb] {lappend stack [list bus $net]}
            }
        }
        unit_array [dict create w $w l $l nf $nf dummies $dummies \
            bus_w $bus_w gap 0.3 seg_gap 1.0 rows $rows stack $stack \
            ends $gate_ends nets [list $s $da $db $ga $gb]]
    }
}
