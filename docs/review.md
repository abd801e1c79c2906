# Review table

Each finding of the design review of the plan, and the test or run that
holds it, or the part (a row of `signoff/pending`) that will bring it.
"Open" means nothing here holds it yet.

| # | finding | held by | state |
|---|---|---|---|
| R1 | LO-to-IF feedthrough set by tail imbalance | sizing's tail-balance prediction, compared with the feedthru bench (brief:sizing, brief:bench:feedthru) | open |
| R2 | substrate outside the deep n-well untapped | `cesmo::guard_ring` with `dnw 1` draws the outer p-tap ring to VSS outside the n-well ring, and with `dnw 0` the plain p-tap ring for parts outside the deep n-well. Sign-off run of `signoff/primitives.toml` (docs/reports/first-cells.md): `ring_min`, `ring_test`, `ring_large`, `pair_cc_min`, `pair_cc_test`, `pair_cc_large` pass lvs, and their extracted netlists (build/signoff/primitives/netlists/, read for this row) hold only the schematic's ports, with no substrate node of their own, and every device's body on the inner ring's net B; `ring_ptap_test` likewise, its body on its ring. The layer-level check that every part is ringed comes with `checks/rings.tcl` (brief:check:rings) and its fault (brief:fault:guard_ring_deleted) | partly held: cells built so far |
| R3 | CI past 60 min on 2 cores | one-level ip2 bench, budgets from a timed extracted transient (brief:bench:ip2, brief:bench:ip3) | open |
| R4 | fault builds recurse and re-extract a huge MIM count | build-only fault targets; few large MIM units (brief:fault:*, brief:layout:micromixer) | open |
| R5 | CACE sweep inside CI | `make datasheet` outside CI, smoke in CI (brief:view:datasheet) | open |
| R6 | quad cannot be held static from AC-coupled pins | gate nets lo_gp, lo_gn labelled and forced by the bench (brief:bench:sparam, brief:bench:noise) | open |
| R7 | primitive rows read 0 % under C-only extraction | `parasitics = "rc"` on the pair cells in `signoff/primitives.toml`. A scratch copy (not committed) routed the upper row's three source slots that only A fingers use past the nearest source bus to the far one: the row moved from 0.0079 % to 0.271 % at typ, with I(A) the lower, as a longer source path makes it (docs/reports/first-cells.md) | held for pair_cc; the other primitives' rows come with them |
| R8 | cg_half_width caught by neither entry | the fault patched where the parameter file is written; cg_half_width_match (brief:fault:cg_half_width) | open |
| R9 | IM3 at the transient's numerical floor | halving test of reltol and step on the switching bench (brief:bench:ip3) | open |
| R10 | balun proof compares dB and phase of a zero | complex comparison, phase only where abs(S) >= 0.1 (brief:proof:balun) | open |
| R11 | noise record too short and sized from a bad state | record by count, on pair in saturation (brief:bench:noise) | open |
| R12 | p1db sweep past its budget | secant search, at most 6 points (brief:bench:p1db) | open |
| R13 | schematic parameters never reach xschem | `make netlists` with --tcl sourcing the parameter file (brief:schematic:micromixer) | open |
| R14 | the datasheet summary re-judged signoff's rows | `datasheet/stats.tcl` reads report.json and adds only Monte Carlo statistics (brief:view:datasheet, brief:fault:mc_best_not_worst) | open |
| R15 | bias current spreads with Rb over corners | sizing predicts Idd at three corners (brief:sizing) | open |

## Second review of the plan (cases)

Cases found by reading the plan; each was tried by the shortest run that
shows it.

| case | where | what was run | finding | state |
|---|---|---|---|---|
| 1. The IP2 window need not hold a whole cycle of the 10 MHz product | architecture section 7, coherent analysis, ip2 | a scratch ngspice deck (not committed): a pure 5 mV DC level, linearized, read by a single-bin DFT at 10 MHz (2 x mean of v cos and v sin) over 50 ns and over 100 ns | the 50 ns window reads a false 10 MHz amplitude of 6.37 mV (2/pi x 2 x 5 mV); the 100 ns window reads 0.010 mV. With about 25 mV a tone at IF (-30 dBm, 8 dB gain), 6.37 mV of false IM2 gives IIP2 near -18 dBm whatever the circuit does: the case holds | not built yet: the rule (ip2 window a whole number of 100 ns; a DC offset in the IIP2 method check) is written into the pending row brief:bench:ip2 |
