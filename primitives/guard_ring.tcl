#------------------------------------------------------------------------------
# guard_ring.tcl  Thick-oxide tap ring, optional deep n-well
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc guard_ring_check {params} {
        set me cesmo::guard_ring
        set p [cesmo::lib::params $me $params {
            {area rect}
            {tap_w {um 0.41} 0.6}
            {gap {um 0.37} 0.5}
            {dnw bool 0}
            {tap_net net B}
            {nwell_net net VDD}
            {outer_net net VSS}
        }]
        dict with p {}
        if {$dnw && [llength [lsort -unique [list $tap_net $nwell_net \
                $outer_net]]] != 3} {
            error "$me: tap_net, nwell_net and outer_net must differ with dnw"
        }
        return $p
    }

    proc guard_ring {params} {
        set me cesmo::guard_ring
        set p [guard_ring_check $params]
        dict with p {}

        # cell name from parameters
        set U cesmo::lib::name_um
        set name guard_ring
        foreach v $area {append name _[$U $v]}
        append name _t[$U $tap_w]_g[$U $gap]
        if {$dnw} {append name _dnw}
        set nets [list $tap_net $nwell_net $outer_net]
        if {$nets ne {B VDD VSS}} {append name _[join $nets _]}

        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            cesmo::guard_ring_draw $p
        }]
    }

    #------------------------------------------------------------- drawing ----
    proc guard_ring_draw {p} {
        dict with p {}
        set grow {apply {{r d} {
            lassign $r x0 y0 x1 y1
            list [expr {$x0 - $d}] [expr {$y0 - $d}] \
                 [expr {$x1 + $d}] [expr {$y1 + $d}]
        }}}
        # inner p-tap ring
        set inner [{*}$grow $area $gap]
        cesmo::guard_ring_tap $inner $tap_w mvpsd mvpsc $tap_net
        if {!$dnw} return

        # deep n-well and n-well ring with n-tap
        set space 0.6
        set nw_in 1.25
        set nw_out [cesmo::kit::rule nwell_dnw_out]
        set ntap_w 0.5
        set nw0 [{*}$grow $inner [expr {$tap_w + $space}]]
        set dnw_edge [{*}$grow $nw0 $nw_in]
        set nw1 [{*}$grow $dnw_edge $nw_out]
        cesmo::lib::rect dnwell {*}$dnw_edge
        cesmo::guard_ring_frame nwell $nw0 [expr {$nw_in + $nw_out}]
        set ntap0 [{*}$grow $nw0 [expr {($nw_in + $nw_out - $ntap_w) / 2.0}]]
        cesmo::guard_ring_tap $ntap0 $ntap_w mvnsd mvnsc $nwell_net

        # Outer p-tap ring, to tap the substrate around the deep n-well
        cesmo::guard_ring_tap [{*}$grow $nw1 $space] $tap_w mvpsd mvpsc \
            $outer_net
    }

    #--------------------------------------------------------------- rings ----
    # Closed frame of width w outside r
    proc guard_ring_frame {layer r w} {
        lassign $r x0 y0 x1 y1
        set X0 [expr {$x0 - $w}]
        set Y0 [expr {$y0 - $w}]
        set X1 [expr {$x1 + $w}]
        set Y1 [expr {$y1 + $w}]
        cesmo::lib::rect $layer $X0 $Y0 $X1 $y0
        cesmo::lib::rect $layer $X0 $y1 $X1 $Y1
        cesmo::lib::rect $layer $X0 $y0 $x0 $y1
        cesmo::lib::rect $layer $x1 $y0 $X1 $y1
    }

    # Tap ring with centred contacts, port on its left side
    proc guard_ring_tap {r w tap contact net} {
        set lc [cesmo::kit::rule licon]
        set in [expr {($w - $lc) / 2.0}]
        lassign $r x0 y0 x1 y1
        cesmo::guard_ring_frame $tap $r $w
        set rc [list [expr {$x0 - $in}] [expr {$y0 - $in}] \
            [expr {$x1 + $in}] [expr {$y1 + $in}]]
        cesmo::guard_ring_frame locali $r $w
        cesmo::guard_ring_frame $contact $rc $lc
        cesmo::guard_ring_frame viali $rc $lc
        cesmo::guard_ring_frame metal1 $r $w
        cesmo::lib::port $net metal1 [expr {$x0 - $w}] $y0 $x0 $y1
    }
}
