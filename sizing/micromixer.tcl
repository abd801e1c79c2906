#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# micromixer.tcl  Micromixer sizing from targets and kit tables
#------------------------------------------------------------------------------

namespace eval sizing {
    variable lib [file join [file dirname [file normalize [info script]]] lib]
    variable pi 3.141592653589793
    variable required {
        rs_ohm zin_re_ohm f_rf_hz f_lo_hz f_if_hz band_hz c_if_f p_lo_dbm
        z_lo_ohm gain_db gain_margin_db idd_max_ma idd_margin lo_if_db_max s11_db_max
        vdd_v i_tail_a gmid_in replica_k steer_on steer_margin cc_ratio
        lo_swing_margin
        cb3_ratio cb_lo_units dc_block_frac sat_margin_v sigma_k rg_ohm
        rlo_ohm mim_side_um finger_w_um l_um res_r res_rl res_rb res_rg res_rlo
        res_lmax_um c_rf_allow_f c_x_allow_f c_x_allow_nf gain_cal_db cg_cal
        ya_cal k_2lo res_rt ct_units return_ohm k_30 cif_units cif_side_um
    }
}

foreach sizing::part {table device resistor roots window complex groups} {
    source [file join $sizing::lib $sizing::part.tcl]
}
unset sizing::part

#---------------------------------------------------------------- inputs ----
# Targets are Tcl set lines, read in a safe interpreter
proc sizing::read_targets {path} {
    variable required
    if {![file readable $path]} {error "targets: cannot read '$path'"}
    set f [open $path]
    set text [read $f]
    close $f
    set i [interp create -safe]
    set code [catch {$i eval $text} err]
    if {$code} {
        interp delete $i
        error "targets: '$path' does not parse: $err"
    }
    set t [dict create]
    foreach name $required {
        if {![$i eval [list info exists $name]]} {
            interp delete $i
            error "targets: '$path' has no '$name'"
        }
        dict set t $name [$i eval [list set $name]]
    }
    interp delete $i
    foreach name $required {
        if {[string match res_* $name] && $name ne "res_lmax_um"} {
            foreach k {w lmin} {
                if {[catch {dict get [dict get $t $name] $k} v]
                    || ![string is double -strict $v]} {
                    error "targets: '$name' needs a number '$k'"
                }
            }
            if {[catch {res_kind_key [res_kind [dict get $t $name]]} err]} {
                error "targets: '$name': $err"
            }
        } elseif {$name in {band_hz ya_cal}} {
            set b [dict get $t $name]
            if {[llength $b] != 2 || ![string is double -strict [lindex $b 0]]
                || ![string is double -strict [lindex $b 1]]} {
                error "targets: '$name' must be two numbers"
            }
        } elseif {$name eq "c_x_allow_f"} {
            foreach k {gnd s1 s2 d2} {
                if {[catch {dict get [dict get $t $name] $k} v]
                    || ![string is double -strict $v]} {
                    error "targets: '$name' needs a number '$k'"
                }
            }
        } elseif {![string is double -strict [dict get $t $name]]} {
            error "targets: '$name' = '[dict get $t $name]' is not a number"
        }
    }
    return $t
}

#------------------------------------------------------------- matching ----
# Series r that gives (a + c r) || (b + r) = rs. No r >= 0 is an error.
proc sizing::match_r {a b c rs} {
    if {$a * $b / ($a + $b) > $rs} {
        error "match: the devices alone give\
            [format %.1f [expr {$a * $b / ($a + $b)}]] ohm, over the\
            $rs ohm target, so no series r >= 0 reaches it"
    }
    # c r^2 + (a + c b - rs (1 + c)) r + a b - rs (a + b) = 0
    set qa $c
    set qb [expr {$a + $c * $b - $rs * (1 + $c)}]
    set qc [expr {$a * $b - $rs * ($a + $b)}]
    set d [expr {$qb * $qb - 4 * $qa * $qc}]
    expr {(-$qb + sqrt($d)) / (2 * $qa)}
}

#----------------------------------------------------------------- quad ----
# Differential gate voltage that puts a fraction on of the tail in one switch
proc sizing::steer_vd {tab c w itail vsb vds on} {
    set j [expr {1e6 * $itail / $w}]
    set grid [dict get $tab vgs]
    set vmin [lindex $grid 0]
    set vmax [lindex $grid end]
    if {[id_at $tab $c $vsb $vmax $vds] < $on * $j} {
        error "quad: $j uA/um is past the table"
    }
    set lo 0.0
    set hi [expr {$vmax - $vmin}]
    for {set k 0} {$k < 40} {incr k} {
        set vd [expr {($lo + $hi) / 2.0}]
        # on-side VGS that carries the tail with the other side vd lower
        set a $vmin
        set b $vmax
        for {set m 0} {$m < 40} {incr m} {
            set vg [expr {($a + $b) / 2.0}]
            set ion [id_at $tab $c $vsb $vg $vds]
            set voff [expr {$vg - $vd}]
            set ioff [expr {$voff < $vmin ? 0.0 : [id_at $tab $c $vsb $voff $vds]}]
            if {$ion + $ioff > $j} {set b $vg} else {set a $vg}
        }
        if {$ion / ($ion + $ioff) < $on} {set lo $vd} else {set hi $vd}
    }
    expr {($lo + $hi) / 2.0}
}

proc sizing::steers {t tab w vsb need} {
    expr {![catch {steer_vd $tab typ $w [dict get $t i_tail_a] $vsb 1.0 \
                       [dict get $t steer_on]} vd] && $vd <= $need}
}

# Fewest fingers that steer the tail at the gate swing, tail node at vsb
proc sizing::quad_width {t tab dname vsb} {
    upvar 1 $dname d
    set wf [dict get $t finger_w_um]
    set i0 [dict get $t i_tail_a]
    set need [dict get $d vd_need]
    # vd falls as the width grows; a width whose full tail lies past the
    # table counts as too narrow
    set lo 0
    set hi 200
    if {![steers $t $tab [expr {$hi * $wf}] $vsb $need]} {
        error "quad: no width up to $hi fingers steers at [format %.3f $need] V"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[steers $t $tab [expr {$mid * $wf}] $vsb $need]} {
            set hi $mid
        } else {
            set lo $mid
        }
    }
    quad_set d $hi $wf
    set vd [steer_vd $tab typ [dict get $d w_q] $i0 $vsb 1.0 [dict get $t steer_on]]
    dict set d vd_steer $vd
}

