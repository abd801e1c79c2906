#------------------------------------------------------------------------------
# mim_array.tcl  MIM capacitor array, ratio or large-unit form
#------------------------------------------------------------------------------
# Every unit sits on a metal3 sheet, its bottom plate, net BOT. With
# units_b = 0 the units form one capacitor A whose top plates share a
# metal4 sheet. Otherwise A and B units alternate in one row read the same
# from both ends, A's top plates reach a metal4 bus above the row and B's a
# bus below, and a ring of dummy units with top and bottom tied closes the
# array.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    #---------------------------------------------------------- parameters ----
    proc mim_array_check {params} {
        set me cesmo::mim_array
        set p [cesmo::lib::params $me $params {
            {device {device mim} sky130_fd_pr__cap_mim_m3_1}
            {w {um 2}}
            {units_a {int 1 64} 1}
            {units_b {int 0 64} 0}
            {cols {int 1 16} 1}
            {a net A} {b net B} {bot net BOT}
        }]
        dict with p {}
        if {$w > 30} {error "$me: w = $w um is over the kit's 30 um unit"}
        if {$units_b == 0 && $units_a % $cols} {
            error "$me: units_a = $units_a do not fill whole rows of $cols"
        }
        if {$units_b > 0 && $units_a % 2 && $units_b % 2} {
            error "$me: $units_a units of A and $units_b of B have no\
                symmetric order (one count must be even)"
        }
        set nets [expr {$units_b ? [list $a $b $bot] : [list $a $bot]}]
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "$me: the nets [join $nets { }] must differ"
        }
        return $p
    }

    proc mim_array {params} {
        set me cesmo::mim_array
        set p [mim_array_check $params]
        dict with p {}
        set nets [expr {$units_b ? [list $a $b $bot] : [list $a $bot]}]
        set name "mim_w[cesmo::lib::name_um $w]_a${units_a}_b${units_b}_c$cols"
        if {[list $a $b $bot] ne {A B BOT}} {append name _[join $nets _]}
        if {[cesmo::lib::exists $me $name]} {return $name}
        cesmo::lib::begin_cell $me $name
        return [cesmo::lib::guarded $name {
            if {$units_b} {
                cesmo::mim_array_ratio $p
            } else {
                cesmo::mim_array_single $p
            }
        }]
    }

    #------------------------------------------------------- large units ----
    proc mim_array_single {p} {
        dict with p {}
        set gap 2.0
        set rows [expr {$units_a / $cols}]
        set pitch [expr {$w + $gap}]
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                cesmo::lib::mim_unit [expr {$c * $pitch}] [expr {$r * $pitch}] $w
            }
        }
        set xr [expr {($cols - 1) * $pitch + $w}]
        set yt [expr {($rows - 1) * $pitch + $w}]
        cesmo::lib::rect metal4 0.195 0.195 [expr {$xr - 0.195}] [expr {$yt - 0.195}]
        cesmo::lib::rect metal3 -1.2 -0.2 [expr {$xr + 0.2}] [expr {$yt + 0.2}]
        cesmo::lib::port $a metal4 0.195 0.195 1.195 [expr {$yt - 0.195}]
        cesmo::lib::port $bot metal3 -1.2 -0.2 -0.7 [expr {$yt + 0.2}]
    }

    #--------------------------------------------------------------- ratio ----
    proc mim_array_ratio {p} {
        dict with p {}
        set gx 2.0
        set gy 5.0
        set order [concat D [string map {S B F A} \
            [cesmo::lib::symmetric_order $units_b $units_a]] D]
        set n [llength $order]
        set px [expr {$w + $gx}]
        set py [expr {$w + $gy}]
        set xr [expr {($n - 1) * $px + $w}]

        # rows of dummies below and above the active row
        foreach y [list [expr {-$py}] $py] {
            for {set i 0} {$i < $n} {incr i} {
                mim_dummy [expr {$i * $px}] $y $w
            }
        }

        # active row with its stubs to the buses
        # buses in the middle of the gaps between rows, away from the sheets
        set bus_a [list 0 [expr {$w + 2.2}] $xr [expr {$w + 2.8}]]
        set bus_b [list 0 -2.8 $xr -2.2]
        set i 0
        foreach u $order {
            set x [expr {$i * $px}]
            incr i
            if {$u eq "D"} {
                mim_dummy $x 0 $w
                continue
            }
            set m4 [cesmo::lib::mim_unit $x 0 $w]
            set xc [expr {$x + $w / 2.0}]
            if {$u eq "A"} {
                cesmo::lib::rect metal4 [expr {$xc - 0.3}] [lindex $m4 3] \
                    [expr {$xc + 0.3}] [lindex $bus_a 3]
            } else {
                cesmo::lib::rect metal4 [expr {$xc - 0.3}] [lindex $bus_b 1] \
                    [expr {$xc + 0.3}] [lindex $m4 1]
            }
        }
        cesmo::lib::rect metal4 {*}$bus_a
        cesmo::lib::rect metal4 {*}$bus_b
        # The bottom plate is a sheet under each row, joined at both ends
        # beyond the buses, so that a bus lies over no plate of its own and
        # each capacitor's wiring grows with its units.
        foreach y [list [expr {-$py}] 0 $py] {
            cesmo::lib::rect metal3 -1.2 [expr {$y - 0.2}] [expr {$xr + 1.2}] \
                [expr {$y + $w + 0.2}]
        }
        foreach x [list -1.2 [expr {$xr + 0.2}]] {
            cesmo::lib::rect metal3 $x [expr {-$py - 0.2}] [expr {$x + 1.0}] \
                [expr {$py + $w + 0.2}]
        }
        cesmo::lib::port $a metal4 {*}[lreplace $bus_a 2 2 0.6]
        cesmo::lib::port $b metal4 {*}[lreplace $bus_b 2 2 0.6]
        cesmo::lib::port $bot metal3 -1.2 [expr {-$py - 0.2}] -0.7 \
            [expr {$py + $w + 0.2}]
    }

    # Dummy unit whose top plate is tied to the sheet beside it
    proc mim_dummy {x y w} {
        set m4 [cesmo::lib::mim_unit $x $y $w]
        set yc [expr {$y + $w / 2.0}]
        set xe [expr {$x + $w}]
        cesmo::lib::rect metal4 [lindex $m4 2] [expr {$yc - 0.3}] \
            [expr {$xe + 0.8}] [expr {$yc + 0.3}]
        cesmo::lib::rect via3 [expr {$xe + 0.3}] [expr {$yc - 0.2}] \
            [expr {$xe + 0.7}] [expr {$yc + 0.2}]
    }
}
