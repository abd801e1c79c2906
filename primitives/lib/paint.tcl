#------------------------------------------------------------------------------
# paint.tcl  Painting in Magic on the 5 nm grid
#------------------------------------------------------------------------------

namespace eval cesmo::lib {
    variable grid 0.005
    # Ports drawn, cell -> net -> {layer x0 y0 x1 y1}
    variable ports [dict create]
    variable current ""

    #------------------------------------------------------------- lengths ----
    # Snap to the 5 nm grid
    proc g {x} {
        variable grid
        set n [expr {round($x / $grid)}]
        return [format %.3f [expr {$n * $grid}]]
    }

    # Length in a cell name (7.5 -> 7p5)
    proc name_um {x} {
        set s [string trimright [string trimright [format %.3f $x] 0] .]
        return [string map {. p - m} $s]
    }

    #--------------------------------------------------------------- cells ----
    proc require_tech {caller} {
        if {[info commands ::magic::tech] eq ""} {
            error "$caller: needs Magic (the 'tech' command is missing)"
        }
        set have [magic::tech name]
        if {$have ne $cesmo::kit::tech} {
            error "$caller: Magic runs technology '$have'; the primitives\
                draw only in $cesmo::kit::tech"
        }
    }

    # Cell drawn earlier in this run
    proc exists {caller name} {
        require_tech $caller
        variable ports
        return [expr {[magic::cellname list exists $name] ne "0"
            && [dict exists $ports $name]}]
    }

    # New cell as the edit cell
    proc begin_cell {caller name} {
        require_tech $caller
        if {[magic::cellname list exists $name] ne "0"} {
            error "$caller: cell '$name' exists already"
        }
        magic::cellname create $name
        magic::load $name
        variable current $name
        magic::units microns
        magic::snap internal
    }

    # On an error the half-drawn cell is deleted, to avoid leaving a broken
    # cell behind.
    proc guarded {name script} {
        set code [catch {uplevel 1 $script} result opts]
        if {$code == 1} {
            catch {magic::load [lindex [magic::cellname list topcells] 0]}
            catch {magic::cellname delete $name}
            return -options $opts $result
        }
        return $name
    }

    #-------------------------------------------------------------- shapes ----
    proc rect {layer x0 y0 x1 y1} {
        if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
        if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
        magic::box values [g $x0] [g $y0] [g $x1] [g $y1]
        magic::paint $layer
    }

    # Labelled port shape
    proc port {name layer x0 y0 x1 y1} {
        rect $layer $x0 $y0 $x1 $y1
        magic::label $name c $layer
        set last [magic::port last]
        if {$last < 0} {set last 0}
        magic::port make [expr {$last + 1}]
        variable ports
        variable current
        dict set ports $current $name [list $layer $x0 $y0 $x1 $y1]
    }

    # Ports of a drawn cell
    proc ports_of {cell} {
        variable ports
        if {![dict exists $ports $cell]} {
            error "ports_of: cell '$cell' was not drawn in this run"
        }
        return [dict get $ports $cell]
    }

    # Instance with its origin at (x, y)
    proc place {cell x y {orient 0}} {
        magic::box values [g $x] [g $y] [g $x] [g $y]
        magic::getcell $cell $orient child 0 0 parent [g $x] [g $y]
    }

    # Edit cell bounding box
    proc bbox {} {
        magic::select top cell
        set b [magic::box values]
        magic::select clear
        return $b
    }

    # Rectangle of a track from a to b (points), width w, corners filled
    proc track {layer a b w} {
        lassign $a x0 y0
        lassign $b x1 y1
        set h [expr {$w / 2.0}]
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}
