#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# rings.tcl  Guard-ring and deep n-well ring check on the layout's layers
#------------------------------------------------------------------------------
# The layout is flattened by Magic and read as rectangles of its layers. A
# part is inside a closed ring when no path through cells free of the
# ring's layer leads from it to the outside. Transistors in a deep n-well
# must be ringed inside that well: their outside is everything out of the
# deep n-well.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval rings {
    variable ptap  {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable nwell {nwell}
    variable ntap  {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable fets  {nmos mvnmos nnmos mvnnmos pmos mvpmos}
    variable res   {xpolyres uhrpoly xhrpoly}
    variable mim   {mimcap mimcap2}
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

#------------------------------------------------------------------ check ----
proc rings::check {unit layers} {
    variable ptap
    variable nwell
    variable ntap
    variable fets
    variable res
    variable mim
    set tap [merge [rects $layers $ptap]]
    set nw  [merge [rects $layers $nwell]]
    set dnw [merge [rects $layers dnwell]]
    set nt  [merge [rects $layers $ntap]]
    set parts {}
    foreach {kind names} [list transistor $fets "xhigh_po body" $res "MIM capacitor" $mim] {
        foreach r [merge [rects $layers $names]] {lappend parts [list $kind $r]}
    }
    if {![llength $parts] && ![llength $dnw]} {
        return [list 0 [list "no transistor, xhigh_po body, MIM capacitor or\
            deep n-well to hold"]]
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
