#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# gmid_run.tcl  Runs the gm/Id sweep at each corner, writes the table
#------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set deck   [file join $root sizing gmid_sweep.spice]
set limits [file join $root signoff micromixer.limits.toml]

set vgs_list {}
for {set i 0} {$i <= 110} {incr i} {lappend vgs_list [format %.2f [expr {0.3 + 0.02 * $i}]]}
set vsb_list {0 0.5 1.0 1.5 2.0 2.5 3.0}
set res_units {
    r1 5.73 1   r2 5.73 11
    r3 1.41 1   r4 1.41 11
    r5 0.69 1   r6 0.69 11
}
set hpo_units {
    r7 5.73 1   r8 5.73 11
}

proc die {msg} {
    puts stderr "gmid_run: $msg"
    exit 1
}

#--------------------------------------------------------------- corners ----
# [[corner]] blocks of the locked limits file: key = "text" or number
proc read_corners {path} {
    if {[catch {open $path} f]} {die "cannot read $path: $f"}
    set corners {}
    set cur {}
    set in 0
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$in} {lappend corners $cur}
            set in [expr {$line eq "\[\[corner\]\]"}]
            set cur {}
            continue
        }
        if {!$in} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+))$} $line -> k s n]} {
            die "$path: unparsed line in a corner: $line"
        }
        dict set cur $k [expr {$s ne "" ? $s : $n}]
    }
    if {$in} {lappend corners $cur}
    close $f
    if {![llength $corners]} {die "$path: no \[\[corner\]\] block"}
    foreach c $corners {
        foreach k {name process vdd temp} {
            if {![dict exists $c $k]} {die "$path: a corner has no $k"}
        }
    }
    return $corners
}

#------------------------------------------------------------ corner file ----
# The same model set that signoff writes for a corner
proc corner_spice {c} {
    global env
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set p [dict get $c process]
    set r [expr {[dict exists $c res] ? [dict get $c res] : "nom"}]
    set k [expr {[dict exists $c cap] ? [dict get $c cap] : "nom"}]
    set rc [expr {$r eq "nom" && $k eq "nom" ? "res_typical__cap_typical" \
                      : "res_${r}__cap_${k}"}]
    set out "* corner [dict get $c name]\n"
    foreach s {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 \
               process_mc_factor=1 mismatch_factor=1} {
        append out ".param $s\n"
    }
    foreach f [list continuous/parameters_fet_$p.spice \
                   continuous/parameters_res_$r.spice \
                   continuous/parameters_cap_$k.spice \
                   continuous/models_global.spice continuous/models_fet.spice \
                   continuous/models_resistors.spice \
                   continuous/models_capacitors.spice \
                   rescap/$rc.spice rescap/${rc}__lin.spice] {
        set path [file join $lib $f]
        if {![file exists $path]} {die "no model file $path"}
        append out ".include $path\n"
    }
    append out ".temp [dict get $c temp]\n"
    return $out
}

#------------------------------------------------------------------- run ----
proc run_corner {c dir} {
    global deck
    file mkdir $dir
    set f [open [file join $dir corner.spice] w]
    puts -nonewline $f [corner_spice $c]
    close $f
    file delete -force [file join $dir nfet.dat]
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck >& run.log} err]
    cd $here
    set log [file join $dir run.log]
    if {$code} {die "ngspice failed at [dict get $c name]: $err (see $log)"}
    set f [open $log]
    set text [read $f]
    close $f
    if {[regexp -nocase {\merror\M} $text]} {
        die "ngspice reported an error at [dict get $c name] (see $log)"
    }
    return $text
}

proc read_values {text name keys} {
    set out {}
    foreach k $keys {
        if {![regexp -line "^$k = (\\S+)\$" $text -> v]
            || ![string is double -strict $v]} {
            die "$name: no value '$k' in the ngspice output"
        }
        dict set out $k $v
    }
    return $out
}

proc read_sweep {path name} {
    global vgs_list vsb_list
    if {[catch {open $path} f]} {die "$name: no sweep output: $f"}
    set lines [lrange [split [string trim [read $f]] \n] 1 end]
    close $f
    set want [expr {[llength $vgs_list] * [llength $vsb_list]}]
    if {[llength $lines] != $want} {
        die "$name: sweep has [llength $lines] rows, expected $want"
    }
    return $lines
}

