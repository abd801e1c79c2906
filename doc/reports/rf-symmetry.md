# RF symmetry of the matched primitives

An RF pair or a switching quad needs equal parasitics on its two sides more
than equal DC current: unequal drain capacitance turns the LO into IF
feedthrough, and unequal gate wiring into IIP2 error. The pairs and the quad
are therefore held to the capacitance balance of each matched pair of nets
(at most 2 %), and their gate resistance is measured with contacts at one
and at both ends of every finger. The figures below name the run that made
each. Commit ebbe333 is the state described here.

## 1. Wiring of the pair

In the first common-centroid pair, drain A had two buses and drain B one
shared bus between the rows, and the GB bus lay outermost next to the ring.
In a row pair each slot of the lower row shares a column with the slot above
it, so the lower slot's bus must lie below the upper slot's. The buses
between the rows are now S, DA, DB, DA, DB, S, which keeps that order for
every column, gives both drains two buses, and gives each drain the same
total stripe length over a column pair. Below the lower row the gate buses
are GA, GB and above the upper row GA, GB, so each gate net has one bus next
to a row and one outermost. The metal3 straps on the right are in the
reverse order of those on the left, so each net's two straps together lie
as far out as any other net's. A and B use the same metals and the same
number of vias.

The bench `benches/prim/pair_cc.spice` read the following on the R+C
extracted pair_cc_test at typ. The first line is the old layout (commit
073a9dc) read by the new bench with `signoff sim`, and the second the
sign-off run of commit ebbe333.

| layout | C(DA) fF | C(DB) fF | C(GA) fF | C(GB) fF | cap_imbalance_pct | mismatch_pct |
|---|---|---|---|---|---|---|
| one DB bus (073a9dc) | 96.51 | 90.43 | 203.23 | 205.61 | 6.50 | 0.0079 |
| mirrored buses (ebbe333) | 97.52 | 97.52 | 205.87 | 205.52 | 0.166 | 0.0018 |

The interdigitated pair uses the same bus order. Its test instance has two
rows, (AB)^4 over (BA)^4, because a single row puts one drain bus nearer the
row than the other.

## 2. Capacitance-balance rows

Each bench reads every port net's total capacitance by `.ac` at 100 MHz on
the extracted cell, with a 1 V AC source on that net and every other net on
a source at AC ground, as C = Im(I) / (2 pi f V). The figure is the worst of
the matched pairs of nets: DA and DB, GA and GB for the pairs, and LP and
LN, OP and ON for the quad (a second instance of quad_test with its tails
held at 0.5 vdd). The sign-off run of commit ebbe333 gave the following.

| row | corner | first net fF | second net fF | other pair fF | figure % |
|---|---|---|---|---|---|
| pair_cc_cap_imbalance_pct | typ | DA 97.525 | DB 97.521 | GA 205.87, GB 205.52 | 0.166 |
| | ss_3v0_85c | DA 95.354 | DB 95.352 | GA 203.06, GB 202.71 | 0.172 |
| | ff_3v6_m40c | DA 101.53 | DB 101.52 | GA 208.90, GB 208.56 | 0.160 |
| pair_id_cap_imbalance_pct | typ | DA 95.265 | DB 95.271 | GA 207.91, GB 207.55 | 0.176 |
| | ss_3v0_85c | DA 92.943 | DB 92.947 | GA 204.11, GB 203.74 | 0.179 |
| | ff_3v6_m40c | DA 99.311 | DB 99.320 | GA 211.81, GB 211.45 | 0.172 |
| quad_cap_imbalance_pct | typ | LP 399.35 | LN 397.72 | OP 190.53, ON 190.50 | 0.409 |
| | ss_3v0_85c | LP 391.88 | LN 390.48 | OP 177.70, ON 177.69 | 0.357 |
| | ff_3v6_m40c | LP 405.78 | LN 403.88 | OP 207.12, ON 207.06 | 0.471 |

All three rows are within their 2 % limit at the three corners. In each the
gate or LO pair is the worse one. The residue comes from the gate buses'
neighbours, which differ at the two edges of the array (the ring on one
side of the outer bus, the next row's buses on the other).

## 3. Reading the capacitance

The benches' capacitance loop was run once on a known capacitor, a
sky130_fd_pr__cap_mim_m3_1 unit of 30 um x 30 um drawn. At 2 fF/um2 its
drawn area gives 1800 fF. The loop, taken line by line from
`benches/prim/pair_cc.spice` by the test `tests/cap_read.tcl`, read
1818.0 fF at typ, 1.0 % above the hand figure (the kit's model adds 0.15 um
to each side). The test runs in `make test` with a 10 % limit, which a
factor of 2 or a wrong frequency scale would fail.

## 4. Gate resistance

The option `gate_ends 2` of the pairs, the mirror and the quad contacts
every active finger at both ends. The second contact sits on the slot side
of the finger, where the slots' stripes pass beside it, so it is a single
mcon cut under a metal1 pad 0.23 um wide, joined to the first contact by a
metal1 line 0.24 um wide along the finger, 0.145 um from the stripes on
either side. pair_cc_e2 and quad_e2 are the test sizes with this option.
They were clean in drc, lvs and pex in the sign-off run of commit ebbe333.

The bench `benches/prim/gate_r.spice` reads the real part of the gate port's
impedance at 100 MHz, with every other net at AC ground, on pair_cc_test
(contacts at one end) and pair_cc_e2 (both ends). Its figures come from
`signoff sim signoff/primitives.toml gate_r` at commit ebbe333 and varied by
under 0.4 % over the three corners. The hand figures take Magic's poly sheet
resistance of 48.2 ohm, 15 squares a finger (7.5 um over 0.5 um) and 16
fingers a half, and the contact values of Magic's extraction (152 ohm for a
poly contact, 9.3 ohm for an mcon).

| half, 16 fingers | one end | both ends |
|---|---|---|
| poly alone, distributed: R/3 and R/12 over 16 | 15.1 ohm | 3.8 ohm |
| with one contact a finger end | 25.1 ohm | 8.8 ohm |
| extracted, GA (typ) | 34.3 ohm | 15.7 ohm |
| extracted, GB (typ) | 34.4 ohm | 15.8 ohm |

The extraction reads more than the distributed figure because Magic ties
each finger's gate to one point. With that point at the middle of the
finger, poly of R/2 (one end) and R/4 (both ends) plus the contacts give
32.7 and 16.3 ohm, within 5 % of the extracted values. Both ends halve the
extracted gate resistance and, by the distributed figures, cut it by a
factor of 2.9. For the micromixer's 48-finger RF devices the distributed
figures with contacts are 8.4 ohm at one end and 2.9 ohm at both, beside a
50 ohm source. The metal1 line along each finger adds gate-to-drain
coupling, which the benches above do not measure for the `_e2` cells.

## 5. Open items

The seeded draw of layout faults on the pair (commit e972ae4) left one
survivor: one side of the inner p-tap ring removed passed drc, lvs and pex
with the row unchanged. It stays in `signoff/pending` under
`brief:check:rings`, and the ring check must carry it as a case. A dropped
via, a narrower finger and a gate-to-source short were caught by lvs and drc
in that draw (the row read 13.6 % and 1.3 %).

A single-row pair is not symmetric in its drain wiring (its drains' buses
lie at different distances from the row), and the mirror has no
capacitance row. Neither is used where the micromixer needs RF balance.
