#------------------------------------------------------------------------------
# lopass.tcl  Method checks of the LO port impedance bench
#------------------------------------------------------------------------------

set root [pwd]
set prefix lopass
source [file join $root tests lib.tcl]
set cases [file join $root tests cases lopass]
set work [file join $root build tests lopass]
set bench [file join $root build benches lopass.spice]
file delete -force $work
file mkdir $work

need_benches lopass $work

proc lopass_run {model} {
    global bench work cases
    set name [file rootname $model]
    set deck [file join $work $name.spice]
    copy_bench $bench [file join $cases $model] $deck
    set log [file join $work $name.log]
    run_deck $deck $log
    return [read_figures $log {lo_cm_re_min_ohm lo_dm_re_min_ohm}]
}

#----------------------------------------------------------- hand figures ----
# known_load.spice and negative_load.spice give each figure in ohm
foreach {model cm dm} {
    known_load.spice      100.0   50.0
    negative_load.spice   -40.0  -66.667
} {
    set name [file rootname $model]
    if {[catch {lopass_run $model} r]} {
        report $name "fail: $r"
        continue
    }
    set why {}
    foreach {figure hand} [list lo_cm_re_min_ohm $cm lo_dm_re_min_ohm $dm] {
        set read [dict get $r $figure]
        if {abs($read - $hand) > 0.01} {
            lappend why "$figure reads $read ohm against $hand ohm by hand"
        }
    }
    report $name [expr {[llength $why] ? "fail: [join $why {, }]" : "pass"}]
}

#--------------------------------------------------- inputs that must fail ----
foreach {name script text} {
    missing_model  {lopass_run nokit_load.spice}                        "ngspice exit"
    missing_log    {read_figures [file join $work nokit.log] {lo_cm_re_min_ohm}}  "no simulation log"
} {
    if {[catch $script err] && [string first $text $err] >= 0} {
        report $name pass
    } else {
        report $name "fail: gave '$err'"
    }
}

puts "cases $ncases"
