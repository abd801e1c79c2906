#------------------------------------------------------------------------------
# wiring.tcl  Bench allowance switch against the run's netlist header
#------------------------------------------------------------------------------

set root [pwd]
set prefix wiring
source [file join $root tests lib.tcl]
set cases [file join $root tests cases wiring]
set work [file join $root build tests wiring]
file delete -force $work
file mkdir $work

# Run folder with cells.spice from a case (none for "-"), the switch deck
# run in it
proc switch_run {name cells} {
    global root cases work
    set dir [file join $work $name]
    file mkdir $dir
    if {$cells ne "-"} {
        file copy -force [file join $cases $cells] [file join $dir cells.spice]
    }
    set deck [string map [list ROOT $root] [read_text [file join $cases switch.spice]]]
    write_text [file join $dir run.sp] $deck
    set log [file join $dir run.log]
    run_deck run.sp $log $dir
    read_figures $log {wiring c_pf}
}

#---------------------------------------------------------------- headers ----
# The allowance is counted on the schematic and dropped on a layout
foreach {name cells wiring c_pf} {
    schematic  schematic.spice  1  1.0
    extracted  extracted.spice  0  0.0
} {
    check $name {
        set f [switch_run $name $cells]
        if {[dict get $f wiring] != $wiring || abs([dict get $f c_pf] - $c_pf) > 1e-4} {
            set why "wiring [dict get $f wiring], [dict get $f c_pf] pF; expected $wiring, $c_pf pF"
        } else {
            set why ""
        }
        set why
    }
}

# A header that names no micromixer netlist, or no netlist, stops the run
foreach {name cells} {
    garbled  garbled.spice
    missing  -
} {
    must_fail $name "ngspice exit 1" {switch_run $name $cells}
}

puts "cases $ncases"
