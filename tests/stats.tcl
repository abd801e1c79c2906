#------------------------------------------------------------------------------
# stats.tcl  Monte Carlo statistics tests of the datasheet
#------------------------------------------------------------------------------
# The values.csv and report.json files under tests/cases/stats were written
# here, in the formats of signoff's spec/values.csv and report.json. CSV and
# JSON hold no comments, so their figures are worked out below.

set root [pwd]
set prefix stats
source [file join $root tests lib.tcl]
source [file join $root datasheet stats.tcl]
set cases [file join $root tests cases stats]
set limits [file join $root signoff micromixer.limits.toml]
set script [file join $root datasheet stats.tcl]
set work [file join $root build tests stats]
file delete -force $work
file mkdir $work

#----------------------------------------------------------------- helpers ----

proc case {name} {
    global cases
    file join $cases $name
}

# Exit status and output of one command-line run
proc stats_run {values report {limits ""} {script ""}} {
    if {$limits eq ""} {set limits $::limits}
    if {$script eq ""} {set script $::script}
    set code [catch {exec tclsh $script -values $values -report $report \
        -limits $limits 2>@1} out opts]
    if {!$code} {return [list 0 $out]}
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS"} {error "tclsh did not run: $out"}
    regsub {\nchild process exited abnormally$} $out "" out
    return [list [lindex $ec 2] $out]
}

# Statistics of the one sampled row of a values file
proc summary_of {values} {
    global limits
    set specs [stats::read_limits $limits]
    set groups [stats::sampled [stats::read_values $values] $specs $values]
    if {[dict size $groups] != 1} {error "$values holds [dict size $groups] sampled rows"}
    set key [lindex [dict keys $groups] 0]
    set spec [dict get $specs [lindex $key 0]]
    stats::summary [dict get $groups $key] [stats::sense $spec]
}

# Reasons a summary is off its hand figures, to 1e-6
proc off_hand {summary hand} {
    set why {}
    dict for {name want} $hand {
        set got [dict get $summary $name]
        if {[string is double -strict $want]} {
            if {abs($got - $want) > 1e-6} {lappend why "$name $got, by hand $want"}
        } elseif {$got ne $want} {
            lappend why "$name '$got', by hand '$want'"
        }
    }
    join $why ", "
}

# Case of a run that must exit 0 and print want in its stats line
proc must_agree {name values report {want agrees}} {
    check $name {
        lassign [stats_run [case $values] [case $report]] status out
        set lines [split $out \n]
        if {$status != 0} {return "exit $status: $out"}
        if {[lindex $lines end] ne "stats: pass"} {return "no 'stats: pass': $out"}
        if {[string first $want [lindex $lines 0]] < 0} {return "no '$want': $out"}
    }
}

# Case of a run that must exit non-zero with one line starting "stats: "
# and holding text
proc must_stop {name values report text {limits ""}} {
    check $name {
        lassign [stats_run $values $report $limits] status out
        if {$status == 0} {return "exit 0: $out"}
        if {[llength [split $out \n]] != 1 || ![string match "stats: *" $out]} {
            return "not one 'stats: ' line: $out"
        }
        if {[string first $text $out] < 0} {return "no '$text': $out"}
    }
}

#------------------------------------------------------------------ max row ----
# lo_if_ft_mc_db has a max limit, so its worst sample is the greatest.
# Both files hold -36, -39, -37, -40 and -38 dB, in the two orders, so the
# greatest comes first in one and last in the other. The line in the middle
# (-37 dB) is never the median.
#   median   -38 dB, the middle of -40 -39 -38 -37 -36
#   mean     -38 dB
#   squares  4 + 1 + 1 + 4 + 0 = 10
#   sigma    sqrt(10 / 4) = 1.581139 dB
set max_hand {samples 5 median -38 sigma 1.5811388 least -40 greatest -36
    worst -36}

