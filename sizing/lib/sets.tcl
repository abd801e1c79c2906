#------------------------------------------------------------------------------
# sets.tcl  Tcl set lines of a file as a dict
#------------------------------------------------------------------------------

# Tcl set lines of a file, read in a safe interpreter
proc sizing::read_sets {path what} {
    if {![file readable $path]} {error "no $what file '$path'"}
    set f [open $path]
    set text [read $f]
    close $f
    set i [interp create -safe]
    if {[catch {$i eval $text} err]} {
        interp delete $i
        error "$what file '$path' does not parse: $err"
    }
    set out [dict create]
    foreach v [$i eval info vars] {
        if {[$i eval [list array exists $v]]} continue
        dict set out $v [$i eval [list set $v]]
    }
    interp delete $i
    return $out
}
