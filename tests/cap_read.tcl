#------------------------------------------------------------------------------
# cap_read.tcl  Capacitance reading of the benches on known MIM units
#------------------------------------------------------------------------------

set root [pwd]
set prefix cap_read
source [file join $root tests lib.tcl]
source [file join $root sizing gmid_run.tcl]
set work [file join $root build tests cap_read]
file delete -force $work
file mkdir $work

# Lines of a bench from its foreach line to the first matching last
proc bench_lines {path last what} {
    set out {}
    set in 0
    foreach l [split [read_text $path] \n] {
        if {[regexp {^foreach src } $l]} {set in 1}
        if {$in} {lappend out $l}
        if {$in && [regexp $last $l]} {return $out}
    }
    error "no $what in $path"
}

# The port-capacitance loop of a bench, from its foreach line to its end
proc bench_loop {path} {
    set out [bench_lines $path {^end$} "port-capacitance loop"]
    return [lreplace $out 0 0 "foreach src vc1"]
}

# The loop and the imbalance lines after it, up to the figure's echo
proc bench_imbalance {path} {
    bench_lines $path {^echo "cap_imbalance_pct} "capacitance imbalance lines"
}

# ngspice output of a deck of units and control lines, run at typ
proc run_units {units control} {
    global root work
    set f [open [file join $work corner.spice] w]
    puts -nonewline $f [corner_spice [dict create name typ process tt vdd 3.3 temp 27]]
    close $f
    set f [open [file join $work read.spice] w]
    puts $f "* read: MIM units through a bench's capacitance lines"
    puts $f ".include corner.spice"
    puts $f ".option klu"
    puts $f [join $units \n]
    puts $f ".control"
    puts $f "op"
    puts $f [join $control \n]
    puts $f ".endc"
    puts $f ".end"
    close $f
    cd $work
    set code [catch {exec ngspice -b read.spice 2>@1} out]
    cd $root
    if {$code} {error "ngspice did not run: $out"}
    return $out
}

# A 30 um x 30 um MIM unit at 2 fF/um2 of drawn area: 1800 fF
proc read_unit {deck} {
    global root
    set loop [bench_loop [file join $root benches prim $deck]]
    set out [run_units {
        "Xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
        "Vc1 c1 0 dc 1 ac 0"
    } $loop]
    if {![regexp -line {^cff_vc1 = (\S+)$} $out -> c]} {
        error "no cff_vc1 in the ngspice output"
    }
    return $c
}

set hand 1800.0
foreach {name deck} {mim pair_cc.spice mim_pair_cg pair_cg.spice} {
    if {[catch {read_unit $deck} c]} {
        report $name "fail: $c"
    } elseif {abs($c - $hand) > 0.10 * $hand} {
        report $name "fail: read [format %.1f $c] fF, [format %.0f $hand] fF from the drawn area"
    } else {
        report $name pass
        puts [format "note cap_read MIM 30 x 30 um through %s: read %.1f fF,\
            drawn area %.0f fF" $deck $c $hand]
    }
}

# pair_cg's imbalance on four units, SB's 27 um x 30 um: by drawn area
# 200 x (900 - 810) / (900 + 810) = 10.53 %. The drains' units are equal,
# so the sources' figure must be the one printed.
set hand 10.53
if {[catch {
    set lines [bench_imbalance [file join $root benches prim pair_cg.spice]]
    set units {}
    foreach {net l} {da 30 db 30 sa 30 sb 27} {
        lappend units "Xc$net $net 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=$l"
        lappend units "V$net $net 0 dc 1 ac 0"
    }
    set out [run_units $units $lines]
    if {![regexp -line {^cap_imbalance_pct = (\S+)$} $out -> got]} {
        error "no cap_imbalance_pct in the ngspice output"
    }
    set got
} got]} {
    report imbalance_pair_cg "fail: $got"
} elseif {abs($got - $hand) > 0.02 * $hand} {
    report imbalance_pair_cg "fail: read [format %.3f $got] %, [format %.2f $hand] % from the drawn areas"
} else {
    report imbalance_pair_cg pass
    puts [format "note cap_read pair_cg imbalance of 30 x 30 against 27 x 30 um:\
        read %.3f %%, drawn areas %.2f %%" $got $hand]
}

puts "cases $ncases"
