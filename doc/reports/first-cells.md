# First cells through sign-off

Run: `signoff run signoff/primitives.toml` (signoff 1.6c) on a clean clone
of commit e972ae4 (2026-12-23), inside `bash .ci/run` with an empty HOME
(`make test`); values read from its
report.json and spec/values.csv. Verdict: SIGNOFF OPEN (the other six
primitive rows are pending: not built yet). In that clone the lock check
read N/A, as the clone has no ../shared beside it; in the working copy it
passes.

## Row pair_cc_mismatch_pct (limit: at most 1 %)

Bench `benches/prim/pair_cc.spice` on the R+C extracted `pair_cc_test`
(W = 120 um a half as 16 fingers of 7.5 um, L = 0.5 um, two mirrored rows
ABBAABBA / BAABBAAB), gates at 1.1 V, drains at vdd/2, source and body at
0 V.

| corner | I(A) mA | I(B) mA | mismatch_pct % |
|---|---|---|---|
| typ | 2.09963 | 2.09980 | 0.00787 |
| ss_3v0_85c | 1.69833 | 1.69844 | 0.00647 |
| ff_3v6_m40c | 2.63180 | 2.63206 | 0.00980 |

Second reading of the same row (R7): a scratch copy of the tree as of
commit 48bc656 (its `pair_cc_test` GDS and e972ae4's compared equal in
KLayout's LayoutDiff), not
committed, in which the upper row's three source slots used only by A
fingers skip the nearest source bus and land on the far one (about 4 um
more metal1 each), built with `PRIM_CELLS=pair_cc_test`; `pair_cc_test`
stayed clean in drc, lvs and pex; `signoff sim signoff/primitives.toml
pair_cc` gave:

| corner | I(A) mA | I(B) mA | mismatch_pct % |
|---|---|---|---|
| typ | 2.0933 | 2.0990 | 0.27094 |
| ss_3v0_85c | 1.6943 | 1.6979 | 0.21552 |
| ff_3v6_m40c | 2.6217 | 2.6308 | 0.34897 |

The row moves by a factor of about 35 and A, the half with the longer
source path, carries the lower current: the R+C extraction sees the wiring.

## Cells

Each is clean in drc (the kit's KLayout deck and Magic's full rules), lvs
and pex in the run above. Area as signoff reports it (CELL.area_um2);
wiring capacitance from pex (CELL.wiring_fF). Pair cells are extracted
with parasitics = "rc", ring cells with "c".

| cell | what | area um2 | wiring fF |
|---|---|---|---|
| pair_cc_min | pair, W 0.42 um x 4 fingers a half, 1 row, in the deep n-well ring | 313.11 | 64.3 |
| pair_cc_test | pair, W 7.5 um x 16 fingers a half, 2 rows, in the deep n-well ring | 1146.6 | 333.9 |
| pair_cc_large | pair, W 10 um x 32 fingers a half, 4 rows, 2 dummies a row end, in the deep n-well ring | 2578.6 | 820.8 |
| ring_min | deep n-well ring around one probe finger (W 0.42 um) | 110.35 | 13.9 |
| ring_test | deep n-well ring around a 22 x 42 um area | 1619.8 | 334.2 |
| ring_large | deep n-well ring around a 150 x 100 um area | 17457 | 4008.8 |
| ring_ptap_test | plain p-tap ring around a 22 x 42 um area | 1095.1 | 0.46 |

## Wall time

| machine | cores (nproc) | signoff run, whole |
|---|---|---|
| this machine | 8 | 5.4 s |
| this machine, under `taskset -c 0,1` | 2 | 9.3 s |

Both runs on the clean clone of commit e972ae4, one after the other, after
its CI run. The whole `bash .ci/run` (own tests, views, sign-off) took
6.2 s on 8 cores.

## Found on the way

Commit 48bc656 drew a row with two dummies at each end wrongly: the inner
left dummy was tied across the row to the right end slot, shorting GA, GB
and S. No sign-off cell drew two dummies then. Commit e972ae4 mends
`finger_row` and makes `pair_cc_large` draw two dummies a row end, so
that sign-off's lvs holds the variant (it failed with the ports shorted
before the mend, and passes after).
