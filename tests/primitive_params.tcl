#------------------------------------------------------------------------------
# primitive_params.tcl  Parameter cases of the primitives in Magic
#------------------------------------------------------------------------------

# one case, pass or the fault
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

# Magic returns 0 from a script that stops on an error, so every error is
# caught and turned into exit 1.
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
