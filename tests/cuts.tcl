#------------------------------------------------------------------------------
# cuts.tcl  Cases of the via1 cut check
#------------------------------------------------------------------------------

set root [pwd]
set prefix cuts
source [file join $root tests lib.tcl]
source [file join $root checks cuts.tcl]
set cases [file join $root tests cases cuts]

# Verdict and text of the check on one layout
proc run_mag {path} {
    if {[catch {cuts::run_mag $path $cuts::pairs} r]} {return [list error $r]}
    lassign $r ok lines
    return [list [expr {$ok ? "pass" : "fail"}] [join $lines \n]]
}

#------------------------------------------------------------- hand count ----
# quad_test has bus_w = 1.0 um and via1_m = 0.03 um, so each via1 area is
# 1.0 - 2 x 0.03 = 0.94 um tall and 0.26 um wide. The VIA1 rule is
# squares-grid 55 150 170 in nm: (940 - 2 x 55 + 170) / 320 = 3.1, so 3
# cuts per crossing, and (260 - 110 + 170) / 320 = 1 across. A 3rd cut
# needs 3 x 320 - 170 + 110 = 900 nm, so 895 nm gives 2.
if {[catch {cuts::tech_rule sky130A} rule]} {
    report hand_count "fail: $rule"
} else {
    set got [list [cuts::count $rule 0 0 260 940] [cuts::count $rule 0 0 260 900] \
        [cuts::count $rule 0 0 260 895]]
    if {$got eq {3 3 2}} {
        report hand_count pass
    } else {
        report hand_count "fail: 0.94, 0.90 and 0.895 um gave $got cuts, not 3 3 2"
    }
}

#--------------------------------------------------------------- crossings ----
# DA has one bus on each side of DB, joined by a metal3 strap labelled DA;
# DB is labelled on its bus. Each net has 2 crossings of 0.26 x 0.94 um.
# In the squares cases every cut is its own 0.26 um via1, as Magic reads
# them back from GDS. The mirror cases hold 1 crossing on the lowest G bus
# against 2 on DO, and the source cases are the ok case with its nets named
# SR and SO, or SA and SB as the common-gate pair names them.
foreach {name verdict parts} {
    ok               pass  {"DA and DB: 2 and 2 crossings, 3 cuts at each, 6 and 6 cuts"}
    long_enough      pass  {"DA and DB: 2 and 2 crossings, 3 cuts at each, 6 and 6 cuts"}
    a_short          fail  {"DA has 2 cuts at (2.130, 0.47" "um where DB has 3"}
    b_short          fail  {"DB has 2 cuts at (6.630, 1.77" "um where DA has 3"}
    squares          pass  {"DA and DB: 2 and 2 crossings, 3 cuts at each, 6 and 6 cuts"}
    squares_missing  fail  {"DB has 2 cuts at (6.630, 1.640) um where DA has 3"}
    mirror_ratio     pass  {"G@1 and DO: 1 and 2 crossings (1:2), 3 cuts at each, 3 and 6 cuts"}
    mirror_short     fail  {"G@1 has 2 cuts at (3.630, 1.77" "um where DO has 3"}
    sources_ok       pass  {"SR and SO: 2 and 2 crossings, 3 cuts at each, 6 and 6 cuts"}
    sources_short    fail  {"SO has 2 cuts at (6.630, 1.77" "um where SR has 3"}
    cg_sources_ok    pass  {"SA and SB: 2 and 2 crossings, 3 cuts at each, 6 and 6 cuts"}
    cg_sources_short fail  {"SB has 2 cuts at (6.630, 1.77" "um where SA has 3"}
    unnamed          fail  {"metal2 bus at (-1.500, 3.900) to (10.000, 4.900) um has no net"}
    two_nets         fail  {"joins the nets DB and DX"}
    no_pair          fail  {"no matched pair is labelled"}
    no_via           fail  {"the layout holds no via1"}
    garbled          error {"garbled rect line, '4x54'"}
    nokit_tech       error {"no tech file"}
    nokit            error {"no layout"}
} {
    lassign [run_mag [file join $cases $name.mag]] got out
    verdict $name $got $verdict $out $parts
}

if {[catch {checks::flat_magic [file join $cases nokit.gds] quad_test \
        [file join $root build tests cuts missing] {} .mag} err]
    && [string first "no layout" $err] >= 0} {
    report missing_layout pass
} else {
    report missing_layout "fail: a missing layout gave '$err'"
}

puts "cases $ncases"
