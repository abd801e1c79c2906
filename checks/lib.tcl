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

#------------------------------------------------------------------- read ----
# Tech name, magscale {a b}, rectangles by layer and labels
# {layer x0 y0 x1 y1 text port} of a Magic .mag file. Magic leaves the
# magscale line out when the scale is 1 1.
proc checks::read_mag {path} {
    if {![file readable $path]} {error "no layout '$path'"}
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set tech ""
    set scale {1 1}
    set layers [dict create]
    set labels {}
    set layer ""
    set n 0
    foreach line $lines {
        incr n
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            tech {set tech [lindex $w 1]}
            magscale {
                if {![regexp {^magscale\s+(\d+)\s+(\d+)\s*$} $line -> a b]
                    || $b == 0} {
                    error "$path:$n: garbled magscale line: $line"
                }
                set scale [list $a $b]
            }
            rect {
                if {[llength $w] != 5} {
                    error "$path:$n: garbled rect line: $line"
                }
                foreach v [lrange $w 1 4] {
                    if {![string is entier -strict $v]} {
                        error "$path:$n: garbled rect line, '$v' where a\
                            coordinate belongs: $line"
                    }
                }
                dict lappend layers $layer [lrange $w 1 4]
            }
            rlabel - flabel {
                set rest [lrange $w 2 end]
                if {[lindex $rest 0] eq "s"} {set rest [lrange $rest 1 end]}
                set need [expr {[lindex $w 0] eq "rlabel" ? 6 : 11}]
                if {[llength $rest] < $need} {
                    error "$path:$n: garbled label line: $line"
                }
                foreach v [lrange $rest 0 3] {
                    if {![string is entier -strict $v]} {
                        error "$path:$n: garbled label line, '$v' where a\
                            coordinate belongs: $line"
                    }
                }
                lappend labels [list [lindex $w 1] {*}[lrange $rest 0 3] \
                    [join [lrange $rest [expr {$need - 1}] end] " "] 0]
            }
            port {
                if {![llength $labels]} {
                    error "$path:$n: port line with no label before it"
                }
                lset labels end 6 1
            }
            default {
                regexp {^<< (\S+) >>$} $line -> layer
            }
        }
    }
    if {[lindex $lines 0] ne "magic"} {error "$path: not a Magic layout"}
    if {$tech eq ""} {error "$path: no tech line"}
    if {![dict size $layers]} {error "$path: the layout holds no shapes"}
    return [list $tech $scale $layers $labels]
}
