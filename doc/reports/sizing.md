# Micromixer sizing

The micromixer is sized by `sizing/micromixer.tcl`, with the helpers of
`sizing/lib/`, from the targets in `sizing/targets.tcl` and a table of the
kit's devices, `sizing/gmid.tab`. The figures below come from `make params`
on the tree of the commit that holds this revision of the report (parent
48c9b60, 2026-12-24), which also writes the layout groups' primitive
parameters (section 7). The table was
written by `make gmid` at commit b714749 (ngspice 45, sky130A under
`/opt/pdk`) and has not changed since.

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
(section 2, step 3). Every resistor is made of sky130_fd_pr__res_xhigh_po units, and every
capacitor of sky130_fd_pr__cap_mim_m3_1 units of 30 um by 30 um.

## 2. Method

The table holds the kit model at each corner of the specification (typ,
ss_3v0_85c, ff_3v6_m40c): drain current, gm, gmb, gds, Cgg and Css per um of
width for one 7.5 um finger at VDS = 1.0 V, over VGS from 0.30 V to 2.50 V in
20 mV steps and VSB from 0 to 3.0 V in 0.5 V steps. It also holds xhigh_po
units of three widths at two lengths, a 30 um MIM unit, and the kit's
mismatch constants. Between grid points the current is interpolated in its
logarithm. The current at another drain voltage is taken as
Id + gds (VDS - 1.0 V), which the kit model follows within a few percent
above 0.8 V, since gds/Id of this device is about 0.30 /V at L = 0.5 um.

The script then works through the design in this order.

1. M1 is given the density at which gm/Id is 10 /V for a 2.0 mA tail, and
   M1, M2, M2c and M3 the same width. The width is a multiple of the replica
   ratio. r is made of a multiple of the replica ratio k of parallel units,
   and each of the replica's two resistors of k r of n/k of them. Those two
   form one 1:1 array, which draws only an even count a side, so an odd n/k
   takes one unit more, made longer to keep k r. More units of r would do
   it too, but r's bodies load X (section 3).
2. The input match (1/gm1 + c r) || (1/(gm3 + gmb3) + r) = 50 ohm gives r,
   with c = 1 + gmb1/gm1 for M1's source resistor. No r >= 0 is an error.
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
   middle of the window the three corners leave.
6. The tail imbalance is the systematic part from M2's drain voltage plus
   2 sigma of mismatch. The mismatch share uses the kit's constants of
   8.2 mV um for the threshold of one device and 4.64 % um for one xhigh_po
   body. It is reduced by 1 + (gm + gmb) r for the threshold part.
   lo_if_db is (4/pi) dI |RL || 1 pF| at 1.0 GHz over the available LO
   voltage (0.316 V).

## 3. Sizes

The parameter file holds the following sizes. Resistor and capacitor values
are at typ.

| device | parameter | size | value |
|---|---|---|---|
| M1, M2, M2c, M3 | `nf_in` | 24 fingers, W = 180 um | |
| M1r, M3r | `nf_rep` | 3 fingers, W = 22.5 um | |
| Q1 to Q4 | `nf_q wf_q` | 24 fingers of 7.5 um, W = 180 um | |
| r (four) | `r_w r_l r_n` | 24 units of 5.73 um x 2.09 um in parallel | 32.0 ohm |
| 8 r (two, replica) | `rrep_*` | 4 units of 5.73 um x 2.82 um in parallel | 256.5 ohm |
| RL (two) | `rl_*` | 2 units of 5.73 um x 2.09 um in parallel | 384.4 ohm |
| Rb_top | `rbt_*` | 3 units of 1.41 um x 2.73 um in parallel | 1.36 kohm |
| Rb_bot | `rbb_*` | 2 units of 1.41 um x 2.31 um in parallel | 1.73 kohm |
| Rg (two) | `rg_*` | 1 unit of 0.69 um x 3.17 um | 10.0 kohm |
| RLOP, RLON | `rlo_*` | 8 units of 5.73 um x 2.18 um in parallel | 100.1 ohm |
| RT | `rt_*` | 2 units of 1.41 um x 2.68 um in parallel | 2.00 kohm |
| DC block | `nc_dc` | 11 MIM units | 20.0 pF |
| LO coupling (two) | `nc_lo` | 2 MIM units | 3.6 pF |
| VB3 bypass | `nc_b3` | 2 MIM units | 3.6 pF |
| VLO bypass | `nc_vlo` | 2 MIM units | 3.6 pF |
| CT | `nc_t` | 1 MIM unit | 1.8 pF |
| CIFA, CIFB | `nc_ifh cif_w` | 1 MIM unit of 10 um x 10 um each | 0.21 pF |

