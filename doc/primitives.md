# Cesmo layout primitives

The primitives are Magic Tcl procedures that draw sky130A thick-oxide RF
cells. Each primitive is one proc `cesmo::NAME` in `primitives/NAME.tcl`. It
takes a dict of parameters, checks every value before anything is drawn,
draws one new cell named from its parameters, labels its ports on metal, and
returns the cell name. The checks are a proc of their own,
`cesmo::NAME_check`, which `cesmo::NAME` calls first. It returns the checked
parameters with their defaults and needs no Magic, so `make params` runs it
in tclsh on the sizes that the sizing writes (report *Micromixer sizing*,
section 7). A second call with the same parameters returns the
cell already drawn. A call that fails leaves no cell behind. Lengths are in
um and are snapped to the kit's 5 nm grid. Unit devices are painted from the
kit's layer rules. No fixed kit layout is copied.

All nine primitives are built: the guard ring, the common-centroid and
interdigitated pairs, the mirror, the Gilbert quad, the resistor array, the
MIM array, the shielded differential route and the common-gate pair. The
figures of the pairs, the mirror and the quad in section 14 come from the
sign-off run of commit ebbe333, and those of the passives from that of
commit a0d4905 (section 14.3). The common-gate pair came later, and
section 15 gives its cells and figures with the run that made them.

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
| `finger_row.tcl` | one row of thick-oxide nMOS gate fingers on one diffusion strip, gate contacts at one end or both |
| `straps.tcl` | metal2 buses, metal1 stripes to them, metal3 straps across them |
| `unit_array.tcl` | rows of matched units drawn from a bus stack, the pair cells' parameters and patterns |
| `order.tcl` | the order of two kinds of unit that reads the same from both ends |
| `mim.tcl` | one MIM capacitor unit |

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
| gate_ends | | 1 | 1 or 2 | poly contacts at one end of every active finger, or at both |
| da db ga gb s | | DA DB GA GB S | net names, all different | drain A, drain B, gate A, gate B, common source |

The cell is named
`pair_cc_nfet_g5v0d10v5_wW_lL_nfNF_uUNITS_rROWS_dDUMMIES_bBUS_W`, with `_e2`
added for contacts at both ends and the five nets added when they are not
the defaults.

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

The pair is drawn by the unit array of `unit_array.tcl`, which the other
matched primitives share. Each row has `dummies` dummy fingers at each end,
with gate, drain and source on S. A dummy's gate is tied in li to the end slot of its half of the
row. Every slot between two fingers and at both ends is contacted and
carries a metal1 stripe. Every active finger has one poly contact at one end
(above the diffusion for an upper or single row, below it for a lower row)
with a metal1 pad and a metal1 stripe. Stripes run to the nearest metal2 bus
of their own net, where a via1 is placed. Buses are `bus_w` wide with
0.3 um between them. The bus order, from the bottom up, is given below.

| rows | bus order from the bottom |
|---|---|
| 1 | DB, DA, S, row, GA, GB |
| each pair of rows | GA, GB, lower row, S, DA, DB, DA, DB, S, upper row, GA, GB |

In a row pair the lower row's slot and the upper row's slot above it share
a column, so the lower slot's bus lies below the upper one's, and each net
of A has the mirror of a net of B's stripes. Nets with more than one bus are
joined by 0.5 um metal3 straps on both sides of the array, 0.5 um from it,
with a via2 onto every bus of their net. The order of the straps on the
right is the reverse of that on the left. Stripes pass under other nets'
buses in metal1 and straps pass over them in metal3.

With `gate_ends 2` every active finger also has a poly contact at its slot
side: one mcon cut under a metal1 pad 0.23 um wide, joined to the first
contact by a metal1 line 0.24 um wide along the finger, 0.145 um from the
slots' stripes. Dummies keep one contact. A single-row pair is not
symmetric in its drain wiring, because its drain buses lie at different
distances from the row. The report *RF symmetry of the matched primitives*
gives the wiring's figures.

## 4. pair_interdigitated

`cesmo::pair_interdigitated` draws two matched thick-oxide nMOS devices A
and B as (AB)^k on one diffusion strip, units of `nf` fingers sharing their
sources. With two or more rows the lower row of each pair is (BA)^k with its
gate contacts below. A single row is not common-centroid: the centroids of A
and B lie one unit apart, which the centroid check reports (1.58 um for
pair_id_test), so the interdigitated pair is not among the cells that check
holds.

Its parameters, ports, bus order and contents are those of the
common-centroid pair (section 3), except that `units` may be odd (1 to 64)
and the cell name begins with `pair_id_`. Its test instance has two rows, so
that its drains are wired alike.

## 5. mirror

`cesmo::mirror` draws a 1:N thick-oxide nMOS current mirror. The reference R
is diode-connected in the cell (its drain slots are on the gate net G) and
the output O has `ratio` times its units. Units come in runs of `run` units
of one device, ordered so that the row reads the same from both ends, with
the reference runs spread evenly over each half. The order is therefore
common-centroid in x. The micromixer's bias uses no pMOS, so the mirror
draws the nMOS device only. With `split = 1` the reference and the output have
their own sources SR and SO, and every run is a diffusion of its own, so the
two devices are drawn from identical diffusions. Every diffusion ends in its
dummies.

With split sources and a 1:1 ratio the symmetric order is refined. The drop
along a bus fed from one end grows along the row, so a device whose runs sit
nearer the middle sees more of it. Mirrored pairs of R and O runs are
swapped while that brings the mean drops of the two devices closer
(mirror_large reads ROORORROROOR in place of ORORORRORORO). A 1:N mirror
keeps the plain order, because its output carries N times the current
whatever the order.

### 5.1 Parameters

The parameters are listed below. The reference has `nf x units` fingers and
the output `nf x units x ratio`.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| device | | sky130_fd_pr__nfet_g5v0d10v5 | nMOS 5 V devices only | device of both |
| w | um | required | >= 0.42 | finger width |
| l | um | 0.5 | >= 0.5 | finger length |
| nf | | 2 | 2 to 64, even | fingers per unit |
| units | | 2 | 1 to 64, a whole number of runs | reference units |
| ratio | | 1 | 1 to 16 | output units per reference unit |
| run | | 1 | 1 to 16 | units in one run of a device |
| split | | 0 | 0 or 1 | separate sources SR and SO |
| dummies | | 1 | 1 or 2 | dummy fingers at each end of every diffusion |
| bus_w | um | 1.0 | >= 0.32 | width of the metal2 buses |
| gate_ends | | 1 | 1 or 2 | poly contacts at one end of every active finger, or at both |
| g do s sr so | | G DO S SR SO | net names, all different | gate and reference drain, output drain, common source, or the two sources with split |
| rep_units | | 0 | 0 to 64 | units of the replica, none by default |
| rep_g rep_s | | GR RS | net names, different from the others | replica gate and drain, replica source |

The reference and output run counts must not both be odd, since no order of
them reads the same from both ends. The cell is named
`mirror_nfet_g5v0d10v5_wW_lL_nfNF_uUNITS_nRATIO_rRUN_sSPLIT_dDUMMIES_bBUS_W`,
with `_repREP_UNITS` added for a replica and its two nets added when they
are not the defaults. With `rep_units = 0` every cell is the one drawn
before the replica existed.

### 5.2 Ports and buses

The ports are G, DO and S, or G, DO, SR and SO with split. With a common
source the bus order from the bottom up is DO, G, S, row, G. With split
sources it is DO, G, the SO band, the source pieces, the SR band, row, G.
Under each diffusion every source stripe lands on a metal2 piece of that
diffusion's source net, and each piece reaches by via2 a metal3 band two bus
widths tall along the whole row, SR's above the stripes' via1 and SO's
mirrored below it. SR and SO are labelled on the left end of their metal3
band.

The two G buses are joined by one metal3 strap, on the left. G is labelled on
metal2 at the left end of its lower bus, where the reference drains land,
beside DO, so the reference current reaches the drains without running
along the gate bus or through the strap, and every gate sits at one voltage.

### 5.3 Replica

A replica is a third device in the same row, diode-connected on a gate net
of its own. It is the form of the micromixer's M1R, which copies M1 at one
eighth of its width (rep_g = XR, rep_s = S1R). Its `rep_units` units of
`nf` fingers form one run in the middle of the row, a diffusion with its
own dummies between the two middle runs of R and O. The order of R and O
is kept, so the replica's centroid is the mirror's and the two devices'
centroids do not move.

