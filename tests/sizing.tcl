#------------------------------------------------------------------------------
# sizing.tcl  Sizing script and gm/Id table tests
#------------------------------------------------------------------------------

set root [pwd]
set prefix sizing
source [file join $root tests lib.tcl]
source [file join $root sizing micromixer.tcl]
source [file join $root sizing gmid_run.tcl]
source [file join $root tests cases sizing.tcl]

set work [file join $root build tests sizing]
file delete -force $work
file mkdir $work

# Relative agreement; a factor of 2 either way never passes
proc within {value ref tol} {
    expr {$ref != 0 && abs($value - $ref) <= $tol * abs($ref)}
}

# Error text of a script, or "ok"
proc outcome {script} {
    if {[catch {uplevel 1 $script} err]} {return $err}
    return ok
}

proc expect {name got want} {
    if {$want eq "ok"} {
        if {$got eq "ok"} {report $name pass} else {report $name "fail: $got"}
    } elseif {$got eq "ok"} {
        report $name "fail: no error, expected one with '$want'"
    } elseif {[string first $want $got] < 0} {
        report $name "fail: the message '$got' lacks '$want'"
    } else {
        report $name pass
    }
}


# Copy of a file with a line added (+ LINE) or lines starting so dropped
proc edited {src dst edit} {
    lassign $edit op arg
    set lines [split [read_text $src] \n]
    if {$op eq "+"} {
        lappend lines $arg
    } elseif {$op eq "-"} {
        set kept {}
        set gone 0
        foreach l $lines {
            if {!$gone && [string match "$arg*" $l]} {set gone 1; continue}
            if {!$gone && [string match "set $arg *" $l]} {set gone 1; continue}
            lappend kept $l
        }
        set lines $kept
    } else {
        lappend lines "set $op $arg"
    }
    write_text $dst [join $lines \n]
}

proc run_sizing {targets table out} {
    outcome {
        set t [sizing::read_targets $targets]
        set tab [sizing::read_table $table]
        set d [sizing::size $t $tab]
        sizing::write_outputs $d $out
    }
}

set targets [file join $root sizing targets.tcl]
set table   [file join $root sizing gmid.tab]

#------------------------------------------------------------------ helpers ----
foreach {name value ref tol want} {
    within_inside   1.09 1.0 0.10 1
    within_past     1.11 1.0 0.10 0
    within_double   2.0  1.0 0.10 0
    within_half     0.5  1.0 0.10 0
} {
    set got [within $value $ref $tol]
    report $name [expr {$got == $want ? "pass" : "fail: within gave $got"}]
}

foreach {name args want} $match_cases {
    if {[string is double -strict $want]} {
        if {[catch {sizing::match_r {*}$args} r]} {
            report $name "fail: $r"
        } elseif {abs($r - $want) > 1e-4 * max(1.0, abs($want))} {
            report $name "fail: r = $r, worked out $want"
        } else {
            report $name pass
        }
    } else {
        expect $name [outcome {sizing::match_r {*}$args}] $want
    }
}

foreach {name ranges want} $window_cases {
    set got [sizing::window $ranges]
    report $name [expr {$got eq $want ? "pass" : "fail: window gave $got"}]
}
foreach {name values want} $worst_cases {
    set got [sizing::worst $values]
    report $name [expr {$got == $want ? "pass" : "fail: worst gave $got"}]
}
foreach {name bounds want} $tightest_cases {
    set got [sizing::tightest $bounds]
    report $name [expr {$got eq $want ? "pass" : "fail: tightest gave $got"}]
}

foreach {name t want} $lo_cases {
    lassign [sizing::lo_thevenin $t] v r
    lassign $want wv wr
    if {abs($v - $wv) > 1e-4 || abs($r - $wr) > 1e-9} {
        report $name "fail: [format {%.4f V behind %.1f ohm} $v $r], worked out $want"
    } else {
        report $name pass
    }
}
foreach {name t rlo cc cg rg want} $lo_swing_cases {
    set v [sizing::lo_swing $t $rlo $cc $cg $rg]
    report $name [expr {abs($v - $want) <= 1e-3 * $want ? "pass"
        : "fail: [format %.4f $v] V, worked out $want V"}]
}

