#------------------------------------------------------------------------------
# prim_cells.tcl  Primitive test cells written as GDS
#------------------------------------------------------------------------------

# load primitives
if {[catch {
    foreach f [glob -directory [file join [pwd] primitives] *.tcl] {source $f}
} err]} {
    puts stderr "prim_cells: cannot load the primitives: $err"
    exit 1
}

#-------------------------------------------------------------- test cells ----
# The test sizes are the micromixer's: pair_cc_test is an input device,
# W = 120 um a half (7.5 um fingers x 2 x 4 units x 2 rows) at L = 0.5 um.
# The large sizes are the largest the micromixer draws: 48 fingers of
# 7.5 um for the RF devices. mirror_block is the block's input_pair group,
# M1 and M2, as the sizing writes it, and pair_cg_large its common_gate
# group, M3 and M2C: 16 fingers a device, gate contacts at both ends.
# mirror_rep and pair_cg_rep are the same groups with the replicas M1R and
# M3R, one unit each.
# res_series_test is the gate resistor pair RGP and RGN, each 10 kohm as
# two half units in series in the order A B B A. res_series_large is the
# bias divider, RBT of 7 chains and RBB of 5, each chain 2 units of one
# length in series.
set prim_cells {
    pair_cc_min    {pair   {w 0.42 l 0.5 nf 2 units 2 rows 1}}
    pair_cc_test   {pair   {w 7.5 l 0.5 nf 2 units 4 rows 2}}
    pair_cc_large  {pair   {w 10 l 0.5 nf 2 units 4 rows 4 dummies 2}}
    pair_cc_e2     {pair   {w 7.5 l 0.5 nf 2 units 4 rows 2 gate_ends 2}}
    pair_cg_min    {paircg {w 0.42 l 0.5 nf 2 units 2 rows 1}}
    pair_cg_test   {paircg {w 7.5 l 0.5 nf 2 units 4 rows 2}}
    pair_cg_large  {paircg {w 7.5 l 0.5 nf 2 units 4 rows 2 gate_ends 2}}
    pair_cg_rep    {paircg {w 7.5 l 0.5 nf 2 units 4 rows 2 gate_ends 2 rep_units 1}}
    pair_id_min    {pairid {w 0.42 l 0.5 nf 2 units 1 rows 1}}
    pair_id_test   {pairid {w 7.5 l 0.5 nf 2 units 4 rows 2}}
    pair_id_large  {pairid {w 7.5 l 0.5 nf 2 units 12 rows 2}}
    mirror_min     {mirror {w 0.42 l 0.5 nf 2 units 1 ratio 2}}
    mirror_test    {mirror {w 7.5 l 0.5 nf 2 units 4 ratio 1 split 1 run 2}}
    mirror_large   {mirror {w 7.5 l 0.5 nf 2 units 24 ratio 1 split 1 run 4}}
    mirror_block   {mirror {w 7.5 l 0.5 nf 2 units 8 ratio 1 split 1 run 4 gate_ends 2}}
    mirror_rep     {mirror {w 7.5 l 0.5 nf 2 units 8 ratio 1 split 1 run 4 gate_ends 2 rep_units 1}}
    quad_min       {quad   {w 0.42 l 0.5 nf 2 units 1 rows 2}}
    quad_test      {quad   {w 7.5 l 0.5 nf 2 units 2 rows 2}}
    quad_large     {quad   {w 7.5 l 0.5 nf 2 units 6 rows 2}}
    quad_e2        {quad   {w 7.5 l 0.5 nf 2 units 2 rows 2 gate_ends 2}}
    mim_min        {mim    {w 2 units_a 1}}
    mim_test       {mim    {w 20 units_a 4 units_b 2}}
    mim_large      {mim    {w 30 units_a 12 cols 4}}
    mim_pair_test  {mimpair {w 30 units_a 3 cols 3 gap 4}}
    res_min        {res    {device sky130_fd_pr__res_xhigh_po_0p35 l 0.51 units_a 1 units_b 2}}
    res_test       {res    {device sky130_fd_pr__res_xhigh_po_1p41 l 4 units_a 4 units_b 2}}
    res_large      {res    {device sky130_fd_pr__res_high_po_5p73 l 2.63 units_a 16 units_b 2 rows 2 bus_w 4}}
    res_series_test  {res    {device sky130_fd_pr__res_xhigh_po_0p69 l 1.59 units_a 1 units_b 1 series 2}}
    res_series_large {res    {device sky130_fd_pr__res_xhigh_po_1p41 l 2.85 units_a 7 units_b 5 series 2}}
    route_min      {route  {path {0 0 10 0}}}
    route_test     {route  {path {0 0 40 0 40 20 0 20}}}
    route_large    {route  {path {0 0 150 0 150 40 0 40}}}
    ring_min       {ring   {dnw 1}}
    ring_test      {ring   {area {0 0 22 42} dnw 1}}
    ring_large     {ring   {area {0 0 150 100} dnw 1}}
    ring_ptap_test {ring   {area {0 0 22 42} dnw 0}}
}

