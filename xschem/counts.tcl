#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# counts.tcl  Unit counts of the netlist against the parameter file
#------------------------------------------------------------------------------
# xschem cannot take a vector size from a parameter, so the schematic draws
# each resistor and capacitor as a vector of fixed size. This holds those
# sizes to the sizing's counts.

if {[llength $argv] != 2} {
    puts "counts: usage: tclsh xschem/counts.tcl PARAMS.tcl NETLIST.spice"
    exit 1
}
lassign $argv params netlist
if {[catch {
    set i [interp create -safe]
    set f [open $params]
    $i eval [read $f]
    close $f
    set f [open $netlist]
    set text [read $f]
    close $f
} err]} {
    puts "counts: FAIL: $err"
    exit 1
}

set groups {
    R1 r_n   R2 r_n   R2C r_n   R3 r_n   RR1 rrep_n   RR3 rrep_n
    RLP rl_n   RLN rl_n   RBT rbt_n   RBB rbb_n   RGP rg_n   RGN rg_n
    RLOP rlo_n   RLON rlo_n   RT rt_n
    CDC nc_dc   CLP nc_lo   CLN nc_lo   CB3 nc_b3   CVLO nc_vlo   CT nc_t
    CIFA nc_ifh   CIFB nc_ifh
}
set bad 0
foreach {name key} $groups {
    set want [$i eval [list set $key]]
    # a resistor's units in series count too
    set chain [regsub {_n$} $key _s]
    if {$chain ne $key && [$i eval [list info exists $chain]]} {
        set want [expr {$want * [$i eval [list set $chain]]}]
    }
    set got [regexp -all -line "^X${name}(\\\[\\d+\\\])? " $text]
    if {$got != $want} {
        puts "counts: FAIL: $name has $got units in $netlist, the parameter\
            file asks $want ($key)"
        set bad 1
    }
}
if {!$bad} {puts "counts: every unit count equals the parameter file's"}
exit $bad