The LO tap sits 0.560 of the way from VB3 to VDD, in a window of 0.558 to
0.562 at the high swing. The gates are predicted to swing 0.356 V a side.
Before this revision the replica's 8 r was 3 units of 2.09 um, the units of
r, which the resistor array cannot draw as a 1:1 pair. A first try gave r
32 units of 2.82 um and the replica 4 of them; on the schematic it moved
s11_db at ss_3v0_85c from -11.15 to -10.95 dB, since each unit's body adds
capacitance at X, so the replica alone was changed. `make compare` and
`signoff sim signoff/micromixer.toml conv --schematic` read the schematic
as follows before this revision (commit 48c9b60) and after it, typ /
ss_3v0_85c / ff_3v6_m40c. The quad kept its 24 fingers of 7.5 um, a count it
draws.

| figure | before | after |
|---|---|---|
| conv_gain_db | 11.022 / 10.405 / 10.947 | 11.022 / 10.405 / 10.947 |
| s11_db | -13.301 / -11.147 / -12.301 | -13.301 / -11.148 / -12.301 |
| lo_if_db (nominal) | -53.31 / -51.71 / -56.84 | -53.28 / -51.69 / -56.72 |
| Idd at typ, against the prediction | 4.290 mA, +0.6 % | 4.291 mA, +0.6 % |
| tail imbalance, 300 samples, against the prediction | 22.48 uA, ratio 1.00 | 22.84 uA, ratio 1.02 |

## 4. Predictions

The script predicts the following at the three corners. Zin and S11 are at
typ, with the DC block and the gate capacitance at X, and S11 is the worst of
13 points from 0.8 to 1.4 GHz.

| figure | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|
| Zin at 1.1 GHz | 47.1 - j16.3 ohm | | |
| S11, worst in band | -14.96 dB | -12.71 dB | -13.21 dB |
| tail current | 2.00 mA | 1.31 mA | 2.99 mA |
| Idd | 4.26 mA | 2.79 mA | 6.39 mA |
| voltage gain | 11.0 dB | 10.7 dB | 10.9 dB |
| VB3 | 2.47 V | 2.37 V | 2.55 V |
| VLO | 2.93 V | 2.72 V | 3.14 V |
| tail node | 1.68 V | 1.51 V | 1.85 V |
| IF node | 2.53 V | 2.43 V | 2.62 V |

The tail imbalance at typ is 0 uA systematic and 22.5 uA at 2 sigma (0.55 %
a sigma from the threshold, 0.11 % from r), so lo_if_db is predicted at
-42.3 dB against the -35 dB limit, and the worst of 30 samples at -39.7 dB.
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

- The table at the sized M1's typ bias gives gm = 13.70 mS, and one ngspice
  .op of the same device at that bias gives 13.91 mS (limit 10 %).
- The predicted Idd at typ, 4.266 mA, against one ngspice .op of the core
  written from the parameter file with every resistor unit a separate
  instance and the quad at its drawn finger width, 4.260 mA (limit 10 %).
- The match equation at four points worked out in the case file, and on
  both sides of the edge where r reaches 0.
- A target just past each limit is refused with a message, and one just
  inside it holds: a 32.2 ohm input (the devices alone give 32.3 ohm;
  32.4 ohm holds), a 9.35 dB gain target (9.3 dB holds, with the quad
  widened to 47 fingers), a 2.13 mA tail (6.80 mA at ff; 2.125 mA gives
  6.78 mA), an lo_if limit of -39.7 dB (-39.6 dB holds) and an S11 limit
  of -12.7 dB (-12.6 dB holds).