#---------------------------------------------------------------- builders ----
# Ports of an instance at the origin
proc copy_ports {cell} {
    dict for {net r} [cesmo::lib::ports_of $cell] {
        cesmo::lib::port $net {*}$r
    }
}

# A primitive in its guard ring: matched devices over a deep n-well, the
# passives in a plain p-tap ring to VSS
proc build_in_ring {top proc params {dnw 1}} {
    set cell [expr {[llength $params] ? [cesmo::$proc $params] : $proc}]
    magic::load $cell
    set area [cesmo::lib::bbox]
    set net [expr {$dnw ? "B" : "VSS"}]
    set ring [cesmo::guard_ring [list area $area dnw $dnw tap_net $net]]
    cesmo::lib::begin_cell build_in_ring $top
    cesmo::lib::place $cell 0 0
    cesmo::lib::place $ring 0 0
    copy_ports $cell
    copy_ports $ring
}

proc build_pair   {top params} {build_in_ring $top pair_common_centroid $params}
proc build_pairid {top params} {build_in_ring $top pair_interdigitated $params}
proc build_paircg {top params} {build_in_ring $top pair_common_gate $params}
proc build_mirror {top params} {build_in_ring $top mirror $params}
proc build_quad   {top params} {build_in_ring $top gilbert_quad $params}
proc build_mim    {top params} {build_in_ring $top mim_array $params 0}
proc build_res    {top params} {build_in_ring $top res_array $params 0}

# The LO coupling pair: two large-unit arrays, the second flipped about the
# horizontal axis between them, so that each sees the other's surroundings
# mirrored
proc build_mimpair {top params} {
    set gap [dict get $params gap]
    set params [dict remove $params gap]
    set lower [cesmo::mim_array [dict merge $params {a A1 bot BOT1}]]
    set upper [cesmo::mim_array [dict merge $params {a A2 bot BOT2}]]
    magic::load $lower
    lassign [cesmo::lib::bbox] - - - ytop
    set axis [expr {$ytop + $gap / 2.0}]
    cesmo::lib::begin_cell build_mimpair ${top}_core
    cesmo::lib::place $lower 0 0
    cesmo::lib::place $upper 0 [expr {2 * $axis}] v
    copy_ports $lower
    dict for {net r} [cesmo::lib::ports_of $upper] {
        lassign $r layer x0 y0 x1 y1
        cesmo::lib::port $net $layer $x0 [expr {2 * $axis - $y1}] \
            $x1 [expr {2 * $axis - $y0}]
    }
    build_in_ring $top ${top}_core {} 0
}
# Route in a p-tap ring, with a probe MIM from each line to the shield so
# that LVS has a device on every net: P's beyond its start, N's beyond its
# end, each 4 um out on a 3 um pad, its top plate tied to the nearer shield.
proc build_route {top params} {
    set cell [cesmo::diff_route $params]
    set path [dict get $params path]
    set w [expr {[dict exists $params w] ? [dict get $params w] : 0.8}]
    set space [expr {[dict exists $params space] ? [dict get $params space] : 0.8}]
    set pitch [expr {$w + $space}]
    cesmo::lib::begin_cell build_route ${top}_core
    cesmo::lib::place $cell 0 0
    set ports [cesmo::lib::ports_of $cell]
    set last [expr {[llength $path] - 2}]
    foreach {net i j} [list P 0 2 N $last [expr {$last - 2}]] {
        lassign [lrange $path $i [expr {$i + 1}]] ex ey
        lassign [lrange $path $j [expr {$j + 1}]] ox oy
        # outward direction at this end, its left normal
        set dx [expr {$ex > $ox ? 1 : ($ex < $ox ? -1 : 0)}]
        set dy [expr {$ey > $oy ? 1 : ($ey < $oy ? -1 : 0)}]
        lassign [lrange [dict get $ports $net] 1 4] x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        set off [expr {($cx - $ex) * (-$dy) + ($cy - $ey) * $dx}]
        set sgn [expr {$off > 0 ? 1 : -1}]
        set sx [expr {$ex + $sgn * 1.5 * $pitch * (-$dy)}]
        set sy [expr {$ey + $sgn * 1.5 * $pitch * $dx}]
        set px [expr {$cx + 5.5 * $dx}]
        set py [expr {$cy + 5.5 * $dy}]
        cesmo::lib::track metal3 [list $cx $cy] [list $px $py] $w
        cesmo::lib::rect metal3 [expr {$px - 1.5}] [expr {$py - 1.5}] \
            [expr {$px + 1.5}] [expr {$py + 1.5}]
        cesmo::lib::mim_unit [expr {$px - 1.0}] [expr {$py - 1.0}] 2.0
        # top plate back to the shield's end on metal4
        set kx [expr {$px + ($sx - $cx) * abs($dy)}]
        set ky [expr {$py + ($sy - $cy) * abs($dx)}]
        cesmo::lib::track metal4 [list $px $py] [list $kx $ky] 0.6
        cesmo::lib::track metal4 [list $kx $ky] [list $sx $sy] 0.6
        cesmo::lib::rect via3 [expr {$sx - 0.16}] [expr {$sy - 0.16}] \
            [expr {$sx + 0.16}] [expr {$sy + 0.16}]
    }
    copy_ports $cell
    build_in_ring $top ${top}_core {} 0
}

