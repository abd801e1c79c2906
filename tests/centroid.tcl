#------------------------------------------------------------------------------
# centroid.tcl  Cases of the common-centroid check
#------------------------------------------------------------------------------

set root [pwd]
set prefix centroid
source [file join $root tests lib.tcl]
source [file join $root checks centroid.tcl]
set cases [file join $root tests cases centroid]

# Pass flag and text of the check on one device list
proc run_ext {path} {
    if {[catch {centroid::read_ext $path} r]} {return [list error $r]}
    lassign $r unit devices
    lassign [centroid::check [file tail $path] $unit $devices 2] ok lines
    return [list [expr {$ok ? "pass" : "fail"}] [join $lines \n]]
}

proc expect {name path verdict text} {
    lassign [run_ext $path] got out
    if {$got ne $verdict} {
        report $name "fail: the check gave $got, expected $verdict: $out"
    } elseif {$text ne "" && [string first $text $out] < 0} {
        report $name "fail: the output lacks '$text': $out"
    } else {
        report $name pass
    }
}

#---------------------------------------------------------------- patterns ----
# A at 100 and 400 (250); B at 200 and 304 (252) or 305 (252.5); C at 210
# and 300 (255). The tolerance is 2 grid steps.
expect inside  [file join $cases inside.devices]   pass "worst offset 2.00 grid steps"
expect past    [file join $cases past.devices]     fail "off centroid: 2 groups, worst offset 2.50"
expect worst_b_first [file join $cases order_bc.devices] fail \
    "worst offset 5.00 grid steps (0.0250 um) between GA:DA,S and GC:DC,S"
expect worst_c_first [file join $cases order_cb.devices] fail \
    "worst offset 5.00 grid steps (0.0250 um) between GA:DA,S and GC:DC,S"
expect no_dummy [file join $cases no_dummy.devices] fail "ends the row and is no dummy"

#------------------------------------------------------------------ inputs ----
expect empty   [file join $cases empty.devices]    error "the device list is empty"
expect garbled [file join $cases garbled.devices]  error "garbled device line, '1x0'"
expect missing_list [file join $cases nokit.devices] error "no device list"
if {[catch {checks::flat_magic [file join $cases nokit.gds] quad_test \
        [file join $root build tests centroid missing] {} .ext} err]} {
    if {[string first "no layout" $err] >= 0} {
        report missing_layout pass
    } else {
        report missing_layout "fail: the message '$err' lacks 'no layout'"
    }
} else {
    report missing_layout "fail: a missing layout gave a device list"
}

puts "cases $ncases"