The replica has its own buses. A rep_g bus lies below the lower G bus and
another above the upper one, and the two are joined by a metal3 strap on
the left, outside G's. rep_g is labelled on the left end of its lower bus,
where the replica's drains land, as G is. The replica's source stripes land
on a metal2 piece under its diffusion like the other runs, but that piece
takes no via2 to the SR or SO band and carries the rep_s port itself.

The check refuses a replica without split sources, since the replica needs
a source piece of its own, and a run count of R and O whose sum is odd,
since the middle of such a row is a run.

## 6. gilbert_quad

`cesmo::gilbert_quad` draws the four switches of a Gilbert mixer. Q1 and Q2
share the tail TA, Q3 and Q4 the tail TB. Q1 and Q4 drive the output OP, Q2
and Q3 the output ON. Q1 and Q3 switch on LP, Q2 and Q4 on LN.

Each tail's units lie in their own diffusion as (Q Q' Q' Q)^k, so the two
devices of a tail share one centroid. Each row holds both tails' diffusions,
and the rows of a pair hold them in crossed order (TA then TB above, TB then
TA below), so all four devices share one centroid in x and y.

### 6.1 Parameters

The parameters are listed below. Each switch has `nf x 2 units x rows`
fingers.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| device | | sky130_fd_pr__nfet_g5v0d10v5 | nMOS 5 V devices only | switch device |
| w | um | required | >= 0.42 | finger width |
| l | um | 0.5 | >= 0.5 | finger length |
| nf | | 2 | 2 to 64, even | fingers per unit |
| units | | 1 | 1 to 32 | repeats of (Q Q' Q' Q) in each diffusion |
| rows | | 2 | 2 to 16, even | rows of fingers |
| dummies | | 1 | 1 or 2 | dummy fingers at each end of every diffusion |
| bus_w | um | 1.0 | >= 0.32 | width of the metal2 buses |
| gate_ends | | 1 | 1 or 2 | poly contacts at one end of every active finger, or at both |
| ta tb lp ln op on | | TA TB LP LN OP ON | net names, all different | tails, LO gates, outputs |

The cell is named `quad_nfet_g5v0d10v5_wW_lL_nfNF_uUNITS_rROWS_dDUMMIES_bBUS_W`.

### 6.2 Ports and buses

Every net has two buses and is labelled on its left metal3 strap. A slot of
the lower row and the slot above it in the upper row share a column, so the
lower slot's bus must lie below the upper slot's. The bus order for each pair
of rows, from the bottom up, is given below.

| part | bus order from the bottom |
|---|---|
| below the lower row | LP, LN |
| between the rows | TA, TB, ON, OP, ON, OP, TA, TB |
| above the upper row | LP, LN |

Over a column pair the stripes of each output run over the same total
length (five bus pitches), as do those of each tail (one bus pitch), and
each LO net's bus is next to one of the two rows. The metal3 straps on the
right are in the reverse order of those on the left.

## 7. res_array

`cesmo::res_array` draws two matched resistors A and B of
sky130_fd_pr__res_high_po or sky130_fd_pr__res_xhigh_po units, one kind to
an array. A resistor is units in parallel, and each of them may be a chain
of units in series (section 7.1).
They stand in one or more rows, each in an order that reads the same from
both ends, with a dummy unit at each row end. Every dummy and its heads are
one metal1 piece tied to a p-tap strip 1 um beyond the row end, so the
dummies sit at VSS. Rows alternate in direction, so two rows share the
channel of buses between them. In the parallel form every channel holds
A's bus below B's, and each unit has one short stripe and one long one.
Each metal2 bus has a
metal3 strap of its width with a via2 at every unit. A net with one bus is
fed at the centre of its strap. A net with buses in two channels joins
them with a metal4 column 3 bus_w wide, with via3 on each of its buses,
and is fed at the column's middle; A's column is at the centre, B's beside
it.

The parameters are listed below.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| device | | sky130_fd_pr__res_xhigh_po_1p41 | a high_po or xhigh_po width variant | unit kind and width 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| l | um | required | >= 0.51 | unit length as Magic extracts it (the body is drawn 0.16 um shorter) |
| units_a | | 2 | 1 to 64 | units of A |
| units_b | | 1 | 1 to 64 | units of B (with an odd series count, one of the two counts a row even) |
| series | | 1 | 1 to 16 | units in series in each parallel unit of A and of B (an even count draws one unit a side) |
| rows | | 1 | 1 to 8, dividing both unit counts | rows of units |
| bus_w | um | 1.0 | >= 0.32 | width of the metal2 buses and their metal3 straps |
| a1 a2 b1 b2 | | A1 A2 B1 B2 | net names, all different | upper and lower ends of A and B |

Each unit's heads are 2.16 um long, with an mcon area inset 0.1 um (one
centred cut on the narrowest units) under a metal1 pad that reaches 0.06 um
past it along the unit. Units are 2 um apart, and the stripes from the
heads to the buses are w - 0.3 um wide (0.26 um at least).

The two kinds differ only in the body's layer, which is Magic's ppolyres
for high_po and xpolyres for xhigh_po. Both have xpolycontact heads, and
the kit's Magic technology extracts both with l = l + 0.16, so Magic reads
the body and 0.08 um of each head as l and the body is drawn 0.16 um
shorter for either kind. Extraction of res_large and res_test gives back
the schematic's l exactly. The kit's models read that l differently (an
effective length of l + 0.247 um for high_po and l - 0.0592 um for
xhigh_po), which only the schematic's value carries. The cell's name
begins with the device's name less its sky130_fd_pr__ prefix, so arrays
of the two kinds at the same width and l are different cells. A series
count above 1 adds `_sN` to the name, so the cells of the parallel form
keep their names.

### 7.1 Series units

With `series` above 1, each unit of a resistor becomes a chain of that
many units of one length in series, so that a long thin resistor is drawn
from short matched units. The common-centroid order of the row is kept,
and the dummies at the row ends are stacks as tall as the chains'.

A chain of an odd count is one stack in a column. Each unit's upper head
is joined to the lower head of the unit above it by a metal1 jumper as
wide as the heads' pads, across a 2 um gap like the one between columns.
The chain's ends lie at the bottom and top of the row, so the channels
are those of the parallel form.

A chain of an even count is two stacks of half the count, its legs, whose
upper heads are joined by a metal1 arc above the row. Both ends of the
chain then face one channel, which holds the four buses A1, B1, B2 and A2
from the bottom up, so that the two stripes of every chain cross three
bus pitches between them. The row's order is taken over legs, twice each
resistor's count of chains, and always has a symmetric form. Each leg is
paired with the nearest free leg of its kind that leaves no arc crossing
another, and an order that reads the same from both ends always pairs off
in this way. Each arc runs on its own metal1 track, the innermost next to
the row, with 0.3 um between tracks. With several rows, every other row
is turned over, so that two rows share a channel of four buses on one
side and turn their arcs to each other on the other.

A pair of one unit a side has no symmetric order as parallel units, and
with an odd series count the check still refuses it. With `series 2` the
pair is drawn as two half units a side in the order A B B A, A's legs at
the row ends joined by the outer arc and B's in the middle by the inner
one, so both resistors have their centroid at the row's centre. The caller
halves the unit's length to keep the value. For the block's gate resistor
two xhigh_po 0p69 units of l 1.585 um read 9985.5 ohm at typ against
9997.2 ohm for one unit of l 3.17 um in a scratch deck (ngspice 45,
2026-12-24, not committed), because the two
heads added nearly make up for the 0.0592 um of body that the kit's model
takes from each unit.

## 8. mim_array

