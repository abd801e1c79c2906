#------------------------------------------------------------------------------
# complex.tcl  Complex arithmetic on {re im} pairs
#------------------------------------------------------------------------------

namespace eval sizing::cx {
    proc add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] \
                         [expr {[lindex $a 1] + [lindex $b 1]}]}
    proc mul {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
    }
    proc inv {a} {
        lassign $a ar ai
        set d [expr {$ar * $ar + $ai * $ai}]
        list [expr {$ar / $d}] [expr {-$ai / $d}]
    }
    proc div {a b} {mul $a [inv $b]}
    proc abs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
    proc par {a b} {inv [add [inv $a] [inv $b]]}
}
