# Conversion gain

The conversion bench drives the micromixer's RF pin with a single tone and
its LO pins through the Type I balun model, and reads the IF output by
single-bin DFT. This report gives the bench, the checks of its method, the
gain, supply current and isolation at the corners and crossings before and
after the design was re-centred, the attempts made at the S11 goal of
the re-centring, and the bench's figures under the KLU solver. The runs were made on 2026-12-23 with ngspice 45 and
sky130A under `/opt/pdk`. A run without a commit named is on commit
3776b35, which re-centred the design. The feedthrough mend that followed
moved these figures slightly (report *LO feedthrough and IIP2*,
section 2).

## 1. Bench

`benches/tb_conv.sch` instantiates the block by its symbol. The conditions
are those of the specification, as listed below.

| port | drive or load |
|---|---|
| RF | 1.1 GHz, 0.02 V peak behind 50 ohm (-30 dBm available, 0.01 V available) |
| LOP, LON | 1.0 GHz, 0.632 V peak behind 50 ohm (0 dBm available) into `marchand_t1` |
| IFP, IFN | 1 pF each to ground |
| RF allowance | 0.18 pF (the DC block's metal3 bottom plate with edges) and 0.05 pF of routing, in the bench only |
| X allowance | the input pair's gate wiring to ground, S1, S2 and D2, in the bench only; both allowances drop on an extracted block (report *Micromixer sizing*, section 9) |

The transient starts from the operating point and runs at a fixed 10 ps
step. After 20 ns of settling a 10 ns window holds exactly one IF period,
10 LO periods and 11 RF periods. `benches/if_dft.spice` reads the
differential IF amplitude at 100 MHz and at 1.1 GHz by the mean of v cos
and v sin over the window, with the window's last point dropped, and
floors each amplitude at 1 nV before the log. The bench prints the
following figures.

| figure | definition |
|---|---|
| gain_db | IF amplitude at 100 MHz over the available RF voltage |
| idd_ma | mean supply current over the window |
| rf_if_iso_db | available RF voltage over the IF amplitude at 1.1 GHz |
| settle_ua | change of the mean supply current from the 10 ns before the window to the window |

Step and settle were chosen from timed runs at typ. Halving the step to
5 ps moved the gain by 0.002 dB and doubling the settle to 40 ns moved it
by 0.002 dB, against a limit of 0.05 dB. The 1.1 GHz bin still holds part
of the start-up, so rf_if_iso_db reads 65.6 dB at 20 ns against 73.9 dB at
40 ns. The low reading is on the safe side of its stretch row. These runs
were made by hand on the typ deck that signoff wrote, which reads the gain
0.02 dB lower than signoff's own run of it.

The typ run took 12.6 s on one core (`taskset -c 2`), so the three
corners cost about 38 s of one core on the schematic. Before the balun's
lines were kept from setting breakpoints on smooth waves (report
*Linearity*, section 1), the same run took 17.3 s. Without a core set,
ngspice 45 runs the deck on two threads.

## 2. Method checks

`tests/conv.tcl` holds the method checks, and `tests/run-all` runs them.
The DFT is checked on `tests/cases/conv/dft_synthetic.spice`, a sum of
0.1 V at 100 MHz (30 degrees), 0.05 V at 1.1 GHz (60 degrees) and 0.25 V
of DC over the bench's window. The conversion bench itself is checked with
its block replaced by a model from `tests/cases/conv/`. The checks read as
follows.

| case | hand figure | read |
|---|---|---|
| dft_synthetic, a_if | 0.1 V | 0.0999999 V |
| dft_synthetic, a_rf | 0.05 V | 0.049994 V (-0.001 dB) |
| dft_if_absent, dft_if_other_bin | the 1 nV floor | 1e-9 V |
| dft_dc_only | under 1 uV in both bins | 1e-9 V |
| dft_dc_only_last_point_kept (patched copy) | above 1 uV (2 x 0.25 V / 2001 = 0.25 mV) | caught |
| ideal_mixer, gain_db (k = 10 /V) | 6.990 dB | 6.983 dB |
| ideal_mixer, rf_if_iso_db (g = 0.05) | 26.021 dB | 26.032 dB |
| ideal_mixer, idd_ma | 2.525 mA | 2.525 mA |
| ideal_mixer, settle_ua | 10.000 uA | 10 uA |
| switch_mixer, gain_db (IF = V(RF) sgn(V(LOP) - V(LON))) | -3.922 dB | -3.933 dB |
| switch_swapped, gain_db | at least 1 dB off -3.922 dB | 26.108 dB |
| swapped (ideal multiplier, drives exchanged) | at least 1 dB off 6.990 dB | 6.965 dB, a listed miss |

The swapped case fails and stays in as the listed miss
`miss:tests:conv_swapped`. An ideal multiplier's product is symmetric in
its two drives, so exchanging RF and LO moves only the balun's loss at
1.1 GHz. The switching model tells the swap by 30 dB. Inputs that must
fail (a missing or garbled log, a missing figure, a deck without the
block, a missing deck, a bench without an LO source and a missing ngspice)
each fail with their message.

`make compare` holds the gain at typ against the sizing's prediction
within 1.5 dB. At commit 3776b35 it read 11.23 dB against 11.00 dB predicted
(+0.23 dB).

## 3. Before and after the re-centring

Three designs are compared below. The first is the schematic of commit
95d8ef6, benched with `tb_conv.sch` in a worktree of that commit, with
zero junction areas, no RF allowance and no series resistor on the LO
pins. The second is this change's working tree with gmid_in = 8, which
adds the junction areas, the RF allowance and RLOP and RLON of 100 ohm.
The third is commit 3776b35, with gmid_in = 6 (input devices 180 um wide in
place of 240 um).

| design | corner | gain_db | idd_ma | rf_if_iso_db | s11_db |
|---|---|---|---|---|---|
| 95d8ef6 | typ | 8.68 | 4.33 | 49.7 | -13.25 |
| 95d8ef6 | ss_3v0_85c | 8.52 | 2.94 | 60.1 | -11.24 |
| 95d8ef6 | ff_3v6_m40c | 8.32 | 6.30 | 49.5 | -12.86 |
| gmid_in 8 | typ | 11.13 | 4.34 | 60.3 | -12.46 |
| gmid_in 8 | ss_3v0_85c | 10.78 | 2.89 | 60.4 | -10.57 |
| gmid_in 8 | ff_3v6_m40c | 10.90 | 6.41 | 60.6 | -11.94 |
| 3776b35 | typ | 11.23 | 4.34 | 65.7 | -13.28 |
| 3776b35 | ss_3v0_85c | 10.89 | 2.85 | 65.0 | -11.12 |
| 3776b35 | ff_3v6_m40c | 10.99 | 6.49 | 66.0 | -12.30 |

The figures of commit 95d8ef6 are not a working mixer. Its LO pins show a
negative real part in common mode, and with the lossless balun the block
oscillates near 7.8 GHz. The oscillation grows slowly, so the 20 ns settle
hides it. With the settle moved to 60 ns the same deck read -10.16 dB at
typ, with settle_ua at 46.9 uA. The 100 ohm series resistors RLOP and
RLON cure it, and the lopass bench holds the least real part of the LO
pins' impedance, from 10 MHz to 30 GHz in both modes, at 72.8 ohm or more
over the three corners (`make compare`).

The re-centring holds the goals of the gain and the supply. conv_gain_db
is 10.89 dB or more at the three corners against the 9.5 dB goal, and
idd_ma at ff_3v6_m40c is 6.49 mA against the 7 mA goal. The goal of
-12 dB for s11_db at every corner is not met, as section 5 gives.

## 4. Crossings

At commit 3776b35 every crossing of the specification's ranges kept the
gain at 9.20 dB or more (ss_3v0_85c_rc_low), against the goal of 8 dB. The
report *Crossings of the corner ranges*, section 2, holds the crossings of
the present design.

## 5. The S11 goal

With the RF allowance in the bench, the re-centring was to hold s11_db at
-12 dB or better at every corner. The committed design reads -11.12 dB at
ss_3v0_85c, so the goal stays open in `signoff/pending` as
`miss:recentre:s11_goal`. The specification's row (-10 dB) holds with
1.12 dB to spare.

The limit comes from the capacitance at the pin and the spread of the
input resistance over the corners. At typ the pin reads 46.7 - j19.3 ohm
at 1.1 GHz, which is 18.3 mS beside 1.09 pF (0.23 pF of it the
allowance). At the band's top 1.09 pF is 9.6 mS, which alone limits S11 to
-12.6 dB even where the conductance is exactly 20 mS. Re(Zin) spreads from
35.9 ohm at ff_3v6_m40c (-23 %) to 58.9 ohm at ss_3v0_85c (+26 %). The
replica bias current follows VDD, as only about 0.84 V sits across Rb at
typ, and it follows Rb, while r follows the R corner with it. The goal
needs less capacitance at the pin or a smaller spread.

Three attempts were made on the schematic with the sparam and conv
benches at the three corners. Each is summarised in the table below.

| attempt | change | s11_db typ / ss / ff | worst |
|---|---|---|---|
| 1 | gmid_in from 8 to 6, so the input devices narrow from 240 to 180 um (committed) | -13.28 / -11.12 / -12.30 | -11.12 |
| 1a | gmid_in 5 (nf_in 24, the same width, a smaller r) | -13.40 / -11.07 / -12.06 | -11.07 |
| 2 | input match centred at 47 ohm, then at 44 ohm, with gmid_in 6 | -13.07 / -11.28 / -11.59, and -12.72 / -11.38 / -10.85 | -11.28 |
| 3 | constant-gm bias: an nfet pair of 1:4 with an xhigh_po source resistor and a pfet mirror feeding the replica at VB3, VLO from a divider ten times higher in value, with a start-up | -13.22 / -11.52 / -12.62 | -11.52 |

Attempt 2 trades ff against ss, and its best worst case is 0.16 dB better
than the committed design. It is not adopted, because it moves the nominal
match off the 50 ohm target that the input-match comparison and the
half-width fault are read against. The re-centring with the wiring at X
solves the match again. In attempt 3 the gm of the bias pair tracked 1/R
only within -5 % (ss) to +7 % (ff), and the input devices' gm times R
within -10 % to +11 %, so the input resistance still spread by about
+20 % and -20 %. It gains 0.4 dB at ss, misses the goal, and would add a
pfet mirror in an n-well and a start-up circuit to the layout, so the bias
architecture is kept. Attempts 1a, 2 and 3 were scratch runs outside the
repository. Attempt 3's netlist was the committed schematic's with the
constant-gm cell added by hand, and its tail current was set near 2 mA by
the source resistor's length.

The figures above carry the RF allowance alone. With the allowance at X
as well, the design was re-centred again, to 16 input fingers with r in
high_po, and reads -11.08 dB at ss_3v0_85c; the report *Micromixer
sizing*, section 9, gives those attempts.

## 6. Simulator

Every run of the project factors its circuit matrix with KLU. signoff's
`[spice]` options set `klu` for the micromixer and the primitives, and
each plain deck, and each deck that a test writes, carries `.option klu`.
ngspice 45 otherwise factors with Sparse 1.3, which on an extracted R+C
netlist took about three times as long for the same figures. KLU refuses
a noise analysis, so the noise bench and the noise test decks set Sparse
for each `noise` command alone (design review, SR11).

The conv bench on the schematic (`signoff sim signoff/micromixer.toml conv
--schematic`) and the mirror bench on the extracted mirror_test (`signoff
sim signoff/primitives.toml mirror`) were each run three times on commit
41faeee, with Sparse, and three times on the commit that adds this
section (parent 41faeee), with KLU, on 2026-12-24 and held to three cores
by `taskset -c 2-4`. Every figure printed read the same to all six digits
in all six runs of each bench, as the table below gives.

| bench | corner | figures with Sparse and with KLU |
|---|---|---|
| conv | typ | gain_db 11.0216, idd_ma 4.34781, rf_if_iso_db 63.7172, settle_ua 4.26036 |
| conv | ss_3v0_85c | gain_db 10.4049, idd_ma 2.85636, rf_if_iso_db 56.4434, settle_ua 5.42051 |
| conv | ff_3v6_m40c | gain_db 10.9466, idd_ma 6.49499, rf_if_iso_db 74.9425, settle_ua 3.68776 |
| mirror | typ | vg 1.26629, iout_ma 2.00131, ratio_err_pct 0.0655213 |
| mirror | ss_3v0_85c | vg 1.33282, iout_ma 2.00115, ratio_err_pct 0.0572632 |
| mirror | ff_3v6_m40c | vg 1.20404, iout_ma 2.00154, ratio_err_pct 0.0769677 |

The run times are given below, as the wall time of the command and the
time of each corner's ngspice run, one corner a core, over the three
runs of each solver.

| bench | solver | command (s) | typ (s) | ss_3v0_85c (s) | ff_3v6_m40c (s) |
|---|---|---|---|---|---|
| conv | Sparse | 18.1, 20.8, 19.0 | 17.4, 14.3, 15.4 | 14.1, 20.0, 18.1 | 16.7, 14.4, 14.6 |
| conv | KLU | 17.9, 22.1, 16.3 | 17.2, 16.4, 14.2 | 14.6, 19.0, 13.9 | 15.0, 21.2, 15.6 |
| mirror | Sparse | 2.9, 3.9, 2.7 | 0.25, 0.36, 0.26 | 0.25, 0.40, 0.38 | 0.34, 0.40, 0.25 |
| mirror | KLU | 3.5, 2.9, 3.1 | 0.43, 0.36, 0.39 | 0.52, 0.32, 0.40 | 0.27, 0.27, 0.30 |

Neither bench runs faster with KLU. The times spread widely from run to
run on the shared cores (14.2 to 21.2 s for one conv corner), and the two
solvers fall within that spread. The conv deck runs the schematic, whose
matrix is small beside the cost of evaluating its devices, and the mirror
run, with 620 resistors and 80 capacitors of extracted wiring, lasts about
0.3 s a corner, most of it in reading the models.

The noise bench at typ (`signoff sim signoff/micromixer.toml noise
--schematic --corner typ`), with its four noise analyses on Sparse and the
rest on KLU, printed the same figures as on commit 41faeee: nf_dsb_db
10.399 dB, e_dev_nv 1.8406, n_off_nv 3.4863 and psd_nv 5.8651. It ran in
363 s against 327 s, each beside other runs on the same cores. `make
compare` printed the same figures with both solvers, and `sizing/gmid.tab`
moved in its sixth digit on 120 of its 2368 lines, by at most 1.3e-5 of
the value (the drain current of nfet_g5v0d10v5 at VGS = 0.30 V and
VSB = 0.5 V at ff_3v6_m40c). The table was regenerated with KLU, and the
parameter files that the sizing writes from it did not change.
