#------------------------------------------------------------------------------
# netlist.tcl  The schematic netlist follows the parameter file
#------------------------------------------------------------------------------

set root [pwd]
set prefix netlist
source [file join $root tests lib.tcl]
set work [file join $root build tests netlist]
file delete -force $work
file mkdir $work

# Netlist of the schematic with a parameter file, in dir
proc netlist {params dir} {
    global env root
    file mkdir $dir [file join $dir home]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set tcl "set undo_type memory; set top_is_subckt 1; source $params"
    exec env HOME=[file join $dir home] xschem -n -s -q -x --rcfile $rc \
        --tcl $tcl -o $dir -N micromixer.spice \
        [file join $root xschem micromixer.sch] >& [file join $dir xschem.log]
    return [logical_lines [read_text [file join $dir micromixer.spice]]]
}

# xschem wraps long instance lines, and where it wraps follows their
# length, so continuation lines are joined before lines are compared
proc logical_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match "+*" $l] && [llength $out]} {
            lset out end "[lindex $out end] [string trimleft [string range $l 1 end]]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# w_cg is the common-gate device's width alone, so one line must change
if {[catch {
    exec tclsh [file join $root sizing micromixer.tcl] -out [file join $work params]
    set params [file join $work params micromixer.tcl]
    set text [read_text $params]
    if {![regexp -line {^set w_cg\s+(\S+)$} $text -> w]} {error "no w_cg in $params"}
    set other [file join $work other.tcl]
    set f [open $other w]
    puts -nonewline $f [regsub -line {^set w_cg\s+\S+$} $text "set w_cg [expr {$w + 7.5}]"]
    close $f
    set a [netlist $params [file join $work a]]
    set b [netlist $other [file join $work b]]
    set diff {}
    foreach la $a lb $b {if {$la ne $lb} {lappend diff [list $la $lb]}}
    set diff
} diff]} {
    report one_width "fail: $diff"
} elseif {[llength $diff] != 1 || ![string match "XM3 *" [lindex $diff 0 0]]} {
    report one_width "fail: [llength $diff] lines differ: $diff"
} else {
    report one_width pass
}

puts "cases $ncases"
