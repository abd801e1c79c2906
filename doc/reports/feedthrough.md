# LO feedthrough and IIP2

The feedthrough bench reads the LO at 1 GHz on the differential IF output
with no RF signal, and the IIP2 bench reads the 10 MHz product of two RF
tones. Both run nominal devices where the specification asks and 30
seeded mismatch samples at typ, the seeds being signoff's. This report
gives the benches, the systematic feedthrough found on the schematic and
its cure, the sizing's prediction against the benches, the Monte Carlo
figures and their cost. The runs were made on 2026-12-23 with ngspice 45
and sky130A under `/opt/pdk`, on the commit that holds this report unless
another is named.

## 1. Benches

`benches/tb_feedthru.sch` keeps the conversion bench's ports with the RF
source at 0 V behind 50 ohm. After 20 ns of settling a 10 ns window at a
10 ps step is read by single-bin DFT. It prints lo_if_db (the IF at 1 GHz
over the 0.3162 V available at the balun's input), lo2_if_db (the same at
2 GHz) and offset_mv (the mean of IFP - IFN).

`benches/tb_ip2.sch` drives two tones at 1.10 and 1.11 GHz, -20 dBm each.
After 20 ns of settling a 100 ns window, one period of the 10 MHz product,
at a 20 ps step is read at 10, 100 and 110 MHz. It prints im2_dbv,
wanted_dbv (the mean of the two wanted tones) and iip2_dbm = p_in +
wanted - IM2. The 30 samples were run at 10 and at 20 ps. The worst
sample moved by 0.03 dB and no sample by more than 0.6 dB, the largest
moves being the samples nearest the floor. With one tone the 10 MHz bin
reads about -112 dBV, the start-up's leakage, so a sample near that floor
reads its IIP2 low, never high.

The IM2 reading is checked in `tests/linearity.tcl`. On a synthetic IF a
1 mV tone at 10 MHz beside 5 mV of offset reads 1 mV within 0.01 dB over
100 ns, the offset alone reads the 1 nV floor, and over 50 ns the offset
alone reads 6.3662 mV (4/pi of it), the false IM2 that the rule of whole
100 ns windows avoids. With the bench on `poly2_mixer.spice`, whose IIP2 is
40.00 dBm by hand, it reads 39.99 dBm, and the same with 5 mV of offset
between IFP and IFN.

## 2. Systematic feedthrough

The first run of the feedthrough bench, on the schematic of the
re-centred design (commit 0e7573b with this bench added), read the
following.

| corner | lo_if_db (limit -35) |
|---|---|
| typ | -38.90 |
| ss_3v0_85c | -39.20 |
| ff_3v6_m40c | -38.55 |
| 30 samples at typ, worst (sample 23) | -35.67 |

The tails were equal to 0.18 uA at DC, so the nominal feedthrough was not
DC imbalance. A copy of the typ deck, run by hand with the device currents
saved, read the tails at 2 GHz. Both tail nodes carry about 125 mV of
2LO ripple from the quad. M2C drew 34.1 uA of it into TA and M3 82.8 uA
into TB, 53.1 uA apart. Their channel admittances were 0.232 - j0.134 mS
and 0.661 - j0.072 mS. M3's source is held at 2 GHz by its gate
capacitance, so TB draws M3's gds, while M2C sits on M2's drain and draws
about a third of it. The quad turns the 2LO difference into LO at the IF.

Two changes cure it, and both are in the block. RT, 2.0 kOhm of xhigh_po
(two 1.41 um units), in series with CT, one 30 x 30 um MIM unit, loads TA
to VSS with the tails' conductance difference at 2LO. CT keeps RT from the
bias, and at 2 GHz its 44 ohm is small beside RT. CIFA and CIFB, one
10 x 10 um MIM unit each with the top plate on either pin, sit across IFP
and IFN and set a pole near 230 MHz for the differential IF, which takes
about 5 dB off every product at 1 GHz. The sizing raised RL from 361 to
385 ohm and the quad from 20 to 24 fingers to hold its gain target. A sweep
of RT by hand (1.41 um units of 1.2, 1.6 and 2.0 um, one unit, CT as
drawn) read -47.9, -49.7 and -47.8 dB at typ, so the residue is flat near
the optimum. The trimmed typ deck read 61 uA at 2 GHz through RT.