foreach {name spec want} $res_kind_cases {
    set tab [sizing::read_table $table]
    if {[llength $want] == 2} {
        if {[catch {sizing::res_line $tab typ [dict get $spec w] [sizing::res_kind $spec]} got]} {
            report $name "fail: $got"
        } elseif {abs([lindex $got 0] - [lindex $want 0]) > 1e-3
                  || abs([lindex $got 1] - [lindex $want 1]) > 1e-3} {
            report $name "fail: a + b l with a, b = $got, worked out $want"
        } else {
            report $name pass
        }
    } else {
        expect $name [outcome {sizing::res_line $tab typ [dict get $spec w] \
            [sizing::res_kind $spec]}] $want
    }
}

foreach {name rbv window want} $divider_cases {
    set tab [sizing::read_table $table]
    if {[catch {sizing::divider $tab $rbv $window {w 1.41 lmin 2.0} 40} got]} {
        report $name "fail: $got"
        continue
    }
    lassign $got top bot
    set have [list [dict get $top n] [dict get $bot n] [dict get $top s] [dict get $top l]]
    if {[dict get $top l] != [dict get $bot l]} {lappend have [dict get $bot l]}
    set same [expr {[llength $have] == [llength $want]}]
    foreach x $have y $want {
        if {$same && abs($x - $y) > 1e-9} {set same 0}
    }
    report $name [expr {$same ? "pass" : "fail: chains, series and l $have, worked out $want"}]
}

#---------------------------------------------------------- design as built ----
set design_ok [outcome {
    set t [sizing::read_targets $targets]
    set tab [sizing::read_table $table]
    set d [sizing::size $t $tab]
}]
expect design $design_ok ok

#------------------------------------------------------------ gate resistors ----
# One unit a side goes into two half units in series, within 1 % of Rg
if {$design_ok eq "ok"} {
    set g [dict get $d res_rg]
    set rg [sizing::res_value $tab typ $g]
    set want [dict get $t rg_ohm]
    if {[dict get $g n] != 1 || [dict get $g s] != 2} {
        report rg_split "fail: Rg drawn as [dict get $g n] in parallel of [dict get $g s] in series"
    } elseif {![within $rg $want 0.01]} {
        report rg_split "fail: Rg [format %.1f $rg] ohm at typ against $want ohm"
    } else {
        report rg_split pass
        puts [format "note rg two units of %.2f um in series: %.1f ohm at typ" [dict get $g l] $rg]
    }
} else {
    report rg_split "fail: no design to check"
}

#--------------------------------------------------------------- table vs op ----
# The sized M1 at its typ bias, from the table and from one ngspice .op
proc op_gm {d tab dir} {
    set sol [sizing::solve_corner $tab typ $d [dict get $d vlo_alpha]]
    set m1 [dict get $sol m1]
    set s1 [dict get $sol s1]
    set vg [expr {$s1 + [dict get $m1 vgs]}]
    file mkdir $dir
    set corner [dict create name typ process tt vdd 3.3 temp 27]
    write_text [file join $dir corner.spice] [corner_spice $corner]
    write_text [file join $dir op.spice] [format {* op: sized M1 at its typ bias
.include corner.spice
.option klu
Xm1 g g s 0 sky130_fd_pr__nfet_g5v0d10v5 W=7.5 L=0.5 m=%d
Vg g 0 %.6f
Vs s 0 %.6f
.control
save @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] i(vg)
op
let gm = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let id = -i(vg)
echo "gm = $&gm"
echo "id = $&id"
.endc
.end
} [dict get $d nf_in] $vg $s1]
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b op.spice 2>@1} out]
    cd $here
    if {$code} {error "ngspice failed: $out"}
    if {![regexp -line {^gm = (\S+)$} $out -> gm]
        || ![regexp -line {^id = (\S+)$} $out -> id]} {
        error "no gm or id in the ngspice output"
    }
    list [dict get $m1 gm] $gm [dict get $sol i] $id
}

