#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# cuts.tcl  Via1 cut counts on the matched nets of unit arrays
#------------------------------------------------------------------------------
# Metal2 buses take their nets from port labels, on the bus or on a metal3
# strap joined to it by via2. Via1 areas on one bus that overlap in x form
# one stripe-to-bus crossing, and each area holds the cuts that the tech's
# squares-grid rule for VIA1 writes into it. The two nets of a matched pair
# must hold the same cut counts crossing by crossing (as sorted lists) and
# in total.
#
# A pair names a net, or NET@K for the K-th bus of NET from the bottom. In
# the mirror the reference is diode-connected, so its drains land on the
# lowest G bus, below the row, while its gates use the G bus above. The
# reference drains (G@1) are matched to the output drains (DO). In a 1:N
# mirror each reference crossing stands for N output crossings. With split
# sources every run is a diffusion of its own, so SR and SO hold equal
# crossings and are a pair too. The common-gate pair's sources SA and SB
# are matched as its drains are.

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] rings.tcl]

namespace eval cuts {
    variable pairs {
        {OP   ON 1:1}
        {LP   LN 1:1}
        {TA   TB 1:1}
        {DA   DB 1:1}
        {GA   GB 1:1}
        {G@1  DO 1:N}
        {SR   SO 1:N}
        {SA   SB 1:1}
    }
    variable shown 5
}

#------------------------------------------------------------------- read ----
proc cuts::read_mag {path} {
    return [checks::read_mag $path]
}

