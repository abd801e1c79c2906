# First cells through sign-off

The first two primitives, the guard ring and the common-centroid pair, were
taken through sign-off at three sizes each. The figures below come from
`signoff run signoff/primitives.toml` (signoff 1.6c) on a clean clone of
commit e972ae4 (2026-12-23), run inside `bash .ci/run` with an empty HOME
(`make test`), and were read from its report.json and spec/values.csv.

## 1. Verdict

The run ended SIGNOFF OPEN, because the other six primitive rows were pending
(not built yet). In that clone the lock check read N/A, as the clone had no
`../shared` beside it. In the working copy it passed.

## 2. Row pair_cc_mismatch_pct

The limit is at most 1 %. The bench `benches/prim/pair_cc.spice` ran on the
R+C extracted `pair_cc_test` (W = 120 um a half as 16 fingers of 7.5 um,
L = 0.5 um, two mirrored rows ABBAABBA / BAABBAAB) with the gates at 1.1 V,
the drains at vdd/2, and source and body at 0 V. It gave the following
currents and mismatch.

| corner | I(A) mA | I(B) mA | mismatch_pct % |
|---|---|---|---|
| typ | 2.09963 | 2.09980 | 0.00787 |
| ss_3v0_85c | 1.69833 | 1.69844 | 0.00647 |
| ff_3v6_m40c | 2.63180 | 2.63206 | 0.00980 |

A second reading of the same row checks that R+C extraction sees the wiring
(design review R7). In a scratch copy of the tree as of commit 48bc656 (its
`pair_cc_test` GDS and that of e972ae4 compared equal in KLayout's
LayoutDiff), not committed, the upper row's three source slots used only by A
fingers skip the nearest source bus and land on the far one, about 4 um more
metal1 each. It was built with `PRIM_CELLS=pair_cc_test`, `pair_cc_test`
stayed clean in drc, lvs and pex, and `signoff sim signoff/primitives.toml
pair_cc` gave the figures below.

| corner | I(A) mA | I(B) mA | mismatch_pct % |
|---|---|---|---|
| typ | 2.0933 | 2.0990 | 0.27094 |
| ss_3v0_85c | 1.6943 | 1.6979 | 0.21552 |
| ff_3v6_m40c | 2.6217 | 2.6308 | 0.34897 |

The row moves by a factor of about 35, and A, the half with the longer source
path, carries the lower current.

## 3. Cells

Each cell below was clean in drc (the kit's KLayout deck and Magic's full
rules), lvs and pex in the run above. Area is as signoff reports it
(CELL.area_um2), and wiring capacitance is from pex (CELL.wiring_fF). Pair
cells are extracted with parasitics = "rc", ring cells with "c".

| cell | contents | area um2 | wiring fF |
|---|---|---|---|
| pair_cc_min | pair, W 0.42 um x 4 fingers a half, 1 row, in the deep n-well ring | 313.11 | 64.3 |
| pair_cc_test | pair, W 7.5 um x 16 fingers a half, 2 rows, in the deep n-well ring | 1146.6 | 333.9 |
| pair_cc_large | pair, W 10 um x 32 fingers a half, 4 rows, 2 dummies a row end, in the deep n-well ring | 2578.6 | 820.8 |
| ring_min | deep n-well ring around one probe finger (W 0.42 um) | 110.35 | 13.9 |
| ring_test | deep n-well ring around a 22 x 42 um area | 1619.8 | 334.2 |
| ring_large | deep n-well ring around a 150 x 100 um area | 17457 | 4008.8 |
| ring_ptap_test | plain p-tap ring around a 22 x 42 um area | 1095.1 | 0.46 |

## 4. Wall time

The whole sign-off run was timed twice on the clean clone of commit e972ae4,
one run after the other, after its CI run.

| machine | cores (nproc) | signoff run, whole |
|---|---|---|
| this machine | 8 | 5.4 s |
| this machine, under `taskset -c 0,1` | 2 | 9.3 s |

The whole `bash .ci/run` (own tests, views, sign-off) took 6.2 s on 8 cores.

## 5. Found on the way

Commit 48bc656 drew a row with two dummies at each end wrongly. The inner
left dummy was tied across the row to the right end slot, which shorted GA,
GB and S. No sign-off cell drew two dummies then. Commit e972ae4 mends
`finger_row` and makes `pair_cc_large` draw two dummies a row end, so that
sign-off's lvs holds the variant (it failed with the ports shorted before the
mend, and passes after).
