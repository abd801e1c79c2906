#------------------------------------------------------------------------------
# finger_row.tcl  One row of thick-oxide nMOS gate fingers
#------------------------------------------------------------------------------
# A dummy finger gets no metal1 on its gate. Its poly contact is tied in li
# to the end slot of the half of the row it lies in, and its gate net must
# be that slot's net. Dummies must lie in the outer runs at the row's ends,
# because the li tie crosses every gate contact between a dummy and its
# end slot.

namespace eval cesmo::lib {
    # Second gate contact at the slot side of a finger. The slots' stripes
    # pass beside it, so its mcon is a single cut and its metal1 pad and the
    # metal1 line back to the first contact are narrow enough to keep
    # 0.14 um from them.
    proc far_contact {xf xf1 yfar sgn yy} {
        set R cesmo::kit::rule
        set pc0 [$R pc_to_diff]
        set pc1 [expr {$pc0 + [$R licon]}]
        set pcp [$R pc_poly]
        set at [list apply {{edge s h} {expr {$edge - $s * $h}}} $yfar $sgn]
        set xc [expr {($xf + $xf1) / 2.0}]
        set hc [expr {[$R licon] / 2.0}]
        set hp [expr {$hc + [$R mcon_m1_y]}]
        rect pc [expr {$xf + $pcp}] [{*}$at $pc0] [expr {$xf1 - $pcp}] [{*}$at $pc1]
        rect locali $xf [{*}$at $pc0] $xf1 [{*}$at $pc1]
        rect viali [expr {$xc - $hc}] [{*}$at $pc0] [expr {$xc + $hc}] [{*}$at $pc1]
        rect metal1 [expr {$xc - $hp}] [{*}$at [expr {$pc0 - [$R mcon_m1_x]}]] \
            [expr {$xc + $hp}] [{*}$at [expr {$pc1 + [$R mcon_m1_x]}]]
        set hl [$R gate_line]
        rect metal1 [expr {$xc - $hl}] [{*}$at $pc0] [expr {$xc + $hl}] \
            [{*}$yy $pc0]
    }

    proc finger_row {p} {
        set R cesmo::kit::rule
        set ends 1
        dict with p {}
        set n [llength $gates]
        if {[llength $slots] != $n + 1} {
            error "finger_row: [llength $slots] slots for $n fingers"
        }
        set slot [$R slot]
        set cd   [$R licon_diff]
        set lc   [$R licon]
        set pitch [expr {$slot + $l}]
        set x1 [expr {$x0 + $n * $pitch + $slot}]
        set y1 [expr {$y0 + $w}]
        # yy turns a height beyond the contact side of the diffusion into an
        # absolute y. Side bottom is the mirror of side top.
        if {$side eq "top"} {
            set yy [list apply {{edge s h} {expr {$edge + $s * $h}}} $y1 1]
            set yfar $y0
            set sgn 1
        } else {
            set yy [list apply {{edge s h} {expr {$edge + $s * $h}}} $y0 -1]
            set yfar $y1
            set sgn -1
        }

        # diffusion and contacted slots
        rect mvndiff $x0 $y0 $x1 $y1
        set out_slots {}
        for {set i 0} {$i <= $n} {incr i} {
            set xs [expr {$x0 + $i * $pitch}]
            set cx0 [expr {$xs + $cd}]
            set cx1 [expr {$cx0 + $lc}]
            rect mvndc $cx0 [expr {$y0 + $cd}] $cx1 [expr {$y1 - $cd}]
            rect locali $cx0 [expr {$y0 + $cd - [$R li_ext]}] \
                $cx1 [expr {$y1 - $cd + [$R li_ext]}]
            rect viali $cx0 [expr {$y0 + $cd}] $cx1 [expr {$y1 - $cd}]
            set xc [expr {$xs + $slot / 2.0}]
            set hw [expr {[$R via1] / 2.0}]
            rect metal1 [expr {$xc - $hw}] $y0 [expr {$xc + $hw}] $y1
            lappend out_slots [list [lindex $slots $i] $xc]
        }

        # gate fingers
        set out_gates {}
        set pc0 [$R pc_to_diff]
        set pc1 [expr {$pc0 + $lc}]
        set pcp [$R pc_poly]
        for {set j 0} {$j < $n} {incr j} {
            set xf [expr {$x0 + $slot + $j * $pitch}]
            set xf1 [expr {$xf + $l}]
            # finger, end cap or far head, contact head
            set far [expr {$ends == 2 && $j ni $dummies ? $pc1 + $pcp \
                               : [$R poly_endcap]}]
            rect poly $xf [expr {$yfar - $sgn * $far}] \
                $xf1 [{*}$yy [expr {$pc1 + $pcp}]]
            rect pc [expr {$xf + $pcp}] [{*}$yy $pc0] \
                [expr {$xf1 - $pcp}] [{*}$yy $pc1]
            rect locali $xf [{*}$yy $pc0] $xf1 [{*}$yy $pc1]
            set dummy [expr {$j in $dummies}]
            if {$dummy} {
                # dummy gate to end slot
                set k [expr {2 * $j < $n ? 0 : $n}]
                set xs [expr {$x0 + $k * $pitch}]
                set cx0 [expr {$xs + $cd}]
                set cx1 [expr {$cx0 + $lc}]
                rect locali $cx0 [{*}$yy [expr {-$cd}]] \
                    $cx1 [{*}$yy $pc1]
                if {$k == 0} {
                    rect locali $cx0 [{*}$yy $pc0] $xf1 [{*}$yy $pc1]
                } else {
                    rect locali $xf [{*}$yy $pc0] $cx1 [{*}$yy $pc1]
                }
                if {[lindex $gates $j] ne [lindex $slots $k]} {
                    error "finger_row: dummy finger $j is tied to slot $k\
                        ([lindex $slots $k]) but its gate is [lindex $gates $j]"
                }
            } else {
                # gate contact to metal1
                rect viali [expr {$xf + $pcp}] [{*}$yy $pc0] \
                    [expr {$xf1 - $pcp}] [{*}$yy $pc1]
                rect metal1 [expr {$xf + $pcp - [$R mcon_m1_x]}] \
                    [{*}$yy [expr {$pc0 - [$R mcon_m1_y]}]] \
                    [expr {$xf1 - $pcp + [$R mcon_m1_x]}] \
                    [{*}$yy [expr {$pc1 + [$R mcon_m1_y]}]]
                if {$ends == 2} {far_contact $xf $xf1 $yfar $sgn $yy}
            }
            lappend out_gates [list [lindex $gates $j] \
                [expr {$xf + $l / 2.0}] $dummy]
        }
        return [dict create slots $out_slots gates $out_gates \
            diff [list $y0 $y1] x1 $x1 pitch $pitch \
            pad_edge [{*}$yy [expr {$pc1 + [$R mcon_m1_y]}]]]
    }
}