#--------------------------------------------------------------- corners ----
# DC solution of replica, RF stage and quad at one corner
proc sizing::solve_corner {tab c d vlo_alpha} {
    set vdd [dict get $tab corner $c vdd]
    set w_in  [dict get $d w_in]
    set w_rep [dict get $d w_rep]
    set w_q   [dict get $d w_q]
    set k     [dict get $d replica_k]
    set r     [res_value $tab $c [dict get $d res_r]]
    set rrep  [res_value $tab $c [dict get $d res_rrep]]
    set rb    [expr {[res_value $tab $c [dict get $d res_rb_top]] \
                   + [res_value $tab $c [dict get $d res_rb_bot]]}]
    set rl    [res_value $tab $c [dict get $d res_rl]]

    # replica: Rb carries the replica current into M3r and M1r
    set irep [root [list ::sizing::replica_residual $tab $c $w_rep $rrep $rb $vdd] \
                  1e-7 [expr {$vdd / $rb}]]
    set vb3 [stack_top $tab $c $w_rep $irep $rrep]
    set vlo [expr {$vb3 + $vlo_alpha * ($vdd - $vb3)}]

    # main stack: M3's gate at VB3, tail from the quad at VLO
    set vt 1.5
    for {set it 0} {$it < 20} {incr it} {
        # the main stack carries k times the replica within a few tens of %
        set i [root [list ::sizing::stack_residual $tab $c $w_in $r $vt $vb3] \
                   [expr {0.5 * $k * $irep}] [expr {1.5 * $k * $irep}]]
        set s1 [expr {$i * $r}]
        set m1 [bias $tab $c $w_in $i $s1 1.0]
        set m1 [bias $tab $c $w_in $i $s1 [dict get $m1 vgs]]
        set x [expr {$s1 + [dict get $m1 vgs]}]
        set s3 [expr {$x + $i * $r}]
        set m3 [bias $tab $c $w_in $i $s3 [expr {max($vt - $s3, 0.05)}]]
        set vif [expr {$vdd - $i * $rl}]
        set q [bias $tab $c $w_q [expr {$i / 2.0}] $vt [expr {max($vif - $vt, 0.05)}]]
        set vt_new [expr {$vlo - [dict get $q vgs]}]
        if {abs($vt_new - $vt) < 1e-5} break
        set vt [expr {0.5 * ($vt + $vt_new)}]
    }
    set qon [bias $tab $c $w_q $i $vt [expr {max($vif - $vt, 0.05)}]]
    return [dict create vdd $vdd i $i irep $irep vb3 $vb3 vlo $vlo vt $vt \
        vif $vif x $x s1 $s1 s3 $s3 r $r rl $rl rb $rb m1 $m1 m3 $m3 \
        q $q qon $qon]
}

proc sizing::replica_residual {tab c w rr rb vdd i} {
    expr {$vdd - [stack_top $tab $c $w $i $rr] - $i * $rb}
}

# M3's source plus its VGS against VB3, main stack at current i
proc sizing::stack_residual {tab c w r vt vb3 i} {
    set s1 [expr {$i * $r}]
    set v1 [vgs_for $tab $c [expr {1e6 * $i / $w}] $s1 1.0]
    set v1 [vgs_for $tab $c [expr {1e6 * $i / $w}] $s1 $v1]
    set s3 [expr {$s1 + $v1 + $i * $r}]
    set v3 [vgs_for $tab $c [expr {1e6 * $i / $w}] $s3 [expr {max($vt - $s3, 0.05)}]]
    expr {$s3 + $v3 - $vb3}
}

# VB3 of the replica: M1r diode over rrep, rrep, M3r diode
proc sizing::stack_top {tab c w i rr} {
    set s1 [expr {$i * $rr}]
    set m1 [bias $tab $c $w $i $s1 1.0]
    set m1 [bias $tab $c $w $i $s1 [dict get $m1 vgs]]
    set s3 [expr {$s1 + [dict get $m1 vgs] + $i * $rr}]
    set m3 [bias $tab $c $w $i $s3 1.0]
    set m3 [bias $tab $c $w $i $s3 [dict get $m3 vgs]]
    expr {$s3 + [dict get $m3 vgs]}
}

# Headroom bounds on VLO at one corner, in volts
proc sizing::vlo_bounds {tab c sol vg_pk margin} {
    set m3 [dict get $sol m3]
    set q [dict get $sol q]
    set qon [dict get $sol qon]
    set lower [expr {[dict get $sol s3] + [dict get $m3 vdsat] + $margin \
                     + [dict get $q vgs]}]
    set upper [expr {[dict get $sol vif] - $vg_pk \
                     + [dict get $qon vgs] - [dict get $qon vdsat] - $margin}]
    list $lower $upper
}

# Common VLO window of the corners as taps of Rb from VB3 to VDD, with the
# bounds of each corner and a VDD divider's window kept for the record
proc sizing::vlo_window {t tab dname alpha vg} {
    upvar 1 $dname d
    set taps {}
    set ratios {}
    foreach c [dict get $tab corners] {
        set s [solve_corner $tab $c $d $alpha]
        lassign [vlo_bounds $tab $c $s $vg [dict get $t sat_margin_v]] vl vu
        set vdd [dict get $s vdd]
        set span [expr {$vdd - [dict get $s vb3]}]
        set al [expr {($vl - [dict get $s vb3]) / $span}]
        set au [expr {($vu - [dict get $s vb3]) / $span}]
        dict set d bounds $c [list $vl $vu $al $au [dict get $s vif]]
        lappend taps [list $al $au]
        lappend ratios [list [expr {$vl / $vdd}] [expr {$vu / $vdd}]]
    }
    # a tap or ratio lies between 0 and 1
    dict set d vdd_divider_window [window [linsert $ratios 0 {0.0 1.0}]]
    window [linsert $taps 0 {0.0 1.0}]
}

