# LO drive

Every transient bench of the micromixer drives LOP and LON from 0 dBm
available at 1.0 GHz through a lossless Type I Marchand balun. This report
gives the balun model, its proof against the closed forms of the thesis
chapter "Mixer Design with Marchand Balun" (section 3.2.2, table 3.1), the
LO swing the block's gates see, and the quad and VLO tap re-sized from that
swing. The runs named below were made on 2026-12-23 with ngspice 45 and
sky130A under `/opt/pdk`; the commit that holds this report is the one they
describe unless another is named.

## 1. Model

`benches/marchand.spice` holds the model, and `benches/marchand.sym` places
the Type I balun in a testbench. It is a bench model only: its lines and
mode converters are ideal, and none of it enters `xschem/micromixer.sch` or
any signed-off cell.

Each coupled-line section is a pair of equal lines, a quarter wave at f0,
split into its even and odd modes. With coupling C and port impedance Z0,
the mode impedances are Z0e = Z0 sqrt((1 + C)/(1 - C)) and
Z0o = Z0 sqrt((1 - C)/(1 + C)). The converters set va = ve + vo and
vb = ve - vo and feed the mode lines with ia + ib and ia - ib, so the mode
lines are Z0e/2 and Z0o/2 for the power at the ports to balance. C, Z0 and
f0 are parameters of every subcircuit.

The two baluns are wired from two sections as follows.

| subcircuit | section 1 (a near, a far, b near, b far) | section 2 (a near, a far, b near, b far) | matched at |
|---|---|---|---|
| marchand_t1 (Type I) | in, junction, ground, OP | junction, open, ON, ground | C = sqrt(1/3) |
| marchand_t4 (Type IV) | in, ground, join, OP | ground, ground, ON, join | C = sqrt(2/3) |

The chapter's text has no figures. The Type I wiring follows its S11
derivation (port 1 couples to the shorted end S2, and the open end O1 loops
with the shorted end S3). The Type IV wiring is the two-section wiring whose
scattering matrix equals the table's general column. Each output reaches
ground through a shorted quarter-wave line, as in the real balun, so the
block's coupling capacitors carry the LO pins' DC.

## 2. Proof

`make balun` runs the pytest suite in `tests/balun/` with scikit-rf 2.3.0
and pytest 9.2.0 from the pinned `tests/balun/requirements.txt`. It builds
both baluns from coupled-line sections in scikit-rf (`skrf.Circuit`, with
shorts and opens from its media) and compares them with the table, and it
runs the ngspice model through `tests/cases/balun/sparams.spice`, which
writes three-port Touchstone files at 1.0 GHz. The suite held the following
on this commit, 75 passed in 0.8 s.

| check | figure |
|---|---|
| scikit-rf against both columns of table 3.1, Type I and IV, C from 0.2 to 0.9 | equal to 1e-9 as complex numbers |
| S21 = -S31 over the same sweep | holds for both types |
| Type I S11 at C = sqrt(1/3) | 0 (to 1e-9) |
| Type IV S11 at C = sqrt(2/3) | 0 (to 1e-9) |
| Type I abs(S21) and abs(S31) at C = sqrt(1/3) against the hand figure 2C sqrt(1 - C^2)/(1 + C^2) = 0.7071 | equal to 1e-4 |
| ngspice model against scikit-rf at 1.0 GHz, largest abs(dS), limit 1e-3 | 2.19e-7 (Type I, S12), 2.19e-7 (Type IV, S13) |
| the same, largest phase difference where abs(S) >= 0.1 | under 1e-13 degrees |

The difference of 2.19e-7 is ngspice's printing of six digits (0.707107).
The suite also holds cases that must fail: Type I at C = 0.5 (S11 = 0.2) read
as matched, outputs exchanged so that S21 = +S31, a missing and a garbled
Touchstone file, and a run with ngspice missing from PATH.

## 3. Gate swing

A lossless balun matched at its input turns 0 dBm available from 50 ohm
into a 100 ohm differential source of sqrt(8 x 1 mW x 100 ohm) = 0.894 V
peak open circuit. One side's half is therefore 0.447 V behind 50 ohm. The
sizing feeds this source into the coupling capacitor Cc in series with the
gates of one side (two quad devices, Cg), with Rg to the bypassed VLO node,
at 1.0 GHz. Its tests hold the source and one worked case (3.6 pF and 0.6 pF
give 0.3784 V).

