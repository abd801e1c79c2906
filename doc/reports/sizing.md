# Micromixer sizing

The micromixer is sized by `sizing/micromixer.tcl`, with the helpers of
`sizing/lib/`, from the targets in `sizing/targets.tcl` and a table of the
kit's devices, `sizing/gmid.tab`. The figures below come from `make params`
on the tree of the commit that holds this revision of the report (parent
44c4d09, 2026-12-24), which also writes the layout groups' primitive
parameters (section 7) and the benches' layout allowances (section 9). The
table was written again by `make gmid` on the same tree (ngspice 45, sky130A
under `/opt/pdk`), which added the high_po unit of r; every other line is
unchanged.

## 1. Circuit

RF enters node X through the DC-block MIM. M1 is diode-connected at X with
the series resistor r in its source, and M2 copies M1 with an equal source
resistor. M3 is common gate at VB3 with r from X to its source, so M1 and M3
carry the same DC current. M2's drain current passes through a resistor r and
the cascode M2c, which equals M3 and shares its gate. The two tail stacks are
therefore alike: M2c, r, M2, r on one side and M3, r, M1, r on the other,
with M2's drain at M1's drain voltage. The tails feed the Gilbert quad, whose
drains go to the xhigh_po loads RL at IFP and IFN.

VB3 comes from a replica of the M3 and M1 stack at one eighth of the width,
with resistors of 8 r, fed from VDD through Rb. Rb is split, and the LO
common mode VLO is taken from its tap. The quad's gates (lo_gp, lo_gn) are
biased from VLO through the gate resistors Rg, and the LO pins are coupled to
them by MIM capacitors. VB3 and VLO are bypassed by MIM capacitors.

Every transistor is sky130_fd_pr__nfet_g5v0d10v5 at L = 0.5 um in fingers of
7.5 um, except that the quad's fingers take the width its drawn count needs
(section 2, step 3). r and its replicas are made of
sky130_fd_pr__res_high_po_5p73 units, every other resistor of
sky130_fd_pr__res_xhigh_po units, and every capacitor of
sky130_fd_pr__cap_mim_m3_1 units of 30 um by 30 um. At about 14 ohm, r would
take 56 xhigh_po units a resistor (section 9).

## 2. Method

The table holds the kit model at each corner of the specification (typ,
ss_3v0_85c, ff_3v6_m40c): drain current, gm, gmb, gds, Cgg and Css per um of
width for one 7.5 um finger at VDS = 1.0 V, over VGS from 0.30 V to 2.50 V in
20 mV steps and VSB from 0 to 3.0 V in 0.5 V steps. It also holds xhigh_po
units of three widths and the 5.73 um high_po unit, each at two lengths, a
30 um MIM unit, and the kit's mismatch constants. Between grid points the current is interpolated in its
logarithm. The current at another drain voltage is taken as
Id + gds (VDS - 1.0 V), which the kit model follows within a few percent
above 0.8 V, since gds/Id of this device is about 0.30 /V at L = 0.5 um.

The script then works through the design in this order.

1. M1 is given the density at which gm/Id is gmid_in (5 /V) for a 2.0 mA
   tail, and
   M1, M2, M2c and M3 the same width. The width is a multiple of the replica
   ratio. r is made of a multiple of the replica ratio k of parallel units,
   and each of the replica's two resistors of k r of n/k of them. Those two
   form one 1:1 array, which draws only an even count a side, so an odd n/k
   takes one unit more, made longer to keep k r. More units of r would do
   it too, but r's bodies load X (section 3).
2. The input match (1/gm1 + c r) || (1/(gm3 + gmb3) + r) = zin_re_ohm
   (50 ohm) gives r, with c = 1 + gmb1/gm1 for M1's source resistor. No
   r >= 0 is an error. S11 is then taken at the RF pin with both layout
   allowances of section 9.