- The balun's Thevenin source at 0 and 3 dBm, and the gate swing of one
  worked case (3.6 pF of coupling, 0.6 pF of gate, 0.3784 V).
- Missing and garbled targets and tables are refused, two runs give equal
  files, and `sizing/gmid.tab` equals a fresh run of its generator.
- A fresh run's parameter files equal, byte for byte, the copies in
  `tests/cases/sizing/`. Commit 48c9b60 held them unchanged across the move
  of the helpers to `sizing/lib/`. The copies were written again by `make
  params` on the tree of the commit that added the layout groups (parent
  48c9b60), as their first line says.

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
| input_pair | M1, M2 | mirror | 1 | w 7.5, l 0.5, nf 2, units 12, ratio 1, run 3, split 1, gate_ends 2 |
| quad | Q1 to Q4 | gilbert_quad | 1 | w 7.5, l 0.5, nf 2, units 3, rows 2, gate_ends 1 (24 fingers a switch) |
| source_res | R1 with R2, R3 with R2C | res_array | 2 | 5p73, l 2.09, units 24 and 24, rows 3, bus_w 4 |
| load_res | RLP, RLN | res_array | 1 | 5p73, l 2.09, units 2 and 2, rows 1, bus_w 4 |
| replica_res | RR1, RR3 | res_array | 1 | 5p73, l 2.82, units 4 and 4, rows 1 |
| lo_res | RLOP, RLON | res_array | 1 | 5p73, l 2.18, units 8 and 8, rows 1 |
| dc_block | CDC | mim_array | 1 | w 30, 11 units, cols 11 |
| lo_cap | CLP, CLN | mim_array | 2 | w 30, 2 units, cols 2 |
| vb3_cap | CB3 | mim_array | 1 | w 30, 2 units, cols 2 |
| vlo_cap | CVLO | mim_array | 1 | w 30, 2 units, cols 2 |
| trim_cap | CT | mim_array | 1 | w 30, 1 unit, cols 1 |
| if_cap | CIFA, CIFB | mim_array | 2 | w 10, 1 unit, cols 1 |
| nmos_ring | every nMOS group | guard_ring | 1 | tap_w 0.6, gap 0.5, dnw 1, tap_net B, nwell_net VDD, outer_net VSS |
| passive_ring | each resistor and MIM array | guard_ring | 13 | tap_w 0.6, gap 0.5, dnw 0, tap_net VSS |
| lo_route | LO pins to CLP/CLN, CLP/CLN to the gates | diff_route | 2 | w 0.8, space 0.8 |
| if_route | quad drains to the loads and IF pins | diff_route | 1 | w 0.8, space 0.8 |
| tail_route | TA, TB | diff_route | 1 | w 0.8, space 0.8 |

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

The groups below wait for a form that no primitive draws yet.

| group | devices | reason |
|---|---|---|
| common_gate | M3, M2C | a pair with one gate net and split sources (primitives part 4) |
| replica | M1R, M3R | single devices beside the pairs they mirror; no one-device form |
| gate_res | RGP, RGN | one unit a side, which the 1:1 array refuses |
| bias_res | RBT, RBB | unit lengths 2.73 and 2.31 um; one array holds one length, so the tap's ratio needs series units |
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
  primitive's message: the input pair with runs of 4 (3 runs a device) and
  with L = 0.495 um, the quad with 33 units, r at l = 0.505 um, the loads in
  3 rows, the replica's 8 r at 3 units a side (its size before this
  revision), the LO resistors at 65 units, the DC block in rows of 4, the LO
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
- The gate capacitance at X is taken to ground, and the wiring of the layout
  is not included.
- The mismatch share counts the threshold of M1, M2 and M2c and the bodies
  of the source resistors, not their heads.

The comparison with the simulated schematic of Zin (20 % of 50 ohm), Idd
(20 %) and the tail imbalance (a factor of 2) is in the report *Micromixer
schematic*. That of gain (1.5 dB) and lo_if_db (6 dB) comes with the conv
and feedthru benches and stands in `signoff/pending` under
`brief:schematic:micromixer`, narrowed to that comparison.
