# Micromixer schematic

The micromixer is drawn in `xschem/micromixer.sch` with the circuit of the
report *Micromixer sizing*, section 1, and every size taken from
`build/params/micromixer.tcl` through tcleval attributes. The figures below
come from the schematic netlist of commit 1766cf4 (2026-12-23): the sign-off
items from `signoff run signoff/micromixer.toml` and `make compare`, and the
operating points from a scratch ngspice deck (not committed) that holds the
netlist at each corner's models with the LO pins on 50 ohm and no source.

## 1. Schematic

The ports are RF, LOP, LON, IFP, IFN, VDD and VSS, in that order in the
symbol `xschem/micromixer.sym` and in the netlist's .subckt line. The quad's
gate nets are named lo_gp and lo_gn. Transistors are single instances whose
W is the total width and nf the finger count. Every resistor and capacitor
unit is its own instance, drawn as an xschem instance vector (for example
R1[15:0]), because ngspice drops `m=` on the kit's xhigh_po units (design
review C2). xschem cannot take a vector's size from a parameter, so
`xschem/counts.tcl` holds each vector's size to the parameter file's count
in `make netlists`, and a test holds that a changed width of M3 changes the
netlist in that line alone.

## 2. Operating points

With the LO pins on 50 ohm and no drive, every transistor sits as follows
(Id in mA, voltages in V).

| device | typ Id | Vgs | Vds | Vdsat | ss_3v0_85c Id | Vds | Vdsat | ff_3v6_m40c Id | Vds | Vdsat |
|---|---|---|---|---|---|---|---|---|---|---|
| M1 | 1.992 | 0.984 | 0.984 | 0.132 | 1.346 | 0.948 | 0.138 | 2.903 | 1.016 | 0.116 |
| M2 | 1.992 | 0.984 | 0.984 | 0.132 | 1.346 | 0.948 | 0.138 | 2.903 | 1.016 | 0.116 |
| M2c | 1.992 | 1.200 | 0.630 | 0.145 | 1.346 | 0.508 | 0.156 | 2.903 | 0.760 | 0.124 |
| M3 | 1.992 | 1.200 | 0.630 | 0.145 | 1.346 | 0.508 | 0.156 | 2.903 | 0.760 | 0.124 |
| Q1 to Q4 | 0.996 | 1.226 | 0.906 | 0.108 | 0.673 | 0.941 | 0.115 | 1.452 | 0.860 | 0.093 |
| M1r | 0.262 | 0.990 | 0.990 | 0.135 | 0.180 | 0.956 | 0.142 | 0.376 | 1.020 | 0.118 |
| M3r | 0.262 | 1.184 | 1.184 | 0.134 | 0.180 | 1.158 | 0.143 | 0.376 | 1.204 | 0.115 |

Every device is in saturation with 0.35 V or more to spare. M2 carries the
same current as M1 to the fourth digit at every corner: the cascode and the
matched drain resistor hold M2's drain at M1's, so the nominal tails are
equal, as the sizing predicts (0 uA systematic).

## 3. Supply current and input match

The sparam bench holds the quad static (LP pair on at VLO + 0.3 V, LN pair at
VLO - 0.3 V) and reads S11 from 0.8 to 1.4 GHz. The comparison of `make
compare` holds Re(Zin) at 1.1 GHz within 20 % of the 50 ohm target and Idd
within 20 % of each corner's prediction.

| figure | typ | ss_3v0_85c | ff_3v6_m40c |
|---|---|---|---|
| Idd predicted (mA) | 4.260 | 2.885 | 6.195 |
| Idd, operating point above (mA) | 4.246 | 2.872 | 6.182 |
| Idd, quad static (mA) | 4.331 | 2.942 | 6.288 |
| Zin at 1.1 GHz predicted (ohm) | 48.1 - j17.6 | | |
| Zin at 1.1 GHz, schematic (ohm) | 47.4 - j19.1 | 58.2 - j26.0 | 37.4 - j15.1 |
| S11, worst in band, predicted (dB) | -14.4 | | |
| s11_db, schematic (dB, limit -10) | -13.55 | -11.67 | -12.79 |

Re(Zin) at typ is 5.2 % under 50 ohm and Idd 1.5 to 2.0 % over the
predictions with the quad static, so the comparison passes. The row
s11_db is met on the schematic at the three corners (item s11_db/schematic);
the row on the extracted layout waits for the layout.

## 4. Planted fault cg_half_width_match

The patch `tests/faults/cg_half_width.patch` writes M3 into the parameter
file at half its width and fingers after the replica and the predictions.
Under it the schematic read Re(Zin) 52.95 ohm at typ (+5.9 %), and Idd
fell to 3.75, 2.51 and 5.52 mA. The comparison passes, so the fault is not
caught. The design's input resistance is set mostly by the series r
(51.8 ohm) beside 1/gm of about 49 ohm, so halving M3 moves Zin far less
than the 70 ohm the plan estimated for a design without that r. The fault
stays listed in `signoff/pending` with its figure; the design is not
changed to catch it (design review R8 and C8).

## 5. Tail imbalance

The bench tails reads the DC currents of M2c (tail A) and M3 (tail B) by
device name, so it runs on the schematic only. `make compare` runs it over
300 mismatch samples at typ (`signoff sim signoff/micromixer.toml tails
--schematic --samples 300`) and holds the mean plus 2 sigma of the
difference within a factor of 2 of the sizing's prediction. At commit
1766cf4 with this bench added, the difference had a mean of 0.06 uA and a
sigma of 8.64 uA over the 300 samples, so 17.33 uA against the 17.25 uA
predicted (0 uA systematic and 17.25 uA at 2 sigma), a ratio of 1.00.

## 6. Not compared yet

The sizing's gain and lo_if_db are compared with the schematic when the
conv and feedthru benches exist.
