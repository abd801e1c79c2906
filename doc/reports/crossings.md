# Crossings of the corner ranges

Before a block's corners count as closed, its shortest benches run once at
the crossings of the specification's ranges that its three corners leave
out: slow devices cold at both supply ends, fast devices hot at the low
supply, and resistors and capacitors skewed against the transistors. A row
that misses at a crossing is mended and the crossing kept as a corner, or
listed in `signoff/pending`.

## 1. Primitives

The primitive benches were run with `signoff sim build/crossings.toml BENCH`
on the extracted test cells, the pair, mirror and quad benches at commit
ad7b3bf and the resistor, MIM and route benches at commit a0d4905
(2026-12-23). The
configuration `build/crossings.toml` is a scratch copy of
`signoff/primitives.toml` without its faults, with the five corners below
added, and is not committed.

| corner | process | vdd V | temp C | R and C |
|---|---|---|---|---|
| ss_m40c_3v0 | ss | 3.0 | -40 | nominal |
| ss_m40c_3v6 | ss | 3.6 | -40 | nominal |
| ff_85c_3v0 | ff | 3.0 | 85 | nominal |
| ss_3v0_85c_rc_low | ss | 3.0 | 85 | low |
| ff_3v6_m40c_rc_high | ff | 3.6 | -40 | high |

The rows read as follows (%, with the three specification corners for
comparison). Every row holds at every crossing.

| row (limit) | typ | ss_3v0_85c | ff_3v6_m40c | ss_m40c_3v0 | ss_m40c_3v6 | ff_85c_3v0 | ss rc low | ff rc high |
|---|---|---|---|---|---|---|---|---|
| pair_cc_mismatch_pct (1) | 0.0018 | 0.0015 | 0.0022 | 0.0013 | 0.0012 | 0.0024 | 0.0015 | 0.0022 |
| pair_cc_cap_imbalance_pct (2) | 0.166 | 0.172 | 0.160 | 0.170 | 0.170 | 0.163 | 0.172 | 0.160 |
| pair_id_mismatch_pct (1) | 0.0018 | 0.0013 | 0.0024 | 0.0004 | 0.0004 | 0.0032 | 0.0013 | 0.0024 |
| pair_id_cap_imbalance_pct (2) | 0.176 | 0.179 | 0.172 | 0.178 | 0.178 | 0.172 | 0.179 | 0.172 |
| mirror_ratio_err_pct (1) | 0.595 | 0.519 | 0.700 | 0.662 | 0.662 | 0.550 | 0.519 | 0.700 |
| quad_imbalance_pct (1) | 0.0039 | 0.0032 | 0.0048 | 0.0036 | 0.0038 | 0.0040 | 0.0032 | 0.0048 |
| quad_cap_imbalance_pct (2) | 0.409 | 0.357 | 0.471 | 0.319 | 0.436 | 0.389 | 0.357 | 0.471 |
| res_ratio_err_pct (0.5) | 0.072 | 0.060 | 0.085 | 0.070 | 0.068 | 0.070 | 0.085 | 0.058 |
| mim_ratio_err_pct (1) | 0.493 | 0.441 | 0.556 | 0.493 | 0.493 | 0.493 | 0.556 | 0.441 |
| route_imbalance_pct (2) | 0.417 | 0.397 | 0.436 | 0.417 | 0.417 | 0.417 | 0.436 | 0.397 |

The pair, mirror and quad cells hold no resistor or capacitor device, and
the extracted wiring does not follow the kit's R and C corners, so for them
the skewed corners read the same as their unskewed ones. The resistor,
MIM and route cells follow the R and C corners and not the process or the
temperature, so their skewed corners trade places with the unskewed ones.
Note that the resistor array reads the same at -40 C and 85 C, because
ngspice applies no temperature coefficient to the kit's xhigh_po body
(report *Passive primitives against hand figures*, section 1).

The pair_id and mirror benches bias their cells from fixed voltages or
currents, so their two ss -40 C crossings agree. The pair_id bench at ss
and -40 C runs its halves at 0.103 mA, a sixth of typ, because its
gate-source voltage is held at 1.2 V.

## 2. Micromixer, schematic

