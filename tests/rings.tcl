#------------------------------------------------------------------------------
# rings.tcl  Cases of the ring check
#------------------------------------------------------------------------------

set root [pwd]
set prefix rings
source [file join $root tests lib.tcl]
source [file join $root checks rings.tcl]
set cases [file join $root tests cases rings]

# Verdict and text of the check on one layout
proc run_mag {path} {
    if {[catch {rings::read_mag $path} r]} {return [list error $r]}
    lassign [rings::check {*}$r] ok lines
    return [list [expr {$ok ? "pass" : "fail"}] [join $lines \n]]
}

# A transistor of 0.5 x 7.5 um at the origin; rings 0.6 um wide, 5.5 um
# round it; a gap of 0.17 um is one contact wide. In mim_unringed the
# ring holds an xhigh_po body and leaves a MIM capacitor beside it. The
# deep n-well cases carry a 0.5 um n-tap ring centred in a 1 um n-well
# frame; the second deep n-well of the two_ntap cases sits 25 um to the
# right of the first.
foreach {name verdict text} {
    ok                 pass  "every one ringed"
    gap                fail  "transistor at (0.000, 0.000) to (0.500, 7.500) um is not inside a closed p-tap ring"
    side               fail  "transistor at (0.000, 0.000) to (0.500, 7.500) um is not inside a closed p-tap ring"
    two_ringed_first   fail  "transistor at (15.000, 0.000) to (15.500, 7.500) um is not inside"
    two_ringed_second  fail  "transistor at (15.000, 0.000) to (15.500, 7.500) um is not inside"
    dnw_ok             pass  "1 deep n-wells, every one ringed"
    dnw_no_outer       fail  "deep n-well at (-5.000, -5.000) to (5.500, 12.500) um has no closed outer p-tap ring"
    dnw_inner_side     fail  "not inside a closed p-tap ring inside its deep n-well"
    dnw_ntap_side      fail  "deep n-well at (-5.000, -5.000) to (5.500, 12.500) um is not closed by an n-tap ring in its n-well"
    dnw_ntap_gap       fail  "is not closed by an n-tap ring in its n-well"
    dnw_ntap_out_nwell fail  "is not closed by an n-tap ring in its n-well"
    dnw_two_ntap_first  fail "deep n-well at (-5.000, -5.000) to (5.500, 12.500) um is not closed by an n-tap ring"
    dnw_two_ntap_second fail "deep n-well at (20.000, -5.000) to (30.500, 12.500) um is not closed by an n-tap ring"
    no_parts           fail  "no transistor, xhigh_po body, MIM capacitor or deep n-well"
    mim_unringed       fail  "MIM capacitor at (15.000, 0.000) to (45.000, 30.000) um is not inside"
    garbled            error "garbled rect line, '6x0'"
    nokit              error "no layout"
} {
    lassign [run_mag [file join $cases $name.mag]] got out
    if {$got ne $verdict} {
        report $name "fail: the check gave $got, expected $verdict: $out"
    } elseif {[string first $text $out] < 0} {
        report $name "fail: the output lacks '$text': $out"
    } else {
        report $name pass
    }
}

# the sound deep n-well of a pair is not named
foreach {name other} {
    dnw_two_ntap_first  "(20.000, -5.000)"
    dnw_two_ntap_second "(-5.000, -5.000)"
} {
    lassign [run_mag [file join $cases $name.mag]] got out
    if {[string first $other $out] >= 0} {
        report ${name}_other "fail: the sound deep n-well at $other is named: $out"
    } else {
        report ${name}_other pass
    }
}

if {[catch {checks::flat_magic [file join $cases nokit.gds] ring_test \
        [file join $root build tests rings missing] {} .mag} err]
    && [string first "no layout" $err] >= 0} {
    report missing_layout pass
} else {
    report missing_layout "fail: a missing layout gave '$err'"
}

puts "cases $ncases"
