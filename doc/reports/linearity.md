# Linearity

The two-tone bench reads the micromixer's input third-order intercept and
the single-tone bench its input 1 dB compression point, both by coherent
analysis of the IF output as in the conversion bench. This report gives
the benches, the checks of their reading, the simulator floor, and the
figures at the three corners on the schematic. The runs were made on
2026-12-23 with ngspice 45 and sky130A under `/opt/pdk`, on commit 0e7573b
unless another is named.

## 1. Benches

Both benches keep the conversion bench's ports: 50 ohm RF source, LO at
0 dBm available through the Type I balun model, 1 pF on IFP and IFN, and
the RF allowance of 0.23 pF. A level is set by `alterparam` on the tone
amplitude and a `reset`, and every level runs a transient of its own from
the operating point at a fixed 10 ps step. `benches/if_dft.spice` defines
the single-bin DFT, `dft_amp`, which each bench calls once for each bin.

`benches/tb_ip3.sch` drives two equal tones at 1.10 and 1.11 GHz. After
20 ns of settling a 100 ns window holds one period of the 10 MHz spacing.
The bench reads the wanted tones at 100 and 110 MHz and IM3 at 90 and
120 MHz, at -20 and -15 dBm a tone. The figures are listed below.

| figure | definition |
|---|---|
| gain_db | mean of the two wanted tones over the available voltage of one tone, at -20 dBm |
| im3_slope_lo, im3_slope_hi | growth of IM3 at 90 and at 120 MHz from -20 to -15 dBm, dB/dB |
| iip3_lo_dbm, iip3_hi_dbm | Pin + (wanted - IM3) / 2 at -20 dBm, the 90 MHz side against 100 MHz and the 120 MHz side against 110 MHz |
| iip3_dbm | the lower of the two sides |

The three IIP3 figures are printed only where both slopes lie within
3 +/- 0.3 dB/dB. Otherwise the run prints none of them, so the row reads
no value and fails.

`benches/tb_p1db.sch` drives one tone at 1.1 GHz. Each point is the
conversion bench's run (20 ns settle, 10 ns window). The gain at -30 dBm
is the reference. The search runs on the drop d(p) = g(-30 dBm) - g(p)
for d = 1 dB. It takes secant steps from the last two points, held
between 1 and 10 dB up and below +10 dBm, until one point lies past 1 dB,
and then false position with the Illinois change inside the bracket. It
stops within 0.02 dB or after 6 points beyond the reference, and prints
the 1 dB point by linear interpolation inside the last bracket
(ip1db_dbm), the reference gain and the number of points. A search that
finds no drop of 1 dB prints no ip1db_dbm. No measure in either bench can
fail, so neither lists a may_fail.

The first two-tone runs stalled. After about 11 ns the transient step fell
to fractions of a ps and a run at -20 dBm a tone had not reached 16 ns
after 5 minutes. The ideal lines of the balun model set a breakpoint one
delay after every bend of a wave, each of which set another. Raising the
lines' REL from its default to 10 stops it (4,008 timepoints for 40 ns,
all at the 10 ps step, in 18 s), and changes no .ac figure: the balun
proof passes unchanged, 75 cases. The conversion bench's gain moved by
0.002 dB or less at the three corners.

## 2. Method checks

`tests/linearity.tcl` runs each bench with its block replaced by a model
from `tests/cases/linearity/`. `poly_mixer.spice` multiplies the LO
voltage by a1 x + a3 x^3, with x the RF pin voltage and abs(a1/a3) =
0.23716 V^2. In available power at 50 ohm the hand figures are
sqrt(4/3 abs(a1/a3)) for IIP3 (5.000 dBm) and sqrt(0.145 abs(a1/a3)) for
P1dB (-4.636 dBm). `power_mixer.spice` adds x abs(x)^(deg - 1), whose
products grow at exactly deg dB/dB. The cases read as follows.

