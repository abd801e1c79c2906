# cesmo::pair_common_centroid: draws two matched thick-oxide nMOS devices
# A and B in a common-centroid pattern, as one cell.
# Each row is one diffusion strip: units of NF fingers (source, drain,
# source, ... so units share their end sources) in the order (ABBA)^k,
# with DUMMIES gate-tied dummy fingers at each end tied to the source.
# With ROWS = 2, 4, ... rows come in mirrored pairs: the lower row of a
# pair is the complement (BAAB)^k and has its gate contacts below, so both
# devices share one centroid in x and in y.
# Routing: metal1 stripes from every slot and gate to metal2 buses; the
# source, drain-A and drain-B buses lie between the two rows of a pair (the
# drain-B bus shared), the gate buses outside; metal3 straps on both sides
# join the buses of one net.
# Input (dict, lengths in um): device (sky130_fd_pr__nfet_g5v0d10v5),
#   w (finger width), l (finger length, default 0.5), nf (fingers per unit,
#   even, default 2), units (units of each device per row, even, default 2),
#   rows (1 or even, default 1), dummies (1 or 2, default 1), bus_w (metal2
#   bus width, default 1.0), da db ga gb s (net names, default DA DB GA GB S).
# Output: the cell's name; its ports DA DB GA GB S are labelled on metal.
# The body is the well the cell sits in: the cell has no tap of its own.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    proc pair_common_centroid {params} {
        set me cesmo::pair_common_centroid
        set p [cesmo::lib::params $me $params {
            {device {device nmos_hv} sky130_fd_pr__nfet_g5v0d10v5}
            {w {um 0}}
            {l {um 0} 0.5}
            {nf {int 2 64} 2}
            {units {int 2 64} 2}
            {rows {int 1 16} 1}
            {dummies {int 1 2} 1}
            {bus_w {um 0.32} 1.0}
            {da net DA} {db net DB} {ga net GA} {gb net GB} {s net S}
        }]
        dict with p {}
        cesmo::lib::check_size $me $device $w $l
        if {$nf % 2} {
            error "$me: nf = $nf must be even (units share their sources)"
        }
        if {$units % 2} {
            error "$me: units = $units must be even (rows are (ABBA)^k)"
        }
        if {$rows != 1 && $rows % 2} {
            error "$me: rows = $rows must be 1 or even (rows pair up mirrored)"
        }
        set nets [list $da $db $ga $gb $s]
        if {[llength [lsort -unique $nets]] != 5} {
            error "$me: the nets da db ga gb s must differ, got $nets"
        }

        set U cesmo::lib::name_um
        set name "pair_cc_[string map {sky130_fd_pr__ {}} $device]_w[$U $w]"
        append name "_l[$U $l]_nf${nf}_u${units}_r${rows}_d${dummies}"
        append name "_b[$U $bus_w]"
        if {$nets ne {DA DB GA GB S}} {append name _[join $nets _]}

        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            cesmo::pair_common_centroid_draw $name $p
        }]
    }

    # Draws the checked parameter dict P into the edit cell NAME.
    proc pair_common_centroid_draw {name p} {
        dict with p {}
        set gap 0.3
        set pattern {}
        for {set k 0} {$k < $units / 2} {incr k} {lappend pattern A B B A}

        # gate and slot nets of a row with pattern PAT
        set rowlists {}
        foreach pat [list $pattern [string map {A B B A} $pattern]] {
            set g {}
            set sl [list $s]
            for {set d 0} {$d < $dummies} {incr d} {lappend g $s; lappend sl $s}
            foreach c $pat {
                set gn [expr {$c eq "A" ? $ga : $gb}]
                set dn [expr {$c eq "A" ? $da : $db}]
                for {set f 1} {$f <= $nf} {incr f} {
                    lappend g $gn
                    lappend sl [expr {$f % 2 ? $dn : $s}]
                }
            }
            for {set d 0} {$d < $dummies} {incr d} {lappend g $s; lappend sl $s}
            lappend rowlists [list $g $sl]
        }
        set nfing [llength [lindex $rowlists 0 0]]
        set dummy_idx {}
        for {set d 0} {$d < $dummies} {incr d} {
            lappend dummy_idx $d [expr {$nfing - 1 - $d}]
        }

        # Vertical plan from the bottom, in um. A single row: drain-B,
        # drain-A and source buses below it, gate buses above. A pair of
        # rows: gate buses, lower row, source/drain buses, upper row, gate
        # buses.
        set R cesmo::kit::rule
        set pad [expr {[$R pc_to_diff] + [$R licon] + [$R mcon_m1_y]}]
        set buses {}
        set rowspec {}
        set y 0.0
        set stack {apply {{nets y bw gap} {
            upvar 1 buses buses
            foreach net $nets {
                lappend buses [list $net $y [expr {$y + $bw}]]
                set y [expr {$y + $bw + $gap}]
            }
            return $y
        }}}
        if {$rows == 1} {
            set y [{*}$stack [list $db $da $s] $y $bus_w $gap]
            lappend rowspec [list $y top 0]
            set y [expr {$y + $w + $pad + $gap}]
            set y [{*}$stack [list $ga $gb] $y $bus_w $gap]
        } else {
            for {set pr 0} {$pr < $rows / 2} {incr pr} {
                if {$pr > 0} {set y [expr {$y + 2 * $gap}]}
                set y [{*}$stack [list $gb $ga] $y $bus_w $gap]
                set y [expr {$y + $pad}]
                lappend rowspec [list $y bottom 1]
                set y [expr {$y + $w + $gap}]
                set y [{*}$stack [list $s $da $db $da $s] $y $bus_w $gap]
                lappend rowspec [list $y top 0]
                set y [expr {$y + $w + $pad + $gap}]
                set y [{*}$stack [list $ga $gb] $y $bus_w $gap]
            }
        }

        # rows of fingers, then the stripes from them to the buses
        set stripes {}
        set x1 0
        foreach r $rowspec {
            lassign $r yd side which
            lassign [lindex $rowlists $which] g sl
            set info [cesmo::lib::finger_row [dict create x0 0.0 y0 $yd \
                w $w l $l gates $g slots $sl dummies $dummy_idx side $side]]
            set x1 [dict get $info x1]
            lassign [dict get $info diff] dy0 dy1
            set sd_dir [expr {$side eq "top" ? -1 : 1}]
            set sd_from [expr {$side eq "top" ? $dy0 : $dy1}]
            foreach sv [dict get $info slots] {
                lappend stripes [list {*}$sv $sd_from $sd_dir]
            }
            foreach gv [dict get $info gates] {
                lassign $gv net xc dum
                if {!$dum} {
                    lappend stripes [list $net $xc [dict get $info pad_edge] \
                        [expr {-$sd_dir}]]
                }
            }
        }
        cesmo::lib::stripes $stripes $buses

        # nets with more than one bus get metal3 straps on both sides
        set multi {}
        foreach net [list $s $da $db $ga $gb] {
            set n 0
            foreach b $buses {if {[lindex $b 0] eq $net} {incr n}}
            if {$n > 1} {lappend multi $net}
        }
        set margin 0.5
        if {[llength $multi]} {
            set cols [cesmo::lib::strap_columns $multi 0.0 $x1 0.5 $margin]
            lassign [dict get $cols extent] bx0 bx1
        } else {
            set bx0 [expr {-$margin}]
            set bx1 [expr {$x1 + $margin}]
        }
        cesmo::lib::buses $buses $bx0 $bx1
        set strapped [dict create]
        if {[llength $multi]} {
            set strapped [cesmo::lib::straps $cols $buses]
        }

        # ports: on the left metal3 strap, or on the left end of the bus
        foreach net [list $da $db $ga $gb $s] {
            if {[dict exists $strapped $net]} {
                cesmo::lib::port $net metal3 {*}[dict get $strapped $net]
            } else {
                foreach b $buses {
                    if {[lindex $b 0] eq $net} {
                        lassign $b - ylo yhi
                        cesmo::lib::port $net metal2 $bx0 $ylo \
                            [expr {$bx0 + 0.5}] $yhi
                        break
                    }
                }
            }
        }
    }
}