# Fewest quad fingers, from the present count up to most, that leave a VLO
# window; the window only opens as the quad widens
proc sizing::widest_needed {t tab dname alpha vg most} {
    upvar 1 $dname d
    set wf [dict get $d finger_w_um]
    set open {apply {{t tab d alpha vg wf n} {
        sizing::quad_set d $n $wf
        lassign [sizing::vlo_window $t $tab d $alpha $vg] lo hi
        expr {$lo <= $hi}
    }}}
    set lo [dict get $d nf_q]
    set hi $lo
    set step 1
    while {![{*}$open $t $tab $d $alpha $vg $wf $hi]} {
        set lo $hi
        if {$hi >= $most} {return $most}
        set hi [expr {min($most, $hi + $step)}]
        set step [expr {2 * $step}]
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[{*}$open $t $tab $d $alpha $vg $wf $mid]} {set hi $mid} else {set lo $mid}
    }
    return $hi
}

#------------------------------------------------------------- RF model ----
# Input impedance and differential tail current per volt at X, typ
# Input impedance at the RF pin, with the layout's allowance at RF
proc sizing::rf_pin {t d sol f} {
    variable pi
    set rf [rf_stage $t $d $sol $f]
    set ysh [list 0.0 [expr {2 * $pi * $f * [dict get $t c_rf_allow_f]}]]
    dict set rf zpin [cx::inv [cx::add [cx::inv [dict get $rf zin]] $ysh]]
    return $rf
}

# The layout's allowance at X, scaled with the input fingers. S1 and S2
# follow X by r/z1 and D2 swings against it by z3/z1.
proc sizing::x_allow {t d} {
    set k [expr {double([dict get $d nf_in]) / [dict get $t c_x_allow_nf]}]
    set out {}
    dict for {net c} [dict get $t c_x_allow_f] {dict set out $net [expr {$k * $c}]}
    return $out
}

proc sizing::rf_stage {t d sol f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set m1 [dict get $sol m1]
    set m3 [dict get $sol m3]
    set r [dict get $sol r]
    set g1 [dict get $m1 gm]
    set c1 [expr {1 + [dict get $m1 gmb] / $g1}]
    set z1 [list [expr {1.0 / $g1 + $c1 * $r}] 0.0]
    set g3 [list [expr {[dict get $m3 gm] + [dict get $m3 gmb]}] \
                 [expr {$w * [dict get $m3 css]}]]
    set z3 [cx::add [cx::inv $g3] [list $r 0.0]]
    set yx [list 0.0 [expr {$w * 2 * [dict get $m1 cgg]}]]
    set cx [x_allow $t $d]
    set follow [expr {1.0 - $r / [lindex $z1 0]}]
    set cg [expr {[dict get $cx gnd] + $follow * ([dict get $cx s1] + [dict get $cx s2])}]
    set yx [cx::add $yx [list 0.0 [expr {$w * $cg}]]]
    set swing [cx::add {1.0 0.0} [cx::div $z3 $z1]]
    set yx [cx::add $yx [cx::mul [list 0.0 [expr {$w * [dict get $cx d2]}]] $swing]]
    set ysig [cx::add [cx::inv $z1] [cx::inv $z3]]
    set zx [cx::inv [cx::add $ysig $yx]]
    set zdc [list 0.0 [expr {-1.0 / ($w * [dict get $d c_dc])}]]
    set zin [cx::add $zx $zdc]
    return [dict create zin $zin zx $zx ysig $ysig]
}

proc sizing::s11_db {zin rs} {
    set g [cx::div [cx::add $zin [list [expr {-$rs}] 0.0]] \
                   [cx::add $zin [list $rs 0.0]]]
    expr {20 * log10([cx::abs $g])}
}

# Voltage gain over the available RF voltage. The static model reads high
# against the conversion bench (finite switching, tail-node capacitance),
# so the calibration of the targets is applied.
proc sizing::gain {t d sol rl} {
    variable pi
    set rs [dict get $t rs_ohm]
    set rf [rf_pin $t $d $sol [dict get $t f_rf_hz]]
    set zpin [dict get $rf zpin]
    set vpin [cx::div [cx::mul {2.0 0.0} $zpin] [cx::add $zpin [list $rs 0.0]]]
    set vx [cx::div [cx::mul $vpin [dict get $rf zx]] [dict get $rf zin]]
    set idiff [cx::abs [cx::mul $vx [dict get $rf ysig]]]
    set zl [zload $rl [dict get $d c_out] [dict get $t f_if_hz]]
    expr {2.0 / $pi * $idiff * $zl * pow(10, [dict get $t gain_cal_db] / 20.0)}
}

proc sizing::zload {rl c f} {
    variable pi
    expr {$rl / hypot(1.0, 2 * $pi * $f * $rl * $c)}
}

proc sizing::db {x} {expr {20 * log10($x)}}

#--------------------------------------------------------------- LO drive ----
# Differential Thevenin source of a lossless balun matched at its input,
# as one side's half: {peak volts, ohms}
proc sizing::lo_thevenin {t} {
    set p [expr {pow(10, [dict get $t p_lo_dbm] / 10.0) * 1e-3}]
    set rth [expr {2.0 * [dict get $t z_lo_ohm]}]
    set voc [expr {sqrt(8 * $p * $rth)}]
    list [expr {$voc / 2.0}] [expr {$rth / 2.0}]
}

# Peak gate swing a side: the source half through the LO pin's series
# resistor into the coupling capacitor and the gate, Rg to the AC-grounded
# VLO beside the gates of one side
proc sizing::lo_swing {t rlo cc cg rg} {
    variable pi
    lassign [lo_thevenin $t] voc rth
    set w [expr {2 * $pi * [dict get $t f_lo_hz]}]
    set zc [list 0.0 [expr {-1.0 / ($w * $cc)}]]
    set zg [cx::inv [list [expr {1.0 / $rg}] [expr {$w * $cg}]]]
    set den [cx::add [list [expr {$rth + $rlo}] 0.0] [cx::add $zc $zg]]
    expr {$voc * [cx::abs [cx::div $zg $den]]}
}