#------------------------------------------------------------------- rule ----
# Size of a lambda and the VIA1 squares-grid rule of the first cifoutput
# style, all in nm
proc cuts::tech_rule {tech} {
    global env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set path [file join $env(PDK_ROOT) $tech libs.tech magic $tech.tech]
    if {![file readable $path]} {
        error "no tech file '$path' for technology '$tech'"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set section 0
    set styles 0
    set layer ""
    set scale ""
    set squares ""
    foreach line $lines {
        set line [string trim [regsub {#.*} $line ""]]
        set w [regexp -all -inline {\S+} $line]
        if {!$section} {
            if {$line eq "cifoutput"} {set section 1}
            continue
        }
        switch -- [lindex $w 0] {
            end break
            style {if {[incr styles] > 1} break}
            layer {set layer [lindex $w 1]}
            templayer {set layer ""}
            scalefactor {set scale [lrange $w 1 end]}
            squares-grid {if {$layer eq "VIA1"} {set squares [lrange $w 1 end]}}
        }
    }
    if {!$section} {error "$path: no cifoutput section"}
    if {![regexp {^(\d+)(?:\s+\d+)?(?:\s+(nanometers|angstroms))?$} $scale \
            -> lambda unit]} {
        error "$path: no scalefactor in the first cifoutput style, or a\
            garbled one: '$scale'"
    }
    set nm [dict get {"" 10.0 nanometers 1.0 angstroms 0.1} $unit]
    if {[llength $squares] < 3 || [llength $squares] > 5} {
        error "$path: no squares-grid rule for VIA1 in the first cifoutput\
            style"
    }
    foreach v $squares {
        if {![string is entier -strict $v]} {
            error "$path: garbled squares-grid rule for VIA1: $squares"
        }
    }
    lassign $squares border size sep gx gy
    if {$gx eq ""} {set gx 1}
    if {$gy eq ""} {set gy $gx}
    if {$size <= 0 || $gx <= 0 || $gy <= 0} {
        error "$path: unusable squares-grid rule for VIA1: $squares"
    }
    set rule [dict create lambda [expr {$lambda * $nm}]]
    foreach k {border size sep gx gy} {
        dict set rule $k [expr {[set $k] * $nm}]
    }
    return $rule
}

#----------------------------------------------------------------- counts ----
# Cuts along one axis of an area as cifSquareGridFunc places them: the
# border comes off each side, the first cut starts on the grid, and cuts
# follow at size + sep while they fit.
proc cuts::axis_count {rule lo hi grid} {
    dict with rule {}
    set lo [expr {$lo + $border}]
    set hi [expr {$hi - $border}]
    set start [expr {ceil($lo / double($grid)) * $grid}]
    set n [expr {int(floor(($hi - $start + $sep) / double($size + $sep) + 1e-9))}]
    return [expr {max($n, 0)}]
}

# Cuts in an area given in nm
proc cuts::count {rule x0 y0 x1 y1} {
    expr {[axis_count $rule $x0 $x1 [dict get $rule gx]]
        * [axis_count $rule $y0 $y1 [dict get $rule gy]]}
}

#------------------------------------------------------------ connections ----
proc cuts::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} {return 0}
    expr {min($ax1, $bx1) > max($ax0, $bx0) || min($ay1, $by1) > max($ay0, $by0)}
}

proc cuts::find {parentvar i} {
    upvar 1 $parentvar parent
    while {$parent($i) ne $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# Component of each rectangle, rectangles joined where they touch. Bins of
# 400 units keep the pairs tested near the rectangles' number.
proc cuts::components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set parent($i) $i}
    set bins [dict create]
    set i 0
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        for {set bx [expr {$x0 / 400}]} {$bx <= $x1 / 400} {incr bx} {
            for {set by [expr {$y0 / 400}]} {$by <= $y1 / 400} {incr by} {
                dict lappend bins $bx,$by $i
            }
        }
        incr i
    }
    dict for {key members} $bins {
        set k [llength $members]
        for {set a 0} {$a < $k} {incr a} {
            set ia [lindex $members $a]
            for {set b [expr {$a + 1}]} {$b < $k} {incr b} {
                set ib [lindex $members $b]
                if {[touch [lindex $rects $ia] [lindex $rects $ib]]} {
                    set parent([find parent $ia]) [find parent $ib]
                }
            }
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {lappend out [find parent $i]}
    return $out
}

proc cuts::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach r $rects {
        set x0 [expr {min($x0, [lindex $r 0])}]
        set y0 [expr {min($y0, [lindex $r 1])}]
        set x1 [expr {max($x1, [lindex $r 2])}]
        set y1 [expr {max($y1, [lindex $r 3])}]
    }
    list $x0 $y0 $x1 $y1
}

#------------------------------------------------------------------ check ----
# Verdict lines and a pass flag. nm is the size of a file unit in nm.
proc cuts::check {nm layers labels rule pairs} {
    variable shown
    foreach pair $pairs {
        lassign $pair a b mode
        if {[llength $pair] != 3 || $mode ni {1:1 1:N}
            || ![regexp {^[^@]+(@[1-9]\d*)?$} $a]
            || ![regexp {^[^@]+(@[1-9]\d*)?$} $b]} {
            error "garbled pair '$pair': give {NET NET 1:1} or {NET NET 1:N},\
                a NET written NET@K for its K-th bus from the bottom"
        }
    }
    set um [list apply {{u v} {format %.3f [expr {$u * $v / 1000.0}]}} $nm]
    set at [list apply {{um r} {
        lassign $r x0 y0 x1 y1
        return "([{*}$um $x0], [{*}$um $y0]) to ([{*}$um $x1], [{*}$um $y1]) um"
    }} $um]
    set via1 [rings::rects $layers via1]
    set via2 [rings::rects $layers via2]
    if {![llength $via1]} {return [list 0 [list "the layout holds no via1"]]}

    # buses: metal2 with the via1 and via2 on it
    set m2 [concat [rings::rects $layers metal2] $via1 $via2]
    set first_via1 [llength [rings::rects $layers metal2]]
    set first_via2 [expr {$first_via1 + [llength $via1]}]
    set bus_of [components $m2]
    # straps: metal3 with the via2 on it
    set m3 [concat [rings::rects $layers metal3] $via2]
    set first_m3via [llength [rings::rects $layers metal3]]
    set strap_of [components $m3]

    # nets: buses joined through via2 and straps
    foreach b [lsort -unique $bus_of] {set parent(b$b) b$b}
    foreach s [lsort -unique $strap_of] {set parent(s$s) s$s}
    for {set k 0} {$k < [llength $via2]} {incr k} {
        set b b[lindex $bus_of [expr {$first_via2 + $k}]]
        set s s[lindex $strap_of [expr {$first_m3via + $k}]]
        set parent([find parent $b]) [find parent $s]
    }

    # names from port labels
    set names [dict create]
    foreach l $labels {
        lassign $l layer x0 y0 x1 y1 text port
        if {!$port} continue
        switch -- $layer {
            metal2 {set rects $m2; set comp $bus_of; set tag b}
            metal3 {set rects $m3; set comp $strap_of; set tag s}
            default continue
        }
        set i 0
        foreach r $rects {
            lassign $r rx0 ry0 rx1 ry1
            if {$x0 <= $rx1 && $rx0 <= $x1 && $y0 <= $ry1 && $ry0 <= $y1} {
                set root [find parent $tag[lindex $comp $i]]
                dict set names $root $text 1
                break
            }
            incr i
        }
    }

    set out {}
    set ok 1

    # every bus named once
    set buses [dict create]
    foreach r $m2 c $bus_of {
        dict lappend buses $c $r
    }
    set net_of [dict create]
    set unnamed 0
    dict for {c rects} $buses {
        set root [find parent b$c]
        set box [bbox $rects]
        if {![dict exists $names $root]} {
            set ok 0
            if {[incr unnamed] <= $shown} {
                lappend out "metal2 bus at [{*}$at $box] has no net: no port\
                    label on it, nor on a metal3 strap joined to it by via2"
            }
            continue
        }
        set texts [dict keys [dict get $names $root]]
        if {[llength $texts] > 1} {
            set ok 0
            lappend out "metal2 bus at [{*}$at $box] joins the nets\
                [join [lsort $texts] { and }]"
            continue
        }
        dict set net_of $c [lindex $texts 0]
    }
    if {$unnamed > $shown} {
        lappend out "and [expr {$unnamed - $shown}] more metal2 buses with no net"
    }

    # crossings of each bus: via1 areas overlapping in x
    set areas [dict create]
    for {set k 0} {$k < [llength $via1]} {incr k} {
        dict lappend areas [lindex $bus_of [expr {$first_via1 + $k}]] \
            [lindex $via1 $k]
    }
    set crossings [dict create]
    dict for {c group} $areas {
        set merged [lsort -integer -index 0 [rings::merge $group]]
        set n [llength $merged]
        for {set a 0} {$a < $n} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                if {[touch [lindex $merged $a] [lindex $merged $b]]} {
                    return [list 0 [concat $out [list "via1 at [{*}$at \
                        [bbox [list [lindex $merged $a] [lindex $merged $b]]]]\
                        is no rectangle, so its cuts cannot be counted"]]]
                }
            }
        }
        set list {}
        set cur {}
        foreach r $merged {
            if {[llength $cur] && [lindex $r 0] < [lindex [bbox $cur] 2]} {
                lappend cur $r
            } else {
                if {[llength $cur]} {lappend list $cur}
                set cur [list $r]
            }
        }
        lappend list $cur
        set xs {}
        foreach cur $list {
            set cuts 0
            foreach r $cur {
                set box {}
                foreach v $r {
                    set q [expr {$v * $nm}]
                    if {abs($q - round($q)) > 1e-6} {
                        error "via1 at [{*}$at $r] is off the 1 nm grid"
                    }
                    lappend box [expr {round($q)}]
                }
                incr cuts [count $rule {*}$box]
            }
            lassign [bbox $cur] x0 y0 x1 y1
            set place "([{*}$um [expr {($x0 + $x1) / 2.0}]],\
                [{*}$um [expr {($y0 + $y1) / 2.0}]]) um"
            lappend xs [list $cuts $place]
        }
        dict set crossings $c $xs
    }

    # buses of each net from the bottom
    set order [dict create]
    dict for {c net} $net_of {
        dict lappend order $net [list $c [lindex [bbox [dict get $buses $c]] 1]]
    }
    dict for {net list} $order {
        dict set order $net [lmap e [lsort -integer -index 1 $list] {lindex $e 0}]
    }

    # matched pairs
    set checked 0
    foreach pair $pairs {
        lassign $pair name_a name_b mode
        set lists {}
        foreach spec [list $name_a $name_b] {
            regexp {^([^@]+)(?:@(\d+))?$} $spec -> net k
            if {![dict exists $order $net]} {
                set lists {}
                break
            }
            set bus_list [dict get $order $net]
            if {$k ne ""} {
                if {$k < 1 || $k > [llength $bus_list]} {
                    lappend out "$spec: the net $net has [llength $bus_list] buses"
                    set ok 0
                    set bus_list {}
                } else {
                    set bus_list [list [lindex $bus_list [expr {$k - 1}]]]
                }
            }
            set xs {}
            foreach c $bus_list {
                if {[dict exists $crossings $c]} {
                    lappend xs {*}[dict get $crossings $c]
                }
            }
            lappend lists $xs
        }
        if {[llength $lists] != 2} continue
        incr checked
        lassign [compare $name_a $name_b $mode {*}$lists] pass lines
        lappend out {*}$lines
        if {!$pass} {set ok 0}
    }
    if {!$checked} {
        set known [join [lmap p $pairs {join [lrange $p 0 1] /}] {, }]
        lappend out "no matched pair is labelled (looked for $known)"
        set ok 0
    }
    return [list $ok $out]
}

