#------------------------------------------------------------------------------
# cap_read.tcl  Capacitance reading of the benches on a known MIM unit
#------------------------------------------------------------------------------

set root [pwd]
set prefix cap_read
source [file join $root tests lib.tcl]
source [file join $root sizing gmid_run.tcl]
set work [file join $root build tests cap_read]
file delete -force $work
file mkdir $work

# The port-capacitance loop of a bench, from its foreach line to its end
proc bench_loop {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set in 0
    foreach l $lines {
        if {[regexp {^foreach src } $l]} {set in 1}
        if {$in} {lappend out $l}
        if {$in && $l eq "end"} break
    }
    if {![llength $out] || [lindex $out end] ne "end"} {
        error "no port-capacitance loop in $path"
    }
    return [lreplace $out 0 0 "foreach src vc1"]
}

# A 30 um x 30 um MIM unit at 2 fF/um2 of drawn area: 1800 fF
set hand 1800.0
if {[catch {
    set loop [bench_loop [file join $root benches prim pair_cc.spice]]
    set f [open [file join $work corner.spice] w]
    puts -nonewline $f [corner_spice [dict create name typ process tt vdd 3.3 temp 27]]
    close $f
    set f [open [file join $work read.spice] w]
    puts $f "* read: MIM unit through the benches' capacitance loop"
    puts $f ".include corner.spice"
    puts $f ".option klu"
    puts $f "Xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
    puts $f "Vc1 c1 0 dc 1 ac 0"
    puts $f ".control"
    puts $f "op"
    puts $f [join $loop \n]
    puts $f ".endc"
    puts $f ".end"
    close $f
    cd $work
    set out [exec ngspice -b read.spice 2>@1]
    cd $root
    if {![regexp -line {^cff_vc1 = (\S+)$} $out -> c]} {
        error "no cff_vc1 in the ngspice output"
    }
    set c
} c]} {
    cd $root
    report mim "fail: $c"
} elseif {abs($c - $hand) > 0.10 * $hand} {
    report mim "fail: read [format %.1f $c] fF, [format %.0f $hand] fF from the drawn area"
} else {
    report mim pass
    puts [format "note cap_read MIM 30 x 30 um: read %.1f fF, drawn area %.0f fF" $c $hand]
}

puts "cases $ncases"