The sparam, conv, lopass and ports benches were run by `make crossings` on
the schematic netlist of the commit that adds high_po r (parent 44c4d09,
2026-12-24), with both layout allowances (report *Micromixer sizing*,
section 9). The target appends the five corners of section 1, kept in
`benches/crossings.toml`, to a copy of `signoff/micromixer.toml` without
its faults in `build/crossings_mm.toml`, and runs each bench with
`signoff sim ... --schematic`. The figures read as follows, with the
specification's limit in each heading.

| corner | Idd mA (sparam) | VLO V | Re(Zin) ohm | Im(Zin) ohm | s11_db (-10) | gain_db (8) | idd_ma (8) | rf_if_iso_db (30) | least Re(Z) at LO, cm / dm, ohm (0) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 4.31 | 2.96 | 45.7 | -18.9 | -13.27 | 11.12 | 4.35 | 60.8 | 92.4 / 93.8 |
| ss_3v0_85c | 2.76 | 2.74 | 59.2 | -27.7 | -11.08 | 10.30 | 2.78 | 54.8 | 101.7 / 103.5 |
| ff_3v6_m40c | 6.58 | 3.17 | 34.5 | -14.5 | -11.88 | 11.10 | 6.63 | 70.2 | 80.8 / 81.7 |
| ss_m40c_3v0 | 2.54 | 2.79 | 47.1 | -19.7 | -13.15 | 11.45 | 2.58 | 58.9 | 91.2 / 93.6 |
| ss_m40c_3v6 | 4.78 | 3.22 | 39.8 | -15.7 | -13.18 | 12.05 | 4.82 | 60.4 | 92.0 / 93.6 |
| ff_85c_3v0 | 3.89 | 2.69 | 51.1 | -22.4 | -12.53 | 10.19 | 3.92 | 61.3 | 92.1 / 93.4 |
| ss_3v0_85c_rc_low | 3.29 | 2.77 | 54.9 | -26.1 | -11.58 | 8.94 | 3.33 | 69.4 | 78.7 / 81.4 |
| ff_3v6_m40c_rc_high | 5.29 | 3.13 | 38.0 | -14.1 | -13.11 | 12.67 | 5.33 | 54.9 | 101.3 / 103.9 |

The quad stayed static at every crossing (the sparam bench's check read 1),
and every row held at each. The least gain is 8.94 dB at
ss_3v0_85c_rc_low, where the low resistors lower RL, and the worst S11 is
at the specification corner ss_3v0_85c (-11.08 dB). Both keep the 0.5 dB
that the re-centring leaves the layout, and both miss its aims of -12 dB
and 11 dB (``miss:recentre:s11_goal``). The block keeps working at every
crossing, so no corner was added. The same study on the extracted layout
waits for the layout.

The ports bench (`benches/tb_ports.sch`) is the bench of the binding row
port_re_min_ohm. It reads the least real part of each port's impedance
from 10 MHz to 30 GHz, at 50 points a decade: LOP in common and
differential mode with the LO source off, and RF with the quad held static
in each of its two states. Its LO figures equal the lopass bench's of the
table above. At RF the least falls at 30 GHz in both states, where the RF
allowance of 0.23 pF shunts the port, and reads as follows.

| corner | RF, LP on, ohm | RF, LN on, ohm | re_min_ohm (0) |
|---|---|---|---|
| typ | 2.309 | 2.309 | 2.309 |
| ss_3v0_85c | 2.070 | 2.070 | 2.070 |
| ff_3v6_m40c | 2.643 | 2.643 | 2.643 |
| ss_m40c_3v0 | 2.239 | 2.239 | 2.239 |
| ss_m40c_3v6 | 2.484 | 2.484 | 2.484 |
| ff_85c_3v0 | 2.191 | 2.191 | 2.191 |
| ss_3v0_85c_rc_low | 1.996 | 1.996 | 1.996 |
| ff_3v6_m40c_rc_high | 2.645 | 2.645 | 2.645 |

The row holds at every corner and crossing, least 1.996 ohm at
ss_3v0_85c_rc_low. The design before the allowance at X and the
re-centring (commit 48c9b60) read 2.748 ohm there.

The sparam bench had been run at these crossings before, on the schematic
of commit 1766cf4, with zero junction areas and no RF allowance. It read
s11_db from -14.27 to -11.67 dB, the worst at ss_3v0_85c.
