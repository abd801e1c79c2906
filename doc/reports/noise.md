# Noise

The noise bench reads the micromixer's double-sideband noise figure at
the 100 MHz IF: a .noise analysis with the quad held static sizes the
device noise, and a transient with that noise injected reads the IF
density under the LO. This report gives the bench, the static breakdown,
the checks of the method, the record and the figures at the three corners
on the schematic. The runs were made on 2026-12-23 with ngspice 45 and
sky130A under `/opt/pdk`, on the working tree of the commit that lands
this report (parent 7a6b648).

## 1. Bench

`benches/tb_noise.sch` keeps the conversion bench's ports: 50 ohm RF
source, LO at 0 dBm available through the Type I balun model, 1 pF on IFP
and IFN, and the RF allowance of 0.23 pF. It runs in two parts.

Static part. The quad's gate nets are forced from the bench through 1 ohm
into three states:

| state | gates | read |
|---|---|---|
| 1 | LP on, LN off: VLO +/- 0.3 V | e_dev2, the RF side's noise at 0.9 and 1.1 GHz referred to the source EMF |
| 2 | all at VLO: both pairs on | n_bal, the IF density with the quad's own noise at its largest and the RF stage's cancelled |
| 3 | all 1.5 V under VLO: quad off | n_off, the IF side's density at 100 MHz, and the IF side's noise at 0.9 and 1.1 GHz |

e_dev2 is the EMF-referred density of state 1 less the bench source's own
and less the IF side's own at the same frequencies (state 3, referred by
state 1's gain), so that the IF side is counted once, at the IF. n_quad is
n_bal less n_off. The kit gives a fully-on nfet_g5v0d10v5 negative thermal
noise, so the bench prints the least margin of vds over vdsat of the
switches that are on in states 1 and 2, sat_margin_mv, and prints no
noise figure unless it is above zero.

The kit's xhigh_po body is a behavioural resistor without noise (design
review SR7), so the bench gives each of the block's nine xhigh_po groups
its body's noise: a grounded resistor of the body's value drives a
transconductance of its inverse across the group. r and its replicas are
high_po, a linear kit resistor with its own thermal noise, and have no
injector.

The project's runs solve with KLU, which ngspice 45 refuses for a noise
analysis, so the bench sets Sparse for each .noise alone and KLU again
after it (design review SR11).

Transient part. The gates are released and the LO drives the quad. The
source EMF carries noise of density 4kT0 50 (T0 = 290 K) plus e_dev2, and a
current between IFP and IFN carries n_off over the IF's differential
impedance squared, read by an AC run in state 3. Both are unit Gaussian
sequences of fixed seeds (1 for the EMF, 2 for the IF), written into the
deck by `benches/noise_seq.tcl` as PWL sources, a sample every 50 ps and
linear between them, as trnoise draws them. trnoise itself is not used:
ngspice-45 here does not hold it to `.option seed` (design review SR8).
Linear interpolation shapes the density by sinc^4(f 50 ps), -0.072 dB at
1.0 GHz, which the EMF's scale makes up.

Two tones of -30 dBm, at 1.1 and 0.9 GHz, run first, each for 30 ns with
a 10 ns window, and give the conversion g11 and g09 from the EMF at each
sideband. `benches/noise_psd.spice` reads the IF density psd from the
record: the single-bin amplitude a at 100 MHz of each 10 ns window has a
mean square of 2 S / T for white noise of density S over a window T, so
S is the mean of a^2 over the windows times T / 2.

The approximation: the devices' noise is taken as stationary under
switching and white over the bands that fold into the IF. The quad's own
noise, which flows only while both of a pair conduct, is added as n_quad
times f_on, the fraction of the record that the gate difference spends
within v_steer (0.340 V, the swing that steers 95 % of a tail, from the
sizing). Then

    nf_dsb_db = 10 log10((psd + f_on n_quad) / (4kT0 50 (g11^2 + g09^2)))

## 2. Static breakdown

A hand run of the typ deck that signoff wrote for the run of section 4,
with `print all` after each .noise, gave each device's share of the
output noise. Shares are of the total power; a resistor group's body is
its injector, its heads the kit's own head resistors.

| state 1, IF output over 0.9 to 1.1 GHz | share | state 2, IF at 100 MHz | share | state 3, IF at 100 MHz | share |
|---|---|---|---|---|---|
| XM2 (RF stage) | 21.6 % | XQ1 to XQ4, each | 22.9 % | RLP body | 45.8 % |
| Rrf (bench source) | 15.1 % | RLP body | 4.0 % | RLN body | 45.8 % |
| R2 body | 13.9 % | RLN body | 4.0 % | RLP heads | 3.0 % |
| RLP body | 10.3 % | RLP heads | 0.3 % | RLN heads | 3.0 % |
| RLN body | 10.3 % | RLN heads | 0.3 % | XQ1 to XQ4, each | 0.6 % |
| XM3 | 7.8 % | | | | |
| XM1 | 5.3 % | | | | |
| R3 body | 3.8 % | | | | |
| R1 body | 3.5 % | | | | |
| RT body | 1.7 % | | | | |
| XQ1, XQ3, each | 1.3 % | | | | |

The RF stage's input device XM2, its source resistor R2 and the IF loads
set e_dev2; in balance the four switches carry 92 % of the IF noise, and
with the quad off the loads carry all of it. The quad's term is the
largest single part of the noise figure at every corner (section 4).

## 3. Method checks

