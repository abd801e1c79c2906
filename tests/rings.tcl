#------------------------------------------------------------------------------
# rings.tcl  Cases of the ring check
#------------------------------------------------------------------------------

set root [pwd]
set prefix rings
source [file join $root tests lib.tcl]
source [file join $root checks rings.tcl]
set cases [file join $root tests cases rings]

# Verdict and text of one part of the check on one layout
proc run_mag {path {part closure}} {
    if {[catch {rings::read_mag $path} r]} {return [list error $r]}
    lassign [rings::$part {*}$r] ok lines
    return [list [expr {$ok ? "pass" : "fail"}] [join $lines \n]]
}

# A transistor of 0.5 x 7.5 um at the origin; rings 0.6 um wide, 5.5 um
# round it; a gap of 0.17 um is one contact wide. In mim_unringed the
# ring holds an xhigh_po body and leaves a MIM capacitor beside it. The
# high_po cases hold a 5.73 x 2.47 um high_po body, res_large's, in a
# ring that is closed or has a gap in its top side. The
# deep n-well cases carry a 0.5 um n-tap ring centred in a 1 um n-well
# frame; the second deep n-well of the two_ntap cases sits 25 um to the
# right of the first. These rings carry no cuts, so the cases run the
# closure alone.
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
    no_parts           fail  "no transistor, poly resistor body, MIM capacitor or deep n-well"
    mim_unringed       fail  "MIM capacitor at (15.000, 0.000) to (45.000, 30.000) um is not inside"
    high_po_ringed     pass  "1 parts and 0 deep n-wells, every one ringed"
    high_po_gap        fail  "high_po body at (0.000, 0.000) to (5.730, 2.470) um is not inside a closed p-tap ring"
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

#---------------------------------------------------------- contact rows ----
# The ring of ok with licon cuts at 0.34 um and mcon cuts at 0.36 um along
# each side's centre line from corner to corner, under li1 and metal1
# frames. The gap cases take cuts 10 to 14 (over) or 10 to 13 (under) out
# of the left side, corner_gap takes cuts 0 to 5 from its lower end, and
# left_bare all of its cuts, as the fault draw did. not_frame adds a tap
# bar across the ring. dnw_contacts_ok holds the three rings of dnw_ok
# contacted the same way, the n-tap ring's cuts at its 0.5 um width.
foreach {name file verdict texts} {
    contacts_ok              contacts_ok              pass  {{1 tap rings, licon and mcon on every side no more than 5 pitches apart}}
    contacts_licon_gap_under contacts_licon_gap_under pass  {{no more than 5 pitches apart}}
    contacts_licon_gap_over  contacts_licon_gap_over  fail  {{has licon cuts 2.040 um (6.0 pitches) apart on its left side, y = 0.860 to 2.900 um}}
    contacts_mcon_gap_under  contacts_mcon_gap_under  pass  {{no more than 5 pitches apart}}
    contacts_mcon_gap_over   contacts_mcon_gap_over   fail  {{has mcon cuts 2.160 um (6.0 pitches) apart on its left side, y = 1.040 to 3.200 um}}
    contacts_corner_gap      contacts_corner_gap      fail  {{has licon cuts 2.040 um (6.0 pitches) apart on its left side, y = -2.200 to -0.160 um}}
    contacts_no_licon        contacts_no_licon        fail  {{p-tap ring at (-2.500, -2.500) to (3.000, 10.000) um has no licon on its right side}}
    contacts_no_mcon         contacts_no_mcon         fail  {{has no mcon on its top side}}
    contacts_left_bare       contacts_left_bare       fail  {{has no licon on its left side} {has no mcon on its left side}}
    contacts_not_frame       contacts_not_frame       fail  {{p-tap ring at (-2.500, -2.500) um is not a rectangular frame}}
    dnw_contacts_ok          dnw_contacts_ok          pass  {{3 tap rings, licon and mcon on every side}}
    dnw_ntap_no_licon        dnw_ntap_no_licon        fail  {{n-tap ring at (-5.250, -5.250) to (5.750, 12.750) um has no licon on its bottom side}}
    contacts_none            ok                       fail  {{has no licon on its left side} {has no mcon on its top side}}
    contacts_garbled         contacts_garbled         error {{garbled rect line, '-3x9'}}
    contacts_nokit           nokit                    error {{no layout}}
} {
    lassign [run_mag [file join $cases $file.mag] check] got out
    verdict $name $got $verdict $out $texts
}

# sides that lose only a corner cut are not named
foreach {name sound} {
    contacts_no_licon   {top bottom}
    contacts_left_bare  {top bottom}
    contacts_corner_gap {bottom}
} {
    lassign [run_mag [file join $cases $name.mag] check] got out
    set named [lmap side $sound {if {[string first "$side side" $out] >= 0} {set side} continue}]
    if {[llength $named]} {
        report ${name}_crossing "fail: the sound [join $named { and }] side is named: $out"
    } else {
        report ${name}_crossing pass
    }
}

# the script itself fails on a layout it cannot read
foreach {name file text} {
    script_garbled contacts_garbled "garbled rect line"
    script_missing nokit            "no layout"
} {
    set code [catch {exec [info nameofexecutable] [file join $root checks rings.tcl] \
        -mag [file join $cases $file.mag] 2>@1} out]
    if {$code && [string match "rings: FAIL: *$text*" $out]} {
        report $name pass
    } else {
        report $name "fail: exit [expr {$code ? {nonzero} : 0}]: $out"
    }
}

puts "cases $ncases"
