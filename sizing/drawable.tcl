#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# drawable.tcl  Layout groups held to the primitives' own checks
#------------------------------------------------------------------------------

namespace eval drawable {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The floorplan sets a ring's area and a route's path. A legal stand-in
    # lets the primitive's check hold every other parameter; the layout's
    # own call checks the real ones.
    variable placed {
        guard_ring {area {0 0 10 10}}
        diff_route {path {0 0 10 0}}
    }
}

namespace eval sizing {}
source [file join $drawable::root sizing lib sets.tcl]
foreach drawable::file [glob -directory [file join $drawable::root primitives] *.tcl] {
    source $drawable::file
}
unset drawable::file

# One group: {primitive instances parameters}, checked by the primitive
proc drawable::check_group {name entry} {
    variable placed
    if {[catch {llength $entry} n] || $n != 3} {
        error "group $name: '$entry' is not {primitive instances parameters}"
    }
    lassign $entry primitive instances params
    if {[info commands ::cesmo::${primitive}_check] eq ""} {
        error "group $name: no primitive '$primitive' with a parameter check"
    }
    if {![string is entier -strict $instances] || $instances < 1} {
        error "group $name: instances = '$instances' is not a count"
    }
    if {[catch {dict size $params}]} {
        error "group $name: parameters '$params' are not a dict"
    }
    if {[dict exists $placed $primitive]} {
        set params [dict merge [dict get $placed $primitive] $params]
    }
    if {[catch {::cesmo::${primitive}_check $params} err]} {
        error "group $name: $err"
    }
    return $primitive
}

proc drawable::check {path} {
    set p [sizing::read_sets $path parameter]
    foreach key {groups groups_waiting} {
        if {![dict exists $p $key]} {error "'$path' has no '$key'"}
    }
    if {![llength [dict get $p groups]]} {error "'$path' lists no group"}
    if {[catch {dict size [dict get $p groups_waiting]}]} {
        error "groups_waiting = '[dict get $p groups_waiting]' is not a dict"
    }
    set out {}
    foreach name [dict get $p groups] {
        if {![dict exists $p group_$name]} {
            error "group $name is listed but '$path' has no 'group_$name'"
        }
        set entry [dict get $p group_$name]
        lappend out [format "%-14s %-14s x%s" $name [check_group $name $entry] \
            [lindex $entry 1]]
    }
    dict for {name devices} [dict get $p groups_waiting] {
        lappend out [format "%-14s waiting        %s" $name $devices]
    }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "drawable: usage: tclsh sizing/drawable.tcl PARAMS.tcl"
        exit 1
    }
    if {[catch {drawable::check [lindex $argv 0]} lines]} {
        puts stderr "drawable: $lines"
        exit 1
    }
    puts [join $lines \n]
    puts "drawable: every group passes its primitive's check"
}
