# Runs the primitives' parameter cases (tests/cases/primitive_params.tcl)
# inside Magic: each call must draw a new cell or fail with the expected
# message and leave the cell list as it was.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         tests/primitive_params.tcl
# Output: one line "case NAME pass" or "case NAME fail: WHY" a case, then
# "cases N". Exit 1 if the cases cannot be run at all.

proc run_case {name proc params expect} {
    set before [lsort [cellname list allcells]]
    set code [catch {cesmo::$proc $params} result]
    set after [lsort [cellname list allcells]]
    if {$expect eq "draws"} {
        if {$code} {return "fail: expected a cell, got the error: $result"}
        if {$result ni $after || $result in $before} {
            return "fail: returned '$result', which is no new cell"
        }
        return pass
    }
    if {!$code} {return "fail: expected an error, but it drew $result"}
    if {[string first $expect $result] < 0} {
        return "fail: the message '$result' lacks '$expect'"
    }
    if {$after ne $before} {
        return "fail: it failed but left cells behind:\
            [lmap c $after {expr {$c in $before ? [continue] : $c}}]"
    }
    return pass
}

if {[catch {
    foreach f [glob -directory [file join [pwd] primitives] *.tcl] {source $f}
    source [file join [pwd] tests cases primitive_params.tcl]
    set n 0
    foreach c $cases {
        lassign $c name proc params expect
        puts "case $name [run_case $name $proc $params $expect]"
        incr n
    }
    puts "cases $n"
} err]} {
    puts "cannot run the cases: $err"
    exit 1
}
exit 0
