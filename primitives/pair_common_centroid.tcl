#------------------------------------------------------------------------------
# pair_common_centroid.tcl  Matched nMOS pair, common-centroid pattern
#------------------------------------------------------------------------------
# The cell has no tap of its own. Its body is the well it sits in.

source [file join [file dirname [file normalize [info script]]] lib lib.tcl]

namespace eval cesmo {
    proc pair_common_centroid_check {params} {
        cesmo::lib::pair_check cesmo::pair_common_centroid $params pair_cc {int 2 64}
    }

    # Rows are (ABBA)^k. The lower row of a pair is the complement (BAAB)^k
    # with its gate contacts below, so A and B share one centroid in x and y.
    proc pair_common_centroid {params} {
        set p [pair_common_centroid_check $params]
        cesmo::lib::pair_cell cesmo::pair_common_centroid $p pair_cc \
            {apply {{units} {
                set upper {}
                for {set k 0} {$k < $units / 2} {incr k} {lappend upper A B B A}
                list $upper [string map {A B B A} $upper]
            }}}
    }
}