The testbench `benches/tb_lo.sch` (`make benches`, then the bench lo in
`signoff/micromixer.toml`) drives the block's LOP and LON through
marchand_t1 from 0.632 V peak behind 50 ohm, with RF on 50 ohm, IFP and IFN
on 1 pF and the quad's gates at the VLO that the block makes, and reads the
amplitude at lo_gp and lo_gn by .ac at 1.0 GHz. `make compare` holds the
sizing's swing within 10 % of the bench at typ.

Before the re-sizing, the block as sized for the matched-load swing (42
quad fingers, Cc of two MIM units) was run once with this bench on the
parameter file of commit a432fb4, outside CI. Its gates saw about twice the
0.19 V a side that the quad and the VLO window had been sized for, as
design review finding SR4 says.

| corner | gate swing a side, 42 fingers (V) | LO pin a side (V) |
|---|---|---|
| typ | 0.348 | 0.435 |
| ss_3v0_85c | 0.358 | 0.435 |
| ff_3v6_m40c | 0.337 | 0.435 |

After the re-sizing of section 4, the bench read the following in the
`make compare` run of this commit. The sizing predicts 0.420 V at typ.

| corner | lo_gp (V) | lo_gn (V) | LO pin a side (V) | against the prediction |
|---|---|---|---|---|
| typ | 0.4015 | 0.4015 | 0.4447 | -4.4 % (limit 10 %) |
| ss_3v0_85c | 0.4068 | 0.4068 | 0.4449 | |
| ff_3v6_m40c | 0.3952 | 0.3952 | 0.4445 | |

The bench reads a larger gate load than the sizing (the gates take 0.903 of
the pin swing, against 0.939 predicted), since the sizing counts the table's
Cgg of the balanced quad and no Miller share of Cgd. The five crossings of
the corner ranges gave 0.397 to 0.405 V at the gates
(`signoff sim build/crossings_mm.toml lo --schematic`, a scratch copy of
`signoff/micromixer.toml` with the crossings added, not committed).

## 4. Re-sized quad and VLO

The sizing now runs at the swing it predicts. The quad is the narrowest
that puts 95 % of the tail in one switch at half the swing, and it is
widened until a VLO window is left at every corner with the swing 25 % high
(LO power up to 2 dB over 0 dBm). The swing depends on the quad's gate load
and the coupling capacitors, so the sizing is repeated at its own
prediction until the two agree within 2 %. The parameter file of this
commit (`make params`) holds the following, against commit a432fb4.

| figure | before (a432fb4) | after |
|---|---|---|
| swing a side the quad is sized for | 0.192 V | 0.420 V |
| quad fingers `nf_q` | 42 (W = 315 um) | 9 (W = 67.5 um) |
| steering need | 95 % at 0.191 V | 95 % at 0.420 V |
| fingers set by | steering | the VLO window at the high swing (steering alone asks 7) |
| coupling capacitor a side `nc_lo` | 2 units (3.6 pF) | 1 unit (1.82 pF) |
| gate capacitance a side | | 0.109 pF |
| VLO tap of Rb from VB3 to VDD | 0.723 (window 0.445 to 1.000) | 0.647 (window 0.638 to 0.657 at the high swing) |
| Rb top `rbt_n` | 4 units | 3 units |

The schematic's instance vectors follow the file (RBT[2:0], one CLP and one
CLN unit), and `make netlists` holds every unit count to it. The
comparisons of `make compare` stayed within their limits on this commit.

| comparison | figure | limit |
|---|---|---|
| Re(Zin) at 1.1 GHz, typ | 48.42 ohm, -3.2 % | 20 % |
| Idd typ / ss / ff | 4.276 / 2.894 / 6.230 mA, +0.3 % each | 20 % |
| tail imbalance over 300 mismatch samples | 18.72 uA against 17.24 uA, ratio 1.09 | factor 2 |
| LO gate swing, typ | 0.4015 V against 0.4198 V, -4.4 % | 10 % |

s11_db on the schematic read -13.25, -11.24 and -12.86 dB at typ,
ss_3v0_85c and ff_3v6_m40c, and -12.99 to -14.11 dB at the five crossings,
with the quad static at each (limit -10 dB).

The larger swing costs headroom. The sizing's highest gain target fell from
13.5 dB to 12.9 dB (the sizing's own tests hold 12.9 dB and refuse 13 dB),
which still leaves the 8 dB row plus its 3 dB margin. The conversion-gain
bench will show whether a 9-finger quad switching at twice the swing keeps
the gain that the static model predicts.