#------------------------------------------------------------------ min row ----
# iip2_dbm has a min limit, so its worst sample is the least. Both files
# hold 22, 31, 24 and 27 dBm, in the two orders. The two middle lines
# (mean 27.5) are never the median.
#   median   (24 + 27) / 2 = 25.5 dBm
#   mean     26 dBm
#   squares  16 + 25 + 4 + 1 = 46
#   sigma    sqrt(46 / 3) = 3.915780 dBm
set min_hand {samples 4 median 25.5 sigma 3.9157800 least 22 greatest 31
    worst 22}

# both rows, each in both orders
foreach {name hand report where} [list \
    max_order_a $max_hand max_report.json {typ sample 1} \
    max_order_b $max_hand max_report.json {typ sample 5} \
    min_order_a $min_hand min_report.json {typ sample 1} \
    min_order_b $min_hand min_report.json {typ sample 4} \
] {
    check $name {
        off_hand [summary_of [case $name.csv]] [dict merge $hand [list where $where]]
    }
    must_agree ${name}_cli $name.csv $report
}

#---------------------------------------------------------------- at -35 dB ----
# Worst samples of -34.99 dB (just past the limit) and -35.01 dB (just
# inside). Four digits of -34.99 reach -34.994 but not -34.996.
must_agree edge_past   edge_past.csv   edge_past.json
must_agree edge_inside edge_inside.csv edge_inside.json
must_agree digit_inside edge_past.csv  digit_inside.json
check edge_crossed {
    lassign [stats_run [case edge_past.csv] [case edge_inside.json]] status out
    if {$status == 0 || [string first disagrees $out] < 0} {
        return "exit $status without 'disagrees': $out"
    }
}
check digit_past {
    lassign [stats_run [case edge_past.csv] [case digit_past.json]] status out
    if {$status == 0 || [string first disagrees $out] < 0} {
        return "exit $status without 'disagrees': $out"
    }
}

# Layout samples answer to spec.lo_if_ft_mc_db, whose -36.8843 dB the
# report's schematic figure does not share.
must_agree layout layout.csv layout_report.json "lo_if_ft_mc_db layout"

#------------------------------------------------------------------- fault ----
# 30 feedthrough samples, sample 17 at -34 dB (1 dB past the limit) and
# the least at -42.5518 dB (sample 4). The report names -34 dB.
must_agree fault_case fault_values.csv fault_report.json \
    "worst -34.00 (typ sample 17)"

check fault_patched {
    set copy [file join $work fault]
    file mkdir [file join $copy datasheet]
    file copy $script [file join $copy datasheet]
    exec patch -s -p1 -d $copy \
        -i [file join $root tests faults mc_best_not_worst.patch]
    lassign [stats_run [case fault_values.csv] [case fault_report.json] "" \
        [file join $copy datasheet stats.tcl]] status out
    if {$status == 0 || [string first disagrees $out] < 0} {
        return "patched, exit $status without 'disagrees': $out"
    }
}

#--------------------------------------------------- inputs that must fail ----
must_stop missing_values [case nokit.csv] [case max_report.json] \
    "no values file"
must_stop missing_report [case max_order_a.csv] [case nokit.json] \
    "no report file"
must_stop missing_limits [case max_order_a.csv] [case max_report.json] \
    "no limits file" [case nokit.toml]
must_stop garbled_line [case garbled.csv] [case max_report.json] \
    "line 3 is not parsed"
must_stop non_numeric [case non_numeric.csv] [case max_report.json] \
    "'-36.0dB' of lo_if_ft_mc_db is not a number"
must_stop no_figure [case max_order_a.csv] [case no_figure.json] \
    "has no figure spec.lo_if_ft_mc_db.schematic"
must_stop unknown_row [case unknown_row.csv] [case max_report.json] \
    "row lo_if_ft_mc_dbm is not in the limits file"
must_stop too_few [case too_few.csv] [case max_report.json] \
    "fewer than 2"
must_stop not_sampled [case fault_values.csv] [case fault_report.json] \
    "has samples in the values file but no samples" [case nosamples.toml]

check no_option {
    set code [catch {exec tclsh $script -values [case max_order_a.csv] \
        -report [case max_report.json] 2>@1} out]
    if {!$code || ![string match "stats: no -limits*" $out]} {
        return "without -limits: $out"
    }
}

puts "cases $ncases"
