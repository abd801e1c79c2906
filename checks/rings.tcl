#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# rings.tcl  Guard-ring and deep n-well ring check on the layout's layers
#------------------------------------------------------------------------------
# The layout is flattened by Magic and read as rectangles of its layers. A
# part is inside a closed ring when no path through cells free of the
# ring's layer leads from it to the outside. Transistors in a deep n-well
# must be ringed inside that well: their outside is everything out of the
# deep n-well. Every closed tap ring, p-tap or n-tap, must be a
# rectangular frame with licon and mcon cuts along each of its sides.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval rings {
    variable ptap    {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable nwell   {nwell}
    variable ntap    {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable fets    {nmos mvnmos nnmos mvnnmos pmos mvpmos}
    variable xhigh   {xpolyres uhrpoly}
    variable high    {ppolyres xhrpoly}
    variable mim     {mimcap mimcap2}
    variable ptapcut {psubdiffcont mvpsubdiffcont}
    variable ntapcut {nsubdiffcont mvnsubdiffcont}
    variable mcon    {viali}

    # cut and space of Magic's squares grid, um
    variable pitch {licon {0.17 0.17} mcon {0.17 0.19}}

    # Widest centre spacing of a side's cuts, in pitches. The guard ring
    # paints each side's contacts as one strip that Magic cuts on the grid, so
    # a sound side of the built cells reads at most 1.5 pitches, next to a
    # corner cut. A run of missing cuts is taken to matter once the tap in its
    # middle lies farther from a cut, through the diffusion, than one cut's
    # own resistance: a clear length of 2 w Rcut / Rsheet. The kit's typical
    # extraction values make that 1.62 um on the 0.5 um n-tap ring
    # (114 ohm/sq, 185 ohm a cut) and 2.51 um on a p-tap ring at its 0.41 um
    # minimum (191 ohm/sq, 585 ohm a cut). Five licon pitches leave 1.53 um
    # clear and six 1.87 um, so 5 is the largest count that holds the n-tap
    # ring. mcon keeps the same count, as li1 at 12.8 ohm/sq adds little
    # beside the licon under it. Magic's LU.2 rule wants only a contacted tap
    # within 15 um and passes a whole side without cuts.
    variable limit 5
}

#------------------------------------------------------------------- read ----
# Rectangles by layer from a Magic .mag file, and the size of its unit in um
proc rings::read_mag {path} {
    lassign [checks::read_mag $path] - scale layers
    return [list [expr {0.01 * [lindex $scale 0] / [lindex $scale 1]}] $layers]
}

proc rings::rects {layers names} {
    set out {}
    foreach l $names {
        if {[dict exists $layers $l]} {lappend out {*}[dict get $layers $l]}
    }
    return $out
}

#------------------------------------------------------------------ merge ----
# Rectangles that touch along a whole edge become one, so that a ring cut
# into tiles by its contacts adds only its outline to the grid.
proc rings::merge {rects} {
    for {set pass 0} {$pass < 4} {incr pass} {
        set before [llength $rects]
        foreach axis {x y} {
            set groups [dict create]
            foreach r $rects {
                lassign $r x0 y0 x1 y1
                set key [expr {$axis eq "x" ? "$y0 $y1" : "$x0 $x1"}]
                dict lappend groups $key $r
            }
            set rects {}
            dict for {key group} $groups {
                set i [expr {$axis eq "x" ? 0 : 1}]
                set group [lsort -integer -index $i $group]
                set cur [lindex $group 0]
                foreach r [lrange $group 1 end] {
                    if {$axis eq "x" && [lindex $r 0] <= [lindex $cur 2]} {
                        lset cur 2 [expr {max([lindex $cur 2], [lindex $r 2])}]
                    } elseif {$axis eq "y" && [lindex $r 1] <= [lindex $cur 3]} {
                        lset cur 3 [expr {max([lindex $cur 3], [lindex $r 3])}]
                    } else {
                        lappend rects $cur
                        set cur $r
                    }
                }
                lappend rects $cur
            }
        }
        if {[llength $rects] == $before} break
    }
    return $rects
}

#------------------------------------------------------------------- grid ----
# Cells between the sorted edges of all shapes, with a free margin round
proc rings::grid {all} {
    set xs {}
    set ys {}
    foreach r $all {
        lassign $r x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 10}] {*}$xs [expr {[lindex $xs end] + 10}]]
    set ys [list [expr {[lindex $ys 0] - 10}] {*}$ys [expr {[lindex $ys end] + 10}]]
    return [list $xs $ys]
}