The design's other rows moved as listed below (schematic, typ / ss / ff).

| row | before | after |
|---|---|---|
| conv_gain_db | 11.23 / 10.89 / 10.99 | 11.02 / 10.41 / 10.95 |
| s11_db | -13.28 / -11.12 / -12.30 | -13.30 / -11.15 / -12.30 |
| idd_ma | 4.34 / 2.85 / 6.49 | 4.35 / 2.85 / 6.49 |
| iip3_dbm | 9.01 / 5.38 / 12.15 | 8.99 / 5.28 / 12.43 |
| ip1db_dbm | -1.27 / -3.24 / 0.32 | -1.27 / -3.18 / 0.32 |

At the crossings (`make crossings`) the least gain is 9.17 dB at
ss_3v0_85c_rc_low and the worst S11 -11.15 dB at ss_3v0_85c. The IM3 slope
at ff reads 3.26 on the 120 MHz side, inside the 3.3 the bench accepts.

## 3. Prediction

Sizing step 6 now adds two systematic terms to the DC part and to the
random part of the tails' imbalance.

- The 2LO term: a ripple of 4/(3 pi) of the gate swing (0.158 V modelled
  against 0.127 V read) times the tails' admittance difference, M3's table
  gds against ya_cal (0.32 - j0.18) of it at TA less RT's conductance, and
  a factor k_2lo of 0.242 that turns it into an equivalent DC imbalance.
  ya_cal and k_2lo were measured on the untrimmed schematic at typ, as
  written in `sizing/targets.tcl`. RT is sized from the same model.
- The source-return term: 22.0 uA for each ohm by which M1's and M2's
  source returns differ, none on the schematic. The layout sets it.

The worst of 30 samples adds 2.27 sigma of the random part (the median of
the largest of 30 normal deviates) to the nominal. The predictions and the
bench read as follows.

| figure | predicted | bench | difference |
|---|---|---|---|
| nominal, typ | -55.63 | -53.31 | +2.32 |
| nominal, ss_3v0_85c | -55.6 | -51.71 | +3.9 |
| nominal, ff_3v6_m40c | -51.1 | -56.84 | -5.7 |
| untrimmed nominal, typ (commit 0e7573b, 1 pF load) | -38.83 (calibration) | -38.90 | |
| worst of 30 samples at typ | -39.67 | -39.68 | -0.01 |

`make compare` holds the nominal at typ within 6 dB, as the plan asks, and
`make compare-mc`, after the sign-off run, holds the worst of its 30
samples within 6 dB. The model reads the corners less well, since the
table's gds is taken at VDS = 1 V. The corners are printed, not held.

## 4. Monte Carlo

`make stats` reads the sign-off run's `spec/values.csv` and `report.json`
and prints the following. Its worst sample equals signoff's figure for
each row.

| row | limit | samples | median | sigma | worst | least | greatest |
|---|---|---|---|---|---|---|---|
| lo_if_ft_mc_db | at most -35 dB | 30 | -48.57 dB | 4.32 dB | -39.68 dB (sample 20) | -55.82 | -39.68 |
| iip2_dbm (stretch) | at least 20 dBm | 30 | 65.32 dBm | 6.07 dB | 54.47 dBm (sample 23) | 54.47 | 83.15 |

The planted fault mc_best_not_worst picks the best sample in a copy of
`datasheet/stats.tcl`. On the committed case (30 feedthrough samples, one
at -34.0 dB, and a report naming that figure) the copy reads -42.55 dB,
says it disagrees and exits non-zero. The sign-off run counts it caught.

The Monte Carlo rows cost 30 runs of each bench. On one core a
feedthrough run takes about 14 s and an IIP2 run about 39 s, so the rows
take about 7 and 19 minutes of one core on the schematic. Their time on
2 cores, inside a whole CI run, is given in the closing section of this
report's run record below.

## 5. Run record

The whole of `.ci/run` on a clean clone of commit 7a6b648 with an empty
HOME, held to two cores by `taskset -c 0,1`, took 32 min 36 s of wall
time and 54 min of user time; within it the micromixer specification
run took 1046 s and the planted faults 257 s.
