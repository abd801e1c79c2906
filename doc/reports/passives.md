# Passive primitives against hand figures

The resistor array, the MIM array and the shielded differential route are
held by rows that compare their two matched halves. Each row's figure is
compared here once with a hand calculation from the kit's values, tightly
enough to catch a factor of 2 or a swapped pair. The extracted figures come
from the sign-off run of commit a0d4905 (2026-12-23, `signoff run
signoff/primitives.toml`, SIGNOFF PASS), each bench on the extracted test
cell.

## 1. Resistor array

res_test holds resistor A of four and B of two sky130_fd_pr__res_xhigh_po_1p41
units in parallel, L = 4 um, in the order D A B A A B A D (D a dummy). Its
bench puts 0.1 V across each resistor at a common mode of vdd/2.

The kit's model gives one unit a body of 2000 ohm/sq x (L - 0.0592) /
(W - 0.056) = 2000 x 3.9408 / 1.354 = 5821 ohm and two heads of
188.2 / (1.354 + 1.41) = 68.1 ohm, 5957 ohm in all. The sizing table's two
lengths give 47.7 + 1477.2 x 4 = 5956.5 ohm at typ, which agrees. From these,
A is 1489 ohm and B 2979 ohm, a ratio of exactly 2.

| corner | R(A) ohm | R(B) ohm | ratio | res_ratio_err_pct (limit 0.5) |
|---|---|---|---|---|
| hand, typ | 1489 | 2979 | 2.000 | 0 |
| typ | 1494.5 | 2986.9 | 1.9986 | 0.072 |
| ss_3v0_85c (R high) | 1714.1 | 3426.1 | 1.9988 | 0.060 |
| ff_3v6_m40c (R low) | 1271.3 | 2540.5 | 1.9983 | 0.085 |

The extracted values lie 0.4 % and 0.3 % above the hand figures, the
wiring's share. The cell was extracted with wiring resistance (122 wire
resistors in its netlist), so Magic's resistance extraction served this
cell without transistors.

The kit's xhigh_po body carries a temperature coefficient in its model card
(tc1 of about -2.5e-3 /K), but the body is an expression resistor, and
ngspice reads it the same at -40 C and 85 C: R(A) was 1493.6 ohm at ss and
-40 C and 1492.1 ohm at ff and 85 C, against 1494.5 ohm at typ (report
*Crossings of the corner ranges*, section 1). The review table holds this
as finding C6.

## 2. MIM array

mim_test holds capacitor A of four and B of two 20 um x 20 um units on a
common bottom plate, in the order A B A A B A, closed by a ring of dummy
units with top and bottom tied. Its bench reads each capacitor between its
terminal and BOT by .ac at 100 MHz.

A unit is 2 fF/um2 over its drawn area plus 0.19 fF/um of perimeter (the
values of the kit's Magic device generator), 800 + 15.2 = 815.2 fF. A is
then 3261 fF and B 1630 fF.

| corner | C(A) fF | C(B) fF | ratio | mim_ratio_err_pct (limit 1) |
|---|---|---|---|---|
| hand, typ | 3261 | 1630 | 2.000 | 0 |
| typ | 3412.5 | 1714.7 | 1.9901 | 0.49 |
| ss_3v0_85c (C high) | 3820.2 | 1918.6 | 1.9912 | 0.44 |
| ff_3v6_m40c (C low) | 3028.0 | 1522.5 | 1.9889 | 0.56 |

The extracted C(A) is 4.6 % above the hand figure, the wiring's share: the
stubs to the buses grow with the number of units, the buses do not. That
fixed part pulls the ratio towards 1. Four layouts were tried, each read by
the same bench with `signoff sim` on the extracted cell:

| attempt | layout | typ | ff_3v6_m40c |
|---|---|---|---|
| 1 | 10 um units, one metal3 sheet under units and buses | 2.97 | 3.35 |
| 2 | 10 um units, a sheet under each row only | 1.64 | 1.85 |
| 3 | as 2, buses 0.6 um wide in the middle of 5 um gaps | 1.02 | 1.15 |
| 4 | as 3, 20 um units (committed) | 0.49 | 0.56 |

Attempts 1 to 3 fit the wiring of each capacitor as 10 fF a unit plus a
fixed 9 to 15 fF, which larger units make small beside 815 fF.

## 3. Shielded differential route

route_test is a U of 40, 20 and 40 um on its centre line. Each line is
0.8 um wide at a 1.6 um pitch between two shield lines, over a metal2
plane. Both bends turn the same way, so the lines swap in the middle of the
20 um segment: N jogs across on metal3 and P bridges it on metal4. Each
line carries a 2 um probe MIM to the shield at one end (P at its start, N
at its end) so that LVS has a device on each net.

With Magic's extraction values for metal3 over metal2 (86.2 aF/um2
of area and 69.9 aF/um of edge) and metal3 to metal3 at 0.8 um (74.0 aF/um
at 0.4 um, so about 37 aF/um), 100 um of line gives 6.9 fF of area,
14.0 fF of edges to the plane and 7.4 fF to its two neighbours, 28.3 fF.
The probe MIM adds 2 fF/um2 x 2.15 um x 2.15 um = 9.2 fF, so each line is
about 37.5 fF.

| corner | C(P) fF | C(N) fF | route_imbalance_pct (limit 2) |
|---|---|---|---|
| hand, typ | 37.5 | 37.5 | 0 |
| typ | 39.94 | 40.11 | 0.42 |
| ss_3v0_85c (C high) | 41.94 | 42.11 | 0.40 |
| ff_3v6_m40c (C low) | 38.22 | 38.38 | 0.44 |

The extracted figures are 6.5 % above the hand figure. Without the swap, N
would be the inner line at both bends and shorter by two pitches (3.2 um of
about 100 um), some 3 % of its wiring by the same figures. The cell was
extracted with wiring resistance (35 wire resistors in its netlist).