#------------------------------------------------------- kit mismatch ----
# Pelgrom constants of the kit's mismatch models, one device
proc kit_param {param} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous \
        models_global.spice]
    if {[catch {open $path} f]} {die "cannot read $path: $f"}
    set text [read $f]
    close $f
    if {![regexp -line "^\\+ $param = (\\S+)" $text -> v]
        || ![string is double -strict $v]} {
        die "no mismatch constant $param in $path"
    }
    return $v
}

#------------------------------------------------------------------ main ----
proc main {argv} {
    global root limits vsb_list vgs_list res_units hpo_units env
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        die "usage: tclsh sizing/gmid_run.tcl TABLE \[RUNDIR\]"
    }
    lassign $argv table rundir
    if {$rundir eq ""} {set rundir [file join $root build sizing gmid]}
    if {![info exists env(PDK_ROOT)]} {die "PDK_ROOT is not set"}

    set out {}
    lappend out "# generated by sizing/gmid_run.tcl from sizing/gmid_sweep.spice; do not edit"
    lappend out "# nfet_g5v0d10v5, one finger W = 7.5 um, L = 0.5 um, VDS = 1.0 V, values per um of width"
    lappend out "# corner NAME PROCESS VDD TEMP RES CAP"
    lappend out "# res CORNER W L OHM        xhigh_po unit at 0.1 V"
    lappend out "# hpo CORNER W L OHM        high_po unit at 0.1 V"
    lappend out "# mim CORNER W L FARAD      cap_mim_m3_1 unit at 100 MHz"
    lappend out "# match NAME VALUE          kit mismatch constant (um for devices, relative um for resistors)"
    lappend out "# nfet CORNER VSB VGS ID_UA GM_ID GM_US GMB_US GDS_US CGG_FF CSS_FF"

    foreach {name param} {
        nfet_vth0 sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5
        xhigh_po  sw_mm_sky130_fd_pr__res_xhigh_po
        high_po   sw_mm_sky130_fd_pr__res_high_po
        po_head   sw_mm_sky130_fd_pr__res_generic_po_head
    } {
        lappend out [format "match %s %s" $name [kit_param $param]]
    }

    foreach c [read_corners $limits] {
        set name [dict get $c name]
        set text [run_corner $c [file join $rundir $name]]
        set r [expr {[dict exists $c res] ? [dict get $c res] : "nom"}]
        set k [expr {[dict exists $c cap] ? [dict get $c cap] : "nom"}]
        lappend out [format "corner %s %s %s %s %s %s" $name [dict get $c process] \
            [dict get $c vdd] [dict get $c temp] $r $k]

        set vals [read_values $text $name {r1 r2 r3 r4 r5 r6 r7 r8 c1 c2}]
        foreach {key w l} $res_units {
            lappend out [format "res %s %s %s %.6g" $name $w $l [dict get $vals $key]]
        }
        foreach {key w l} $hpo_units {
            lappend out [format "hpo %s %s %s %.6g" $name $w $l [dict get $vals $key]]
        }
        lappend out [format "mim %s 30 30 %.6g" $name [dict get $vals c1]]
        lappend out [format "mim %s 10 10 %.6g" $name [dict get $vals c2]]

        set lines [read_sweep [file join $rundir $name nfet.dat] $name]
        set i 0
        foreach vsb $vsb_list {
            foreach vgs $vgs_list {
                set row [lindex $lines $i]
                incr i
                if {[llength $row] != 7} {die "$name: garbled sweep row: $row"}
                lassign $row vg id gm gmb gds cgg css
                if {abs($vg - $vgs) > 1e-6} {die "$name: sweep row at $vg, expected $vgs"}
                set w 7.5
                set idum [expr {1e6 * $id / $w}]
                set gmid [expr {$id > 0 ? $gm / $id : 0}]
                lappend out [format "nfet %s %.1f %.2f %.6g %.6g %.6g %.6g %.6g %.6g %.6g" \
                    $name $vsb $vgs $idum $gmid [expr {1e6 * $gm / $w}] \
                    [expr {1e6 * $gmb / $w}] [expr {1e6 * $gds / $w}] \
                    [expr {1e15 * $cgg / $w}] [expr {1e15 * $css / $w}]]
            }
        }
    }

    file mkdir [file dirname [file normalize $table]]
    set f [open $table w]
    puts $f [join $out \n]
    close $f
    puts "gmid_run: wrote $table"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