| case | expected | read |
|---|---|---|
| ip3_poly | IIP3 5.000 dBm within 0.2 dB, both sides | 4.964 and 4.966 dBm, slopes 3.000 |
| ip3_low_side_90 (extra IM3 at 90 MHz) | iip3_dbm the 90 MHz side, 120 MHz side at 5.000 dBm | -4.860 dBm printed, 120 MHz side 4.966 dBm |
| ip3_low_side_120 (extra IM3 at 120 MHz) | iip3_dbm the 120 MHz side, 90 MHz side at 5.000 dBm | -4.860 dBm printed, 90 MHz side 4.964 dBm |
| ip3_slope_2 | slope 2, no IIP3 printed | 2.000, none |
| ip3_slope_2p65 | slope 2.65, no IIP3 printed | 2.650, none |
| ip3_slope_2p75 | slope 2.75, IIP3 printed | 2.749, printed |
| ip3_slope_3p25 | slope 3.25, IIP3 printed | 3.247, printed |
| ip3_slope_3p35 | slope 3.35, no IIP3 printed | 3.346, none |
| ip3_missing_tone (1.11 GHz source at 0) | finite slopes outside the window, no IIP3 printed | -2.58 and 0, none |
| p1db_poly | P1dB -4.636 dBm within 0.2 dB | -4.624 dBm after 6 points |
| p1db_missing_tone (RF source at 0) | a finite figure that fails the -12 dBm row | -29.0 dBm |

The IIP3 reading sits 0.036 dB under the hand figure, because the cubic
term also compresses the wanted tones by 9/4 a3 x^3 (0.08 dB at -20 dBm a
tone). With RF missing, the IF stays at the 1 nV floor, so the gain falls
by 1 dB for each dB of input and the search stops at -29 dBm, which fails
the row. A missing model, a model without the parameter asked for and a
bench without the source asked for each stop with their message.

## 3. Simulator floor

The floor was found with copies of the two-tone deck that signoff wrote
for typ and ff, run by hand. Halving the step to 5 ps and reltol from
ngspice's default of 1e-3 to 5e-4 together moved IM3 as follows, against
a limit of 0.3 dB.

| corner | levels, dBm a tone | largest move of IM3, dB |
|---|---|---|
| typ | -25, -20 | 0.010 |
| ff_3v6_m40c | -25, -20 | 0.008 |
| typ | -20, -15 | 0.010 |
| ff_3v6_m40c | -20, -15 | 0.003 |

The step and reltol therefore set no floor that matters. The floor that
does is the start-up's leakage into the IM3 bins. With tones at -45 and
-40 dBm, where IM3 would lie 60 dB under its level at -25 dBm, the bins
read about -106.7 dBV at 90 MHz and -110.6 dBV at 120 MHz at typ after
20 ns of settling, and 6.8 dB less after 40 ns. At -25 dBm a tone IM3 read
-90.6 dBV, 16 dB above that floor, and its slope read 2.77 at typ. At
-20 dBm it reads -76.7 dBV, 30 dB above, so the levels are -20 and
-15 dBm. Doubling the settle at these levels moved the typ IIP3 by
0.19 dB (8.95 to 9.14 dBm in these hand runs).

## 4. Figures

The benches ran with `signoff sim signoff/micromixer.toml ip3 --schematic`
and `... p1db --schematic` on the schematic of commit 0e7573b. Both rows hold at
the three corners, as listed below.

| corner | iip3_dbm (limit -2) | iip3_lo / iip3_hi, dBm | IM3 slopes, dB/dB | ip1db_dbm (limit -12) | P1dB search points |
|---|---|---|---|---|---|
| typ | 9.01 | 9.01 / 9.23 | 3.04 / 3.09 | -1.27 | 6 |
| ss_3v0_85c | 5.38 | 5.38 / 5.56 | 2.99 / 3.03 | -3.24 | 6 |
| ff_3v6_m40c | 12.15 | 12.15 / 12.38 | 3.11 / 3.17 | 0.32 | 5 |

After the feedthrough mend (report *LO feedthrough and IIP2*, section 2)
the schematic reads iip3_dbm 8.99, 5.28 and 12.43 dBm with slopes of 2.95
to 3.26, and ip1db_dbm -1.27, -3.18 and 0.32 dBm.

The two-tone bench took about 95 s a corner and the P1dB bench about 95 s
a corner, each corner on its own core of the machine. On the extracted
netlist both will take longer, and their counts are set again from the
first timed extracted run.
