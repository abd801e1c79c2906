#------------------------------------------------------------------------------
# compare.tcl  Sizing-against-schematic comparison tests
#------------------------------------------------------------------------------

set root [pwd]
set prefix compare
source [file join $root tests lib.tcl]
source [file join $root sizing compare.tcl]
source [file join $root tests cases compare.tcl]
set work [file join $root build tests compare]
file delete -force $work
file mkdir $work

# Run logs of one case under dir
proc write_logs {dir zin idds {garble ""}} {
    foreach c {typ ss_3v0_85c ff_3v6_m40c} idd $idds {
        file mkdir [file join $dir $c]
        set f [open [file join $dir $c run.log] w]
        puts $f "idd_ma = [expr {$garble eq $c ? {x4.0} : $idd}]"
        if {$c eq "typ"} {puts $f "zin_re_ohm = $zin"}
        close $f
    }
}

proc verdict {targets pred dir} {
    if {[catch {compare::check $targets $pred $dir} r]} {return [list error $r]}
    lassign $r ok lines
    return [list [expr {$ok ? "pass" : "fail"}] [join $lines \n]]
}

set targets [dict create rs_ohm $rs]
foreach {name figs want text} $compare_cases {
    set dir [file join $work $name]
    write_logs $dir [lindex $figs 0] [lrange $figs 1 3]
    lassign [verdict $targets $pred $dir] got out
    if {$got ne $want} {
        report $name "fail: gave $got, expected $want: $out"
    } elseif {$text ne "" && [string first $text $out] < 0} {
        report $name "fail: the output lacks '$text': $out"
    } else {
        report $name pass
    }
}

# inputs that must fail
set dir [file join $work missing_ff]
write_logs $dir 50 {4.0 3.0 5.0}
file delete -force [file join $dir ff_3v6_m40c]
foreach {name args text} [list \
    missing_log [list $targets $pred $dir] "no simulation log" \
    garbled_log [list $targets $pred [file join $work garbled]] "not a number" \
    no_prediction [list $targets [dict remove $pred pred_idd_ma_ss_3v0_85c] \
        [file join $work all_inside]] "has no 'pred_idd_ma_ss_3v0_85c'" \
] {
    if {$name eq "garbled_log"} {
        write_logs [file join $work garbled] 50 {4.0 3.0 5.0} ss_3v0_85c
    }
    lassign [verdict {*}$args] got out
    if {$got eq "error" && [string first $text $out] >= 0} {
        report $name pass
    } else {
        report $name "fail: gave $got: $out"
    }
}
if {[catch {sizing::read_sets [file join $work nokit.tcl] predictions} err]
    && [string first "no predictions file" $err] >= 0} {
    report missing_predictions pass
} else {
    report missing_predictions "fail: a missing file gave '$err'"
}

#-------------------------------------------------------------------- tails ----
# 40 samples alternating +a and -a have mean 0 and sigma a sqrt(40/39)
proc write_samples {dir n total {garble -1}} {
    set a [expr {$total / 2.0 / sqrt($n / ($n - 1.0))}]
    for {set k 1} {$k <= $n} {incr k} {
        file mkdir [file join $dir typ_sample_$k]
        set f [open [file join $dir typ_sample_$k run.log] w]
        set v [expr {$k % 2 ? $a : -$a}]
        puts $f "di_ua = [expr {$k == $garble ? {1.0e} : $v}]"
        close $f
    }
}

set tpred [dict create pred_di_ua $pred_di]
foreach {name total want} $tail_cases {
    set dir [file join $work $name]
    write_samples $dir 40 $total
    if {[catch {compare::check_tails $tpred $dir} r]} {
        report $name "fail: $r"
        continue
    }
    lassign $r ok lines
    set got [expr {$ok ? "pass" : "fail"}]
    report $name [expr {$got eq $want ? "pass" : "fail: gave $got: $lines"}]
}
foreach {name n garble text} {
    tails_too_few   29  -1 "fewer than 30"
    tails_garbled   40   7 "not a number"
} {
    set dir [file join $work $name]
    write_samples $dir $n 17.25 $garble
    if {[catch {compare::check_tails $tpred $dir} err] && [string first $text $err] >= 0} {
        report $name pass
    } else {
        report $name "fail: gave '$err'"
    }
}

#----------------------------------------------------------------------- lo ----
proc write_lo {dir gp gn {garble 0}} {
    file mkdir [file join $dir typ]
    set f [open [file join $dir typ run.log] w]
    puts $f "lo_gp_v = [expr {$garble ? {0.4.1} : $gp}]"
    puts $f "lo_gn_v = $gn"
    close $f
}

