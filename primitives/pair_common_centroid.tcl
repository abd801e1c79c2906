#------------------------------------------------------------------------------
# pair_common_centroid.tcl  Matched nMOS pair, common-centroid pattern
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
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

        # cell name from parameters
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

    #------------------------------------------------------------- drawing ----
    proc pair_common_centroid_draw {name p} {
        dict with p {}
        set gap 0.3
        set pattern {}
        for {set k 0} {$k < $units / 2} {incr k} {lappend pattern A B B A}

        # Gate and slot nets of a row and of its complement. The lower row of
        # a pair is the complement (BAAB)^k with its gate contacts below, so
        # A and B share one centroid in x and in y.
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

        # buses and rows, bottom up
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

        # finger rows and stripes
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

        # straps for multi-bus nets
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

        # ports on left strap or bus end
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
