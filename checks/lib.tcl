#------------------------------------------------------------------------------
# lib.tcl  Helpers of the layout checks
#------------------------------------------------------------------------------

namespace eval checks {}

# Options in pairs over their defaults
proc checks::options {argv defaults} {
    if {[llength $argv] % 2} {error "options come in pairs"}
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} {error "unknown option '$k'"}
        dict set defaults $k $v
    }
    return $defaults
}

# The file a check reads: given by key, or made from -gds and -cell by
# flattening the cell in Magic and running the commands of tail, which
# must write CELL_flat.SUFFIX into the run folder. Returns {name path}.
proc checks::layout_input {opts key check tail suffix} {
    global env
    set given [dict get $opts $key]
    if {$given ne ""} {return [list [file rootname [file tail $given]] $given]}
    set gds [dict get $opts -gds]
    set cell [dict get $opts -cell]
    if {$gds eq "" || $cell eq ""} {
        error "give $key FILE, or -gds FILE and -cell NAME"
    }
    set dir [dict get $opts -dir]
    if {$dir eq ""} {set dir [file join build checks $check $cell]}
    return [list $cell [flat_magic $gds $cell $dir $tail $suffix]]
}

proc checks::flat_magic {gds cell dir tail suffix} {
    global env
    if {![file readable $gds]} {error "no layout '$gds'"}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    file delete -force $dir
    file mkdir $dir
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set out [file join [file normalize $dir] ${cell}_flat$suffix]
    set f [open [file join $dir flatten.tcl] w]
    puts $f [list gds read [file normalize $gds]]
    puts $f "if {\[cellname list exists [list $cell]\] eq \"0\"} {puts stderr\
        \"no cell $cell in the layout\"; quit -noprompt}"
    puts $f [list load $cell]
    puts $f [list flatten ${cell}_flat]
    puts $f [list load ${cell}_flat]
    foreach line $tail {puts $f [string map [list %OUT% $out] $line]}
    puts $f "quit -noprompt"
    close $f
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $rc flatten.tcl </dev/null \
        >& flatten.log}
    cd $here
    if {![file exists $out]} {
        error "Magic wrote no ${cell}_flat$suffix (see\
            [file join $dir flatten.log])"
    }
    return $out
}