if {$design_ok eq "ok"} {
    if {[catch {op_gm $d $tab [file join $work op]} r]} {
        report gm_op "fail: $r"
    } else {
        lassign $r gm_tab gm_sim i_tab i_sim
        if {[within $gm_tab $gm_sim 0.10]} {
            report gm_op pass
        } else {
            report gm_op "fail: gm [format %.4g $gm_tab] S from the table,\
                [format %.4g $gm_sim] S from .op"
        }
        puts [format "note gm table %.5g S, op %.5g S; id table %.5g A, op %.5g A" \
            $gm_tab $gm_sim $i_tab $i_sim]
    }
} else {
    report gm_op "fail: no design to compare"
}

#------------------------------------------------------------ idd vs op ----
# DC netlist of the core from the parameter values, every resistor unit an
# instance of its own, at typ: supply current against the prediction
proc core_netlist {design} {
    set p [sizing::params $design]
    set n "* core: micromixer DC operating point from the parameter file\n"
    append n ".include corner.spice\n.option klu\n"
    set fet sky130_fd_pr__nfet_g5v0d10v5
    foreach {name d g s nf wf} {
        M1 X X S1 nf_in wf_n  M2 D2 X S2 nf_in wf_n  M2c TA VB3 S2c nf_in wf_n
        M3 TB VB3 S3 nf_in wf_n  Q1 IFP VLO TA nf_q wf_q  Q2 IFN VLO TA nf_q wf_q
        Q3 IFP VLO TB nf_q wf_q  Q4 IFN VLO TB nf_q wf_q  M3r VB3 VB3 S3r nf_rep wf_n
        M1r XR XR S1R nf_rep wf_n
    } {
        set wl "W=[dict get $p $wf] L=[dict get $p l_n]"
        append n "X$name $d $g $s 0 $fet $wl m=[dict get $p $nf]\n"
    }
    foreach {name a b key group} {
        R1 S1 0 r res_r  R2 S2 0 r res_r  R2c S2c D2 r res_r  R3 S3 X r res_r
        RLp VDD IFP rl res_rl  RLn VDD IFN rl res_rl
        Rbt VDD VLO rbt res_rb_top  Rbb VLO VB3 rbb res_rb_bot
        Rr3 S3r XR rrep res_rrep  Rr1 S1R 0 rrep res_rrep
    } {
        set unit [sizing::res_device [dict get $design $group]]
        set l [dict get $p ${key}_l]
        for {set i 0} {$i < [dict get $p ${key}_n]} {incr i} {
            set prev $a
            for {set j 0} {$j < [dict get $p ${key}_s]} {incr j} {
                set next [expr {$j == [dict get $p ${key}_s] - 1 ? $b : "${name}_${i}_$j"}]
                append n "X${name}_${i}_$j $prev $next 0 $unit l=$l\n"
                set prev $next
            }
        }
    }
    append n "Vdd VDD 0 3.3\n.control\nop\nlet idd = -i(vdd)\n"
    append n "echo \"idd = \$&idd\"\n.endc\n.end\n"
    return $n
}

proc op_idd {d dir} {
    file mkdir $dir
    set corner [dict create name typ process tt vdd 3.3 temp 27]
    write_text [file join $dir corner.spice] [corner_spice $corner]
    write_text [file join $dir core.spice] [core_netlist $d]
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b core.spice 2>@1} out]
    cd $here
    if {$code} {error "ngspice failed: $out"}
    if {![regexp -line {^idd = (\S+)$} $out -> idd]} {
        error "no idd in the ngspice output"
    }
    return $idd
}

