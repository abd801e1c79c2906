# Loads the helpers that the Cesmo primitives share: kit facts (kit.tcl),
# parameter checks (params.tcl), painting in microns (paint.tcl), rows of
# MOS fingers (finger_row.tcl) and metal straps and buses (straps.tcl).
# Input: none. Output: the namespaces cesmo::kit and cesmo::lib.
# Every primitive file sources this file; sourcing it twice is harmless.
# Runs inside Magic (painting) or plain tclsh (parameter checks only).

namespace eval cesmo {}
namespace eval cesmo::lib {
    variable dir [file dirname [file normalize [info script]]]
}

foreach cesmo::lib::part {kit params paint finger_row straps} {
    source [file join $cesmo::lib::dir $cesmo::lib::part.tcl]
}
unset cesmo::lib::part
