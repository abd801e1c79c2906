#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# shield.tcl  Shield-line and metal2 plane cover of the differential route
#------------------------------------------------------------------------------
# Each route cell (named route_ and its path, w and space) is flattened by
# Magic and read as rectangles. The shield lines and the plane cover between
# the outer edges of the shields are rebuilt from the cell name with the
# offset rule of diff_route_draw. The cover must be whole metal2 and each
# shield line whole metal3, with no area left uncovered.

source [file join [file dirname [file normalize [info script]]] rings.tcl]

namespace eval shield {
    # Magic keeps a via as its own type, so it counts as both its metals
    variable metal2 {metal2 rmetal2 via1 via2}
    variable metal3 {metal3 rmetal3 via2 via3}
    variable places 3
}

#------------------------------------------------------------------- name ----
# Path points, w and space from a route cell name
proc shield::parse_name {name} {
    set num {^m?\d+(p\d+)?$}
    set bad "garbled route name '$name'"
    if {![regexp {^route_(.+)$} $name -> rest]} {error $bad}
    set words [split $rest _]
    set coords {}
    while {[llength $words] && [regexp $num [lindex $words 0]]} {
        lappend coords [string map {p . m -} [lindex $words 0]]
        set words [lrange $words 1 end]
    }
    lassign $words wword sword
    set nets [lrange $words 2 end]
    if {![regexp {^w(m?\d+(p\d+)?)$} $wword -> w]
        || ![regexp {^s(m?\d+(p\d+)?)$} $sword -> space]} {
        error "$bad: no w and s after the path"
    }
    if {[llength $nets] && ([llength $nets] < 3 || "" in $nets)} {
        error "$bad: '[join $nets _]' after the space is not three nets"
    }
    if {[llength $coords] < 4 || [llength $coords] % 2} {
        error "$bad: [llength $coords] path coordinates"
    }
    set w [string map {p . m -} $w]
    set space [string map {p . m -} $space]
    if {$w <= 0 || $space <= 0} {error "$bad: w and space must be positive"}

    set pts {}
    foreach {x y} $coords {lappend pts [list $x $y]}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] x0 y0
        lassign [lindex $pts $i] x1 y1
        if {($x0 != $x1) == ($y0 != $y1)} {
            error "$bad: segment $i runs neither along x nor along y"
        }
    }
    return [list $pts $w $space]
}