`cesmo::mim_array` draws sky130_fd_pr__cap_mim_m3_1 units of `w` um a side
on metal3 bottom plates (net BOT). With `units_b = 0` it draws the
large-unit form: `units_a` units in rows of `cols`, 2 um apart, their top
plates joined by one metal4 sheet (net A), for DC-block and bypass
capacitors. Otherwise A and B units alternate in one row in an order that
reads the same from both ends, A's top plates reach a 0.6 um metal4 bus
above the row and B's one below, and a ring of dummy units (a row above, a
row below and one unit at each row end) closes the array, each dummy's top
plate tied to its bottom plate by a via3 beside it. The bottom plate is a
metal3 sheet under each row, the rows joined at both ends beyond the buses,
so no bus lies over a plate.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| w | um | required | 2 to 30 | unit side |
| units_a | | 1 | 1 to 64 | units of A |
| units_b | | 0 | 0 to 64 | units of B, 0 for the large-unit form |
| cols | | 1 | 1 to 16 | units a row in the large-unit form |
| a b bot | | A B BOT | net names, all different | top plates of A and B, the bottom plate |

A unit is the mimcap square, a mimcapcontact inset 0.2 um and a metal4 top
plate inset 0.195 um. Rows of the ratio form are 5 um apart and units
2 um apart.

A matched pair whose capacitors have bottom plates of their own, as the
block's LO coupling capacitors CLP and CLN do, is drawn as two large-unit
instances, the second flipped about the horizontal axis midway between
them. The ratio form cannot serve it, since its units share one bottom
plate, which would join LOP to LON. The test cell mim_pair_test draws the
pair at the block's size with a 4 um gap.

## 9. diff_route

`cesmo::diff_route` draws two lines P and N on metal3 along a Manhattan
path, between two shield lines on metal3 and over a metal2 plane four
pitches wide, the shields tied to the plane by via2 every 5 um (net S). At
a bend the inner line is shorter by one pitch. Where a bend would add to
the difference already there, the lines swap sides in the middle of the
segment before it: N jogs across on metal3 and P bridges over it on metal4
through two via3. A U of two bends of the same sense therefore leaves the
lines equal in length, and an L of one bend leaves them one pitch apart.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| path | um | required | two or more points x y, each segment along x or y and 10 um or longer | centre line |
| w | um | 0.8 | >= 0.4 | width of every line |
| space | um | 0.8 | >= 0.3 | space between lines |
| plus minus shield | | P N S | net names, all different | the lines and the shield |

P is labelled at its start, N at its end and S on a shield line at the
start.

## 10. Centroid check

`checks/centroid.tcl` holds the common-centroid cells to their pattern. It
flattens a cell of a GDS file in Magic, extracts it, and reads the device
list of the extraction: each transistor's position and its gate, drain and
source nets. Instance names are never read. Devices are grouped by their
terminal nets (gate, and drain and source in either order), and a device
with every terminal on one net is a dummy. The cell passes when every group
shares one centroid within 2 grid steps (0.01 um) in x and in y, and a dummy
ends every row of devices. The output names the worst pair of groups and
their offset. `make centroid` runs it on every common-centroid cell
(pair_cc, pair_cg, mirror and quad cells), and `make test` runs that
target. The common-gate pair needed no new code: its two groups are told
apart by their drains and sources, and its dummies sit on SA or SB.

The check's own cases (`tests/centroid.tcl`, with device lists in
`tests/cases/centroid/`) hold offsets of 2 steps (passes) and 2.5 steps
(fails), three groups whose worst pair must be named in both file orders, a
row that ends in an active device, and an empty, a garbled and a missing
device list and a missing layout, which must each fail with a message.

The planted fault quad_off_centroid (`tests/faults/quad_off_centroid.patch`)
trades the first Q1 unit of the upper row with the Q2 unit beside it. Every
net and size stays as drawn, so LVS is clean, and the centroid check must
fail. Sign-off builds the patched copy with `make prims` and runs
`make centroid` there.

## 11. Ring check

`checks/rings.tcl` holds that every part sits in its rings. It flattens a
cell of a GDS file in Magic, saves it as a .mag file and reads the
rectangles of its layers; cell and instance names are never read. Each ring
layer's tiles are merged along whole edges, and the layout is cut into
cells between the edges of all shapes. A part is inside a closed ring when
no path through cells free of the ring's layer leads from it to the
outside. The check holds the following.

| part | must be inside |
|---|---|
| transistor out of any deep n-well, high_po or xhigh_po body, MIM capacitor | a closed p-tap ring |
| transistor in a deep n-well | a closed p-tap ring inside that deep n-well |
| deep n-well | a closed n-well ring, a closed n-tap ring over that n-well, and a closed outer p-tap ring |

An n-tap counts towards the ring only where it lies on n-well, because an
n-tap off the well does not tie it. The n-tap ring must close round the
deep n-well's centre and round every part inside it.

Every closed p-tap and n-tap ring must also be contacted along each of its
four sides: licon on the tap and mcon on li1, with the centres of
neighbouring cuts no more than 5 pitches apart (1.70 um for licon, 1.80 um
for mcon), counted from the corner cuts. The generator paints each side's
contacts as one strip, which Magic cuts at the least pitch, so sound rings
read at most 1.5 pitches. A gap matters once the tap in its middle is
farther from a cut, through the diffusion, than one cut's own resistance,
2 w Rcut / Rsheet: 1.62 um clear on the 0.5 um n-tap ring and 2.51 um on a
0.41 um p-tap ring. Five pitches leave 1.53 um clear, six 1.87 um, so five
holds the n-tap ring. Magic's LU.2 looks only for a contacted tap within
15 um, so it passes a side without cuts.

A failure names the part and its box in um, or the ring and its side.
`make rings` runs it on every test cell, and `make test` runs that
target. Its cases (`tests/rings.tcl`,
layouts in `tests/cases/rings/`) hold a ring with a gap one contact wide, a
ring missing one side, two parts of which only one is ringed in both file
orders, a deep n-well without its outer ring, the inner ring of a deep
n-well missing one side (the survivor of the seeded fault draw on the pair),
a MIM capacitor beside a ringed xhigh_po body, a high_po body of
res_large's size in a closed ring and in one with a gap in its top side,
a layout with no part, and a garbled and a missing layout. The n-tap
ring has its own cases: one side missing, a gap of one grid step
(0.005 um), a whole ring drawn off the n-well, and two deep n-wells of
which either one lacks a side, where only
that one may be named. The contact cases hold a gap of 5 pitches and one
just past it for licon and for mcon, 6 pitches at a corner, a side without
licon, one without mcon, the left side bare as in the survivor below, an
n-tap ring without licon, a ring with no cuts, a tap bar across the ring,
and a garbled layout.

Three planted faults hold the check on the built cells. Sign-off builds each
patched copy with `make prims` and runs `make rings` there, which must
fail.

| fault | patch | what it leaves out |
|---|---|---|
| guard_ring_deleted | `tests/faults/guard_ring_deleted.patch` | the tap diffusion and contacts of the guard ring's inner ring |
| ntap_ring_side | `tests/faults/ntap_ring_side.patch` | the right side of the n-tap ring round every deep n-well (tap, contacts, li and metal1), the n-well frame kept |
| ring_contacts_side | `tests/faults/ring_contacts_side.patch` | the licon and mcon of every tap ring's left side, corner to corner, the tap, li1 and metal1 kept |

