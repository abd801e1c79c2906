# Cesmo layout primitives

The primitives are Magic Tcl procedures that draw sky130A thick-oxide RF
cells. Each primitive is one proc `cesmo::NAME` in `primitives/NAME.tcl`. It
takes a dict of parameters, checks every value before anything is drawn,
draws one new cell named from its parameters, labels its ports on metal, and
returns the cell name. A second call with the same parameters returns the
cell already drawn. A call that fails leaves no cell behind. Lengths are in
um and are snapped to the kit's 5 nm grid. Unit devices are painted from the
kit's layer rules. No fixed kit layout is copied.

Two primitives are built so far: the guard ring and the common-centroid pair.
The figures in section 4 come from the sign-off run of commit 62ca95f
(section 4.3).

## 1. Common conventions

A parameter of kind *um* is a plain number of microns (a suffix such as `u`,
and NaN or Inf, are refused). A net parameter is a letter followed by
letters, digits or `_`. An unknown parameter, a missing required one, or a
value outside its range stops the call with a message that names the
primitive, the parameter and the fault.

The helpers that the primitives share live in `primitives/lib/` and are
listed below.

| file | contains |
|---|---|
| `kit.tcl` | the allowed devices with their minimum W and L, and the layout rule values the painters use |
| `params.tcl` | the parameter checks |
| `paint.tcl` | painting, ports, placement and the guard that deletes a half-drawn cell |
| `finger_row.tcl` | one row of thick-oxide nMOS gate fingers on one diffusion strip |
| `straps.tcl` | metal2 buses, metal1 stripes to them, metal3 straps across them |

## 2. guard_ring

`cesmo::guard_ring` draws a closed thick-oxide p-tap ring around a clear
area. With `dnw = 1` it also draws a deep n-well under the ring and the area,
closes the deep n-well with an n-well ring carrying an n-tap, and draws an
outer p-tap ring outside it so that the substrate around the deep n-well is
tapped as well. Parts that sit outside the deep n-well use the plain ring
(`dnw = 0`).

### 2.1 Parameters

The parameters are listed below.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| area | um | required | {x0 y0 x1 y1}, x0 < x1 and y0 < y1 | clear area inside the ring, in the cell's own coordinates |
| tap_w | um | 0.6 | >= 0.41 | width of each p-tap ring |
| gap | um | 0.5 | >= 0.37 | space from the area to the inner ring |
| dnw | | 0 | 0 or 1 | deep n-well with n-well ring and outer p-tap ring |
| tap_net | | B | net name | net of the inner p-tap ring |
| nwell_net | | VDD | net name | net of the n-well ring (with dnw) |
| outer_net | | VSS | net name | net of the outer p-tap ring (with dnw) |

With `dnw = 1` the three nets must differ. The cell is named
`guard_ring_X0_Y0_X1_Y1_tTAP_gGAP`, with `_dnw` added for a deep n-well and
the three nets added when they are not B, VDD and VSS (a decimal point is
written `p`, a minus sign `m`).

### 2.2 Ports

Each port is a label on the left side of its ring's metal1.

| port | ring | present |
|---|---|---|
| tap_net (B) | inner p-tap ring | always |
| nwell_net (VDD) | n-well ring | with dnw |
| outer_net (VSS) | outer p-tap ring | with dnw |

### 2.3 Contents

Every ring is a closed frame of tap diffusion with a centred line of
contacts all round, covered by li, mcon and a closed metal1 frame of the
ring's full width. From the area outwards the cell contains the following.

| from the area outwards | width um |
|---|---|
| gap | gap |
| inner p-tap ring (thick-oxide p-tap) | tap_w |
| space (dnw only) | 0.6 |
| n-well ring, 1.25 um inside and 0.40 um outside the deep n-well edge, with a 0.5 um thick-oxide n-tap ring in its middle (dnw only) | 1.65 |
| space (dnw only) | 0.6 |
| outer p-tap ring (dnw only) | tap_w |

## 3. pair_common_centroid

`cesmo::pair_common_centroid` draws two matched thick-oxide nMOS devices A
and B in a common-centroid pattern. Each row is one diffusion strip of units
of `nf` fingers (source, drain, source, so that neighbouring units share
their sources) in the order (ABBA)^k. With two or more rows the rows come in
mirrored pairs: the lower row of a pair is the complement (BAAB)^k with its
gate contacts below, so A and B share one centroid in x and in y.

### 3.1 Parameters

The parameters are listed below. Each half has `nf x units x rows` fingers
of width `w`.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| device | | sky130_fd_pr__nfet_g5v0d10v5 | nMOS 5 V devices only | device of both halves |
| w | um | required | >= 0.42 | finger width |
| l | um | 0.5 | >= 0.5 | finger length |
| nf | | 2 | 2 to 64, even | fingers per unit |
| units | | 2 | 2 to 64, even | units of each half per row |
| rows | | 1 | 1, or 2 to 16 even | rows of fingers |
| dummies | | 1 | 1 or 2 | dummy fingers at each row end |
| bus_w | um | 1.0 | >= 0.32 | width of the metal2 buses |
| da db ga gb s | | DA DB GA GB S | net names, all different | drain A, drain B, gate A, gate B, common source |