#---------------------------------------------------------------- sizing ----
# The quad's width and the coupling capacitors set the gate load, and the
# load sets the swing that the quad is sized for, so the sizing is run
# again at the swing it predicts until the two agree within 2 %. Whole
# fingers and capacitor units can leave no exact agreement, so after the
# second pass each new swing is the mean of the last two.
proc sizing::size {t tab} {
    set cc [dict get $t cc_ratio]
    lassign [lo_thevenin $t] voc
    set vg [expr {$voc * $cc / ($cc + 1.0)}]
    for {set pass 0} {$pass < 12} {incr pass} {
        set d [size_at $t $tab $vg]
        set next [dict get $d vg_lo]
        if {abs($next - $vg) <= 0.02 * $vg} {return $d}
        set vg [expr {$pass ? ($vg + $next) / 2.0 : $next}]
    }
    error "LO swing: the sizing did not settle on a gate swing in 12 passes\
        (sized for [format %.4f $vg] V, predicts [format %.4f $next] V)"
}

proc sizing::size_at {t tab vg_pk} {
    variable pi
    foreach c {typ ss_3v0_85c ff_3v6_m40c} {
        if {$c ni [dict get $tab corners]} {error "table: no corner $c"}
    }
    if {abs([dict get $tab corner typ vdd] - [dict get $t vdd_v]) > 1e-9} {
        error "targets: vdd_v = [dict get $t vdd_v] V, but the table's typ\
            corner is at [dict get $tab corner typ vdd] V"
    }
    set d [dict create]
    set rs [dict get $t rs_ohm]
    set i0 [dict get $t i_tail_a]
    set k [dict get $t replica_k]
    set wf [dict get $t finger_w_um]
    set lmax [dict get $t res_lmax_um]
    dict set d replica_k $k
    dict set d l_um [dict get $t l_um]
    dict set d finger_w_um $wf

    # IF load: the bench's 1 pF a side and CIF across IFP and IFN, which the
    # differential signal sees twice
    if {[dict get $t cif_units] % 2} {
        error "targets: cif_units = [dict get $t cif_units] must be even, half of\
            the units with their top plate on each IF pin"
    }
    set cs [dict get $t cif_side_um]
    if {![dict exists $tab mim typ "$cs $cs"]} {error "table: no $cs x $cs um mim unit"}
    dict set d cif_side $cs
    dict set d nc_if [dict get $t cif_units]
    dict set d c_out [expr {[dict get $t c_if_f] \
        + 2 * [dict get $t cif_units] * [dict get $tab mim typ "$cs $cs"]}]

    # input devices
    set j [density_for_gmid $tab typ [dict get $t gmid_in] 0.1]
    set nf [expr {int(ceil(1e6 * $i0 / $j / $wf / $k)) * $k}]
    set w_in [expr {$nf * $wf}]
    dict set d nf_in $nf
    dict set d nf_rep [expr {$nf / $k}]
    dict set d w_in $w_in
    dict set d w_rep [expr {$w_in / $k}]

    # input match, r from the devices at their bias
    set r 50.0
    for {set it 0} {$it < 20} {incr it} {
        set s1 [expr {$i0 * $r}]
        set m1 [bias $tab typ $w_in $i0 $s1 1.0]
        set m1 [bias $tab typ $w_in $i0 $s1 [dict get $m1 vgs]]
        set s3 [expr {$s1 + [dict get $m1 vgs] + $i0 * $r}]
        set m3 [bias $tab typ $w_in $i0 $s3 0.5]
        set a [expr {1.0 / [dict get $m1 gm]}]
        set c1 [expr {1 + [dict get $m1 gmb] / [dict get $m1 gm]}]
        set b [expr {1.0 / ([dict get $m3 gm] + [dict get $m3 gmb])}]
        set rn [match_r $a $b $c1 [dict get $t zin_re_ohm]]
        if {abs($rn - $r) < 1e-6} break
        set r $rn
    }
    dict set d r_ohm $r

    # r from parallel units; the replica's k r from 1/k of them
    set gr [res_geometry $tab $r [dict get $t res_r] $lmax]
    set n [dict get $gr n]
    set n [expr {int(ceil($n / double($k))) * $k}]
    lassign [res_line $tab typ [dict get $gr w] [res_kind $gr]] ra rb_
    dict set gr n $n
    dict set gr l [expr {round(($r * $n / [dict get $gr s] - $ra) / $rb_ * 100) / 100.0}]
    dict set d res_r $gr
    # The replica's two resistors share one 1:1 array, which draws only an
    # even count a side. An odd n/k takes one unit more of a longer length
    # rather than more units of r, whose bodies load X.
    set grep $gr
    set nrep [expr {$n / $k}]
    if {$nrep % 2} {
        incr nrep
        dict set grep l [expr {round(($k * $r * $nrep / [dict get $gr s] - $ra) / $rb_ * 100) / 100.0}]
    }
    dict set grep n $nrep
    dict set d res_rrep $grep

    # quad: full steering at the gate swing given
    set cc [dict get $t cc_ratio]
    set vd_need [expr {2 * $vg_pk / [dict get $t steer_margin]}]
    dict set d vg_pk $vg_pk
    dict set d vd_need $vd_need
    dict set d steer_on [dict get $t steer_on]
    quad_width $t $tab d 1.5

    # first pass with provisional Rb and RL, then the real ones
    set side [dict get $t mim_side_um]
    if {![dict exists $tab mim typ "$side $side"]} {error "table: no $side x $side um mim unit"}
    set cunit [dict get $tab mim typ "$side $side"]
    dict set d res_rl [res_geometry $tab 250.0 [dict get $t res_rl] $lmax]
    set irep [expr {$i0 / $k}]
    set rbv [expr {1.0 / $irep}]
    set alpha 0.6
    for {set pass 0} {$pass < 4} {incr pass} {
        set rbt [res_geometry $tab [expr {(1 - $alpha) * $rbv}] [dict get $t res_rb] $lmax]
        set rbb [res_geometry $tab [expr {$alpha * $rbv}] [dict get $t res_rb] $lmax]
        dict set d res_rb_top $rbt
        dict set d res_rb_bot $rbb

        # DC block from the band's low edge
        set flo [lindex [dict get $t band_hz] 0]
        set cdc [expr {1.0 / (2 * $pi * $flo * [dict get $t dc_block_frac] * $rs)}]
        set ndc [expr {int(ceil($cdc / $cunit))}]
        dict set d nc_dc $ndc
        dict set d c_dc [expr {$ndc * $cunit}]

        # typ solution, Rb for the tail current, RL for the gain
        set sol [solve_corner $tab typ $d $alpha]
        set rbv [expr {$rbv * [dict get $sol i] / $i0}]
        set gv_need [expr {pow(10, ([dict get $t gain_db] + [dict get $t gain_margin_db]) / 20.0)}]
        set g1 [gain $t $d $sol 1.0]
        set zl [expr {$gv_need / $g1}]
        set wc [expr {2 * $pi * [dict get $t f_if_hz] * [dict get $d c_out]}]
        if {$wc * $zl >= 1} {
            error "gain: [dict get $t gain_db] dB needs a load of\
                [format %.0f $zl] ohm, which the IF capacitance never allows"
        }
        set rl [expr {$zl / sqrt(1 - pow($wc * $zl, 2))}]
        dict set d rl_ohm $rl
        dict set d res_rl [res_geometry $tab $rl [dict get $t res_rl] $lmax]

        # VLO window over the corners at the high swing; the quad is widened
        # until one exists, as a wider quad sits at a lower VGS
        set vg_hi [expr {$vg_pk * (1 + [dict get $t lo_swing_margin])}]
        lassign [vlo_window $t $tab d $alpha $vg_hi] win_lo win_hi
        if {$win_lo > $win_hi} {
            set nq [widest_needed $t $tab d $alpha $vg_hi 200]
            quad_set d $nq $wf
            dict set d nf_q_floor $nq
            lassign [vlo_window $t $tab d $alpha $vg_hi] win_lo win_hi
        }
        if {$win_lo > $win_hi} {
            set c [tightest [dict get $d bounds]]
            lassign [dict get $d bounds $c] vl vu al au vif
            if {$vl > $vu} {
                set worst "at $c ([dict get $tab corner $c vdd] V) the IF\
                    node sits at [format %.2f $vif] V with RL =\
                    [format %.0f $rl] ohm, and the quad and M3 need VLO\
                    from [format %.2f $vl] V up to [format %.2f $vu] V"
            } else {
                set worst "the corners need the tap from [format %.3f $win_lo]\
                    to [format %.3f $win_hi] of the way from VB3 to VDD"
            }
            error "headroom: the gain target [dict get $t gain_db] dB\
                (+[dict get $t gain_margin_db] dB) leaves no LO common mode\
                that keeps the quad and M3 in saturation: $worst"
        }
        set alpha_new [expr {($win_lo + $win_hi) / 2.0}]
        dict set d vlo_alpha $alpha_new
        dict set d vlo_window [list $win_lo $win_hi]

        # quad again at the solved tail voltage
        set nq [dict get $d nf_q]
        set s [solve_corner $tab typ $d $alpha_new]
        quad_width $t $tab d [dict get $s vt]
        if {[dict exists $d nf_q_floor] && [dict get $d nf_q] < [dict get $d nf_q_floor]} {
            quad_set d [dict get $d nf_q_floor] $wf
        }
        if {abs($alpha_new - $alpha) < 1e-4 && $nq == [dict get $d nf_q]} {
            set alpha $alpha_new
            break
        }
        set alpha $alpha_new
    }
    lassign [divider $tab $rbv [dict get $d vlo_window] [dict get $t res_rb] $lmax] rbt rbb alpha
    dict set d vlo_alpha $alpha
    dict set d res_rb_top $rbt
    dict set d res_rb_bot $rbb

    # gate resistors and capacitors
    dict set d res_rg [res_pair_geometry $tab [dict get $t rg_ohm] [dict get $t res_rg] $lmax]
    dict set d res_rlo [res_geometry $tab [dict get $t rlo_ohm] [dict get $t res_rlo] $lmax]
    set sol [solve_corner $tab typ $d $alpha]

    # tail trim: TA loaded through CT by the tails' conductance difference
    # at 2LO, so both tails draw the same ripple current
    set ya_re [lindex [dict get $t ya_cal] 0]
    set g_trim [expr {[dict get $sol m3 gds] * (1 - $ya_re)}]
    if {$g_trim <= 0} {error "trim: the tails' conductances at 2LO leave no difference to load"}
    dict set d res_rt [res_geometry $tab [expr {1.0 / $g_trim}] [dict get $t res_rt] $lmax]
    dict set d g_trim $g_trim
    dict set d nc_t [dict get $t ct_units]
    set cg_side [expr {2 * [dict get $t cg_cal] * [dict get $sol q cgg]}]
    dict set d nc_lo [expr {max(1, int(ceil($cc * $cg_side / $cunit)))}]
    dict set d cg_side $cg_side
    dict set d vg_lo [lo_swing $t [res_value $tab typ [dict get $d res_rlo]] \
        [expr {[dict get $d nc_lo] * $cunit}] \
        $cg_side [res_value $tab typ [dict get $d res_rg]]]
    set cgs3 [dict get $sol m3 cgg]
    dict set d nc_b3 [expr {max(1, int(ceil([dict get $t cb3_ratio] * $cgs3 / $cunit)))}]
    dict set d nc_vlo [dict get $t cb_lo_units]
    dict set d mim_side [dict get $t mim_side_um]
    dict set d c_rf_allow [dict get $t c_rf_allow_f]
    dict set d c_x_allow [x_allow $t $d]

    # predictions
    dict set d pred [predict $t $tab $d]
    return $d
}