# Index ranges of the cells a rectangle covers
proc rings::span {xs ys r} {
    lassign $r x0 y0 x1 y1
    list [lsearch -sorted -integer $xs $x0] [expr {[lsearch -sorted -integer $xs $x1] - 1}] \
         [lsearch -sorted -integer $ys $y0] [expr {[lsearch -sorted -integer $ys $y1] - 1}]
}

# Cells reached from the seed cells through cells that are not blocked
proc rings::flood {nx ny blockedvar seeds} {
    upvar 1 $blockedvar blocked
    array set seen {}
    set stack {}
    foreach c $seeds {
        if {![info exists blocked($c)] && ![info exists seen($c)]} {
            set seen($c) 1
            lappend stack $c
        }
    }
    while {[llength $stack]} {
        set c [lindex $stack end]
        set stack [lreplace $stack end end]
        lassign [split $c ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            set k $a,$b
            if {[info exists blocked($k)] || [info exists seen($k)]} continue
            set seen($k) 1
            lappend stack $k
        }
    }
    return [array get seen]
}

#---------------------------------------------------------------- closure ----
proc rings::closure {unit layers} {
    variable ptap
    variable nwell
    variable ntap
    variable fets
    variable xhigh
    variable high
    variable mim
    set tap [merge [rects $layers $ptap]]
    set nw  [merge [rects $layers $nwell]]
    set dnw [merge [rects $layers dnwell]]
    set nt  [merge [rects $layers $ntap]]
    set parts {}
    foreach {kind names} [list transistor $fets "xhigh_po body" $xhigh \
            "high_po body" $high "MIM capacitor" $mim] {
        foreach r [merge [rects $layers $names]] {lappend parts [list $kind $r]}
    }
    if {![llength $parts] && ![llength $dnw]} {
        return [list 0 [list "no transistor, poly resistor body, MIM capacitor\
            or deep n-well to hold"]]
    }
    lassign [grid [concat $tap $nw $dnw $nt [lmap p $parts {lindex $p 1}]]] xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # blocked cells of each ring layer, cells of the deep n-well
    foreach {var rs} [list tapb $tap nwb $nw dnwc $dnw ntc $nt] {
        array set $var {}
        foreach r $rs {
            lassign [span $xs $ys $r] i0 i1 j0 j1
            for {set i $i0} {$i <= $i1} {incr i} {
                for {set j $j0} {$j <= $j1} {incr j} {set ${var}($i,$j) 1}
            }
        }
    }

    # An n-tap outside the n-well does not tie the well, so only n-tap
    # over n-well closes the well's tap ring.
    array set ntb {}
    foreach c [array names ntc] {
        if {[info exists nwb($c)]} {set ntb($c) 1}
    }

    # the margin, and everything out of the deep n-well
    set margin {}
    for {set i 0} {$i < $nx} {incr i} {lappend margin $i,0 $i,[expr {$ny - 1}]}
    for {set j 0} {$j < $ny} {incr j} {lappend margin 0,$j [expr {$nx - 1}],$j}
    set outside_dnw {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![info exists dnwc($i,$j)]} {lappend outside_dnw $i,$j}
        }
    }
    array set out_tap [flood $nx $ny tapb $margin]
    array set in_dnw  [flood $nx $ny tapb $outside_dnw]
    array set out_nw  [flood $nx $ny nwb $margin]
    array set out_nt  [flood $nx $ny ntb $margin]

    set out {}
    set ok 1
    set unringed 0
    set um [list apply {{u v} {format %.3f [expr {$u * $v}]}} $unit]
    foreach p $parts {
        lassign $p kind r
        lassign [span $xs $ys $r] i0 i1 j0 j1
        set inside [info exists dnwc($i0,$j0)]
        set reached 0
        for {set i $i0} {$i <= $i1 && !$reached} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                if {($inside && [info exists in_dnw($i,$j)])
                    || (!$inside && [info exists out_tap($i,$j)])} {
                    set reached 1
                    break
                }
            }
        }
        if {$reached} {
            set ok 0
            if {[incr unringed] > 5} continue
            lassign $r x0 y0 x1 y1
            set where [expr {$inside ? " inside its deep n-well" : ""}]
            lappend out "$kind at ([{*}$um $x0], [{*}$um $y0]) to\
                ([{*}$um $x1], [{*}$um $y1]) um is not inside a closed p-tap\
                ring$where"
        }
    }
    if {$unringed > 5} {
        lappend out "and [expr {$unringed - 5}] more parts not inside a closed\
            p-tap ring"
    }
    foreach r $dnw {
        lassign $r x0 y0 x1 y1
        lassign [span $xs $ys $r] i0 i1 j0 j1
        set at "([{*}$um $x0], [{*}$um $y0]) to ([{*}$um $x1], [{*}$um $y1]) um"
        set ic [expr {($i0 + $i1) / 2}]
        set jc [expr {($j0 + $j1) / 2}]
        if {[info exists out_nw($ic,$jc)]} {
            lappend out "deep n-well at $at is not closed by an n-well ring"
            set ok 0
        }
        set open [info exists out_nt($ic,$jc)]
        foreach p $parts {
            lassign [span $xs $ys [lindex $p 1]] a0 a1 b0 b1
            if {$a0 >= $i0 && $a1 <= $i1 && $b0 >= $j0 && $b1 <= $j1
                && [info exists out_nt($a0,$b0)]} {set open 1}
        }
        if {$open} {
            lappend out "deep n-well at $at is not closed by an n-tap ring\
                in its n-well"
            set ok 0
        }
        set bare 0
        for {set i $i0} {$i <= $i1 && !$bare} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                if {[info exists out_tap($i,$j)]} {set bare 1; break}
            }
        }
        if {$bare} {
            lappend out "deep n-well at $at has no closed outer p-tap ring"
            set ok 0
        }
    }
    if {$ok} {
        lappend out "[llength $parts] parts and [llength $dnw] deep n-wells,\
            every one ringed"
    }
    return [list $ok $out]
}

