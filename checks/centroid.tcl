#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# centroid.tcl  Common-centroid check on extracted devices
#------------------------------------------------------------------------------
# Devices are grouped by their terminal nets: gate, and drain and source in
# either order. A device with every terminal on one net is a dummy. The
# check holds that the groups share one centroid within the tolerance, and
# that a dummy ends every row (devices at one y).

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval centroid {
    variable tol_steps 2
}

#------------------------------------------------------------------ parse ----
# Devices of a Magic .ext file: {x y gate t1 t2} in grid steps
proc centroid::read_ext {path} {
    if {![file readable $path]} {error "no device list '$path'"}
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set devices {}
    set unit ""
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^scale\s} $line]} {
            if {![regexp {^scale\s+\d+\s+\d+\s+(\d+)\s*$} $line -> lscale]} {
                error "$path:$n: garbled scale line: $line"
            }
            set unit [expr {$lscale / 1e8}]
        }
        if {![regexp {^device\s} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words - kind model x0 y0 x1 y1
        foreach v [list $x0 $y0 $x1 $y1] {
            if {![string is entier -strict $v]} {
                error "$path:$n: garbled device line, '$v' where a\
                    coordinate belongs: $line"
            }
        }
        set nodes [regexp -all -inline {"[^"]*"} $line]
        if {[llength $nodes] < 4} {
            error "$path:$n: garbled device line, [llength $nodes] nodes\
                where a transistor has 4: $line"
        }
        lassign [lmap q $nodes {string trim $q \"}] sub gate t1 t2
        lappend devices [list $x0 $y0 $gate $t1 $t2]
    }
    if {$unit eq ""} {error "$path: no scale line"}
    if {![llength $devices]} {error "$path: the device list is empty"}
    return [list $unit $devices]
}

#------------------------------------------------------------------ check ----
# Verdict lines and a pass flag for one device list
proc centroid::check {name unit devices tol} {
    set groups [dict create]
    set rows [dict create]
    foreach d $devices {
        lassign $d x y gate t1 t2
        set dummy [expr {$gate eq $t1 && $t1 eq $t2}]
        dict lappend rows $y [list $x $dummy]
        if {$dummy} continue
        set key "$gate:[join [lsort [list $t1 $t2]] ,]"
        dict lappend groups $key [list $x $y]
    }
    set out {}
    set ok 1

    # dummies at both ends of every row
    dict for {y row} $rows {
        set row [lsort -integer -index 0 $row]
        foreach end [list [lindex $row 0] [lindex $row end]] {
            if {![lindex $end 1]} {
                lappend out [format "row at y = %.3f um: the device at x =\
                    %.3f um ends the row and is no dummy" \
                    [expr {$y * $unit}] [expr {[lindex $end 0] * $unit}]]
                set ok 0
            }
        }
    }

    # centroids, worst pair
    if {[dict size $groups] < 2} {
        lappend out "[dict size $groups] matched group: nothing to hold\
            to a common centroid"
        return [list 0 $out]
    }
    set cents {}
    dict for {key pts} $groups {
        set sx 0
        set sy 0
        foreach p $pts {
            incr sx [lindex $p 0]
            incr sy [lindex $p 1]
        }
        set n [llength $pts]
        lappend cents [list $key [expr {double($sx) / $n}] [expr {double($sy) / $n}] $n]
    }
    set worst -1
    set pair {}
    foreach a $cents {
        foreach b $cents {
            if {[string compare [lindex $a 0] [lindex $b 0]] >= 0} continue
            set off [expr {max(abs([lindex $a 1] - [lindex $b 1]),
                               abs([lindex $a 2] - [lindex $b 2]))}]
            if {$off > $worst} {
                set worst $off
                set pair [list [lindex $a 0] [lindex $b 0]]
            }
        }
    }
    set line [format "%d groups, worst offset %.2f grid steps (%.4f um)\
        between %s and %s, tolerance %d steps" [llength $cents] $worst \
        [expr {$worst * $unit}] {*}$pair $tol]
    if {$worst > $tol} {
        lappend out "off centroid: $line"
        set ok 0
    } else {
        lappend out $line
    }
    return [list $ok $out]
}

#------------------------------------------------------------------- main ----
proc centroid::main {argv} {
    variable tol_steps
    set opts [checks::options $argv \
        [dict create -tol $tol_steps -gds "" -cell "" -ext "" -dir ""]]
    lassign [checks::layout_input $opts -ext centroid \
        {{extract no all} {extract all}} .ext] name ext
    lassign [read_ext $ext] unit devices
    lassign [check $name $unit $devices [dict get $opts -tol]] ok lines
    foreach l $lines {puts "centroid $name: $l"}
    puts "centroid $name: [expr {$ok ? {pass} : {FAIL}}]"
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $argv} ok]} {
        puts "centroid: FAIL: $ok"
        exit 1
    }
    exit [expr {!$ok}]
}