#------------------------------------------------------------ predictions ----
proc sizing::predict {t tab d} {
    variable pi
    set p [dict create]
    set alpha [dict get $d vlo_alpha]
    set rs [dict get $t rs_ohm]
    set sol [solve_corner $tab typ $d $alpha]
    set rf [rf_pin $t $d $sol [dict get $t f_rf_hz]]
    dict set p zin_re [lindex [dict get $rf zpin] 0]
    dict set p zin_im [lindex [dict get $rf zpin] 1]
    lassign [dict get $t band_hz] f0 f1
    set worst_all {}
    foreach c [dict get $tab corners] {
        set s [solve_corner $tab $c $d $alpha]
        set s11 {}
        for {set n 0} {$n <= 12} {incr n} {
            set f [expr {$f0 + $n * ($f1 - $f0) / 12.0}]
            lappend s11 [s11_db [dict get [rf_pin $t $d $s $f] zpin] $rs]
        }
        dict set p s11_corner $c [worst $s11]
        lappend worst_all [worst $s11]
    }
    dict set p s11_db [worst $worst_all]
    if {[dict get $p s11_db] > [dict get $t s11_db_max]} {
        error "s11: [format %.1f [dict get $p s11_db]] dB predicted in the\
            band, past the [dict get $t s11_db_max] dB limit"
    }

    foreach c [dict get $tab corners] {
        set s [solve_corner $tab $c $d $alpha]
        set idd [expr {2 * [dict get $s i] + [dict get $s irep]}]
        dict set p idd_ma $c [expr {1e3 * $idd}]
        dict set p i_tail_ma $c [expr {1e3 * [dict get $s i]}]
        dict set p gain_db $c [db [gain $t $d $s [dict get $s rl]]]
        dict set p vif $c [dict get $s vif]
        dict set p vlo $c [dict get $s vlo]
        dict set p vb3 $c [dict get $s vb3]
        dict set p vt $c [dict get $s vt]
    }
    set ff [dict get $p idd_ma ff_3v6_m40c]
    set cap [expr {[dict get $t idd_max_ma] * (1 - [dict get $t idd_margin])}]
    if {$ff > $cap} {
        error "idd: [format %.2f $ff] mA at ff_3v6_m40c is past\
            [format %.2f $cap] mA ([dict get $t idd_max_ma] mA less\
            [expr {100 * [dict get $t idd_margin]}] % margin)"
    }

    # tail balance at typ: M2 against M1 and M3
    set m1 [dict get $sol m1]
    set i [dict get $sol i]
    set r [dict get $sol r]
    set lambda [expr {[dict get $m1 gds] / $i}]
    # cascode M2c at VB3 with r to M2's drain: M2 sits at M1's VDS
    set vds1 [dict get $m1 vgs]
    set vds2 [expr {[dict get $sol s3] - $i * $r - [dict get $sol s1]}]
    set di_sys [expr {$i * $lambda * ($vds2 - $vds1)}]
    # M2's drain on the tail, for the record
    set vds2_plain [expr {[dict get $sol vt] - [dict get $sol s1]}]
    set di_plain [expr {$i * $lambda * ($vds2_plain - $vds1)}]

    set gm [dict get $m1 gm]
    set gmb [dict get $m1 gmb]
    set deg [expr {1 + ($gm + $gmb) * $r}]
    set avt [dict get $tab match nfet_vth0]
    set l [dict get $t l_um]
    set svt [expr {sqrt(2) * 1e3 * $avt / sqrt([dict get $d w_in] * $l)}]
    # r's spread: the body by its area, the heads by their width, each
    # weighted by its share of the unit at typ
    set gr [dict get $d res_r]
    set units [expr {[dict get $gr n] * [dict get $gr s]}]
    lassign [res_line $tab typ [dict get $gr w] [res_kind $gr]] ra rb_
    set rl_ [expr {$rb_ * [dict get $gr l]}]
    set s_body [expr {[dict get $tab match [res_kind $gr]] \
        / sqrt([dict get $gr w] * [dict get $gr l] * $units)}]
    set s_head [expr {[dict get $tab match po_head] / sqrt([dict get $gr w] * $units)}]
    set sr [expr {sqrt(2) / ($ra + $rl_) * hypot($rl_ * $s_body, $ra * $s_head)}]
    set s_vt [expr {[dict get $m1 gmid] * 1e-3 * $svt / $deg}]
    set s_r [expr {$gm * $r / $deg * $sr}]
    # M2c against M3 moves M2's drain by their VGS difference
    set s_c [expr {$lambda * 1e-3 * $svt / $deg}]
    set sigma [expr {sqrt($s_vt * $s_vt + $s_r * $s_r + $s_c * $s_c)}]
    set ks [dict get $t sigma_k]
    set di_mm [expr {$ks * $sigma * $i}]
    set di [expr {abs($di_sys) + $di_mm}]
    set vlo_av [expr {sqrt(2 * pow(10, [dict get $t p_lo_dbm] / 10.0) * 1e-3 \
                        * [dict get $t z_lo_ohm])}]

    # IF at 1 GHz per ampere of equivalent DC tail imbalance at a corner
    set to_db {apply {{pi di zlo vlo_av} {
        expr {20 * log10(4 / $pi * max($di, 1e-12) * $zlo / $vlo_av)}
    }}}
    set zlo [zload [dict get $sol rl] [dict get $d c_out] [dict get $t f_lo_hz]]
    set lo_if [{*}$to_db $pi $di $zlo $vlo_av]
    set lo_if_plain [{*}$to_db $pi [expr {abs($di_plain) + $di_mm}] $zlo $vlo_av]
    # r in M1's drain line as drawn in the plan: Vth mismatch undivided
    set di_undeg [expr {$ks * [dict get $m1 gmid] * 1e-3 * $svt * $i}]
    set lo_if_undeg [{*}$to_db $pi $di_undeg $zlo $vlo_av]

    #---------------------------------------------------- tails at 2LO ----
    # The tails carry the quad's full-wave ripple, 4/(3 pi) of the gate
    # swing at 2LO. M3's source is held at 2 GHz by its gate capacitance,
    # so TB draws M3's gds, while TA draws the calibrated part ya_cal of it
    # and the trim's conductance. k_2lo turns the difference into an
    # equivalent DC imbalance.
    lassign [dict get $t ya_cal] ya_re ya_im
    set v2 [expr {4.0 / (3 * $pi) * [dict get $d vg_lo]}]
    set k2 [dict get $t k_2lo]
    foreach c [dict get $tab corners] {
        set s [solve_corner $tab $c $d $alpha]
        set g3 [dict get $s m3 gds]
        set g_t [expr {1.0 / [res_value $tab $c [dict get $d res_rt]]}]
        set dy_im [expr {-$g3 * $ya_im}]
        set dy_bare [expr {hypot($g3 * (1 - $ya_re), $dy_im)}]
        set dy [expr {hypot($g3 * (1 - $ya_re) - $g_t, $dy_im)}]
        set di_2lo [expr {$k2 * $v2 * $dy}]
        set di_2lo_bare [expr {$k2 * $v2 * $dy_bare}]

        # unequal source returns of M1 and M2
        set sm1 [dict get $s m1]
        set gg [expr {[dict get $sm1 gm] + [dict get $sm1 gmb]}]
        set per_ohm [expr {[dict get $s i] * $gg / (1 + $gg * [dict get $s r])}]
        set di_ret [expr {$per_ohm * [dict get $t return_ohm]}]

        set zc [zload [dict get $s rl] [dict get $d c_out] [dict get $t f_lo_hz]]
        set di_nom [expr {abs($di_sys) + $di_2lo + $di_ret}]
        dict set p di_2lo_ua $c [expr {1e6 * $di_2lo}]
        dict set p di_2lo_bare_ua $c [expr {1e6 * $di_2lo_bare}]
        dict set p return_ua_ohm $c [expr {1e6 * $per_ohm}]
        dict set p lo_if_nom_db $c [{*}$to_db $pi $di_nom $zc $vlo_av]
        dict set p lo_if_bare_db $c [{*}$to_db $pi [expr {abs($di_sys) + $di_2lo_bare}] $zc $vlo_av]
        if {$c eq "typ"} {
            set di_mc [expr {$di_nom + [dict get $t k_30] * $sigma * $i}]
            dict set p lo_if_mc_db [{*}$to_db $pi $di_mc $zc $vlo_av]
            dict set p di_mc_ua [expr {1e6 * $di_mc}]
        }
    }

    dict set p di_undeg_ua [expr {1e6 * $di_undeg}]
    dict set p lo_if_undeg_db $lo_if_undeg
    dict set p lambda $lambda
    dict set p svt_mv $svt
    dict set p sigma_vt_pct [expr {100 * $s_vt}]
    dict set p sigma_r_pct [expr {100 * $s_r}]
    dict set p sigma_c_pct [expr {100 * $s_c}]
    dict set p di_sys_ua [expr {1e6 * $di_sys}]
    dict set p di_mm_ua [expr {1e6 * $di_mm}]
    dict set p di_ua [expr {1e6 * $di}]
    dict set p di_plain_ua [expr {1e6 * $di_plain}]
    dict set p lo_if_db $lo_if
    dict set p lo_if_plain_db $lo_if_plain
    set worst [dict get $p lo_if_mc_db]
    dict for {c v} [dict get $p lo_if_nom_db] {
        if {$v > $worst} {set worst $v}
    }
    if {$worst > [dict get $t lo_if_db_max]} {
        error "lo_if: [format %.1f $worst] dB predicted (nominal at the\
            corners, and the worst of 30 samples at typ), past the\
            [dict get $t lo_if_db_max] dB limit"
    }
    return $p
}

