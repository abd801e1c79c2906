#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# compare.tcl  Sizing predictions against the simulated schematic
#------------------------------------------------------------------------------
# The input resistance at 1.1 GHz is held to the targets' source resistance
# itself, never to a figure worked out again from the parameter file.

namespace eval compare {
    variable zin_tol 0.20
    variable idd_tol 0.20
    variable tail_factor 2.0
    variable min_samples 30
    variable lo_tol 0.10
    variable gain_tol_db 1.5
    variable lo_if_tol_db 6.0
    variable corners {typ ss_3v0_85c ff_3v6_m40c}
}
namespace eval sizing {}
source [file join [file dirname [file normalize [info script]]] lib sets.tcl]

# Figures a bench printed as "name = number" in one run log
proc compare::read_log {path} {
    if {![file readable $path]} {error "no simulation log '$path'"}
    set f [open $path]
    set text [read $f]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} {
            # Tcl reads nan and inf as doubles, which would pass any limit
            if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} {
                error "$path: '$k' reads '$v', not a number"
            }
            dict set out $k $v
        }
    }
    return $out
}

proc compare::need {dict key where} {
    if {![dict exists $dict $key]} {error "$where has no '$key'"}
    set v [dict get $dict $key]
    if {![string is double -strict $v]} {error "$where: '$key' is '$v'"}
    return $v
}

# Verdict lines and a pass flag
proc compare::check {targets pred simdir} {
    variable zin_tol
    variable idd_tol
    variable corners
    set out {}
    set ok 1
    set rs [need $targets rs_ohm "targets"]
    set typ [read_log [file join $simdir typ run.log]]
    set zre [need $typ zin_re_ohm "the typ run"]
    set err [expr {($zre - $rs) / $rs}]
    set line [format "Re(Zin) at 1.1 GHz %.2f ohm against the %.0f ohm\
        target, %+.1f %% (limit %.0f %%)" $zre $rs [expr {100 * $err}] \
        [expr {100 * $zin_tol}]]
    if {abs($err) > $zin_tol} {
        lappend out "zin FAIL: $line"
        set ok 0
    } else {
        lappend out "zin pass: $line"
    }
    foreach c $corners {
        set sim [need [read_log [file join $simdir $c run.log]] idd_ma "the $c run"]
        set want [need $pred pred_idd_ma_$c "the predictions"]
        set err [expr {($sim - $want) / $want}]
        set line [format "Idd at %s %.3f mA against %.3f mA predicted, %+.1f %%\
            (limit %.0f %%)" $c $sim $want [expr {100 * $err}] \
            [expr {100 * $idd_tol}]]
        if {abs($err) > $idd_tol} {
            lappend out "idd FAIL: $line"
            set ok 0
        } else {
            lappend out "idd pass: $line"
        }
    }
    return [list $ok $out]
}