3. The quad is the narrowest whose pair puts 95 % of the tail in one switch
   at half the LO swing at the gates. The quad draws a multiple of 8
   fingers a switch, so the width found in 7.5 um fingers is drawn as the
   nearest multiple of 8 fingers, each widened up to the 5 nm grid: 9
   fingers of 7.5 um (67.5 um) would be drawn as 8 of 8.44 um (67.52 um,
   +0.03 %, inside LVS's 1 %). Every later step uses the drawn width. The swing comes from the lossless
   balun as a 100 ohm differential source of 0.894 V peak open circuit,
   one side's half (0.447 V behind 50 ohm) driving Cc in series with the
   gates of one side and Rg, at 1.0 GHz. Cc is the next whole number of MIM
   units above 6 Cg. The swing depends on Cg and Cc, so the whole sizing is
   repeated at the swing it predicts until the two agree within 2 %.
4. RL gives the gain target of 8 dB plus 3 dB of margin from
   Gv = (2/pi) |i_diff / v_avail| |RL || 1 pF| at 100 MHz, with the input
   network solved at 1.1 GHz.
5. At each corner the replica current is solved from VDD, Rb and the
   replica stack, then the main stack with M3's gate at VB3, and the tail
   node from the quad at VLO. The lower bound on VLO keeps M3 and M2c in
   saturation (tail node above M3's source by Vdsat plus 0.1 V), and the
   upper bound keeps the on switch in saturation at the LO peak. The window
   is taken with the swing 25 % high (LO power up to 2 dB over 0 dBm), and
   the quad is widened until one is left. The tap of Rb is chosen in the
   middle of the window the three corners leave. Rb is then drawn from
   one unit, RBT as nt chains and RBB as nb chains of s units in series,
   so that the tap is the count ratio nt / (nt + nb): the fewest chains
   whose tap lies in the window, nearest its middle (7 and 5, tap
   0.5833 in the window 0.582 to 0.584), and the most series units of at
   least 2 um each. RGP and RGN, one unit a side, are drawn as two half
   units in series.
6. The tail imbalance is the systematic part from M2's drain voltage plus
   2 sigma of mismatch. The mismatch share uses the kit's constants of
   8.2 mV um for the threshold of one device, 2.06 % um for a high_po body
   (4.64 % um for xhigh_po) and 6.3 % um^0.5 over the width for a head,
   the body and head parts of r each weighted by its share of a unit. It
   is reduced by 1 + (gm + gmb) r for the threshold part.
   lo_if_db is (4/pi) dI |RL || 1 pF| at 1.0 GHz over the available LO
   voltage (0.316 V).

## 3. Sizes

The parameter file holds the following sizes. Resistor and capacitor values
are at typ.

| device | parameter | size | value |
|---|---|---|---|
| M1, M2, M2c, M3 | `nf_in` | 16 fingers, W = 120 um | |
| M1r, M3r | `nf_rep` | 2 fingers, W = 15 um | |
| Q1 to Q4 | `nf_q wf_q` | 32 fingers of 8.205 um, W = 262.56 um | |
| r (four) | `r_w r_l r_n` | 16 high_po units of 5.73 um x 2.63 um in parallel | 13.9 ohm |
| 8 r (two, replica) | `rrep_*` | 2 high_po units of 5.73 um x 2.63 um in parallel | 111.2 ohm |
| RL (two) | `rl_*` | 2 units of 5.73 um x 2.10 um in parallel | 386.1 ohm |
| Rb_top | `rbt_*` | 7 chains in parallel of 2 units of 1.41 um x 2.85 um in series | 1.22 kohm |
| Rb_bot | `rbb_*` | 5 chains in parallel of 2 units of 1.41 um x 2.85 um in series | 1.70 kohm |
| Rg (two) | `rg_*` | 2 units of 0.69 um x 1.59 um in series | 10.0 kohm |
| RLOP, RLON | `rlo_*` | 8 units of 5.73 um x 2.18 um in parallel | 100.1 ohm |
| RT | `rt_*` | 2 units of 1.41 um x 3.22 um in parallel | 2.40 kohm |
| DC block | `nc_dc` | 11 MIM units | 20.0 pF |
| LO coupling (two) | `nc_lo` | 3 MIM units | 5.4 pF |
| VB3 bypass | `nc_b3` | 2 MIM units | 3.6 pF |
| VLO bypass | `nc_vlo` | 2 MIM units | 3.6 pF |
| CT | `nc_t` | 1 MIM unit | 1.8 pF |
| CIFA, CIFB | `nc_ifh cif_w` | 1 MIM unit of 10 um x 10 um each | 0.21 pF |

The LO tap sits 0.583 of the way from VB3 to VDD, in a window of 0.582 to
0.584 at the high swing. The gates are predicted to swing 0.330 V a side.
The sizes are those of attempt 4 of section 9, which narrowed the input
devices from 24 fingers with the allowance at X counted and drew r in
high_po. The quad widened
to 32 fingers, as the replica's higher VB3 narrows the LO window, and the
LO coupling took a third unit for the larger gate load.

## 4. Predictions

The script predicts the following at the three corners. Zin is at typ and
S11 is the worst of 13 points from 0.8 to 1.4 GHz, both with the DC block,
the gate capacitance at X and the allowances of section 9.

| figure | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|
| Zin at 1.1 GHz | 47.2 - j16.6 ohm | | |
| S11, worst in band | -14.81 dB | -12.26 dB | -12.99 dB |
| tail current | 1.99 mA | 1.27 mA | 3.05 mA |
| Idd | 4.26 mA | 2.73 mA | 6.51 mA |
| voltage gain | 11.0 dB | 10.6 dB | 11.0 dB |
| VB3 | 2.51 V | 2.41 V | 2.59 V |
| VLO | 2.97 V | 2.75 V | 3.18 V |
| tail node | 1.74 V | 1.57 V | 1.91 V |
| IF node | 2.53 V | 2.44 V | 2.60 V |

The tail imbalance at typ is 0 uA systematic and 27.5 uA at 2 sigma (0.69 %
a sigma from the threshold, 0.04 % from r), so lo_if_db is predicted at
-40.5 dB against the -35 dB limit, and the worst of 30 samples at -38.4 dB.
Idd at ff is under 6.8 mA, which is 8 mA less a 15 % margin.

## 5. Choices

The tail balance and the LO common mode were each sized two ways in the same
run, and the following alternatives were rejected.

| choice | alternative | alternative's figure | chosen figure |
|---|---|---|---|
| M2 cascoded by M2c through r | M2's drain on the tail | 314.9 uA systematic, lo_if -18.7 dB | 0 uA, lo_if -42.3 dB |
| r in the sources of M1 and M2 | r in M1's drain line | 34.0 uA at 2 sigma, lo_if -38.7 dB | 22.5 uA, -42.3 dB |
| VLO from a tap of Rb | divider across VDD | no ratio (0.906 to 0.872) | tap 0.558 to 0.562 |

The review table holds these as findings R1 and C1.

## 6. Checks

The own tests (`tests/sizing.tcl`, in `make test`) hold the following.

- The table at the sized M1's typ bias gives gm = 10.54 mS, and one ngspice
  .op of the same device at that bias gives 10.74 mS (limit 10 %).
- The predicted Idd at typ, 4.258 mA, against one ngspice .op of the core
  written from the parameter file with every resistor unit a separate
  instance and the quad at its drawn finger width, 4.246 mA (limit 10 %).
- The match equation at four points worked out in the case file, and on
  both sides of the edge where r reaches 0.
- A target just past each limit is refused with a message, and one just
  inside it holds: a 42.3 ohm input resistance (the devices alone give
  42.4 ohm; 42.5 ohm holds), an 8.7 dB gain target (8.6 dB holds, with
  the quad widened to 48 fingers), a 2.09 mA tail (6.81 mA at ff; 2.08 mA gives
  6.77 mA), an lo_if limit of -38.5 dB (-38.3 dB holds) and an S11 limit
  of -12.3 dB (-12.2 dB holds).
- The balun's Thevenin source at 0 and 3 dBm, and the gate swing of one
  worked case (3.6 pF of coupling, 0.6 pF of gate, 0.3784 V).
- Missing and garbled targets and tables are refused, two runs give equal
  files, and `sizing/gmid.tab` equals a fresh run of its generator.
- A fresh run's parameter files equal, byte for byte, the copies in
  `tests/cases/sizing/`. Commit 48c9b60 held them unchanged across the move
  of the helpers to `sizing/lib/`. The copies were written again by `make
  params` on the tree of the commit that adds the allowance at X and
  high_po r (parent 44c4d09), as their first line says.
- The bias divider's chains, series units and length worked out in the
  case file for three VLO windows, and for a window that no count ratio of
  up to 64 chains reaches, where each part is sized on its own. The
  sizing meets such windows in its first passes at the edges of the gain
  and tail-current targets (0.0008 wide at a gain target of 8.6 dB).
- The line a + b l of each resistor kind at typ against the table's two
  lengths worked out in the case file, xhigh_po where no kind is named, and
  an unknown kind and a missing width refused.

## 7. Layout groups

The sizing writes each layout group of the block into the parameter file
as `set group_NAME {PRIMITIVE INSTANCES PARAMETERS}`, lists them in
`groups`, and lists the groups whose form waits for a primitive in
`groups_waiting` with their devices. The layout reads the same file, so it
restates no count. `make params` then runs `sizing/drawable.tcl`, which
reads the file in a safe interpreter and calls each group's primitive check
(`cesmo::NAME_check`) in tclsh, without drawing. A group that its primitive
refuses stops `make params` with exit 1 and the primitive's message, and
the parameter files are removed.

The run of section 3 wrote the following groups. Parameters left out take
the primitive's defaults (one dummy at each end, nets named as in the
primitives' datasheet, metal2 buses 1.0 um wide).

| group | devices | primitive | instances | parameters |
|---|---|---|---|---|
| input_pair | M1, M2, M1R | mirror | 1 | w 7.5, l 0.5, nf 2, units 8, ratio 1, run 4, split 1, gate_ends 2, rep_units 1 (M1R in the middle of the row, as mirror_rep) |
| quad | Q1 to Q4 | gilbert_quad | 1 | w 8.205, l 0.5, nf 2, units 4, rows 2, gate_ends 1 (32 fingers a switch) |
| common_gate | M3, M2C, M3R | pair_common_gate | 1 | w 7.5, l 0.5, nf 2, units 4, rows 2, gate_ends 2, rep_units 1 (16 fingers a device and M3R at the top row's end, as pair_cg_rep) |
| source_res | R1 with R2, R3 with R2C | res_array | 2 | high_po 5p73, l 2.63, units 16 and 16, rows 2, bus_w 4 |
| load_res | RLP, RLN | res_array | 1 | 5p73, l 2.10, units 2 and 2, rows 1, bus_w 4 |
| replica_res | RR1, RR3 | res_array | 1 | high_po 5p73, l 2.63, units 2 and 2, rows 1 |
| lo_res | RLOP, RLON | res_array | 1 | 5p73, l 2.18, units 8 and 8, rows 1 |
| gate_res | RGP, RGN | res_array | 1 | 0p69, l 1.59, units 1 and 1, series 2 (A B B A) |
| bias_res | RBT, RBB | res_array | 1 | 1p41, l 2.85, units 7 and 5, series 2 |
| dc_block | CDC | mim_array | 1 | w 30, 11 units, cols 11 |
| lo_cap | CLP, CLN | mim_array | 2 | w 30, 3 units, cols 3, the second flipped about the axis between them (as mim_pair_test) |
| vb3_cap | CB3 | mim_array | 1 | w 30, 2 units, cols 2 |
| vlo_cap | CVLO | mim_array | 1 | w 30, 2 units, cols 2 |
| trim_cap | CT | mim_array | 1 | w 30, 1 unit, cols 1 |
| if_cap | CIFA, CIFB | mim_array | 2 | w 10, 1 unit, cols 1 |
| nmos_ring | every nMOS group | guard_ring | 1 | tap_w 0.6, gap 0.5, dnw 1, tap_net B, nwell_net VDD, outer_net VSS |
| passive_ring | each resistor and MIM array | guard_ring | 15 | tap_w 0.6, gap 0.5, dnw 0, tap_net VSS |
| lo_route | LO pins to CLP/CLN, CLP/CLN to the gates | diff_route | 2 | w 0.8, space 0.8 |
| if_route | quad drains to the loads and IF pins | diff_route | 1 | w 0.8, space 0.8 |
| tail_route | TA, TB | diff_route | 1 | w 0.8, space 0.8 |

Each replica is drawn beside the device it copies, in that device's
group. Its units are `nf_rep / 2`, one unit of 2 fingers at this size, so
an odd `nf_rep` gives a fraction of a unit that the primitive refuses.

The shapes follow fixed rules: the mirror's longest run of up to 4 units
that leaves an even count of runs, the fewest rows of a resistor array
with an even count of at most 8 units a row, and MIM columns no fewer than
rows. A prime count of 11 leaves the DC block one row of 11 units; its size
is the layout's to revisit (finding LR5). The p-well tap of the nMOS ring is
its own port B, which the block ties to VSS: the ring refuses equal nets
with a deep n-well, so the plan's p-well and outer ring cannot both be
named VSS in the cell. A ring's area and a route's path come from the
floorplan; the check holds the other parameters with a legal stand-in
(a 10 um square, a 10 um straight path), and the layout's own call checks
the real ones.

The groups below wait in groups_waiting for a form that no primitive
draws yet.

| group | devices | reason |
|---|---|---|
| trim_res | RT | one resistor; the array draws two |

`tests/groups.tcl` holds the following cases.

- The quad's drawn form of 67.5, 180, 150 and 7.5 um wanted: 8 fingers of
  8.44 um, 24 of 7.5, 24 of 6.25 and 8 of 0.94, never under the width
  wanted and within 1 % of it.
- The quad group as the sizing writes it: 9 fingers a switch (1.125 units
  of 8) and 12 are refused by gilbert_quad, 8 fingers of 8.44 um and 16 of
  7.5 um pass.
- The committed parameter file passes, naming every group and every
  waiting one.
- One size past a primitive's limit in each group, each refused with the
  primitive's message: the input pair with runs of 4 (3 runs a device),
  with L = 0.495 um, with a replica of 1.5 units and with a replica in a
  1:2 mirror of 3 and 6 runs, the quad with 33 units, the common-gate pair
  with 5 units a row, in 3 rows, with a replica of 1.5 units and with one
  of 65 units, r at l = 0.505 um, the loads in
  3 rows, the replica's 8 r at 3 units a side (its size before this
  revision), the LO resistors at 65 units, the gate resistors at 3 units
  in series a side, the bias divider at 65 chains of RBT, the DC block in rows of 4, the LO
  coupling at w = 30.005 um, 17 columns for the VB3 bypass, 65 units for
  the VLO bypass, none for CT, the IF capacitors at w = 1.995 um, the nMOS
  ring with its p-well on VSS, the passive ring's tap at 0.405 um, the LO
  route 0.395 um wide, the IF route's space at 0.295 um and the tail route
  with equal nets.
- A missing or garbled parameter file, a file without `groups` or
  `groups_waiting`, a listed group without its line, an empty group list,
  an entry short of a word, an unknown primitive, no instances, parameters
  that are no dict and a waiting list that is no dict each fail with their
  message.

## 8. Limits of the model

The prediction leaves out the following, which the schematic benches will
show.

- The quad switches instantly in the gain figure. Finite switching and the
  capacitance at the tail nodes take some of the 3 dB margin.
- The gate load is the table's Cgg of the balanced quad. The lo bench
  reads a larger load (0.903 of the pin swing against 0.939 predicted), so
  the predicted swing is 4.4 % high at typ.
- The gate capacitance at X is taken to ground. The wiring at X is the
  allowance of section 9, with S1 and S2 taken to follow X by r/z1 and D2
  to swing against it by z3/z1, where z1 and z3 are the two branches of
  the match. The resistors' bodies at X and the junctions are left out, so
  the prediction at ss_3v0_85c reads about 1.8 dB better than the bench.
- The mismatch share counts the threshold of M1, M2 and M2c and the bodies
  of the source resistors, not their heads.

The comparison with the simulated schematic of Zin (20 % of 50 ohm), Idd
(20 %) and the tail imbalance (a factor of 2) is in the report *Micromixer
schematic*. That of gain (1.5 dB) and lo_if_db (6 dB) comes with the conv
and feedthru benches and stands in `signoff/pending` under
`brief:schematic:micromixer`, narrowed to that comparison.

## 9. Layout allowances and the re-centring

### 9.1 Allowances

The schematic has no wiring, so the sizing's S11 prediction and the
benches that drive the block at RF (sparam, conv, feedthru, ip2, ip3,
p1db, noise and ports) carry two allowances for it. The targets hold each once,
`c_rf_allow_f` and `c_x_allow_f`, and the sizing writes them into the
parameter file (`c_rf_allow`, `c_x_gnd`, `c_x_s1`, `c_x_s2`, `c_x_d2`),
from which the benches take them. The allowance at X is the extracted
input pair less its schematic at the landed size, 24 fingers a device with
gate contacts at both ends, read by the mirror_gate_c bench at typ with no
current (report *Cesmo layout primitives*, section 14.5), and is scaled
with the input fingers. The values are listed below.

| allowance | between | at 24 fingers | at 16 fingers, scaled | at 16 fingers, measured |
|---|---|---|---|---|
| RF | RF and ground | 0.18 pF plate, 0.05 pF route | the same | |
| X | X and ground (body, VSS, VDD) | 24.2 fF | 16.1 fF | 16.0 fF |
| X | X and S1 | 49.7 fF | 33.1 fF | 32.8 fF |
| X | X and S2 | 34.2 fF | 22.8 fF | 22.7 fF |
| X | X and D2 | 34.6 fF | 23.1 fF | 22.7 fF |

The measured column comes from the same bench on mirror_block redrawn as
the adopted group (units 8, run 4), which this revision commits; the
scaled figures the benches use are within 0.4 fF a net of it.

Each allowance is counted once. The benches scale every allowance by the
parameter `wiring`, which is 1 in the deck. Their control first runs
`benches/wiring.sh`, which sets it to 0 when the block's netlist in the
run's folder is headed as extracted ("* micromixer, extracted by Magic",
the header signoff writes over an extracted cell), then resets the
circuit, and the bench prints `wiring` with its figures. A schematic run
prints 1, and a run whose netlist has neither header stops with no
figure (cases `wiring_*` in `tests/wiring.tcl`). A copy of
the typ sparam run with its netlist headed as extracted printed 0 and read
s11_db -15.48 dB against -12.31 dB with the allowances (attempt 1's
design). The method checks that replace the block by a model drop the
capacitors on its inner nets and the switch with it.

### 9.2 Attempts

The re-centring is held to s11_db and conv_gain_db on the schematic with
both allowances, at the three corners and the five crossings of `make
crossings`: at least -10.5 dB and 8.5 dB everywhere, aiming at -12 dB and
11 dB. Each attempt was run with `signoff sim signoff/micromixer.toml
sparam --schematic` and `... conv --schematic`, the same two benches on
`build/crossings_mm.toml` for attempts 1 to 4, and `make compare` for the
adopted one. Attempts 1 to 3 were run on the tree of parent 41faeee and
attempts 4 to 6 on the tree of the commit that adds high_po r (parent
44c4d09), all on 2026-12-24, with the targets of each attempt. The attempts
are listed below.

| attempt | targets | design |
|---|---|---|
| 1 | as landed (gmid_in 6) | 24 input fingers, r 32.0 ohm of 24 xhigh_po units, quad 24 fingers of 7.5 um |
| 2 | gmid_in 5 | 16 input fingers, r 13.9 ohm of 56 xhigh_po units, quad 32 fingers of 8.205 um, LO coupling 3 units |
| 3 | gmid_in 5, zin_re_ohm 49 | 16 input fingers, r 12.1 ohm of 64 xhigh_po units, quad 32 fingers of 7.735 um |
| 4 (adopted) | gmid_in 5, r in high_po (lmin 2.0) | as attempt 2, r 13.9 ohm of 16 high_po units of 2.63 um, replica 2 units |
| 5 | as 4, r's lmin 6.5 | r of 32 high_po units of 6.57 um, replica 4 units |
| 6 | as 4, gmid_in 6 | 24 input fingers, r 32.0 ohm of 8 high_po units, quad 24 fingers of 7.5 um |

Their figures are listed below, s11_db and conv_gain_db in dB at typ /
ss_3v0_85c / ff_3v6_m40c, then at the crossings ss_m40c_3v0 / ss_m40c_3v6
/ ff_85c_3v0 / ss_3v0_85c_rc_low / ff_3v6_m40c_rc_high. Attempts 5 and 6
were run at the corners only.

| attempt | s11_db, corners | s11_db, crossings | gain, corners | gain, crossings | Idd at ff, mA |
|---|---|---|---|---|---|
| 1 | -12.31 / -10.44 / -11.67 | -12.13 / -12.61 / -11.67 / -11.07 / -12.93 | 10.96 / 10.29 / 10.92 | 11.34 / 11.79 / 10.14 / 9.09 / 12.31 | 6.49 |
| 2 | -12.63 / -10.53 / -11.61 | -12.51 / -12.67 / -11.95 / -11.16 / -12.60 | 11.03 / 10.12 / 11.06 | 11.34 / 11.97 / 10.10 / 8.85 / 12.58 | 6.63 |
| 3 | -12.48 / -10.49 / -11.34 | -12.38 / -12.41 / -11.86 / -11.11 / -12.26 | 11.03 / 10.12 / 11.05 | 11.34 / 11.97 / 10.09 / 8.82 / 12.62 | 6.63 |
| 4 | -13.27 / -11.08 / -11.88 | -13.15 / -13.18 / -12.53 / -11.58 / -13.11 | 11.12 / 10.30 / 11.10 | 11.45 / 12.05 / 10.19 / 8.94 / 12.67 | 6.63 |
| 5 | -12.47 / -10.36 / -11.51 | | 11.00 / 10.04 / 11.05 | | 6.63 |
| 6 | -12.50 / -10.58 / -11.73 | | 10.99 / 10.33 / 10.95 | | 6.49 |

The trade is summarised below for the points that bound it.

| point | s11_db at ss_3v0_85c | gain at ss_3v0_85c | gain at ff_3v6_m40c | least gain, corners and crossings | IIP3, worst corner | NF, worst corner | Idd at ff_3v6_m40c |
|---|---|---|---|---|---|---|---|
| attempt 1 | -10.44 dB | 10.29 dB | 10.92 dB | 9.09 dB | not run | not run | 6.49 mA |
| attempt 2 | -10.53 dB | 10.12 dB | 11.06 dB | 8.85 dB | 5.09 dBm | 11.39 dB | 6.63 mA |
| attempt 4 | -11.08 dB | 10.30 dB | 11.10 dB | 8.94 dB | 5.04 dBm | 11.29 dB | 6.63 mA |
| attempt 5 | -10.36 dB | 10.04 dB | 11.05 dB | | not run | not run | 6.63 mA |

IIP3 and NF of the adopted design come from `signoff run
signoff/micromixer.toml --only spec` on the same tree: iip3_dbm 5.04 dBm
at worst (ss_3v0_85c, 12.05 dBm at best), ip1db_dbm -3.06 dBm, and
nf_dsb_db 10.21 / 11.29 / 10.06 dB at typ / ss_3v0_85c / ff_3v6_m40c (the
ff figure from `signoff sim signoff/micromixer.toml noise --schematic`
after the operating-point fix of design review SR13). Attempt 2's IIP3
and NF are from the sign-off run in the CI run of its tree (commit
94a8388, both at ss_3v0_85c); attempts 1 and 5 ran sparam and conv
alone.

Attempt 4 is adopted. It holds both rows with room for the layout at every
corner and crossing, s11_db by 0.58 dB at ss_3v0_85c and the gain by
0.44 dB at ss_3v0_85c_rc_low, but neither aim: s11_db misses -12 dB at
ss_3v0_85c and ss_3v0_85c_rc_low, by 0.92 dB at worst, and the gain misses
11 dB at ss_3v0_85c, ff_85c_3v0 and ss_3v0_85c_rc_low. Attempt 2 drew r in
xhigh_po, whose 56 units a resistor put about 65 fF of body at X and
ran the sign-off benches 2.6 times as long (design review SR12); high_po
draws the same r in 16 units and gains 0.55 dB at ss. Attempt 5 shows the
same load from the other side: longer high_po units, which the resistor
array's value row favours (report *Cesmo layout primitives*, res_large),
cost 0.72 dB at ss and fall under -10.5 dB. Attempt 6 keeps 24 input
fingers and loses 0.5 dB at ss, as the gate capacitance at X grows with
them. Attempt 3 centres Re(Zin) lower at typ, which needs 64 units of
xhigh_po r; its bodies cost more than the centring gains. The tail current
is held by the sizing's Idd margin: 2.09 mA predicts 6.81 mA at
ff_3v6_m40c against 6.80 mA, and 2.2 mA leaves no LO common mode at the
11 dB gain target.

After the attempts, RGP and RGN were redrawn as two half units in series
and Rb as 7 and 5 chains of two units of one length (section 2). On that
tree the sparam and conv benches read s11_db -13.27 / -11.08 / -11.88 dB
and conv_gain_db 11.12 / 10.30 / 11.11 dB at typ / ss_3v0_85c /
ff_3v6_m40c, within 0.01 dB of attempt 4, and `make compare` passed.

What is left is the layout's. At ss_3v0_85c Re(Zin) reads 59.2 ohm and
Im(Zin) -27.7 ohm, so the shunt capacitance at X sets the figure. The
layout must keep the wiring at X at or under the allowance (94 fF at 16
fingers), draw the input pair compactly with gate contacts at one end
(about 0.3 dB at ss in the feasibility study), and keep R3's bus and the
route from the DC block's top plate short. The goal of -12 dB stands in
`signoff/pending` as `miss:recentre:s11_goal`.
