# Cesmo

Magic Tcl layout primitives for SkyWater sky130 thick-oxide RF cells, and a
sub-GHz micromixer built from them (RF 1.1 GHz, LO 1.0 GHz, IF 100 MHz,
3.3 V), for an RF lab's ISM-band receiver front ends on shuttle runs. Each
primitive is one Tcl proc that takes a parameter dict, draws one cell and
returns its name; the micromixer is assembled from those cells only.

The specification is the locked limits files in `signoff/`
(`micromixer.limits.toml`, `primitives.limits.toml`). What is not built or
not met yet is listed, a row each, in `signoff/pending`.

## Commands

| command | does |
|---|---|
| `make` | builds every view from source (`make views`) and runs sign-off: the main job |
| `make views` | builds every view from source and runs nothing else |
| `make test` | the project's own tests (`tests/run-all`, ending `N passed, N failed`), then `make`, then prints `signoff/pending` |

CI (`.ci/run`) installs what it uses and runs `make test` with an empty HOME.

## Sign-off

Sign-off is the machine's `signoff` command, configured in
`signoff/primitives.toml` (the micromixer's configuration comes with the
block). The project does not write, wrap or test the checks it makes. Its
last line is the verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means every failing item is on the pending list, and is not a sign-off.

## Tools

| tool | used for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic, netgen), extraction, benches at the corners |
| Magic 8.3 | drawing the primitives and cells (`magic -dnull -noconsole`, the kit's `sky130A.magicrc`) |
| ngspice 45 | benches (through `signoff`) |
| netgen, KLayout | inside `signoff` |
| tclsh 8.6 | the own tests |
| GNU make | the flow |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | the kit: models, Magic technology, device rules |

No package from a registry is used yet.

## What is here

| path | holds |
|---|---|
| `primitives/` | one proc `cesmo::NAME` and one cell per file: `guard_ring.tcl`, `pair_common_centroid.tcl` |
| `primitives/lib/` | helpers the primitives share: kit facts, parameter checks, painting, finger rows, straps |
| `layout/prim_cells.tcl` | builds the primitive test cells into `build/prim/CELL.gds` |
| `cells/prim/` | SPICE schematics of the test cells, written apart from the layouts |
| `benches/prim/` | benches of the primitive rows (plain ngspice decks) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | `run-all`, test scripts, `cases/` (inputs written here) |
| `docs/` | review table (`review.md`) and short reports (`reports/`) |

Figures and the runs that made them are in `docs/reports/`.