# Minimum nMOS probe for the ring cells. Its body is the well that the
# ring taps, so LVS of a ring cell checks the ring net on a device body.
proc probe_nfet {} {
    set name probe_nfet_w0p42_l0p5
    if {[cesmo::lib::exists probe_nfet $name]} {return $name}
    cesmo::lib::begin_cell probe_nfet $name
    set w 0.42
    set l 0.5
    set info [cesmo::lib::finger_row [dict create x0 0.0 y0 0.0 w $w l $l \
        gates {G} slots {S D} dummies {} side top]]
    set hv [expr {[cesmo::kit::rule via1] / 2.0}]
    foreach sv [dict get $info slots] {
        lassign $sv net xc
        cesmo::lib::port $net metal1 [expr {$xc - $hv}] 0 [expr {$xc + $hv}] $w
    }
    lassign [lindex [dict get $info gates] 0] net xc
    set e [dict get $info pad_edge]
    set hp [expr {$l / 2.0 - [cesmo::kit::rule pc_poly] \
        + [cesmo::kit::rule mcon_m1_x]}]
    cesmo::lib::port $net metal1 [expr {$xc - $hp}] \
        [expr {$e - [cesmo::kit::rule licon] - 2 * [cesmo::kit::rule mcon_m1_y]}] \
        [expr {$xc + $hp}] $e
    return $name
}

# Guard ring around the probe. Without an area the ring fits the probe's
# box, otherwise the probe sits 1 um inside the lower left corner.
proc build_ring {top params} {
    set probe [probe_nfet]
    magic::load $probe
    lassign [cesmo::lib::bbox] px0 py0 px1 py1
    if {![dict exists $params area]} {
        dict set params area [list $px0 $py0 $px1 $py1]
        set at {0 0}
    } else {
        set at [list [expr {1 - $px0}] [expr {1 - $py0}]]
    }
    set ring [cesmo::guard_ring $params]
    cesmo::lib::begin_cell build_ring $top
    cesmo::lib::place $probe {*}$at
    cesmo::lib::place $ring 0 0
    dict for {net r} [cesmo::lib::ports_of $probe] {
        lassign $r layer x0 y0 x1 y1
        lassign $at dx dy
        cesmo::lib::port $net $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}]
    }
    copy_ports $ring
}

#-------------------------------------------------------------------- main ----
# Magic returns 0 from a script that stops on an error, so every error is
# caught and turned into exit 1.
proc main {} {
    global env prim_cells
    set out build/prim
    if {[info exists env(PRIM_OUT)]} {set out $env(PRIM_OUT)}
    set want [dict keys $prim_cells]
    if {[info exists env(PRIM_CELLS)] && $env(PRIM_CELLS) ne ""} {
        set want $env(PRIM_CELLS)
    }
    file mkdir $out
    foreach top $want {file delete -force [file join $out $top.gds]}
    foreach top $want {
        if {![dict exists $prim_cells $top]} {
            error "no test cell '$top'"
        }
        lassign [dict get $prim_cells $top] kind params
        if {[catch {build_$kind $top $params} err]} {
            error "$top: $err"
        }
        magic::load $top
        magic::gds write [file join $out $top.gds]
        if {![file exists [file join $out $top.gds]]} {
            error "$top: Magic wrote no [file join $out $top.gds]"
        }
        puts "prim_cells: wrote [file join $out $top.gds]"
    }
}

if {[catch main err]} {
    puts stderr "prim_cells: $err"
    exit 1
}
exit 0