if {$design_ok eq "ok"} {
    set pred [expr {1e-3 * [dict get $d pred idd_ma typ]}]
    if {[catch {op_idd $d [file join $work idd]} idd]} {
        report idd_op "fail: $idd"
    } elseif {[within $pred $idd 0.10]} {
        report idd_op pass
    } else {
        report idd_op "fail: Idd [format %.4g $pred] A predicted,\
            [format %.4g $idd] A from .op"
    }
    if {[string is double -strict $idd]} {
        puts [format "note idd predicted %.5g A, op %.5g A" $pred $idd]
    }
} else {
    report idd_op "fail: no design to compare"
}

#------------------------------------------------------------------ targets ----
foreach {name edit want} $target_cases {
    set path [file join $work $name.tcl]
    edited $targets $path $edit
    expect $name [run_sizing $path $table [file join $work out_$name]] $want
}
expect targets_missing [run_sizing [file join $work nokit_targets.tcl] \
    $table [file join $work out_missing]] "cannot read"

#-------------------------------------------------------------------- table ----
foreach {name edit want} $table_cases {
    set path [file join $work $name.tab]
    edited $table $path $edit
    expect $name [run_sizing $targets $path [file join $work out_$name]] $want
}
expect table_missing [run_sizing $targets [file join $work nokit.tab] \
    [file join $work out_table_missing]] "cannot read"

#----------------------------------------------------------------- two runs ----
set same 1
set why ""
foreach run {a b} {
    if {[catch {exec tclsh [file join $root sizing micromixer.tcl] \
            -out [file join $work run_$run]} err]} {
        set same 0
        set why "run $run failed: $err"
    }
}
if {$same} {
    foreach f {micromixer.tcl micromixer.spice} {
        set a [file join $work run_a $f]
        set b [file join $work run_b $f]
        if {![file exists $a] || [read_text $a] ne [read_text $b]} {
            set same 0
            set why "$f differs between two runs"
        }
    }
}
report two_runs_equal [expr {$same ? "pass" : "fail: $why"}]

#--------------------------------------------------------- committed params ----
# The committed copies open with a line naming the run that wrote them;
# that line is dropped and the rest is held byte for byte.
proc read_bytes {path} {
    set f [open $path rb]
    set t [read $f]
    close $f
    return $t
}

proc params_differ {fresh kept} {
    if {![file exists $fresh]} {return "no [file tail $fresh] from a fresh run"}
    set want [read_bytes $kept]
    set want [string range $want [string first \n $want]+1 end]
    set got [read_bytes $fresh]
    if {$got eq $want} {return ""}
    set n 1
    foreach a [split $got \n] b [split $want \n] {
        if {$a ne $b} break
        incr n
    }
    return "$fresh differs from $kept from line $n"
}

foreach f {micromixer.tcl micromixer.spice} {
    check params_[string range [file extension $f] 1 end] {
        params_differ [file join $work run_a $f] [file join $root tests cases sizing $f]
    }
}

check params_one_byte_more {
    set longer [file join $work longer.tcl]
    write_text $longer "[read_bytes [file join $work run_a micromixer.tcl]]\n"
    set why [params_differ $longer [file join $root tests cases sizing micromixer.tcl]]
    expr {$why eq "" ? "a copy one newline longer passed" : ""}
}

#---------------------------------------------------------- generated table ----
set fresh [file join $work gmid.tab]
if {[catch {exec tclsh [file join $root sizing gmid_run.tcl] $fresh \
        [file join $work gmid] 2>@1} err]} {
    report table_regenerated "fail: $err"
} elseif {[read_text $fresh] ne [read_text $table]} {
    report table_regenerated "fail: sizing/gmid.tab differs from a fresh run\
        of its generator"
} else {
    report table_regenerated pass
}

puts "cases $ncases"