#--------------------------------------------------------------- contacts ----
# Tap pieces that overlap or touch, as lists of rectangles. Pieces that
# meet only at a corner are joined, as the closure's flood cannot pass
# between them either.
proc rings::components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set root($i) $i}
    set find {apply {{rootvar i} {
        upvar 1 $rootvar root
        while {$root($i) != $i} {set i $root($i)}
        return $i
    }}}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] c0 d0 c1 d1
            set dx [expr {min($a1, $c1) - max($a0, $c0)}]
            set dy [expr {min($b1, $d1) - max($b0, $d0)}]
            if {$dx < 0 || $dy < 0} continue
            set root([{*}$find root $i]) [{*}$find root $j]
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [{*}$find root $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

# Outer and inner edges {X0 Y0 X1 Y1 xl yb xr yt} of a tap piece that is a
# rectangular frame, "open" for one that encloses nothing, or "other"
proc rings::frame {rects} {
    lassign [grid $rects] xs ys
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    array set blocked {}
    foreach r $rects {
        lassign [span $xs $ys $r] i0 i1 j0 j1
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {set blocked($i,$j) 1}
        }
    }
    set margin {}
    for {set i 0} {$i < $nx} {incr i} {lappend margin $i,0 $i,[expr {$ny - 1}]}
    for {set j 0} {$j < $ny} {incr j} {lappend margin 0,$j [expr {$nx - 1}],$j}
    array set outside [flood $nx $ny blocked $margin]

    # enclosed cells and their box
    set imin $nx
    set imax -1
    set jmin $ny
    set jmax -1
    for {set i 1} {$i < $nx - 1} {incr i} {
        for {set j 1} {$j < $ny - 1} {incr j} {
            if {[info exists blocked($i,$j)] || [info exists outside($i,$j)]} continue
            set imin [expr {min($imin, $i)}]
            set imax [expr {max($imax, $i)}]
            set jmin [expr {min($jmin, $j)}]
            set jmax [expr {max($jmax, $j)}]
        }
    }
    if {$imax < 0} {return open}

    # every cell of the box is tap or hole, never both or neither
    for {set i 1} {$i < $nx - 1} {incr i} {
        for {set j 1} {$j < $ny - 1} {incr j} {
            set hole [expr {$i >= $imin && $i <= $imax && $j >= $jmin && $j <= $jmax}]
            if {$hole == [info exists blocked($i,$j)]} {return other}
        }
    }
    return [list [lindex $xs 1] [lindex $ys 1] [lindex $xs end-1] [lindex $ys end-1] \
        [lindex $xs $imin] [lindex $ys $jmin] [lindex $xs $imax+1] [lindex $ys $jmax+1]]
}

# Widest centre spacing of the cuts along one side, in units, with a cut
# taken at each end where the crossing sides' centre lines meet it.
# Returns {spacing from to}, or {} when no cut lies on the side.
proc rings::widest {intervals start end cut} {
    if {![llength $intervals]} {return {}}
    set half [expr {$cut / 2.0}]
    set reach [expr {$start + $half}]
    set widest {0 0 0}
    foreach iv [lsort -real -index 0 [concat $intervals [list [list \
            [expr {$end - $half}] [expr {$end + $half}]]]]] {
        lassign $iv lo hi
        set spacing [expr {$lo - $reach + $cut}]
        if {$spacing > [lindex $widest 0]} {
            set widest [list $spacing [expr {$reach - $half}] [expr {$lo + $half}]]
        }
        set reach [expr {max($reach, $hi)}]
    }
    return $widest
}