The second is the survivor of the layout-fault draw on ring_test. Three
sides still tie the n-well, so drc, lvs and pex pass it. On the patched
copy (commit f5539de, `make prims` then `tclsh checks/rings.tcl
-gds build/prim/ring_test.gds -cell ring_test`) the check read "deep
n-well at (-2.950, -2.950) to (24.950, 44.950) um is not closed by an
n-tap ring in its n-well", and every nominal test cell passed `make
rings`. The sign-off run of that commit caught all five planted faults of
the primitives.

## 12. Shield check

`checks/shield.tcl` holds the route's shielding whole. It finds each route
cell of a GDS file by its name (route_ followed by the path, w and space),
flattens it in Magic and reads its metal2 and metal3 rectangles, a via
counting as both of its metals. From the name it rebuilds the two shield
lines and the plane cover with the offset rule of `cesmo::diff_route`. The
cover runs between the outer edges of the shields, 1.5 pitches plus w/2 on
each side of the path, and takes in the outer corner of every bend. The
cell passes only when the cover is whole metal2 and each shield line whole
metal3, with no area left uncovered. A failure gives the uncovered area in
um2 and the first places where it lies. `make shield` runs it on the three
route cells, and `make test` runs that target.

Its cases (`tests/shield.tcl`, layouts in `tests/cases/shield/`) use an L
route of 10 um legs. They hold an intact route, a hole of one grid step
(0.000025 um2), a cut in the left shield line and one in the right, each of
which must name only its own line, a notch into the plane's edge and one
into a bend's corner, a garbled layout, a missing layout, three garbled
route names and a GDS without a route cell. In the notch case the cover
reaches 1.5 x 1.6 + 0.8 / 2 = 2.8 um below the path and the notch 2.2 um,
over 2.0 um of x, so the hand figure is 1.2 um2 uncovered, and the check must
report 1.200000 um2.

The planted fault shield_hole (`tests/faults/shield_hole.patch`) cuts a
hole of 10 um by the line space in the plane under the gap between P and
N, on a first segment of 12 um or more. It is the survivor of the
layout-fault draw on route_test: drc, lvs and pex pass it, and
route_imbalance_pct moved only from 0.436 to 0.440 % because both lines
lose equally. On the patched copy route_test and route_large read "plane
uncovered 8.000000 um^2 at (1.000, -0.400) to (11.000, 0.400) um" (commit
f5539de, sign-off run catching all five planted faults), and
route_min, whose one segment is 10 um, is left whole. The three nominal
route cells pass.

## 13. Cut-count check

`checks/cuts.tcl` holds the via1 cuts of matched nets equal in the
unit-array cells. It flattens a cell in Magic and reads its metal2, via1,
via2 and metal3 shapes and its port labels. Each metal2 bus takes its net
from a label on it, or through via2 from a labelled metal3 strap; a bus
with no name or two names fails the cell. Via1 areas on one bus that
overlap in x make one stripe-to-bus crossing, and each area holds the cuts
that the tech's squares-grid rule for VIA1 (border 55 nm, cut 150 nm,
space 170 nm) writes into it. The two nets of a pair must hold the same
cut counts crossing by crossing, as sorted lists, and in total. A failure
names the net, the crossing and both counts. `make cuts` runs it on every
unit-array cell, and `make test` runs that target.

The pairs below are held. A pair names a net, or NET@K for the K-th bus of
the net from the bottom.

| cells | pairs | ratio |
|---|---|---|
| pair_cc, pair_id | DA/DB, GA/GB | 1:1 |
| pair_cg | DA/DB, SA/SB | 1:1 |
| quad | OP/ON, LP/LN, TA/TB | 1:1 |
| mirror | G@1/DO (reference drains against output drains), SR/SO with split | 1:N |

The mirror's reference is diode-connected, so its drains land on the
lowest G bus below the row. In a 1:N mirror each reference crossing stands
for N output crossings. With split sources every run is a diffusion of its
own, so SR and SO hold equal crossings (10 and 10 in mirror_test, 42 and 42
in mirror_large) and are held as a pair as well. The cases sources_ok and
sources_short hold the pair. The common-gate pair's sources are matched
as its drains are (23 and 23 crossings in pair_cg_test), and the cases
cg_sources_ok and cg_sources_short hold SA against SB.

At a bus width of 1.0 um and a via1 margin of 0.03 um the via area is
0.94 um long, which holds (940 - 2 x 55 + 170) / 320 = 3.1, so 3 cuts by
hand. A third cut needs 900 nm, so 895 nm holds 2. The case hand_count
requires 3, 3 and 2 cuts for 0.94, 0.90 and 0.895 um. Outside CI, a count
of the 150 nm squares on layer 68/44 of quad_test's GDS gave 3 cuts at a
nominal crossing and 2 at the patched one. Every crossing of the nominal
test cells holds 3 cuts. The cases (`tests/cuts.tcl`, layouts in
`tests/cases/cuts/`) also hold one cut fewer on either net of a pair, in
both orders, an area just short of the third cut and one just long enough,
and a missing layout, a garbled layout, an unnamed bus and a layout
without a matched pair, which must each fail.

The planted fault via_cut_deleted (`tests/faults/via_cut_deleted.patch`)
draws the via1 area of the first OP stripe one cut pitch shorter, so that
crossing holds 2 cuts. It is the survivor of the layout-fault draw on
quad_test: drc, lvs, pex and both quad rows passed it. On the patched copy
every quad cell fails ("OP has 2 cuts at (3.305, 15.030) um where ON has
3" in quad_test), and the pair and mirror cells pass.

## 14. Test cells

Every primitive is built at three sizes (smallest legal, test instance,
largest) by `layout/prim_cells.tcl` into `build/prim/CELL.gds`. Each test
cell's schematic is written apart from its layout in `cells/prim/CELL.spice`.

### 14.1 Cells

The test cells are listed below with their ports. A pair, mirror or quad
cell is the primitive inside a guard ring with `dnw = 1`, whose area is the
primitive's bounding box. A resistor, MIM or route cell is the primitive
inside a plain p-tap ring to VSS. A route cell also has a 2 um probe MIM
from each line to the shield, P's beyond its start and N's beyond its end,
so that LVS has a device on every net.
A ring cell holds one probe finger (W 0.42 um, L 0.5 um, ports D G S), whose
body is the well the ring taps, so that LVS checks the ring's net on a
device body. Without an area the ring fits the probe's box. Otherwise the
probe sits 1 um inside the area's lower left corner.

| cell | parameters | ports |
|---|---|---|
| pair_cc_min | w 0.42, nf 2, units 2, rows 1 (4 fingers a half) | DA DB GA GB S B VDD VSS |
| pair_cc_test | w 7.5, nf 2, units 4, rows 2 (16 fingers a half, W = 120 um) | DA DB GA GB S B VDD VSS |
| pair_cc_large | w 10, nf 2, units 4, rows 4, dummies 2 (32 fingers a half) | DA DB GA GB S B VDD VSS |
| pair_cc_e2 | as pair_cc_test, gate_ends 2 | DA DB GA GB S B VDD VSS |
| pair_cg_min | w 0.42, nf 2, units 2, rows 1 (4 fingers a device) | DA DB G SA SB B VDD VSS |
| pair_cg_test | w 7.5, nf 2, units 4, rows 2 (16 fingers a device) | DA DB G SA SB B VDD VSS |
| pair_cg_large | as pair_cg_test, gate_ends 2 (the block's M3 and M2C) | DA DB G SA SB B VDD VSS |
| pair_cg_rep | as pair_cg_large, rep_units 1 (M3R, 2 fingers) | DA DB G SA SB RS B VDD VSS |
| pair_id_min | w 0.42, nf 2, units 1, rows 1 (2 fingers a half) | DA DB GA GB S B VDD VSS |
| pair_id_test | w 7.5, nf 2, units 4, rows 2 (16 fingers a half) | DA DB GA GB S B VDD VSS |
| pair_id_large | w 7.5, nf 2, units 12, rows 2 (48 fingers a half) | DA DB GA GB S B VDD VSS |
| mirror_min | w 0.42, nf 2, units 1, ratio 2 (2 and 4 fingers) | G DO S B VDD VSS |
| mirror_test | w 7.5, nf 2, units 4, ratio 1, split 1, run 2 (8 fingers each) | G DO SR SO B VDD VSS |
| mirror_large | w 7.5, nf 2, units 24, ratio 1, split 1, run 4 (48 fingers each) | G DO SR SO B VDD VSS |
| mirror_block | w 7.5, nf 2, units 8, ratio 1, split 1, run 4, gate_ends 2 (16 fingers each, the block's input_pair group) | G DO SR SO B VDD VSS |
| mirror_rep | as mirror_block, rep_units 1 (M1R, 2 fingers) | G DO SR SO GR RS B VDD VSS |
| quad_min | w 0.42, nf 2, units 1, rows 2 (8 fingers a switch) | TA TB LP LN OP ON B VDD VSS |
| quad_test | w 7.5, nf 2, units 2, rows 2 (16 fingers a switch) | TA TB LP LN OP ON B VDD VSS |
| quad_large | w 7.5, nf 2, units 6, rows 2 (48 fingers a switch) | TA TB LP LN OP ON B VDD VSS |
| quad_e2 | as quad_test, gate_ends 2 | TA TB LP LN OP ON B VDD VSS |
| res_min | xhigh_po 0p35, l 0.51, units 1 and 2 | A1 A2 B1 B2 VSS |
| res_test | xhigh_po 1p41, l 4, units 4 and 2 | A1 A2 B1 B2 VSS |
| res_large | high_po 5p73, l 2.63, units 16 and 2 in 2 rows, bus_w 4 (the micromixer's r and 8 r) | A1 A2 B1 B2 VSS |
| res_series_test | xhigh_po 0p69, l 1.59, units 1 and 1, series 2 (the gate resistors RGP and RGN) | A1 A2 B1 B2 VSS |
| res_series_large | xhigh_po 1p41, l 2.85, units 7 and 5, series 2 (the bias divider RBT and RBB) | A1 A2 B1 B2 VSS |
| mim_min | w 2, one unit | A BOT VSS |
| mim_test | w 20, units 4 and 2, dummy ring | A B BOT VSS |
| mim_large | w 30, 12 units in rows of 4 (the DC block) | A BOT VSS |
| mim_pair_test | two arrays of w 30, 3 units in a row, mirrored 4 um apart (CLP and CLN) | A1 BOT1 A2 BOT2 VSS |
| route_min | path 0 0 10 0 | P N S VSS |
| route_test | path 0 0 40 0 40 20 0 20 | P N S VSS |
| route_large | path 0 0 150 0 150 40 0 40 | P N S VSS |
| ring_min | dnw 1, area of the probe | D G S B VDD VSS |
| ring_test | dnw 1, area 22 x 42 um | D G S B VDD VSS |
| ring_large | dnw 1, area 150 x 100 um | D G S B VDD VSS |
| ring_ptap_test | dnw 0, area 22 x 42 um | D G S B |

pair_cc_test is the size of a micromixer input device (W = 120 um a half,
L = 0.5 um). The large sizes of the interdigitated pair, the mirror and the
quad have 48 fingers of 7.5 um a device, the width of the micromixer's RF
devices (M1, M2, M2c, M3). Since the LO swing is taken from the balun model,
the sizing asks 24 fingers for each quad switch, a count the quad draws
(multiples of 8 fingers a switch).

### 14.2 Area, wiring and checks

Every cell below was clean in drc (the kit's KLayout deck and Magic's full
rules), lvs and pex in the runs of section 14.3, and the series cells in
the run of section 14.7, and mim_pair_test in that of section 14.6. Area is sign-off's
CELL.area_um2 and wiring capacitance is pex's CELL.wiring_fF. Pair, mirror,
quad, resistor and route cells are extracted with parasitics = "rc", MIM and
ring cells with "c". The extracted netlist
of every cell, read after the run, has exactly the ports of its schematic.

| cell | area um2 | wiring fF |
|---|---|---|
| pair_cc_min | 313.11 | 64.3 |
| pair_cc_test | 1248.2 | 362.8 |
| pair_cc_large | 2666.9 | 851.5 |
| pair_cc_e2 | 1248.2 | 407.7 |
| pair_id_min | 260.09 | 49.4 |
| pair_id_test | 1248.2 | 363.9 |
| pair_id_large | 2222.8 | 733.2 |
| mirror_min | 272.14 | 53.0 |
| mirror_test | 881.57 | 235.4 |
| mirror_large | 3109.7 | 960.3 |
| quad_min | 994.58 | 281.7 |
| quad_test | 2036.5 | 646.7 |
| quad_large | 4117.1 | 1441.2 |
| quad_e2 | 2036.5 | 736.9 |
| res_min | 205.48 | 8.9 |
| res_test | 519.47 | 27.7 |
| res_large | 3885.0 | 282.2 |
| res_series_test | 308.61 | 15.4 |
| res_series_large | 2073.2 | 145.8 |
| mim_min | 29.67 | 1.6 |
| mim_test | 13059 | 455.1 |
| mim_large | 12603 | 1200.7 |
| mim_pair_test | 6600.2 | 596.8 |
| route_min | 238.33 | 17.0 |
| route_test | 1528.7 | 89.8 |
| route_large | 7970.8 | 282.1 |
| ring_min | 110.35 | 13.9 |
| ring_test | 1619.8 | 334.2 |
| ring_large | 17457 | 4008.8 |
| ring_ptap_test | 1095.1 | 0.46 |

### 14.3 Row figures

The rows of the pairs, the mirror and the quad were measured by `signoff
run signoff/primitives.toml` inside `bash .ci/run` with an empty HOME, on a
clean clone of commit ebbe333 (2026-12-23), each bench on the extracted test
cell; that run ended SIGNOFF OPEN with the passives still pending and caught
the fault quad_off_centroid. The rows of the passives come from the run of
commit a0d4905, which ended SIGNOFF PASS and caught both planted faults. The current rows have a limit of 1 % and the
capacitance rows one of 2 %. The run gave the following figures.

| row | bench conditions | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|---|
| pair_cc_mismatch_pct | both gates 1.1 V, drains vdd/2, source and body 0 V | 0.00179 | 0.00148 | 0.00223 |
| pair_cc_cap_imbalance_pct | the same bias, .ac at 100 MHz | 0.166 | 0.172 | 0.160 |
| pair_id_mismatch_pct | gates 2.4 V, drains 1.8 V, source 1.2 V, body 0 V | 0.00176 | 0.00129 | 0.00244 |
| pair_id_cap_imbalance_pct | the same bias, .ac at 100 MHz | 0.176 | 0.179 | 0.172 |
| mirror_ratio_err_pct | 2 mA into G, DO held at V(G), SR and SO at 0 V | 0.0655 | 0.0573 | 0.0770 |
| quad_imbalance_pct | LP = LN = 0.9 vdd, outputs 0.8 vdd, 2 mA from each tail | 0.00386 | 0.00321 | 0.00483 |
| quad_cap_imbalance_pct | a second quad_test, tails at 0.5 vdd, .ac at 100 MHz | 0.409 | 0.357 | 0.471 |
| res_ratio_err_pct (limit 0.5) | 0.1 V across each resistor at vdd/2 | 0.072 | 0.060 | 0.085 |
| mim_ratio_err_pct | top plates at vdd/2, .ac at 100 MHz | 0.493 | 0.441 | 0.556 |
| route_imbalance_pct (limit 2) | lines at vdd/2, .ac at 100 MHz | 0.417 | 0.397 | 0.436 |

The resistor array has since been redrawn in rows; its rows today are in
section 14.4.

The halves' currents at typ were 2.0979 and 2.0979 mA for pair_cc, 0.6527
and 0.6527 mA for pair_id, 2.000 mA in and 2.012 mA out of the mirror, and
2.00004 and 1.99996 mA at the quad's outputs. The port capacitances behind
the capacitance rows, and the gate resistance of pair_cc_test and
pair_cc_e2, are in the report *RF symmetry of the matched primitives*.

The mirror cells' areas, wiring and row come from `signoff run
signoff/primitives.toml` on the commit that redrew the mirror's sources
(2026-12-23). Before it, mirror_test read 0.595, 0.519 and 0.700 % and
mirror_large, run outside the sign-off at 2 mA on its extracted netlist,
1.52, 1.29 and 1.91 %. The error came from wiring that was not equal by
construction: SR's bus lay next to the row and SO's one pitch further, the
two reference runs in the middle of mirror_test shared one diffusion, and
the reference's 2 mA reached its drains along the G bus and its straps.
Three steps took it down, each measured at typ, ss_3v0_85c and ff_3v6_m40c
as listed below. The first two rows come from a Magic resistance
extraction outside the sign-off with its settings, which read 0.585 % on
the old mirror_test against the sign-off's 0.595 %.

| step | mirror_test % | mirror_large at 2 mA % |
|---|---|---|
| every run its own diffusion, source pieces and metal3 bands, one G strap | 0.120 / 0.107 / 0.136 | 0.428 / 0.368 / 0.523 |
| G labelled on its drain bus | 0.066 / 0.057 / 0.077 | 0.310 / 0.264 / 0.383 |
| balanced order (sign-off run for mirror_test) | 0.0655 / 0.0573 / 0.0770 | 0.0375 / 0.0319 / 0.0466 |

mirror_large's figures in the last row came from a copy of
`benches/prim/mirror.spice` with the instance changed, run on the extracted
netlist of the same sign-off run. Its own bench and row (section 14.4) read
the same figures.

### 14.4 Rows at the three sizes

Every row is held at the test cell and, since the block draws the _large
cells, at the _large cell too. Each _large and _min bench is its test bench
with the cell's name changed (`make prim-benches`), except mirror_min
(1:2, 28 uA, the test cell's current density) and the resistor array. The
quad's tails carry 2 mA at test and large size, the block's tail current at
typ, and 56 uA at min size, the test cell's current density. The figures
below come from `signoff sim signoff/primitives.toml BENCH` on the
extracted cells, one bench at a time, on 2026-12-23, on the tree of the
commit that lands this section (parent f349b3f). The test cells' figures
of that run equal those of section 14.3. Each cell lists typ /
ss_3v0_85c / ff_3v6_m40c in percent.

| row | limit | min | test | large |
|---|---|---|---|---|
| pair_cc mismatch | 1 | 0.615 / 0.428 / 0.880 | 0.00179 / 0.00148 / 0.00223 | 0.00219 / 0.00181 / 0.00271 |
| pair_cc cap imbalance | 2 | 4.19 / 4.17 / 4.22 | 0.166 / 0.172 / 0.160 | 0.849 / 0.863 / 0.832 |
| pair_id mismatch | 1 | 0.118 / 0.0747 / 0.193 | 0.00176 / 0.00129 / 0.00244 | 0.00507 / 0.00375 / 0.00695 |
| pair_id cap imbalance | 2 | 7.47 / 7.52 / 7.42 | 0.176 / 0.179 / 0.172 | 0.0542 / 0.0579 / 0.0493 |
| mirror ratio error | 1 | 0.698 / 0.568 / 0.878 | 0.0655 / 0.0573 / 0.0770 | 0.0375 / 0.0319 / 0.0466 |
| quad imbalance | 1 | 0.00012 / 0.00010 / 0.00015 | 0.00386 / 0.00321 / 0.00483 | 0.00572 / 0.00468 / 0.00724 |
| quad cap imbalance | 2 | 4.12 / 4.10 / 4.16 | 0.409 / 0.357 / 0.471 | 0.153 / 0.130 / 0.179 |
| route imbalance | 2 | 0 / 0 / 0 | 0.417 / 0.397 / 0.436 | 0.157 / 0.154 / 0.160 |
| res ratio error | 0.5 | 0.006 at typ | 0.0019 / 0.0017 / 0.0023 | 0.971 / 0.840 / 1.148 (missed) |
| res value error | 2 | 1.37 to 1.84 | 0.262 / 0.229 / 0.309 | 2.58 / 2.22 / 3.06 (missed) |

The resistor rows of the test column come from the res_array bench of the
same day, after the array was folded into rows with metal3 straps (section
7); before it res_large read 19.2 % in ratio and up to 30.1 % in value.
value_err_pct is the worse of A and B, each against the kit's units
instanced one to a line in the bench as the cell's schematic has them.
res_min has no bench; its figures come from a probe deck run on its
extracted netlist outside the sign-off. The areas and wiring of res_min
and res_test in section 14.2 are from `signoff run signoff/primitives.toml
--only pex` and the DRC and LVS run of that tree.

The large column of the resistor rows is res_large on high_po units, from
`signoff sim signoff/primitives.toml res_array_large res_array` of
2026-12-24 (/tmp/prim_hp_sim), in which res_array read the test column
again. Its area and wiring in section 14.2 come from the signoff run of
2026-12-24 with `--only drc,lvs,pex` (/tmp/prim_hp), in which all 28 cells
passed drc, lvs and pex. On xhigh_po at l 2.26 um res_large read 0.264 /
0.231 / 0.310 % in ratio and 0.686 / 0.600 / 0.807 % in value.

On high_po res_large misses both rows at every corner. At typ A reads
14.215 ohm against 13.858 ohm for its kit units and B 112.61 ohm against
110.86 ohm, so the wiring adds 0.357 ohm to A and 1.75 ohm to B. The
wiring is about what it was on xhigh_po, but r is now 3.6 times lower.
Each unit carries about 3.5 ohm of its own. About 2.3 ohm of that is
li1 inside one head, because Magic puts that head's terminal at the edge
of the body and runs the current through 1.08 um of li1 to the middle of
the mcon area, a path that the kit's head term already holds. The other
head's terminal sits on its mcon area. A's 16 units also share about
0.13 ohm of buses and columns, 0.9 % of r, which B's two units do not
have, and that share is the ratio error.

Three other forms were built and measured outside the tree on the same
day, each at typ / ss_3v0_85c / ff_3v6_m40c, ratio error then value error
in percent. They are listed below.

| form | ratio error | value error |
|---|---|---|
| 16 and 2 units at l 2.63, bus_w 8 | 0.50 / 0.43 / 0.59 | 2.14 / 1.85 / 2.55 |
| 16 and 2 units at l 2.63, bus_w 12 | 0.34 / 0.30 / 0.41 | 2.06 / 1.77 / 2.44 |
| 32 and 4 units at l 6.55 in 4 rows, bus_w 4 | 0.75 / 0.64 / 0.89 | 1.75 / 1.50 / 2.10 |
| 32 and 4 units at l 6.55 in 4 rows, bus_w 8 | 0.51 / 0.43 / 0.59 | 1.43 / 1.22 / 1.71 |

Longer units hold the value row, but the micromixer's r of 32 units at
l 6.57 um reads s11_db -10.36 dB at ss_3v0_85c on the schematic, under the
-10.5 dB the layout needs (report *Micromixer sizing*, section 9, attempt
5), and wider buses add capacitance at X. The block keeps 16 units at
l 2.63 um, and both rows of res_large are listed as missed in
`signoff/pending` with these figures.

The rows of the specification are the test and large columns. The min
column is printed as figures at the smallest legal size and holds no row.
Its capacitance figures (4.2, 7.5 and 4.1 %) are a fraction of a
femtofarad on nets of 2 to 35 fF: one contact or a wire end more on one
side is a few percent there (pair_id_min's gates read 3.29 and 3.54 fF).
route_min is a straight line whose two sides are mirror images, so its
balance is exact.

The report *Passive primitives against hand figures* compares the passives'
figures with hand calculations. The ring cells carry no electrical row.

### 14.5 Gate net of the input pair

mirror_block is the layout group input_pair as the sizing writes it: M1
(the reference, G = X and SR = S1) and M2 (the output, DO = D2 and
SO = S2), with gate contacts at both finger ends. Its schematic carries
the junction areas of the block's M1 and M2 a finger, so that the
extracted cell differs from it by the wiring alone.

The bench mirror_gate_c, which holds no row, drives G with an AC current
at 1.1 GHz while every other net sits on its own source. Each source's
current over V(G) is the gate net's admittance to that net, and its
imaginary part over omega the capacitance. The bench reads the split
twice: biased, with 2 mA into the diode and DO at V(G), and with no
current. Biased, the extracted fingers' terminal resistances (120 to
620 ohm from a device terminal to its metal) degenerate each finger and
turn part of its gm into an apparent capacitance, which moves tens of fF
between SR, SO and DO. With no current that term is gone, and the
extracted run less the schematic run equals the sum of Magic's coupling
capacitors on G within 1 fF a net.

The wiring at X, the extracted run less the schematic run with no
current, is listed below in fF for typ / ss_3v0_85c / ff_3v6_m40c. The
runs were `signoff sim signoff/primitives.toml mirror_gate_c` with and
without `--schematic` on the tree of the commit that adds the cell
(parent 41faeee), first with the cell at the landed input pair (units 12,
run 3, 24 fingers each) and then at the re-centred one (units 8, run 4,
16 fingers each), which the cell now draws. Ground is the body B with VSS
and VDD.

| net faced | 24 fingers | 16 fingers |
|---|---|---|
| ground | 24.22 / 24.22 / 24.21 | 16.02 / 16.01 / 16.01 |
| SR (S1) | 49.74 / 49.75 / 49.73 | 32.77 / 32.78 / 32.77 |
| SO (S2) | 34.21 / 34.22 / 34.19 | 22.69 / 22.69 / 22.68 |
| DO (D2) | 34.58 / 34.59 / 34.57 | 22.74 / 22.74 / 22.73 |
| total | 142.74 / 142.78 / 142.70 | 94.22 / 94.22 / 94.19 |

The wiring does not move with the corner, as Magic's capacitors are
fixed values. The sizing and the benches that drive the block at RF carry
the typ figures at 24 fingers, scaled with the input fingers, as the allowance at
X (report *Micromixer sizing*, section 9). Both sizes were clean in drc
and lvs (`signoff run signoff/primitives.toml --only drc,lvs`), with
areas of 1832.2 um2 at 24 fingers and 1208.4 um2 at 16.

### 14.6 LO coupling pair

The bench mim_pair, which holds no row, reads each capacitor of
mim_pair_test from its top plate to its own bottom plate by .ac at
100 MHz, the other nets at AC ground and the top plates at vdd/2. It
prints the ratio error |C1/C2 - 1| and the value error, the farther of the
two from three of the kit's units beside the cell. It was run with
`signoff sim signoff/primitives.toml mim_pair --out /tmp/wt26c_sim` on
2026-12-24, on the tree of the commit that adds the cell, and read as
follows (fF, then percent).

| corner | C1 | C2 | three units | ratio error | value error |
|---|---|---|---|---|---|
| typ | 5702.8 | 5702.8 | 5454.1 | 0 | 4.56 |
| ss_3v0_85c | 6368.4 | 6368.4 | 6119.7 | 0 | 4.06 |
| ff_3v6_m40c | 5072.3 | 5072.3 | 4823.6 | 0 | 5.15 |

The mirrored halves extract alike, so the ratio error is nil. Each
capacitor reads 249 fF over its units at every corner, the metal4 sheet
over the metal3 plate between and around the units. A second read of the
same typ run, the current into BOT1 with A1 driven, gave 5694.3 fF from
A1 to BOT1 alone, so all but 8.5 fF of it couples the LO pin to the gate
as the units do. The method is checked in `tests/mim_pair.tcl` on
two known capacitors of 5500 and 5445 fF in both orders (1.0101 % and
1.0000 %), against the same arithmetic on the bench's own readings, and on
a deck without the cell, which must fail.

### 14.7 Series units

Two cells hold the series form of the resistor array at the block's size,
as the sizing writes the groups gate_res and bias_res (report *Micromixer
sizing*, section 7). res_series_test is the gate resistor pair RGP and
RGN, each two xhigh_po 0p69 units of l 1.59 um in series (10.0 kohm) in
the order A B B A. res_series_large is the bias divider, RBT of 7 chains
and RBB of 5, each chain two 1p41 units of l 2.85 um in series, so that
the tap is the count ratio 7/12 and R(RBB)/R(RBT) is 1.4. Each cell's
schematic in `cells/prim/` lists its chains unit by unit, each unit a kit
device on its own line.

Every chain is even, so all four buses lie in the one channel below the
row and the arcs above it. RGP's arc spans three pitches and RGN's one.

The benches res_series and res_series_large hold no row, so sign-off
does not run them. They read the figures of the resistor rows,
ratio_err_pct and value_err_pct, in the same way as res_array, with the
drawn ratio of each cell, against the kit units of the cell's schematic
instanced one to a line in the bench. They were run with `signoff sim
signoff/primitives.toml res_series res_series_large --out /tmp/e_series`
on 2026-12-24, on the tree of the commit that sizes the divider in series
chains, after `make views`. The results are listed below in percent,
against the limits of the resistor rows (0.5 % in ratio and 2 % in
value).

| cell | figure | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|---|
| res_series_test | ratio error | 0.0240 | 0.0209 | 0.0282 |
| res_series_test | value error | 0.710 | 0.619 | 0.836 |
| res_series_large | ratio error | 0.0098 | 0.0085 | 0.0115 |
| res_series_large | value error | 0.518 | 0.452 | 0.610 |

Both cells meet both limits at every corner. At typ res_series_test read
10088 ohm for A and 10086 ohm for B against 10017 ohm on its kit units,
and res_series_large 1221.9 and 1710.5 ohm against 1215.6 and
1701.8 ohm. On the earlier sizes (RGP at l 1.585 um, the divider as
chains of four units of l 1.41 um), an extraction of res_series_test
with its units shorted in a scratch deck read 71.3 ohm of wiring for A
and 68.8 ohm for B, about 17 ohm at each of a resistor's four heads in
the li1 and contacts of the narrow head as Magic extracts them. A's
longer arc carried about 2.4 ohm more than B's, which is the ratio error.

The cells' area and wiring in section 14.2 come from `signoff run
signoff/primitives.toml --only drc,lvs,pex --out /tmp/e_prim` on the same
tree and day, in which all 34 cells passed drc, lvs and pex. Five more
forms, drawn bare by a scratch script, were clean in drc with a scratch
configuration (`signoff run /tmp/wt26b_work/extra/extra.toml --only drc
--out /tmp/wt26b_extra_drc`, the same day): series 3 with 2 and 1 units,
series 2 with 2 and 2 units in 2 rows and with 3 and 3 in 3 rows, series
3 on 0p35 units at l 0.51 um, and series 16 on high_po 5p73 units.

### 14.8 Replica cells

mirror_rep and pair_cg_rep are the layout groups input_pair and
common_gate as the sizing writes them, each with its replica of one unit
of 2 fingers (M1R and M3R). mirror_rep's schematic carries the junction
areas of the block's M1, M2 and M1R a finger, as mirror_block's does. The
figures below come from `signoff run signoff/primitives.toml --only
drc,lvs,pex --out /tmp/wt26f_prim` on the tree of the commit that adds the
cells (parent 4579815), in which all 36 cells were clean in drc, lvs and
pex.

| cell | area um2 | wiring fF | beside |
|---|---|---|---|
| mirror_rep | 1479.4 | 464.3 | mirror_block, 1208.4 um2 and 378.3 fF |
| pair_cg_rep | 1925.2 | 606.3 | pair_cg_large, 1690.8 um2 and 531.9 fF |

Both cells passed `make cuts` with the counts of the cells without a
replica (G@1 and DO 8 and 8 crossings, SR and SO 14 and 14, DA and DB 8 and
8, SA and SB 23 and 23, 3 cuts at each) and `make rings`. mirror_rep passed
`make centroid` with its three groups at an offset of 0.00 grid steps.
pair_cg_rep is left out of the centroid check, which holds every device
group to one centroid, while its replica stands at a row end. Its A and B
alone read an offset of 0.00 grid steps. The gate-net bench of section
14.5 was not run on mirror_rep, so the coupling that its rep_g buses add at
X beside the G buses is not measured.

## 15. pair_common_gate

`cesmo::pair_common_gate` draws two matched thick-oxide nMOS devices A and
B on one gate net G, each with a drain and a source of its own, in a
common-centroid pattern. It is the form of the micromixer's M3 and M2C,
which share the gate VB3 and have separate tails and sources (layout group
common_gate). Each row is (ABBA)^k. With two or more rows the rows come in
mirrored pairs, and the lower row of a pair is the complement (BAAB)^k with
its gate contacts below. Because A and B have sources of their own, every
run of one device is a diffusion of its own, 1 um from the next and ending
in its dummies, whose gates and slots sit on that device's source net.

### 15.1 Parameters

The parameters are listed below. Each device has `nf x units x rows`
fingers of width `w`.

| name | unit | default | legal range | meaning |
|---|---|---|---|---|
| device | | sky130_fd_pr__nfet_g5v0d10v5 | nMOS 5 V devices only | device of both halves |
| w | um | required | >= 0.42 | finger width |
| l | um | 0.5 | >= 0.5 | finger length |
| nf | | 2 | 2 to 64, even | fingers per unit |
| units | | 2 | 2 to 64, even | units of each device per row |
| rows | | 1 | 1, or 2 to 16 even | rows of fingers |
| dummies | | 1 | 1 or 2 | dummy fingers at each end of every diffusion |
| bus_w | um | 1.0 | >= 0.32 | width of the metal2 buses |
| gate_ends | | 1 | 1 or 2 | poly contacts at one end of every active finger, or at both |
| g da db sa sb | | G DA DB SA SB | net names, all different | common gate, drain A, drain B, source A, source B |
| rep_units | | 0 | 0 to 64, and only with rows of a pair | units of the replica, none by default |
| rep_s | | RS | a net name, different from the others | replica source |

The cell is named
`pair_cg_nfet_g5v0d10v5_wW_lL_nfNF_uUNITS_rROWS_dDUMMIES_bBUS_W`, with `_e2`
added for contacts at both ends and the five nets added when they are not
the defaults. A replica adds `_repREP_UNITS`, and rep_s when it is not RS. The gate contacts at both ends are drawn as in the
common-centroid pair (section 3.3). The common-centroid pair's own nets
ga, gb and s are unknown parameters here, so a call meant for that pair
stops.

### 15.2 Ports and buses

The ports are DA, DB, G, SA and SB. The bus order from the bottom up is
given below.

| rows | bus order from the bottom |
|---|---|
| 1 | DB, DA, SB, SA, row, G |
| each pair of rows | G, lower row, SA, SB, DA, DB, DA, DB, SA, SB, upper row, G |
| top pair of rows with a replica | G, lower row, SA, SB, DA, DB, RS, DA, DB, SA, SB, upper row and replica, G |

In a row pair a slot of the lower row and the slot above it in the upper
row share a column, so the lower slot's bus lies below the upper one's. The
stack flipped in y with A and B exchanged is the same stack, and each net
of A has the mirror of its B net's stripes. Every net then has more than
one bus and is joined by 0.5 um metal3 straps on both sides of the array.
The straps read SA, DA, G, DB, SB outwards on the left and the reverse on
the right. A's nets are labelled on their left straps and B's on their
right straps, so the cell turned by 180 degrees with A and B exchanged is
the same cell, ports included.

A single row has no complement to even out its diffusions. Runs of
(ABBA)^k would give A one diffusion more than B, and that diffusion's
dummy slots would load SA alone. In a single row every unit is therefore a
diffusion of its own, which keeps the two devices' slots and cut counts
equal. Its buses still lie at different distances from the row, so a
single row is not symmetric in its wiring, and each net is labelled on
the left 0.5 um of its one bus.

A replica is a diode on G, the form of the micromixer's M3R, which copies
M3 at one eighth of its width (rep_s = S3R). Its `rep_units` units form one
diffusion with its own dummies at the right end of the top row, 1 um past
the last run of A. Its source stripes land on a bus RS in the middle of the
top pair's stack, which the flip in y maps onto itself, so the stack of A
and B stays symmetric. Its drain stripes run down past the shorter lower
row to the G bus below it, and its gates use the G bus above. A and B keep
their places, so their common centroid does not move. The replica does not
share it. The buses run on past the replica, 4.45 um further for one unit
of the block, so B's nets, labelled on the right straps, reach their
devices over that much more bus than A's.

The replica stands at a row end because a replica row centred between the
block's two rows left its diffusion more than 15 um from the guard ring's
taps, which the latch-up rule LU.2.1 refuses. A single row has no G bus
below it, so the check refuses a replica with rows = 1. RS is labelled on
the left 0.5 um of its one bus.

### 15.3 Test cells

Each test cell is the primitive inside a guard ring with `dnw = 1`, whose
area is the primitive's bounding box. The ports are DA, DB, G, SA, SB, B,
VDD and VSS. The schematics in `cells/prim/` hold the two devices with the
kit's device and leave the dummies out, as the other pairs' schematics do.
The block's M3 and M2C have 16 fingers of 7.5 um each at L = 0.5 um, and
its other RF group, the input pair (mirror_block), has gate contacts at
both ends. pair_cg_large draws them in two rows, as the _large cells of
the interdigitated pair and the quad are drawn, so it is the test instance
with `gate_ends 2`.

The cells are listed below with their area (sign-off's CELL.area_um2) and
the wiring capacitance of the extraction (CELL.wiring_fF).

| cell | parameters | area um2 | wiring fF |
|---|---|---|---|
| pair_cg_min | w 0.42, nf 2, units 2, rows 1 (4 fingers a device) | 457.59 | 101.5 |
| pair_cg_test | w 7.5, nf 2, units 4, rows 2 (16 fingers a device, W = 120 um) | 1690.8 | 486.9 |
| pair_cg_large | as pair_cg_test, gate_ends 2 (the block's M3 and M2C) | 1690.8 | 531.9 |
| pair_cg_rep | as pair_cg_large, rep_units 1 (with M3R, 2 fingers) | 1925.2 | 606.3 |

pair_cg_test is 35 % larger than pair_cc_test (1248.2 um2), because its
rows hold five diffusions, each with its own dummies and 1 um gaps.
pair_cg_rep's run and checks are given in section 14.8. The other three
cells were clean in drc (the kit's KLayout deck and Magic's full
rules), lvs and pex with parasitics = "rc" in the run of section 15.4.
They passed `make centroid` (offset 0.00 grid steps between the groups of
A and B), `make cuts` (3 cuts at every crossing, DA and DB 8 and 8
crossings and SA and SB 23 and 23 in the two-row cells) and `make rings`.

### 15.4 Rows

The bench `benches/prim/pair_cg.spice` holds the pair as M3 and M2C sit
at typ: the gate at 2.5 V (VB3), both sources at 1.15 V and both drains
at 1.75 V (the tail node), body at 0 V. Each half then carries about
2 mA at typ. The capacitances are read by .ac at 100 MHz, each net on its
own source with the other nets at AC ground. pair_cg_large's deck is the
same bench with the cell's name changed (`make prim-benches`).

The figures below come from `signoff run signoff/primitives.toml --out
/tmp/wt26a_prim` on 2026-12-24, on the tree of the commit that adds the
pair (parent a3b98d1). That run ended SIGNOFF OPEN. All 31 cells were
clean in drc, lvs and pex, all six planted faults were caught, and only
the two res_large rows listed in `signoff/pending` failed. The run gave
the following figures in percent.

| row | limit % | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|---|
| pair_cg_mismatch_pct | 1 | 0.00452 | 0.00349 | 0.00604 |
| pair_cg_cap_imbalance_pct | 2 | 0.876 | 0.698 | 1.226 |
| pair_cg_mismatch_large_pct | 1 | 0.00452 | 0.00349 | 0.00604 |
| pair_cg_cap_imbalance_large_pct | 2 | 0.781 | 0.611 | 1.025 |

The halves carried 1.96957 and 1.96965 mA at typ, 1.51478 and 1.51483 mA
at ss_3v0_85c and 2.64567 and 2.64583 mA at ff_3v6_m40c. The large cell's
currents equal the test cell's, since the second gate contacts carry no
DC current. The port capacitances behind the capacitance rows are listed
below in fF.

| cell | corner | DA | DB | SA | SB |
|---|---|---|---|---|---|
| pair_cg_test | typ | 108.42 | 107.47 | 145.33 | 146.47 |
| pair_cg_test | ss_3v0_85c | 104.94 | 104.21 | 161.37 | 162.24 |
| pair_cg_test | ff_3v6_m40c | 113.88 | 112.61 | 122.90 | 124.42 |
| pair_cg_large | typ | 108.98 | 108.13 | 171.12 | 172.02 |
| pair_cg_large | ss_3v0_85c | 107.16 | 106.51 | 182.80 | 183.50 |
| pair_cg_large | ff_3v6_m40c | 111.86 | 110.72 | 155.21 | 156.42 |

The imbalance comes with the current. A copy of that run's typ deck for
pair_cg_test with the gate at 0 V, where the devices carry no current,
read 87.514 fF on DA and DB and 140.445 fF on SA and SB, an imbalance of
0.0001 %. The drawn cell is therefore balanced, and the biased figure is
each finger's gm seen through the extracted terminal resistances (section
14.5), which Magic splits a little differently on the two sides.

pair_cg_min holds no row. `signoff sim -j 2 signoff/primitives.toml
pair_cg_min --out /tmp/wt26a_cgmin` on the same tree read a mismatch of
0.0078 / 0.0053 / 0.0117 % and a capacitance imbalance of 14.3 / 14.1 /
14.5 % at typ / ss_3v0_85c / ff_3v6_m40c. In its single row SB's bus lies
one pitch further from the row than SA's, and SB's stripes cross SA's
bus, so SB read 10.53 fF against SA's 9.13 fF at typ.

The capacitance reading is held by `tests/cap_read.tcl`. A 30 um square
MIM unit read through the bench's loop gives 1818.0 fF against 1800 fF of
drawn area (cap_read_mim_pair_cg). Four units read through the bench's
loop and imbalance lines, with SB's unit 27 um by 30 um, give 10.472 %
against 10.53 % from the drawn areas (cap_read_imbalance_pair_cg).