# Tail imbalance of the mismatch samples (logs SAMPLEDIR/*_sample_*/run.log)
# against the prediction: mean plus 2 sigma within a factor of 2
proc compare::check_tails {pred sampledir} {
    variable tail_factor
    variable min_samples
    set logs [lsort [glob -nocomplain -directory $sampledir *_sample_*/run.log]]
    if {[llength $logs] < $min_samples} {
        error "[llength $logs] mismatch samples in '$sampledir', fewer than\
            $min_samples"
    }
    set vals {}
    foreach l $logs {lappend vals [need [read_log $l] di_ua $l]}
    set n [llength $vals]
    set mean [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
    set ss 0.0
    foreach v $vals {set ss [expr {$ss + ($v - $mean) ** 2}]}
    set sigma [expr {sqrt($ss / ($n - 1))}]
    set sim [expr {abs($mean) + 2 * $sigma}]
    set want [need $pred pred_di_ua "the predictions"]
    set ratio [expr {$want > 0 ? $sim / $want : 1e9}]
    set line [format "tail imbalance %.2f uA (mean %.2f, sigma %.2f over %d\
        samples) against %.2f uA predicted, ratio %.2f (limit %.0fx)" \
        $sim $mean $sigma $n $want $ratio $tail_factor]
    if {$ratio > $tail_factor || $ratio < 1.0 / $tail_factor} {
        return [list 0 [list "tails FAIL: $line"]]
    }
    return [list 1 [list "tails pass: $line"]]
}

# Gate swing a side from the balun model's .ac at typ (LODIR/typ/run.log)
# against the prediction; the side farther off decides
proc compare::check_lo {pred lodir} {
    variable lo_tol
    set log [read_log [file join $lodir typ run.log]]
    set want [need $pred pred_lo_gate_v "the predictions"]
    set worst ""
    foreach side {lo_gp_v lo_gn_v} {
        set sim [need $log $side "the typ LO run"]
        set err [expr {($sim - $want) / $want}]
        if {$worst eq "" || abs($err) > abs([lindex $worst 2])} {
            set worst [list $side $sim $err]
        }
    }
    lassign $worst side sim err
    set line [format "LO gate swing %s %.4f V at typ against %.4f V\
        predicted, %+.1f %% (limit %.0f %%)" $side $sim $want \
        [expr {100 * $err}] [expr {100 * $lo_tol}]]
    if {abs($err) > $lo_tol} {
        return [list 0 [list "lo FAIL: $line"]]
    }
    return [list 1 [list "lo pass: $line"]]
}

# Least real part of the LO pins' impedance in each mode at every corner
# (PASSDIR/CORNER/run.log): the block is passive at the LO port only where
# both stay above 0 ohm
proc compare::check_passive {passdir} {
    variable corners
    set least ""
    foreach c $corners {
        set log [read_log [file join $passdir $c run.log]]
        foreach mode {cm dm} {
            set re [need $log lo_${mode}_re_min_ohm "the $c LO port run"]
            if {$least eq "" || $re < [lindex $least 0]} {
                set least [list $re $mode $c]
            }
        }
    }
    lassign $least re mode c
    set line [format "LO port least Re(Z) %.2f ohm (%s mode at %s), limit\
        above 0 ohm" $re $mode $c]
    if {$re <= 0} {
        return [list 0 [list "lopass FAIL: $line"]]
    }
    return [list 1 [list "lopass pass: $line"]]
}

# A figure at typ (DIR/typ/run.log) against its prediction, in dB
proc compare::at_typ {tag label pred dir figure key tol} {
    set sim [need [read_log [file join $dir typ run.log]] $figure \
        "the typ $tag run"]
    set want [need $pred $key "the predictions"]
    set err [expr {$sim - $want}]
    set line [format "%s %.2f dB at typ against %.2f dB predicted, %+.2f dB\
        (limit %.1f dB)" $label $sim $want $err $tol]
    if {abs($err) > $tol} {
        return [list 0 [list "$tag FAIL: $line"]]
    }
    return [list 1 [list "$tag pass: $line"]]
}

proc compare::check_gain {pred convdir} {
    variable gain_tol_db
    at_typ gain "conversion gain" $pred $convdir gain_db pred_gain_db_typ $gain_tol_db
}

proc compare::check_feedthru {pred ftdir} {
    variable lo_if_tol_db
    at_typ feedthru "LO feedthrough" $pred $ftdir lo_if_db pred_lo_if_nom_db_typ \
        $lo_if_tol_db
}

# Worst of the Monte Carlo feedthrough samples (DIR/typ_sample_N/run.log)
# against the predicted worst of 30
proc compare::check_feedthru_mc {pred dir} {
    variable lo_if_tol_db
    variable min_samples
    set logs [glob -nocomplain -directory $dir typ_sample_*/run.log]
    if {[llength $logs] < $min_samples} {
        error "[llength $logs] feedthrough samples in '$dir', fewer than $min_samples"
    }
    set worst ""
    foreach log $logs {
        set v [need [read_log $log] lo_if_db $log]
        if {$worst eq "" || $v > [lindex $worst 0]} {
            set worst [list $v [file tail [file dirname $log]]]
        }
    }
    lassign $worst sim where
    set want [need $pred pred_lo_if_mc_db "the predictions"]
    set err [expr {$sim - $want}]
    set line [format "LO feedthrough worst of %d samples %.2f dB (%s) against\
        %.2f dB predicted, %+.2f dB (limit %.0f dB)" [llength $logs] $sim $where \
        $want $err $lo_if_tol_db]
    if {abs($err) > $lo_if_tol_db} {
        return [list 0 [list "feedthru_mc FAIL: $line"]]
    }
    return [list 1 [list "feedthru_mc pass: $line"]]
}

proc compare::main {argv} {
    if {[lindex $argv 0] eq "-mc"} {
        if {[llength $argv] != 3} {
            error "usage: compare.tcl -mc PREDICTIONS SAMPLEDIR"
        }
        lassign $argv - ppath dir
        lassign [check_feedthru_mc [sizing::read_sets $ppath predictions] $dir] ok lines
        foreach l $lines {puts "compare $l"}
        puts "compare: [expr {$ok ? {pass} : {FAIL}}]"
        return $ok
    }
    if {[llength $argv] != 8} {
        error "usage: compare.tcl TARGETS PREDICTIONS SIMDIR SAMPLEDIR LODIR\
            PASSDIR CONVDIR FTDIR"
    }
    lassign $argv tpath ppath simdir sampledir lodir passdir convdir ftdir
    set targets [sizing::read_sets $tpath targets]
    set pred [sizing::read_sets $ppath predictions]
    lassign [check $targets $pred $simdir] ok lines
    lassign [check_tails $pred $sampledir] ok2 lines2
    lassign [check_lo $pred $lodir] ok3 lines3
    lassign [check_passive $passdir] ok4 lines4
    lassign [check_gain $pred $convdir] ok5 lines5
    lassign [check_feedthru $pred $ftdir] ok6 lines6
    set ok [expr {$ok && $ok2 && $ok3 && $ok4 && $ok5 && $ok6}]
    lappend lines {*}$lines2 {*}$lines3 {*}$lines4 {*}$lines5 {*}$lines6
    foreach l $lines {puts "compare $l"}
    puts "compare: [expr {$ok ? {pass} : {FAIL}}]"
    return $ok
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} ok]} {
        puts "compare: FAIL: $ok"
        exit 1
    }
    exit [expr {!$ok}]
}
