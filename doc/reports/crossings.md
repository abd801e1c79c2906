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

The sparam bench was run with `signoff sim build/crossings_mm.toml sparam
--schematic` on the schematic netlist of commit 1766cf4 (2026-12-23). The
scratch configuration is `signoff/micromixer.toml` without its faults and
with the five corners of section 1, and is not committed.

| corner | Idd mA | VLO V | Re(Zin) ohm | Im(Zin) ohm | s11_db (limit -10) |
|---|---|---|---|---|---|
| typ | 4.33 | 3.04 | 47.4 | -19.1 | -13.55 |
| ss_3v0_85c | 2.94 | 2.79 | 58.2 | -26.0 | -11.67 |
| ff_3v6_m40c | 6.29 | 3.28 | 37.4 | -15.1 | -12.79 |
| ss_m40c_3v0 | 2.59 | 2.83 | 49.4 | -20.4 | -13.26 |
| ss_m40c_3v6 | 4.56 | 3.32 | 44.2 | -16.9 | -14.00 |
| ff_85c_3v0 | 4.09 | 2.75 | 49.9 | -21.4 | -12.92 |
| ss_3v0_85c_rc_low | 3.72 | 2.80 | 48.9 | -22.0 | -12.63 |
| ff_3v6_m40c_rc_high | 4.83 | 3.27 | 46.3 | -17.0 | -14.27 |

The quad stayed static at every crossing (the bench's check read 1), and
s11_db held at each, the worst being the specification corner ss_3v0_85c.
The block keeps working at every crossing, so no corner was added. The same
study on the extracted layout waits for the layout.