# Verdict of one pair: crossings {cuts place} of A and B
proc cuts::compare {name_a name_b mode cross_a cross_b} {
    set count_a [llength $cross_a]
    set count_b [llength $cross_b]
    if {!$count_a || !$count_b} {
        return [list 0 [list "$name_a has $count_a via1 crossings and $name_b\
            has $count_b"]]
    }
    set ratio 1
    if {$mode eq "1:N"} {
        if {$count_b % $count_a} {
            return [list 0 [list "$name_b has $count_b via1 crossings, no\
                whole multiple of the $count_a of $name_a"]]
        }
        set ratio [expr {$count_b / $count_a}]
    }
    set total_a 0
    foreach x $cross_a {incr total_a [lindex $x 0]}
    set total_b 0
    foreach x $cross_b {incr total_b [lindex $x 0]}
    set scale [expr {$ratio > 1 ? " (1:$ratio)" : ""}]
    set sums "$count_a and $count_b crossings$scale, $total_a and $total_b cuts"

    # counts of A repeated by the ratio against counts of B
    set excess [dict create]
    foreach x $cross_a {dict incr excess [lindex $x 0] $ratio}
    foreach x $cross_b {dict incr excess [lindex $x 0] -1}
    set more_a {}
    set more_b {}
    foreach c [lsort -integer [dict keys $excess]] {
        set d [dict get $excess $c]
        if {$d > 0} {lappend more_a {*}[lrepeat $d $c]}
        if {$d < 0} {lappend more_b {*}[lrepeat [expr {-$d}] $c]}
    }
    if {![llength $more_a] && ![llength $more_b] && $total_b == $ratio * $total_a} {
        set counts [lsort -integer -unique [lmap x $cross_a {lindex $x 0}]]
        if {[llength $counts] == 1} {
            set each "$counts cuts at each"
        } else {
            set each "[lindex $counts 0] to [lindex $counts end] cuts"
        }
        return [list 1 [list "$name_a and $name_b: $count_a and $count_b\
            crossings$scale, $each, $total_a and $total_b cuts"]]
    }

    # A side whose odd crossings cannot be told from its others is named
    # only when the other side cannot be either.
    set clear {}
    set vague {}
    foreach {name crossings more per other against} [list \
            $name_a $cross_a $more_a $ratio $name_b $more_b \
            $name_b $cross_b $more_b 1      $name_a $more_a] {
        set theirs [lsort -unique -integer $against]
        foreach c [lsort -unique -integer $more] {
            set k [expr {([llength [lsearch -all $more $c]] + $per - 1) / $per}]
            lassign [surplus $name $crossings $c $k $other $theirs] sure line
            lappend [expr {$sure ? "clear" : "vague"}] $line
        }
    }
    set out $clear
    if {![llength $out]} {set out $vague}
    lappend out "$name_a and $name_b differ: $sums"
    return [list 0 $out]
}

