#------------------------------------------------------------------------------
# pair_interdigitated.tcl  Matched nMOS pair, interdigitated ABAB
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    proc pair_interdigitated_check {params} {
        cesmo::lib::pair_check cesmo::pair_interdigitated $params pair_id {int 1 64}
    }

    # Rows are (AB)^k, and the lower row of a pair is (BA)^k.
    proc pair_interdigitated {params} {
        set p [pair_interdigitated_check $params]
        cesmo::lib::pair_cell cesmo::pair_interdigitated $p pair_id \
            {apply {{units} {
                set upper {}
                for {set k 0} {$k < $units} {incr k} {lappend upper A B}
                list $upper [string map {A B B A} $upper]
            }}}
    }
}