The cell is named
`pair_cc_nfet_g5v0d10v5_wW_lL_nfNF_uUNITS_rROWS_dDUMMIES_bBUS_W`, with the
five nets added when they are not the defaults.

### 3.2 Ports

The ports are listed below. A net with more than one bus is labelled on its
left metal3 strap, and a net with one bus on the left 0.5 um of that metal2
bus.

| port | net |
|---|---|
| DA | drain of A |
| DB | drain of B |
| GA | gate of A |
| GB | gate of B |
| S | common source, dummies |

The cell has no tap of its own. Its body is the well it sits in, which in
the test cells is the p-well that the guard ring taps (net B).

### 3.3 Contents

Each row has `dummies` dummy fingers at each end, with gate, drain and
source on S. A dummy's gate is tied in li to the end slot of its half of the
row. Every slot between two fingers and at both ends is contacted and
carries a metal1 stripe. Every active finger has one poly contact at one end
(above the diffusion for an upper or single row, below it for a lower row)
with a metal1 pad and a metal1 stripe. Stripes run to the nearest metal2 bus
of their own net, where a via1 is placed. Buses are `bus_w` wide with
0.3 um between them. The bus order, from the bottom up, is given below.

| rows | bus order from the bottom |
|---|---|
| 1 | DB, DA, S, row, GA, GB |
| each pair of rows | GB, GA, lower row, S, DA, DB, DA, S, upper row, GA, GB |

Nets with more than one bus are joined by 0.5 um metal3 straps on both sides
of the array, 0.5 um from it, with a via2 onto every bus of their net.
Stripes pass under other nets' buses in metal1 and straps pass over them in
metal3.

Note that in a row pair drain A has two buses and drain B one shared bus,
and the gate contacts sit at one end of each finger only. The wiring of the
two halves is therefore not equal by construction. The capacitance-balance
row of the pair is not built yet and is listed in `signoff/pending`.

## 4. Test cells

Every primitive is built at three sizes (smallest legal, test instance,
largest) by `layout/prim_cells.tcl` into `build/prim/CELL.gds`. Each test
cell's schematic is written apart from its layout in `cells/prim/CELL.spice`.

### 4.1 Cells

The test cells are listed below with their ports. A pair cell is a pair
inside a guard ring with `dnw = 1`, whose area is the pair's bounding box.
A ring cell holds one probe finger (W 0.42 um, L 0.5 um, ports D G S), whose
body is the well the ring taps, so that LVS checks the ring's net on a
device body. Without an area the ring fits the probe's box. Otherwise the
probe sits 1 um inside the area's lower left corner.

| cell | parameters | ports |
|---|---|---|
| pair_cc_min | w 0.42, nf 2, units 2, rows 1 (4 fingers a half) | DA DB GA GB S B VDD VSS |
| pair_cc_test | w 7.5, nf 2, units 4, rows 2 (16 fingers a half, W = 120 um) | DA DB GA GB S B VDD VSS |
| pair_cc_large | w 10, nf 2, units 4, rows 4, dummies 2 (32 fingers a half) | DA DB GA GB S B VDD VSS |
| ring_min | dnw 1, area of the probe | D G S B VDD VSS |
| ring_test | dnw 1, area 22 x 42 um | D G S B VDD VSS |
| ring_large | dnw 1, area 150 x 100 um | D G S B VDD VSS |
| ring_ptap_test | dnw 0, area 22 x 42 um | D G S B |

pair_cc_test is the size of a micromixer input device (W = 120 um a half,
L = 0.5 um).

### 4.2 Area, wiring and checks

Every cell below was clean in drc (the kit's KLayout deck and Magic's full
rules), lvs and pex in the run of section 4.3. Area is sign-off's
CELL.area_um2 and wiring capacitance is pex's CELL.wiring_fF. Pair cells are
extracted with parasitics = "rc", ring cells with "c". The extracted netlist
of every cell, read after the run, has exactly the ports of its schematic.

| cell | area um2 | wiring fF |
|---|---|---|
| pair_cc_min | 313.11 | 64.3 |
| pair_cc_test | 1146.6 | 333.9 |
| pair_cc_large | 2578.6 | 820.8 |
| ring_min | 110.35 | 13.9 |
| ring_test | 1619.8 | 334.2 |
| ring_large | 17457 | 4008.8 |
| ring_ptap_test | 1095.1 | 0.46 |

### 4.3 Row figures

The row pair_cc_mismatch_pct (at most 1 %) is measured by
`benches/prim/pair_cc.spice` on the R+C extracted pair_cc_test, with both
gates at 1.1 V, both drains at vdd/2, and source and body at 0 V. The run
was `signoff run signoff/primitives.toml` inside `bash .ci/run` with an empty
HOME, on a clean clone of commit 62ca95f (2026-12-23), and ended SIGNOFF OPEN
with the rows of the primitives not built yet pending. It gave the following
figures.

| corner | I(A) mA | I(B) mA | mismatch_pct % |
|---|---|---|---|
| typ | 2.09963 | 2.09980 | 0.00787 |
| ss_3v0_85c | 1.69833 | 1.69844 | 0.00647 |
| ff_3v6_m40c | 2.63180 | 2.63206 | 0.00980 |

The ring cells carry no electrical row. The capacitance-balance row of the
pair (pair_cc_cap_imbalance_pct) is not measured yet.
