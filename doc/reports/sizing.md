# Micromixer sizing

The micromixer is sized by `sizing/micromixer.tcl`, with the helpers of
`sizing/lib/`, from the targets in `sizing/targets.tcl` and a table of the
kit's devices, `sizing/gmid.tab`. The figures below come from `make params`
on the commit that holds this revision of the report (2026-12-23), after the
LO swing was taken from the balun model (report *LO drive*). The table was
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
7.5 um. Every resistor is made of sky130_fd_pr__res_xhigh_po units, and every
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
   ratio.
2. The input match (1/gm1 + c r) || (1/(gm3 + gmb3) + r) = 50 ohm gives r,
   with c = 1 + gmb1/gm1 for M1's source resistor. No r >= 0 is an error.
3. The quad is the narrowest whose pair puts 95 % of the tail in one switch
   at half the LO swing at the gates. The swing comes from the lossless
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
| M1, M2, M2c, M3 | `nf_in` | 48 fingers, W = 360 um | |
| M1r, M3r | `nf_rep` | 6 fingers, W = 45 um | |
| Q1 to Q4 | `nf_q` | 9 fingers, W = 67.5 um | |
| r (four) | `r_w r_l r_n` | 16 units of 5.73 um x 2.26 um in parallel | 51.8 ohm |
| 8 r (two, replica) | `rrep_*` | 2 units of 5.73 um x 2.26 um in parallel | 414 ohm |
| RL (two) | `rl_*` | 3 units of 5.73 um x 2.35 um in parallel | 286.8 ohm |
| Rb_top | `rbt_*` | 3 units of 1.41 um x 2.39 um in parallel | 1.19 kohm |
| Rb_bot | `rbb_*` | 2 units of 1.41 um x 2.94 um in parallel | 2.20 kohm |
| Rg (two) | `rg_*` | 1 unit of 0.69 um x 3.17 um | 10.0 kohm |
| DC block | `nc_dc` | 11 MIM units | 20.0 pF |
| LO coupling (two) | `nc_lo` | 1 MIM unit | 1.8 pF |
| VB3 bypass | `nc_b3` | 4 MIM units | 7.3 pF |
| VLO bypass | `nc_vlo` | 2 MIM units | 3.6 pF |

The LO tap sits 0.647 of the way from VB3 to VDD, in a window of 0.638 to
0.657 at the high swing. The gates are predicted to swing 0.420 V a side.

## 4. Predictions

The script predicts the following at the three corners. Zin and S11 are at
typ, with the DC block and the gate capacitance at X, and S11 is the worst of
13 points from 0.8 to 1.4 GHz.

| figure | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|
| Zin at 1.1 GHz | 47.6 - j17.4 ohm | | |
| S11, worst in band | -14.4 dB | | |
| tail current | 2.00 mA | 1.35 mA | 2.91 mA |
| Idd | 4.26 mA | 2.88 mA | 6.21 mA |
| voltage gain | 11.0 dB | 11.0 dB | 10.7 dB |
| VB3 | 2.39 V | 2.29 V | 2.49 V |
| VLO | 2.98 V | 2.75 V | 3.21 V |
| tail node | 1.62 V | 1.43 V | 1.82 V |
| IF node | 2.73 V | 2.56 V | 2.89 V |

The tail imbalance at typ is 0 uA systematic and 17.2 uA at 2 sigma (0.38 %
a sigma from the threshold, 0.21 % from r), so lo_if_db is predicted at
-40.3 dB against the -35 dB limit. Idd at ff is under 6.8 mA, which is 8 mA
less a 15 % margin.

## 5. Choices

The tail balance and the LO common mode were each sized two ways in the same
run, and the following alternatives were rejected.

| choice | alternative | alternative's figure | chosen figure |
|---|---|---|---|
| M2 cascoded by M2c through r | M2's drain on the tail | 392 uA systematic, lo_if -12.8 dB | 0 uA, lo_if -40.3 dB |
| r in the sources of M1 and M2 | r in M1's drain line | 34.9 uA at 2 sigma, lo_if -34.2 dB | 17.2 uA, -40.3 dB |
| VLO from a tap of Rb | divider across VDD | no ratio (0.914 to 0.894) | tap 0.638 to 0.657, holds to 12.9 dB |

The review table holds these as findings R1 and C1.

## 6. Checks

The own tests (`tests/sizing.tcl`, in `make test`) hold the following.

- The table at the sized M1's typ bias gives gm = 20.34 mS, and one ngspice
  .op of the same device at that bias gives 20.35 mS (limit 10 %).
- The predicted Idd at typ, 4.260 mA, against one ngspice .op of the core
  written from the parameter file with every resistor unit a separate
  instance, 4.286 mA (limit 10 %). Scratch runs of the same netlist, not
  committed, gave 2.893 mA at ss_3v0_85c and 6.250 mA at ff_3v6_m40c.
- The match equation at four points worked out in the case file, and on
  both sides of the edge where r reaches 0.
- A target just past each limit is refused with a message: a 21 ohm input
  (the devices alone give 21.5 ohm), a 13 dB gain target (12.9 dB holds,
  with the quad widened to 121 fingers), a 2.20 mA tail (6.81 mA at ff;
  2.18 mA gives 6.74 mA), an lo_if limit of -41 dB and an S11 limit of
  -15 dB.
- The balun's Thevenin source at 0 and 3 dBm, and the gate swing of one
  worked case (3.6 pF of coupling, 0.6 pF of gate, 0.3784 V).
- Missing and garbled targets and tables are refused, two runs give equal
  files, and `sizing/gmid.tab` equals a fresh run of its generator.
- A fresh run's parameter files equal, byte for byte, the copies in
  `tests/cases/sizing/`, written by the sizing before its helpers moved to
  `sizing/lib/`.

## 7. Limits of the model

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
