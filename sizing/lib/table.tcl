#------------------------------------------------------------------------------
# table.tcl  Kit table reader
#------------------------------------------------------------------------------

# Generated kit table: corners, resistor and MIM units, nMOS sweep
proc sizing::read_table {path} {
    if {![file readable $path]} {error "table: cannot read '$path'"}
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set tab [dict create corners {} vsb {} vgs {}]
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        set kind [lindex $w 0]
        set nums [lrange $w 2 end]
        switch -- $kind {
            corner {set want 7; set nums [lrange $w 3 4]}
            res    {set want 5}
            hpo    {set want 5}
            mim    {set want 5}
            match  {set want 3; set nums [lrange $w 2 2]}
            nfet   {set want 11}
            default {error "table: line $n is not understood: $line"}
        }
        if {[llength $w] != $want} {
            error "table: line $n has [llength $w] fields, expected $want: $line"
        }
        foreach x $nums {
            if {![string is double -strict $x]} {
                error "table: line $n has '$x' where a number belongs: $line"
            }
        }
        switch -- $kind {
            corner {
                lassign $w - name process vdd temp res cap
                dict lappend tab corners $name
                dict set tab corner $name [dict create process $process \
                    vdd $vdd temp $temp res $res cap $cap]
            }
            res - hpo {
                lassign $w - c rw rl r
                dict set tab $kind $c $rw $rl $r
            }
            mim {
                lassign $w - c mw ml cap
                dict set tab mim $c "$mw $ml" $cap
            }
            match {
                dict set tab match [lindex $w 1] [lindex $w 2]
            }
            nfet {
                lassign $w - c vsb vgs id gmid gm gmb gds cgg css
                set vsb [format %.2f $vsb]
                set vgs [format %.2f $vgs]
                if {$vsb ni [dict get $tab vsb]} {dict lappend tab vsb $vsb}
                if {$vgs ni [dict get $tab vgs]} {dict lappend tab vgs $vgs}
                dict set tab nfet $c $vsb $vgs [list $id $gm $gmb $gds $cgg $css]
            }
        }
    }
    if {![llength [dict get $tab corners]]} {error "table: no corner in '$path'"}
    foreach c [dict get $tab corners] {
        if {![dict exists $tab nfet $c]} {error "table: no nfet sweep at $c"}
        if {![dict exists $tab mim $c "30 30"]} {error "table: no 30 x 30 um mim unit at $c"}
        foreach vsb [dict get $tab vsb] {
            if {![dict exists $tab nfet $c $vsb]
                || [dict size [dict get $tab nfet $c $vsb]]
                   != [llength [dict get $tab vgs]]} {
                error "table: nfet sweep at $c, VSB = $vsb is incomplete"
            }
        }
    }
    foreach k {nfet_vth0 xhigh_po high_po po_head} {
        if {![dict exists $tab match $k]} {error "table: no match constant $k"}
    }

    # rows as lists in VGS order, for the interpolation
    set grid [dict get $tab vgs]
    dict set tab vgs0 [lindex $grid 0]
    dict set tab vgs1 [lindex $grid end]
    dict set tab step [expr {([lindex $grid end] - [lindex $grid 0]) \
                             / ([llength $grid] - 1)}]
    foreach c [dict get $tab corners] {
        foreach vsb [dict get $tab vsb] {
            set rows {}
            foreach vgs $grid {lappend rows [dict get $tab nfet $c $vsb $vgs]}
            dict set tab rows $c $vsb $rows
        }
    }
    return $tab
}
