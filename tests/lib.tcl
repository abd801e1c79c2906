#------------------------------------------------------------------------------
# lib.tcl  Helpers of the tclsh test suites
#------------------------------------------------------------------------------

set ncases 0

# One case line for tests/run-all, named PREFIX_NAME
proc report {name result} {
    global ncases prefix
    incr ncases
    puts "case ${prefix}_$name $result"
}

# Whole text of a file, and a file written from text
proc read_text {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# One case from a script that returns the reason it fails, or nothing
proc check {name script} {
    if {[catch {uplevel 1 $script} why] || $why ne ""} {
        report $name "fail: $why"
    } else {
        report $name pass
    }
}

# Case of a check's verdict against the one expected, its output holding
# every one of texts
proc verdict {name got expected out texts} {
    set lacks [lmap t $texts {if {[string first $t $out] < 0} {set t} continue}]
    if {$got ne $expected} {
        report $name "fail: the check gave $got, expected $expected: $out"
    } elseif {[llength $lacks]} {
        report $name "fail: the output lacks '[join $lacks {', '}]': $out"
    } else {
        report $name pass
    }
}

# Case of a script that must stop with an error holding text
proc must_fail {name text script} {
    if {[catch {uplevel 1 $script} err] && [string first $text $err] >= 0} {
        report $name pass
    } else {
        report $name "fail: gave '$err'"
    }
}

# A case deck from dir with some .param values changed, written into work
proc case_with {dir name work params} {
    set text [read_text [file join $dir $name]]
    dict for {key value} $params {
        if {![regsub -line "^\\.param $key = \\S+\$" $text ".param $key = $value" text]} {
            error "$name has no parameter $key"
        }
    }
    set out [file join $work "[file rootname $name]_[join [dict values $params] _].spice"]
    write_text $out $text
    return $out
}

#------------------------------------------------------------- bench decks ----
# The generated decks, made by make benches when one is missing
proc need_benches {names work} {
    global prefix root
    foreach name $names {
        if {![file exists [file join $root build benches $name.spice]]} {
            puts "note $prefix: no build/benches/$name.spice, so make benches is run"
            catch {exec make benches >& [file join $work make.log]}
            return
        }
    }
}

# ngspice is the command run_deck starts; a test may point it elsewhere.
set ngspice ngspice

# Batch run of deck with dir as the working directory, output kept in log
proc run_deck {deck log {dir ""}} {
    global root ngspice
    if {$dir eq ""} {set dir $root}
    set here [pwd]
    cd $dir
    set code [catch {exec $ngspice -b $deck 2>@1} out opts]
    cd $here
    write_text $log $out\n
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            error "ngspice did not run: $out"
        }
        error "ngspice exit [lindex $ec 2]: [lrange [split $out \n] end-2 end]"
    }
}

# Figures printed as "name = value" in a run log
proc read_figures {log names} {
    if {![file exists $log]} {error "no simulation log $log"}
    set text [read_text $log]
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (.*)\$" $text -> value]} {
            error "$log has no '$name'"
        }
        set value [string trim $value]
        if {![string is double -strict $value]
                || [regexp -nocase {nan|inf} $value]} {
            error "$name '$value' in $log is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# The generated bench with its micromixer block replaced by model, and
# its lines passed through filter if one is given. The supply and the
# solver are set here because signoff sets them on the real runs. The
# allowance on the block's inner nets, their nodesets and the switch that
# reads the block's netlist go with the block, since the model has none.
proc copy_bench {deck model out {filter ""}} {
    if {![file exists $deck]} {error "no generated deck $deck"}
    set kept {}
    set inside 0
    set found 0
    foreach line [split [read_text $deck] \n] {
        if {$inside} {
            if {[regexp -nocase {^\.ends\M} $line]} {set inside 0}
        } elseif {[regexp -nocase {^\.subckt\s+micromixer\s} $line]} {
            set inside 1
            set found 1
        } elseif {![regexp -nocase {^(c\S*\s+xdut\.|\.nodeset\s+v\(xdut\.|shell .*wiring\.sh|source wiring\.ctl|echo wiring )} $line]} {
            lappend kept $line
        }
    }
    if {!$found} {error "$deck has no .subckt micromixer block"}
    if {$inside} {error "the micromixer block of $deck has no .ends"}
    if {$filter ne ""} {set kept [{*}$filter $kept]}
    if {[lsearch -regexp $kept {^[XxMm]\S*\s.*sky130_fd_pr}] >= 0
            || [lsearch -regexp $kept {^[^*].*sw_sky130_fd_pr}] >= 0} {
        error "$deck holds kit devices or parameters outside the micromixer block"
    }
    set end [lsearch -regexp -nocase $kept {^\.end\s*$}]
    if {$end < 0} {error "$deck has no .end"}
    set kept [linsert $kept $end ".include $model"]
    set kept [linsert $kept 1 ".param vdd=3.3" ".option klu"]
    write_text $out [join $kept \n]
}