#---------------------------------------------------------------- output ----
proc sizing::fmt {x} {
    if {[string is integer -strict $x]} {return $x}
    format %.6g $x
}

# Parameter names and values, in file order
# Drain and source areas (um2) and perimeters (um) of nf fingers of total
# width w, by the formulas of the kit's xschem symbol (0.29 um diffusion
# beside each finger, drains on the odd slots)
proc sizing::junctions {nf w} {
    set wf [expr {double($w) / $nf}]
    set nd [expr {($nf + 1) / 2}]
    set ns [expr {($nf + 2) / 2}]
    dict create ad [expr {$nd * $wf * 0.29}] as [expr {$ns * $wf * 0.29}] \
        pd [expr {2 * $nd * ($wf + 0.29)}] ps [expr {2 * $ns * ($wf + 0.29)}]
}

proc sizing::params {d} {
    set out {}
    lappend out l_n [dict get $d l_um] wf_n [dict get $d finger_w_um] \
        wf_q [dict get $d wf_q]
    lappend out nf_in [dict get $d nf_in] nf_rep [dict get $d nf_rep] \
        nf_q [dict get $d nf_q_drawn]
    foreach k {w_in w_rep w_q} {lappend out $k [dict get $d $k]}
    # the common-gate device's own entries, for the schematic's M3
    lappend out nf_cg [dict get $d nf_in] w_cg [dict get $d w_in]
    foreach {name key} {r res_r rrep res_rrep rl res_rl rbt res_rb_top
                        rbb res_rb_bot rg res_rg rlo res_rlo rt res_rt} {
        set g [dict get $d $key]
        foreach f {w l n s} {lappend out ${name}_$f [dict get $g $f]}
    }
    lappend out mim_w [dict get $d mim_side] mim_l [dict get $d mim_side]
    foreach k {nc_dc nc_lo nc_b3 nc_vlo nc_t} {lappend out $k [dict get $d $k]}
    lappend out cif_w [dict get $d cif_side] cif_l [dict get $d cif_side] \
        nc_ifh [expr {[dict get $d nc_if] / 2}]

    # the benches' allowances, which a run on the extracted block drops
    lappend out c_rf_allow [dict get $d c_rf_allow]
    dict for {net c} [dict get $d c_x_allow] {lappend out c_x_$net $c}

    # junctions of each device kind from the sizes written above
    foreach kind {in rep q cg} {
        set j [junctions [dict get $out nf_$kind] [dict get $out w_$kind]]
        dict for {k v} $j {lappend out ${k}_$kind $v}
    }
    return $out
}

