#------------------------------------------------------------------------------
# ports.tcl  Method checks of the ports bench
#------------------------------------------------------------------------------

set root [pwd]
set prefix ports
source [file join $root tests lib.tcl]
set cases [file join $root tests cases ports]
set work [file join $root build tests ports]
set bench [file join $root build benches ports.spice]
file delete -force $work
file mkdir $work

need_benches ports $work

set names {lo_cm_re_min_ohm lo_dm_re_min_ohm rf_lp_re_min_ohm rf_ln_re_min_ohm
           re_min_mode re_min_ghz re_min_ohm}

#--------------------------------------------------------------- hand sums ----
# Complex numbers as {re im}
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc cinv {a} {
    lassign $a x y
    set d [expr {double($x) * $x + double($y) * $y}]
    list [expr {$x / $d}] [expr {-$y / $d}]
}
proc cpar {args} {
    set y {0.0 0.0}
    foreach z $args {set y [cadd $y [cinv $z]]}
    cinv $y
}

# The bench's grid: 50 points a decade from 10 MHz, and 30 GHz
proc grid {} {
    set fs {}
    for {set k 0} {1e7 * pow(10, $k / 50.0) <= 3e10} {incr k} {
        lappend fs [expr {1e7 * pow(10, $k / 50.0)}]
    }
    lappend fs 3e10
}

# Least real part over the grid of the impedance that zproc gives at f
proc least {zproc} {
    set best 1e99
    foreach f [grid] {
        set re [lindex [{*}$zproc $f] 0]
        if {$re < $best} {set best $re}
    }
    return $best
}

proc series {r l c f} {
    set w [expr {2 * acos(-1) * $f}]
    list $r [expr {$w * $l - 1.0 / ($w * $c)}]
}

# LO pin in common and differential mode, RF with or without the 100 ohm
proc z_lo_cm {p f} {
    cpar [series [dict get $p rlo] 1e-10 1e-10 $f] {1e9 0} {1e12 0} \
        [list [expr {[dict get $p rx] / 2.0 + 2.0 * [dict get $p rcm]}] 0]
}
proc z_lo_dm {p f} {
    cpar [series [dict get $p rlo] 1e-10 1e-10 $f] {1e9 0} {1e12 0} \
        [list [expr {[dict get $p rx] / 2.0}] 0]
}
proc z_rf {p on f} {
    set w [expr {2 * acos(-1) * $f}]
    set parts [list [series [dict get $p rrf] 2e-9 2e-12 $f] \
        [list 0 [expr {-1.0 / ($w * 0.23e-12)}]] {1e12 0}]
    if {$on} {lappend parts {100 0}}
    cpar {*}$parts
}

proc hand {p} {
    set pol [dict get $p pol]
    set h [dict create \
        lo_cm_re_min_ohm [least [list z_lo_cm $p]] \
        lo_dm_re_min_ohm [least [list z_lo_dm $p]] \
        rf_lp_re_min_ohm [least [list z_rf $p [expr {$pol > 0}]]] \
        rf_ln_re_min_ohm [least [list z_rf $p [expr {$pol < 0}]]]]
    return $h
}

#----------------------------------------------------------------- helpers ----
proc model {params} {
    global cases work
    case_with $cases rlc_load.spice $work $params
}

proc run {name params} {
    global bench work names
    set deck [file join $work $name.spice]
    copy_bench $bench [model $params] $deck
    set log [file join $work $name.log]
    run_deck $deck $log
    return [read_figures $log $names]
}

# Reason the figures differ from hand, or nothing: each least within
# 0.2 % or 1 mohm, and the mode and the least as given
proc against {f p mode} {
    set h [hand [dict merge {rlo 20 rrf 30 rx 1e9 rcm 1e12 pol 1} $p]]
    set why {}
    dict for {name value} $h {
        set read [dict get $f $name]
        if {abs($read - $value) > max(0.002 * abs($value), 1e-3)} {
            lappend why [format "%s %.6g against %.6g by hand" $name $read $value]
        }
    }
    set least [tcl::mathfunc::min {*}[dict values $h]]
    if {abs([dict get $f re_min_ohm] - $least) > max(0.002 * abs($least), 1e-3)} {
        lappend why "re_min_ohm [dict get $f re_min_ohm] against $least"
    }
    if {[dict get $f re_min_mode] != $mode} {
        lappend why "mode [dict get $f re_min_mode] where $mode is least"
    }
    join $why "; "
}

#------------------------------------------------------------------- cases ----
# RF least, in one quad state and then in the other
check rlc_known {
    against [run rlc_known {}] {} 4
}
check rf_other_state {
    against [run rf_other_state {pol -1}] {pol -1} 3
}

# LO least, differential under common mode and the other way round
check lo_dm_least {
    against [run lo_dm_least {rlo 0.05 rx 100}] {rlo 0.05 rx 100} 2
}
check lo_cm_least {
    against [run lo_cm_least {rlo 0.05 rx 200 rcm -40}] {rlo 0.05 rx 200 rcm -40} 1
}

# Just past the limit and just inside it
check negative_tenth {
    set f [run negative_tenth {rlo -0.1 rx 100}]
    set why [against $f {rlo -0.1 rx 100} 2]
    if {$why eq "" && [dict get $f re_min_ohm] >= 0} {
        set why "re_min_ohm [dict get $f re_min_ohm] is not below zero"
    }
    set why
}
check positive_tenth {
    set f [run positive_tenth {rlo 0.1 rx 100}]
    set why [against $f {rlo 0.1 rx 100} 2]
    if {$why eq "" && [dict get $f re_min_ohm] < 0} {
        set why "re_min_ohm [dict get $f re_min_ohm] is below zero"
    }
    set why
}

# Missing and garbled output
must_fail garbled_log "is not a number" {
    read_figures [file join $cases garbled.txt] $names
}
must_fail missing_log "no simulation log" {
    read_figures [file join $work no_such.log] $names
}
# A block without its RF pin stops the run
must_fail no_rf_pin "ngspice" {
    set text [read_text [model {}]]
    regsub -line {^\.subckt micromixer RF } $text {.subckt micromixer } text
    set m [file join $work rlc_no_rf.spice]
    write_text $m $text
    set deck [file join $work no_rf_pin.spice]
    copy_bench $bench $m $deck
    run_deck $deck [file join $work no_rf_pin.log]
    read_figures [file join $work no_rf_pin.log] $names
}

puts "cases $ncases"