#--------------------------------------------------------------- expected ----
# Shield lines and plane cover in layout units, and the path length in um
proc shield::expected {name unit} {
    lassign [parse_name $name] pts w space
    set pitch [expr {$w + $space}]
    set half [expr {1.5 * $pitch}]
    set edge [expr {$half + $w / 2.0}]
    set k [expr {[llength $pts] - 1}]

    # left normals
    set norms {}
    for {set i 0} {$i < $k} {incr i} {
        lassign [lindex $pts $i] x0 y0
        lassign [lindex $pts [expr {$i + 1}]] x1 y1
        set dx [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}]
        set dy [expr {$y1 > $y0 ? 1 : ($y1 < $y0 ? -1 : 0)}]
        lappend norms [list [expr {-$dy}] $dx]
    }

    # offset point at vertex j, as the route draws it
    set at {apply {{pts norms j o} {
        lassign [lindex $pts $j] x y
        set sx 0
        set sy 0
        foreach s [list [expr {$j - 1}] $j] {
            if {$s < 0 || $s >= [llength $norms]} continue
            lassign [lindex $norms $s] nx ny
            set sx [expr {$sx + $nx}]
            set sy [expr {$sy + $ny}]
        }
        list [expr {$x + $o * $sx}] [expr {$y + $o * $sy}]
    }}}
    set track {apply {{unit a b width} {
        lassign $a x0 y0
        lassign $b x1 y1
        set h [expr {$width / 2.0}]
        lmap v [list [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                     [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]] {
            expr {round($v / $unit)}
        }
    }}}

    set left {}
    set right {}
    set plane {}
    set length 0.0
    for {set i 0} {$i < $k} {incr i} {
        set j [expr {$i + 1}]
        lappend left [{*}$track $unit [{*}$at $pts $norms $i $half] \
            [{*}$at $pts $norms $j $half] $w]
        lappend right [{*}$track $unit [{*}$at $pts $norms $i [expr {-$half}]] \
            [{*}$at $pts $norms $j [expr {-$half}]] $w]
        lappend plane [{*}$track $unit [lindex $pts $i] [lindex $pts $j] \
            [expr {2 * $edge}]]
        lassign [lindex $pts $i] x0 y0
        lassign [lindex $pts $j] x1 y1
        set length [expr {$length + abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    return [dict create left $left right $right plane $plane length $length]
}

#-------------------------------------------------------------- intervals ----
proc shield::union {spans} {
    set out {}
    foreach s [lsort -integer -index 0 $spans] {
        lassign $s a b
        if {[llength $out] && $a <= [lindex $out end 1]} {
            lset out end 1 [expr {max($b, [lindex $out end 1])}]
        } else {
            lappend out $s
        }
    }
    return $out
}

# Parts of the sorted spans a left free by the sorted spans b
proc shield::minus {a b} {
    set out {}
    foreach s $a {
        lassign $s lo hi
        set cur $lo
        foreach t $b {
            lassign $t blo bhi
            if {$bhi <= $cur} continue
            if {$blo >= $hi} break
            if {$blo > $cur} {lappend out [list $cur $blo]}
            set cur $bhi
            if {$cur >= $hi} break
        }
        if {$cur < $hi} {lappend out [list $cur $hi]}
    }
    return $out
}

#-------------------------------------------------------------- uncovered ----
# Rectangles of the expected area that the cover leaves free, and their
# area in square units. The area is cut into slabs between all x edges;
# in each slab the covered y spans are taken from the expected ones.
proc shield::uncovered {expect cover} {
    set minx [tcl::mathfunc::min {*}[lmap r $expect {lindex $r 0}]]
    set maxx [tcl::mathfunc::max {*}[lmap r $expect {lindex $r 2}]]
    set xs {}
    foreach r [concat $expect $cover] {
        foreach x [list [lindex $r 0] [lindex $r 2]] {
            if {$x >= $minx && $x <= $maxx} {lappend xs $x}
        }
    }
    set xs [lsort -integer -unique $xs]
    set expect [lsort -integer -index 0 $expect]
    set cover [lsort -integer -index 0 $cover]

    set free {}
    set area 0
    set ie 0
    set ic 0
    set on_e {}
    set on_c {}
    for {set n 0} {$n < [llength $xs] - 1} {incr n} {
        set xa [lindex $xs $n]
        set xb [lindex $xs [expr {$n + 1}]]
        while {$ie < [llength $expect] && [lindex $expect $ie 0] <= $xa} {
            lappend on_e [lindex $expect $ie]
            incr ie
        }
        while {$ic < [llength $cover] && [lindex $cover $ic 0] <= $xa} {
            lappend on_c [lindex $cover $ic]
            incr ic
        }
        set on_e [lmap r $on_e {if {[lindex $r 2] > $xa} {set r} else continue}]
        set on_c [lmap r $on_c {if {[lindex $r 2] > $xa} {set r} else continue}]
        if {![llength $on_e]} continue
        set want [union [lmap r $on_e {list [lindex $r 1] [lindex $r 3]}]]
        set have [union [lmap r $on_c {list [lindex $r 1] [lindex $r 3]}]]
        foreach s [minus $want $have] {
            lassign $s ya yb
            lappend free [list $xa $ya $xb $yb]
            incr area [expr {($xb - $xa) * ($yb - $ya)}]
        }
    }
    set free [lsort -integer -index 0 [lsort -integer -index 1 [rings::merge $free]]]
    return [list $area $free]
}

#------------------------------------------------------------------ check ----
proc shield::check {name unit layers} {
    variable metal2
    variable metal3
    variable places
    set want [expected $name $unit]
    set um [list apply {{u v} {format %.3f [expr {$u * $v}]}} $unit]
    set ok 1
    set out {}
    foreach {part key layer} [list "plane" plane $metal2 \
            "left shield line" left $metal3 "right shield line" right $metal3] {
        lassign [uncovered [dict get $want $key] [rings::rects $layers $layer]] \
            area free
        if {!$area} continue
        set ok 0
        set at {}
        foreach r [lrange $free 0 [expr {$places - 1}]] {
            lassign $r x0 y0 x1 y1
            lappend at "([{*}$um $x0], [{*}$um $y0]) to ([{*}$um $x1], [{*}$um $y1])"
        }
        set more [expr {[llength $free] - $places}]
        set tail [expr {$more > 0 ? ", and $more more places" : ""}]
        set what [expr {$key eq "plane" ? "plane uncovered" : "$part broken,"}]
        lappend out [format "%s: %s %.6f um^2 at %s um%s" $name $what \
            [expr {$area * $unit * $unit}] [join $at ", "] $tail]
    }
    if {$ok} {
        lappend out [format "%s: plane and both shield lines covered over\
            %.3f um of path" $name [dict get $want length]]
    }
    return [list $ok $out]
}

#------------------------------------------------------------------- read ----
# Rectangles by layer and the size of the unit in um. route_min's flat
# layout fits the 0.01 um grid, so Magic writes it without a magscale line.
proc shield::read_mag {path} {
    lassign [checks::read_mag $path] - scale layers
    return [list [expr {0.01 * [lindex $scale 0] / [lindex $scale 1]}] $layers]
}

# Route cells listed by the Magic run; a layout without one cannot pass
proc shield::read_routes {path cell} {
    if {![file readable $path]} {error "no route list '$path'"}
    set f [open $path]
    set routes [string trim [read $f]]
    close $f
    if {![string is list $routes]} {error "$path: garbled route list"}
    if {![llength $routes]} {error "no route cell (route_...) in $cell"}
    return $routes
}

# Magic commands that list the route cells under the top cell, flatten each
# into the run folder and write the list last, so that a run that stops
# early leaves no list. A route cell is told from the test cells around it
# (route_test, route_test_core) by the coordinate that follows route_.
proc shield::magic_tail {cell} {
    return [list \
        [list set shield_todo [list $cell]] \
        [list set shield_seen [list $cell]] \
        [list set shield_top $cell] \
        {set shield_routes [lsearch -all -inline -regexp $shield_todo {^route_m?[0-9]}]} \
        {while {[llength $shield_todo]} {
            set c [lindex $shield_todo 0]
            set shield_todo [lrange $shield_todo 1 end]
            foreach ch [cellname list children $c] {
                if {$ch in $shield_seen} continue
                lappend shield_seen $ch
                lappend shield_todo $ch
                if {[regexp {^route_m?[0-9]} $ch]} {lappend shield_routes $ch}
            }
        }} \
        {foreach r $shield_routes {
            if {$r ne $shield_top} {
                load $r
                flatten ${r}_flat
            }
            load ${r}_flat
            save [file join [file dirname {%OUT%}] ${r}_flat]
        }} \
        {set f [open {%OUT%} w]; puts $f $shield_routes; close $f}]
}

#------------------------------------------------------------------- main ----
# With -mag the route name is given by -route or read from the file name
proc shield::main {argv} {
    set opts [checks::options $argv \
        [dict create -gds "" -cell "" -mag "" -route "" -dir ""]]
    set mag [dict get $opts -mag]
    if {$mag ne ""} {
        set route [dict get $opts -route]
        if {$route eq ""} {
            set route [regsub {_flat$} [file rootname [file tail $mag]] ""]
        }
        set name $route
        set inputs [list $route $mag]
    } else {
        set cell [dict get $opts -cell]
        lassign [checks::layout_input $opts -mag shield \
            [magic_tail $cell] .routes] name list
        set inputs {}
        foreach route [read_routes $list $name] {
            lappend inputs $route \
                [file join [file dirname $list] ${route}_flat.mag]
        }
    }
    set ok 1
    foreach {route path} $inputs {
        lassign [read_mag $path] unit layers
        lassign [check $route $unit $layers] good lines
        foreach l $lines {puts "shield $name: $l"}
        set ok [expr {$ok && $good}]
    }
    puts "shield $name: [expr {$ok ? {pass} : {FAIL}}]"
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {shield::main $argv} ok]} {
        puts "shield: FAIL: $ok"
        exit 1
    }
    exit [expr {!$ok}]
}
