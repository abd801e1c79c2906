#------------------------------------------------------------------------------
# order.tcl  Orders of two kinds of unit that read the same both ways
#------------------------------------------------------------------------------

namespace eval cesmo::lib {
    # nspread units S spread evenly over each half of nfill units F. With
    # an odd total the odd count takes the middle; both counts odd have no
    # such order, which the callers refuse.
    proc symmetric_order {nspread nfill} {
        set total [expr {$nspread + $nfill}]
        set half [expr {$total / 2}]
        set middle {}
        if {$total % 2} {set middle [expr {$nspread % 2 ? "S" : "F"}]}
        set hs [expr {$nspread / 2}]
        set order [lrepeat $half F]
        for {set i 0} {$i < $hs} {incr i} {
            lset order [expr {int(($i + 0.5) * $half / double($hs))}] S
        }
        return [concat $order $middle [lreverse $order]]
    }
}