proc sizing::predictions {d} {
    set p [dict get $d pred]
    set out {}
    foreach k {zin_re zin_im s11_db lo_if_db di_sys_ua di_mm_ua di_ua} {
        lappend out pred_$k [dict get $p $k]
    }
    lappend out pred_lo_if_mc_db [dict get $p lo_if_mc_db]
    foreach k {idd_ma gain_db i_tail_ma s11_corner lo_if_nom_db lo_if_bare_db di_2lo_ua} {
        dict for {c v} [dict get $p $k] {lappend out pred_${k}_$c $v}
    }
    lappend out pred_lo_gate_v [dict get $d vg_lo]
    lappend out pred_steer_v [dict get $d vd_steer]
    return $out
}

# Banner and the generated-file line, in a comment character
proc sizing::head {mark title} {
    set rule [string repeat - 78]
    set text "$mark$rule\n$mark $title\n$mark$rule\n"
    append text "$mark generated by sizing/micromixer.tcl from sizing/targets.tcl\
        and sizing/gmid.tab; do not edit\n\n"
    return $text
}

proc sizing::write_outputs {d dir} {
    file mkdir $dir

    set f [open [file join $dir micromixer.tcl] w]
    puts -nonewline $f [head # "micromixer.tcl  Micromixer sizes and predictions"]
    foreach {k v} [params $d] {puts $f [format "set %-12s %s" $k [fmt $v]]}
    puts $f ""
    puts $f [group_lines $d]
    puts $f ""
    foreach {k v} [predictions $d] {puts $f [format "set %-28s %s" $k [fmt $v]]}
    close $f

    set f [open [file join $dir micromixer.spice] w]
    puts -nonewline $f [head * "micromixer.spice  Micromixer sizes as parameters"]
    foreach {k v} [params $d] {puts $f [format ".param %-12s = %s" $k [fmt $v]]}
    close $f
}

proc sizing::report {d} {
    set p [dict get $d pred]
    set out {}
    lappend out [format "input   nf_in %d (W %.1f um), r %.1f ohm, replica 1:%d" \
        [dict get $d nf_in] [dict get $d w_in] [dict get $d r_ohm] [dict get $d replica_k]]
    lappend out [format "quad    nf_q %d of %.3f um (W %.2f um) for %d of %.2f um, steers %.0f %% at %.3f V of %.3f V gate swing" \
        [dict get $d nf_q_drawn] [dict get $d wf_q] [dict get $d w_q] \
        [dict get $d nf_q] [dict get $d finger_w_um] [expr {100 * [dict get $d steer_on]}] \
        [dict get $d vd_steer] \
        [expr {2 * [dict get $d vg_pk]}]]
    lappend out [format "load    RL %.1f ohm" [dict get $d rl_ohm]]
    lappend out [format "zin     %.1f %+.1fj ohm at 1.1 GHz, s11 %.1f dB worst in band" \
        [dict get $p zin_re] [dict get $p zin_im] [dict get $p s11_db]]
    dict for {c v} [dict get $p idd_ma] {
        lappend out [format "corner  %-12s idd %.2f mA, tail %.3f mA, gain %.1f dB, VB3 %.2f V, VLO %.2f V, tail node %.2f V, IF %.2f V" \
            $c $v [dict get $p i_tail_ma $c] [dict get $p gain_db $c] \
            [dict get $p vb3 $c] [dict get $p vlo $c] [dict get $p vt $c] [dict get $p vif $c]]
    }
    lassign [dict get $d vlo_window] a b
    lappend out [format "vlo     tap %.3f of VB3 to VDD (window %.3f to %.3f)" \
        [dict get $d vlo_alpha] $a $b]
    lappend out [format "tails   systematic %.2f uA, mismatch %.1f uA at 2 sigma (Vth %.2f %%, r %.2f %% a sigma), lo_if %.1f dB" \
        [dict get $p di_sys_ua] [dict get $p di_mm_ua] [dict get $p sigma_vt_pct] \
        [dict get $p sigma_r_pct] [dict get $p lo_if_db]]
    lappend out [format "tails   2LO term %.1f uA untrimmed, %.2f uA with RT %.0f ohm, %.1f uA an ohm of unequal source return" \
        [dict get $p di_2lo_bare_ua typ] [dict get $p di_2lo_ua typ] \
        [expr {1.0 / [dict get $d g_trim]}] [dict get $p return_ua_ohm typ]]
    dict for {c v} [dict get $p lo_if_nom_db] {
        lappend out [format "lo_if   %-12s nominal %.1f dB (untrimmed %.1f dB)" $c $v \
            [dict get $p lo_if_bare_db $c]]
    }
    lappend out [format "lo_if   worst of 30 samples at typ %.1f dB (%.1f uA)" \
        [dict get $p lo_if_mc_db] [dict get $p di_mc_ua]]
    lappend out [format "tails   without the cascode: systematic %.1f uA, lo_if %.1f dB" \
        [dict get $p di_plain_ua] [dict get $p lo_if_plain_db]]
    lappend out [format "tails   r in M1's drain line, no source r: mismatch %.1f uA at 2 sigma, lo_if %.1f dB" \
        [dict get $p di_undeg_ua] [dict get $p lo_if_undeg_db]]
    lassign [dict get $d vdd_divider_window] a b
    lappend out [format "vlo     a divider from VDD would need a ratio from %.3f to %.3f" $a $b]
    return [join $out \n]
}

#------------------------------------------------------------------ main ----
proc sizing::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set opts [dict create -targets [file join $root sizing targets.tcl] \
        -table [file join $root sizing gmid.tab] \
        -out [file join $root build params]]
    if {[llength $argv] % 2} {error "usage: micromixer.tcl ?-targets F? ?-table F? ?-out DIR?"}
    foreach {k v} $argv {
        if {![dict exists $opts $k]} {error "unknown option '$k'"}
        dict set opts $k $v
    }
    set t [read_targets [dict get $opts -targets]]
    set tab [read_table [dict get $opts -table]]
    set d [size $t $tab]
    write_outputs $d [dict get $opts -out]
    puts [report $d]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} err]} {
        puts stderr "sizing: $err"
        exit 1
    }
}