# One line on the k crossings of c cuts that a net holds beyond the other
proc cuts::surplus {name xs c k other theirs} {
    variable shown
    set p {}
    foreach x $xs {
        if {[lindex $x 0] == $c} {lappend p [lindex $x 1]}
    }
    set m [llength $p]
    if {$m > $shown} {
        set p [concat [lrange $p 0 [expr {$shown - 1}]] \
            [list "[expr {$m - $shown}] more"]]
    }
    set p [join $p ", "]
    if {[llength $theirs]} {
        set where [expr {$k == $m ? "at $p" : "at $k of $p"}]
        return [list [expr {$k == $m}] \
            "$name has $c cuts $where where $other has [join $theirs { or }]"]
    }
    set line "$name has $k more crossings of $c cuts than $other"
    if {$k == $m} {append line ", at $p"}
    return [list [expr {$k == $m}] $line]
}

#------------------------------------------------------------------- main ----
# Verdict of one .mag file
proc cuts::run_mag {path pairs} {
    lassign [read_mag $path] tech scale layers labels
    set rule [tech_rule $tech]
    lassign $scale a b
    set nm [expr {[dict get $rule lambda] * $a / double($b)}]
    check $nm $layers $labels $rule $pairs
}

proc cuts::main {argv} {
    variable pairs
    set opts [checks::options $argv [dict create -gds "" -cell "" -mag "" \
        -dir "" -pairs $pairs]]
    lassign [checks::layout_input $opts -mag cuts {{save %OUT%}} .mag] name mag
    lassign [run_mag $mag [dict get $opts -pairs]] ok lines
    foreach l $lines {puts "cuts $name: $l"}
    puts "cuts $name: [expr {$ok ? {pass} : {FAIL}}]"
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cuts::main $argv} ok]} {
        puts "cuts: FAIL: $ok"
        exit 1
    }
    exit [expr {!$ok}]
}
