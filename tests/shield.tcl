#------------------------------------------------------------------------------
# shield.tcl  Cases of the route shield check
#------------------------------------------------------------------------------

set root [pwd]
set prefix shield
source [file join $root tests lib.tcl]
source [file join $root checks shield.tcl]
set cases [file join $root tests cases shield]
set route route_0_0_10_0_10_10_w0p8_s0p8

# Verdict and text of the check on one route layout
proc run_mag {route path} {
    if {[catch {shield::read_mag $path} r]} {return [list error $r]}
    if {[catch {shield::check $route {*}$r} r]} {return [list error $r]}
    lassign $r ok lines
    return [list [expr {$ok ? "pass" : "fail"}] [join $lines \n]]
}

#------------------------------------------------------------------ layouts ----
# The route turns left at (10, 0) and ends at (10, 10); pitch 1.6 um, the
# shields 0.8 um wide at 2.4 um off the path, the plane 3.2 um each side. A
# via2 at (1, 2.4) stands in for the metal of the left shield and the plane.
# Each case names the text it must hold and a text it must not.
#
# notch: the cover reaches 1.5 * 1.6 + 0.8 / 2 = 2.8 um below the path and
# the notch 2.2 um, over x = 4 to 6 um, so 2.0 * (2.8 - 2.2) = 1.2 um^2 is
# uncovered.
foreach {name verdict text absent} {
    ok            pass  "plane and both shield lines covered over 20.000 um of path" "uncovered"
    pinhole       fail  "plane uncovered 0.000025 um^2 at (5.000, 0.000) to (5.005, 0.005) um" "shield line broken"
    left_cut      fail  "left shield line broken, 0.160000 um^2 at (3.000, 2.000) to (3.200, 2.800) um" "right shield"
    right_cut     fail  "right shield line broken, 0.080000 um^2 at (12.000, 5.000) to (12.800, 5.100) um" "left shield"
    notch         fail  "plane uncovered 1.200000 um^2 at (4.000, -2.800) to (6.000, -2.200) um" "shield line broken"
    corner_notch  fail  "plane uncovered 0.040000 um^2 at (12.600, -2.800) to (12.800, -2.600) um" "shield line broken"
    garbled       error "garbled rect line, '1x72'" "covered"
    nokit         error "no layout" "covered"
} {
    lassign [run_mag $route [file join $cases $name.mag]] got out
    if {$got ne $verdict} {
        report $name "fail: the check gave $got, expected $verdict: $out"
    } elseif {[string first $text $out] < 0} {
        report $name "fail: the output lacks '$text': $out"
    } elseif {[string first $absent $out] >= 0} {
        report $name "fail: the output holds '$absent': $out"
    } else {
        report $name pass
    }
}

#------------------------------------------------------------------- names ----
foreach {name bad text} {
    garbled_name  route_0_0_1x_0_10_10_w0p8_s0p8  "garbled route name"
    diagonal      route_0_0_10_10_w0p8_s0p8       "runs neither along x nor along y"
    no_space      route_0_0_10_0_10_10_w0p8       "no w and s after the path"
} {
    lassign [run_mag $bad [file join $cases ok.mag]] got out
    if {$got eq "error" && [string first $text $out] >= 0} {
        report $name pass
    } else {
        report $name "fail: the name '$bad' gave $got: $out"
    }
}

#------------------------------------------------------------- no route ----
if {[catch {shield::read_routes [file join $cases none.routes] nokit_cell} err]
    && [string first "no route cell" $err] >= 0} {
    report no_route pass
} else {
    report no_route "fail: an empty route list gave '$err'"
}

if {[catch {shield::main [list -gds [file join $cases nokit.gds] -cell route_test \
        -dir [file join $root build tests shield missing]]} err]
    && [string first "no layout" $err] >= 0} {
    report missing_layout pass
} else {
    report missing_layout "fail: a missing layout gave '$err'"
}

puts "cases $ncases"