proc rings::contacts {unit layers} {
    variable ptap
    variable ntap
    variable ptapcut
    variable ntapcut
    variable mcon
    variable pitch
    variable limit
    set um [list apply {{u v} {format %.3f [expr {$u * $v}]}} $unit]
    set out {}
    set ok 1
    set nrings 0
    set cuts [dict create licon,p [merge [rects $layers $ptapcut]] \
        licon,n [merge [rects $layers $ntapcut]] mcon [merge [rects $layers $mcon]]]
    foreach {kind taps} [list p $ptap n $ntap] {
        foreach piece [components [merge [rects $layers $taps]]] {
            set f [frame $piece]
            if {$f eq "open"} continue
            lassign [lsort -integer -index 0 $piece] first
            set at "$kind-tap ring at ([{*}$um [lindex $first 0]], [{*}$um [lindex $first 1]])"
            if {$f eq "other"} {
                lappend out "$at um is not a rectangular frame, so its sides\
                    are not read"
                set ok 0
                continue
            }
            incr nrings
            lassign $f X0 Y0 X1 Y1 xl yb xr yt
            set at "$kind-tap ring at ([{*}$um $X0], [{*}$um $Y0]) to\
                ([{*}$um $X1], [{*}$um $Y1]) um"

            # side strips {name axis strip start end}, the ends on the
            # crossing sides' centre lines
            set cy0 [expr {($Y0 + $yb) / 2.0}]
            set cy1 [expr {($yt + $Y1) / 2.0}]
            set cx0 [expr {($X0 + $xl) / 2.0}]
            set cx1 [expr {($xr + $X1) / 2.0}]
            set sides [list \
                left   y [list $X0 $Y0 $xl $Y1] $cy0 $cy1 \
                right  y [list $xr $Y0 $X1 $Y1] $cy0 $cy1 \
                bottom x [list $X0 $Y0 $X1 $yb] $cx0 $cx1 \
                top    x [list $X0 $yt $X1 $Y1] $cx0 $cx1]

            foreach layer {licon mcon} {
                set key [expr {$layer eq "licon" ? "licon,$kind" : "mcon"}]
                lassign [dict get $pitch $layer] cut space
                set cut [expr {$cut / $unit}]
                set step [expr {$cut + $space / $unit}]
                foreach {side axis strip start end} $sides {
                    lassign $strip s0 t0 s1 t1
                    set intervals {}
                    foreach c [dict get $cuts $key] {
                        lassign $c a0 b0 a1 b1
                        set xc [expr {($a0 + $a1) / 2.0}]
                        set yc [expr {($b0 + $b1) / 2.0}]
                        if {$xc < $s0 || $xc > $s1 || $yc < $t0 || $yc > $t1} continue
                        lappend intervals [expr {$axis eq "y" ? [list $b0 $b1] : [list $a0 $a1]}]
                    }
                    set w [widest $intervals $start $end $cut]
                    if {![llength $w]} {
                        lappend out "$at has no $layer on its $side side"
                        set ok 0
                        continue
                    }
                    lassign $w spacing from to
                    set pitches [expr {$spacing / $step}]
                    if {$pitches > $limit + 1e-6} {
                        lappend out "$at has $layer cuts [{*}$um $spacing] um\
                            ([format %.1f $pitches] pitches) apart on its $side\
                            side, $axis = [{*}$um $from] to [{*}$um $to] um,\
                            over the limit of $limit pitches"
                        set ok 0
                    }
                }
            }
        }
    }
    if {$ok} {
        lappend out "$nrings tap rings, licon and mcon on every side no more\
            than $limit pitches apart"
    }
    return [list $ok $out]
}

#------------------------------------------------------------------ check ----
proc rings::check {unit layers} {
    lassign [closure $unit $layers] closed lines
    lassign [contacts $unit $layers] contacted more
    return [list [expr {$closed && $contacted}] [concat $lines $more]]
}

#------------------------------------------------------------------- main ----
proc rings::main {argv} {
    set opts [checks::options $argv [dict create -gds "" -cell "" -mag "" -dir ""]]
    lassign [checks::layout_input $opts -mag rings {{save %OUT%}} .mag] name mag
    lassign [read_mag $mag] unit layers
    lassign [check $unit $layers] ok lines
    foreach l $lines {puts "rings $name: $l"}
    puts "rings $name: [expr {$ok ? {pass} : {FAIL}}]"
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rings::main $argv} ok]} {
        puts "rings: FAIL: $ok"
        exit 1
    }
    exit [expr {!$ok}]
}
