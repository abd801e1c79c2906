#------------------------------------------------------------------------------
# groups.tcl  Layout groups against the primitives' parameter checks
#------------------------------------------------------------------------------

set root [pwd]
set prefix groups
source [file join $root tests lib.tcl]
source [file join $root sizing micromixer.tcl]
source [file join $root sizing drawable.tcl]
source [file join $root tests cases groups.tcl]

set base [file join $root tests cases sizing micromixer.tcl]
set work [file join $root build tests groups]
file delete -force $work
file mkdir $work

# Exit status and output of the check on a parameter file
proc drawable {path} {
    set code [catch {exec tclsh [file join $::root sizing drawable.tcl] $path 2>@1} out opts]
    if {!$code} {return [list 0 $out]}
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS"} {error "tclsh did not run: $out"}
    list [lindex $ec 2] $out
}

# The base file with one variable set anew, dropped, or a line added
proc spoiled {name edit} {
    set out [file join $::work $name.tcl]
    lassign $edit op arg
    set kept {}
    set done 0
    foreach line [split [read_text $::base] \n] {
        if {$op eq "-" && [regexp "^set $arg\\s" $line]} {set done 1; continue}
        if {$op ni {- +} && [regexp "^set $op\\s" $line]} {
            set line [list set $op $arg]
            set done 1
        }
        lappend kept $line
    }
    if {$op eq "+"} {lappend kept $arg; set done 1}
    if {!$done} {error "no line 'set $op' in $::base"}
    write_text $out [join $kept \n]
    return $out
}

# A case from a file: "ok" passes with exit 0, any other text must stop the
# check with exit 1 and a message holding it
proc expect_file {name path want} {
    if {[catch {drawable $path} r]} {
        report $name "fail: $r"
        return
    }
    lassign $r status out
    if {$want eq "ok"} {
        if {$status == 0 && [string match "*every group passes*" $out]} {
            report $name pass
        } else {
            report $name "fail: exit $status: $out"
        }
    } elseif {$status != 1} {
        report $name "fail: exit $status, expected 1 with '$want': $out"
    } elseif {[string first $want $out] < 0} {
        report $name "fail: the message '$out' lacks '$want'"
    } else {
        report $name pass
    }
}

#------------------------------------------------------------- drawn quad ----
foreach {name w wf want} $drawn_cases {
    check $name {
        set got [sizing::quad_drawn $w $wf]
        lassign $got n wd
        set drawn [expr {$n * $wd}]
        if {$n != [lindex $want 0] || abs($wd - [lindex $want 1]) > 1e-9} {
            return "got $got, expected $want"
        }
        if {$drawn < $w - 1e-9 || $drawn > 1.01 * $w} {
            return "drawn width $drawn um against $w um"
        }
    }
}

#------------------------------------------------------------------ quad ----
foreach {name n wf want} $quad_cases {
    set entry [list gilbert_quad 1 [sizing::quad_group $n $wf 0.5]]
    expect_file $name [spoiled $name [list group_quad $entry]] $want
}

#---------------------------------------------------------------- groups ----
expect_file committed $base ok
check committed_lists_every_group {
    lassign [drawable $base] status out
    set p [sizing::read_sets $base parameter]
    set missing {}
    foreach name [concat [dict get $p groups] [dict keys [dict get $p groups_waiting]]] {
        if {![regexp -line "^$name\\s" $out]} {lappend missing $name}
    }
    if {[llength $missing]} {return "output lacks [join $missing {, }]"}
}
foreach {name group entry want} $group_cases {
    expect_file $name [spoiled $name [list group_$group $entry]] $want
}

#------------------------------------------------------------------ files ----
expect_file file_missing [file join $work nokit_params.tcl] "no parameter file"
foreach {name edit want} $file_cases {
    expect_file $name [spoiled $name $edit] $want
}

puts "cases $ncases"