set lpred [dict create pred_lo_gate_v $pred_lo]
foreach {name figs want text} $lo_cases {
    set dir [file join $work $name]
    write_lo $dir {*}$figs
    if {[catch {compare::check_lo $lpred $dir} r]} {
        report $name "fail: $r"
        continue
    }
    lassign $r ok lines
    set got [expr {$ok ? "pass" : "fail"}]
    if {$got ne $want} {
        report $name "fail: gave $got, expected $want: $lines"
    } elseif {$text ne "" && [string first $text [join $lines]] < 0} {
        report $name "fail: the output lacks '$text': $lines"
    } else {
        report $name pass
    }
}
foreach {name garble text} {
    lo_garbled  1 "not a number"
    lo_missing  0 "no simulation log"
} {
    set dir [file join $work $name]
    if {$name eq "lo_garbled"} {write_lo $dir 0.4 0.4 $garble}
    if {[catch {compare::check_lo $lpred $dir} err] && [string first $text $err] >= 0} {
        report $name pass
    } else {
        report $name "fail: gave '$err'"
    }
}
if {[catch {compare::check_lo [dict create] [file join $work lo_inside]} err]
    && [string first "pred_lo_gate_v" $err] >= 0} {
    report lo_no_prediction pass
} else {
    report lo_no_prediction "fail: gave '$err'"
}

#------------------------------------------------------------- case helpers ----
# Case from a check's result {ok lines}: its verdict against want, and
# text, where given, found in its lines
proc judge {name r want {text ""}} {
    lassign $r ok lines
    set got [expr {$ok ? "pass" : "fail"}]
    if {$got ne $want} {
        report $name "fail: gave $got, expected $want: $lines"
    } elseif {$text ne "" && [string first $text [join $lines]] < 0} {
        report $name "fail: the output lacks '$text': $lines"
    } else {
        report $name pass
    }
}


#------------------------------------------------------------------ lopass ----
proc write_passive {dir figs {garble ""}} {
    foreach c {typ ss_3v0_85c ff_3v6_m40c} pair $figs {
        file mkdir [file join $dir $c]
        set f [open [file join $dir $c run.log] w]
        lassign $pair cm dm
        puts $f "lo_cm_re_min_ohm = [expr {$garble eq $c ? {3x.1} : $cm}]"
        puts $f "lo_dm_re_min_ohm = $dm"
        close $f
    }
}

foreach {name figs want text} $passive_cases {
    set dir [file join $work $name]
    write_passive $dir $figs
    if {[catch {compare::check_passive $dir} r]} {
        report $name "fail: $r"
        continue
    }
    judge $name $r $want $text
}
set dir [file join $work pass_garbled]
write_passive $dir {{38.2 87.2} {33.2 95.1} {37.8 76.9}} ss_3v0_85c
must_fail pass_garbled "not a number" {compare::check_passive $dir}
set dir [file join $work pass_missing]
write_passive $dir {{38.2 87.2} {33.2 95.1} {37.8 76.9}}
file delete -force [file join $dir typ]
must_fail pass_missing "no simulation log" {compare::check_passive $dir}

#--------------------------------------------------------- gain, feedthru ----
# A one-figure typ run log
proc write_typ {dir figure value} {
    file mkdir [file join $dir typ]
    write_text [file join $dir typ run.log] "$figure = $value\n"
}
set gpred [dict create pred_gain_db_typ $gain_pred]
set fpred [dict create pred_lo_if_nom_db_typ $ft_pred pred_lo_if_mc_db $ft_mc_pred]
foreach {check figure pred cases tag} [list \
    check_gain     gain_db  $gpred $gain_cases     gain \
    check_feedthru lo_if_db $fpred $feedthru_cases ft \
] {
    foreach {name value want} $cases {
        set dir [file join $work $name]
        write_typ $dir $figure $value
        if {[catch {compare::$check $pred $dir} r]} {
            report $name "fail: $r"
            continue
        }
        judge $name $r $want
    }
    foreach {case value text} {
        garbled  1.2.3  "not a number"
        nan      nan    "not a number"
        missing  ""     "no simulation log"
    } {
        set dir [file join $work ${tag}_$case]
        if {$value ne ""} {write_typ $dir $figure $value}
        must_fail ${tag}_$case $text {compare::$check $pred $dir}
    }
}

# 30 samples, all at -45 dB but sample k at value
proc write_ft_mc {dir n k value {base -45.0}} {
    for {set i 1} {$i <= $n} {incr i} {
        file mkdir [file join $dir typ_sample_$i]
        set v [if {$i == $k} {set value} {set base}]
        write_text [file join $dir typ_sample_$i run.log] "lo_if_db = $v\n"
    }
}
foreach {name k value want} $feedthru_mc_cases {
    set dir [file join $work $name]
    write_ft_mc $dir 30 $k $value [expr {$k ? -45.0 : $value}]
    if {[catch {compare::check_feedthru_mc $fpred $dir} r]} {
        report $name "fail: $r"
        continue
    }
    judge $name $r $want
}
set dir [file join $work ftmc_too_few]
write_ft_mc $dir 29 1 -40.0
must_fail ftmc_too_few "fewer than 30" {compare::check_feedthru_mc $fpred $dir}
set dir [file join $work ftmc_garbled]
write_ft_mc $dir 30 7 nan
must_fail ftmc_garbled "not a number" {compare::check_feedthru_mc $fpred $dir}

puts "cases $ncases"
