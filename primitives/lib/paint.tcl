# Painting helpers for the primitives, in um on the kit's 5 nm grid.
# cesmo::lib::begin_cell makes a new cell the edit cell; rect paints a
# layer; port paints a shape, labels it and makes it a port; place puts an
# instance of a cell with its origin at a point; guarded runs a drawing
# script and deletes the half-drawn cell if it fails. Runs inside Magic
# with the sky130A technology. Units: um.

namespace eval cesmo::lib {
    variable grid 0.005
    # ports drawn so far: dict cell -> dict net -> {layer x0 y0 x1 y1}
    variable ports [dict create]
    variable current ""

    # X (um) on the 5 nm grid, as a short decimal string.
    proc g {x} {
        variable grid
        set n [expr {round($x / $grid)}]
        return [format %.3f [expr {$n * $grid}]]
    }

    # A number of um for a cell name: 7.5 -> 7p5, 0.42 -> 0p42.
    proc name_um {x} {
        set s [string trimright [string trimright [format %.3f $x] 0] .]
        return [string map {. p - m} $s]
    }

    # Fails unless Magic runs the kit's technology.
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

    # True if cell NAME was drawn already in this run: the same parameters
    # give the same name, so the primitive returns it as it stands.
    proc exists {caller name} {
        require_tech $caller
        variable ports
        return [expr {[magic::cellname list exists $name] ne "0"
            && [dict exists $ports $name]}]
    }

    # Makes NAME, which must not exist yet, the edit cell.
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

    # Runs SCRIPT in the caller's frame to draw cell NAME; if it fails the
    # cell is deleted, so a failed primitive leaves nothing drawn.
    proc guarded {name script} {
        set code [catch {uplevel 1 $script} result opts]
        if {$code == 1} {
            catch {magic::load [lindex [magic::cellname list topcells] 0]}
            catch {magic::cellname delete $name}
            return -options $opts $result
        }
        return $name
    }

    proc rect {layer x0 y0 x1 y1} {
        if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
        if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
        magic::box values [g $x0] [g $y0] [g $x1] [g $y1]
        magic::paint $layer
    }

    # Paints LAYER over the rectangle, labels it NAME and makes it a port.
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

    # The ports that CELL was drawn with: dict net -> {layer x0 y0 x1 y1}.
    proc ports_of {cell} {
        variable ports
        if {![dict exists $ports $cell]} {
            error "ports_of: cell '$cell' was not drawn in this run"
        }
        return [dict get $ports $cell]
    }

    # Places an instance of CELL with the cell's origin at (X, Y) um.
    proc place {cell x y {orient 0}} {
        magic::box values [g $x] [g $y] [g $x] [g $y]
        magic::getcell $cell $orient child 0 0 parent [g $x] [g $y]
    }

    # Bounding box of the edit cell {x0 y0 x1 y1} in um.
    proc bbox {} {
        magic::select top cell
        set b [magic::box values]
        magic::select clear
        return $b
    }
}
