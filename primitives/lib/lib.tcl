#------------------------------------------------------------------------------
# lib.tcl  Shared helpers of the Cesmo primitives
#------------------------------------------------------------------------------

namespace eval cesmo {}
namespace eval cesmo::lib {
    variable dir [file dirname [file normalize [info script]]]
}

foreach cesmo::lib::part {kit params paint finger_row straps unit_array order mim} {
    source [file join $cesmo::lib::dir $cesmo::lib::part.tcl]
}
unset cesmo::lib::part