`tests/noise.tcl`, run by `tests/run-all`; each figure is from its run on
the same working tree.

| case | reads | by hand |
|---|---|---|
| rnet_plain, .noise of 1 k and 3 k ohm at 27 C | 1.2432e-17 V^2/Hz | 4kT 750 = 1.2432e-17 |
| rnet_injector, 3 k ohm behavioural with the bench's injector | 1.2432e-17 | 1.2432e-17 |
| rnet_bare, 3 k ohm behavioural alone | 9.324e-18 | 4kT 1000 (3/4)^2 = 9.324e-18 |
| kit_body_noiseless, one xhigh_po unit of 768.9 ohm | -11.61 dB on 4kTR | under -6 dB |
| white_64, unit sequence x 1 mV, seed 1, 64 windows | 1.0488e-16, +0.21 dB | 2 (1 mV)^2 50 ps sinc^4 = 9.9967e-17, within 0.5 dB |
| white_640, seed 1, 640 windows | 1.0564e-16, +0.24 dB | within 0.35 dB |
| white_spread, seeds 3 to 10, 64 windows | rms 0.62 dB | 0.54 dB, within a factor of 2 |
| bench_rmix_e_dev, the bench on the resistor-only model rmix | 8.288e-19 | 4kT 50 = 8.288e-19, within 0.2 dB |
| bench_rmix_n_off | 6.5274e-18 | 2 x 4kT 200 / 1.015791 = 6.5274e-18 |
| bench_rmix_nf | 7.521 dB | 7.285 dB from the run's g11 and g09, within 0.5 dB |
| bench_rmix_margin, drains at 0.25 V | +50.30 mV | vq - (vgs - vto) = +50.3 mV |
| bench_rmix_triode, drains at 0.15 V | -49.7 mV, no noise figure | -49.7 mV |
| bench_rmix_past_sequence, 65 windows | no noise figure | |
| white_short, a 5 ns record for 64 windows | no density | |
| seq_repeat, seq_stats, seq_garbled_count, seq_garbled_step, seq_zero_seed, seq_missing | the generator repeats by seed, 13201 samples of mean and rms within 0.03 of 0 and 1, bad arguments stop it | |

rmix (`tests/cases/noise/rmix.spice`) is a noiseless multiplier between a
50 ohm input and two 200 ohm IF resistors, with four level-1 devices named
as the quad on their own nets for the triode guard. The white cases show
the estimator within its spread; the spread of 64 windows is the reason
for the margin asked of the row in section 4.

## 4. Record and figures

The record is set by count: 20 ns of settling, then 64 windows of 10 ns,
with noise samples every 50 ps (13201 samples a sequence) as the largest
step, saving only IFP, IFN, the supply current and the gates. Every
sample is a breakpoint, so the sample step sets the cost: at typ a
100 ns run took 40 s on one core at 50 ps, against 145 s at 20 ps. The
specification run of the bench on the schematic, `signoff sim
signoff/micromixer.toml noise --schematic`, ran the three corners in
parallel on three cores in 5 min 7 s of wall time and 15.0 min of user
time, so about 5 min a corner on one core. The whole of `.ci/run` on a
clean clone of commit f349b3f with an empty HOME, held to two cores by
`taskset -c 0,1`, took 37 min 53 s of wall time and 63 min of user time,
the micromixer specification run 1338 s of it.

The figures below are of the re-centred design (16 input fingers, r in
high_po, both layout allowances), from `signoff sim
signoff/micromixer.toml noise --schematic` on the tree of the commit that
adds high_po r (parent 44c4d09), after the operating-point fix of design
review SR13.

| corner | e_dev (nV/rtHz) | n_off (nV/rtHz) | n_quad (nV/rtHz) | f_on | g11, g09 (dB) | psd (nV/rtHz) | sat_margin_mv | nf_dsb_db |
|---|---|---|---|---|---|---|---|---|
| typ | 1.781 | 3.486 | 8.365 | 0.300 | 5.09, 5.15 | 5.805 | 487.9 | 10.21 |
| ss_3v0_85c | 2.077 | 3.843 | 8.228 | 0.300 | 4.27, 4.41 | 6.186 | 562.6 | 11.29 |
| ff_3v6_m40c | 1.567 | 3.011 | 8.009 | 0.400 | 5.07, 5.10 | 5.165 | 404.9 | 10.06 |

The row nf_dsb_db (at most 14 dB, stretch) is met at every corner, least
margin 2.71 dB at ss_3v0_85c. The same bench on commit f349b3f, before the
re-centring, read 10.40 / 11.36 / 9.72 dB. The split and spread below were
read on that run and were not taken again. The source at T0 gives 0.895 nV/rtHz at the
EMF. Split by the stationary terms, the IF noise at typ is 39 % the RF
side (e_dev2 through g11 and g09), 22 % the IF side, 38 % the quad and
9 % the source, less 8 % that the record reads under their sum; ss and
ff split alike. The 64 windows give psd a spread of 0.54 dB, which moves
the noise figure by about +/-0.34 dB (10.07 to 10.74 dB at typ). All
three corners draw the same two sequences, so their differences are
less uncertain than their levels.

## 5. Not done

- The noise bench runs at the three corners only, not on the Monte Carlo
  samples and not at the crossings.
- The quad's term rests on f_on and the balanced state's density; no
  second method checks it on the block.
- The bench runs on the schematic; the extracted layout does not exist
  yet (`brief:layout:micromixer`).
