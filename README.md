# Cesmo

Cesmo is a set of Magic Tcl layout primitives for SkyWater sky130 thick-oxide
RF cells, and a sub-GHz micromixer built from them (RF 1.1 GHz, LO 1.0 GHz,
IF 100 MHz, 3.3 V) for ISM-band receiver front ends on shuttle runs. Each
primitive is one Tcl proc that takes a parameter dict, draws one cell and
returns its name. The micromixer is assembled from those cells only.

The specification is the pair of locked limits files in `signoff/`
(`micromixer.limits.toml`, `primitives.limits.toml`). Every part of it that
is not built or not met yet has a row in `signoff/pending`.

## 1. Commands

The flow is driven by make from the project's root.

| command | does |
|---|---|
| `make` | builds every view from source (`make views`) and runs sign-off |
| `make views` | builds every view from source and runs nothing else |
| `make params` | sizes the micromixer into `build/params/micromixer.tcl` (Tcl `set` lines, with the layout groups' primitive parameters) and `build/params/micromixer.spice` (`.param` lines), then holds every group to its primitive's parameter check (`sizing/drawable.tcl`); a refused group stops it and removes both files |
| `make gmid` | reruns the kit sweep behind the sizing and rewrites the committed table `sizing/gmid.tab` |
| `make netlists` | netlists `xschem/micromixer.sch` with the parameter file into `build/netlists/micromixer.spice` and holds its unit counts to the file |
| `make benches` | turns each testbench `benches/tb_NAME.sch` into the plain deck `build/benches/NAME.spice` |
| `make prim-benches` | writes the _min and _large benches of the primitives into `build/benches/prim/` from the test benches, with the cell's name changed |
| `make compare` | runs the sparam, tails, lo, lopass, conv and nominal feedthru benches on the schematic, compares the sizing's predictions with them and holds the LO pins' impedance to a positive real part |
| `make compare-mc` | compares the worst of the sign-off run's 30 feedthrough samples with the sizing's prediction (after `make`) |
| `make stats` | median and spread of the sign-off run's Monte Carlo rows, whose worst must equal signoff's own figure (after `make`) |
| `make crossings` | runs the sparam, conv, lopass and ports benches on the schematic at the crossings of the corner ranges in `benches/crossings.toml` (outside CI) |
| `make centroid`, `make rings`, `make shield`, `make cuts` | the own layout checks on the primitive test cells |
| `make balun` | the scikit-rf proof of the Marchand balun model (pytest, ending `N passed`) |
| `make test` | the own tests (`tests/run-all`, ending `N passed, N failed`), the layout checks, the balun proof, `make compare`, then `make`, `make compare-mc` and `make stats`, then prints `signoff/pending` |

CI (`.ci/run`) installs what it uses, makes the virtual environment
`build/venv-balun` from `tests/balun/requirements.txt`, and runs `make test`
with an empty HOME.

## 2. Sign-off

Sign-off is the machine's `signoff` command, configured in
`signoff/primitives.toml` and `signoff/micromixer.toml`. The project does
not write, wrap or test the checks it makes. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list, which
is not a sign-off.

## 3. Tools

The project needs the following tools and kit on the machine.

| tool | used for |
|---|---|
| `signoff` (the machine's sign-off command) | DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic, netgen), extraction, benches at the corners |
| Magic 8.3 | drawing the primitives and cells (`magic -dnull -noconsole`, the kit's `sky130A.magicrc`) |
| ngspice 45 | benches (through `signoff`), the sizing's kit sweep, one test .op, the method checks of the conv, lopass, ip3, p1db and ip2 benches |
| xschem 3.4 | the micromixer schematic, symbol and testbenches (batch netlisting with the kit's xschemrc) |
| netgen, KLayout | inside `signoff` |
| tclsh 8.6 | the sizing script and the own tests |
| GNU make | the flow |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | the kit: models, Magic technology, device rules |

From PyPI, pinned in `tests/balun/requirements.txt`, the balun proof uses
scikit-rf and pytest with their dependencies. Python is used for nothing
else.

## 4. Contents

The repository is laid out as follows.

| path | holds |
|---|---|
| `sizing/` | `micromixer.tcl` (sizing), `drawable.tcl` (the layout groups against the primitives' checks), `targets.tcl`, the kit sweep `gmid_sweep.spice` with its driver `gmid_run.tcl` and generated table `gmid.tab`, `compare.tcl` (predictions against the schematic) |
| `sizing/lib/` | helpers that `micromixer.tcl` sources: the kit table reader `table.tcl`, the nMOS interpolation `device.tcl`, the poly resistor geometry of both kinds `resistor.tcl`, root finding `roots.tcl`, window selection `window.tcl`, complex arithmetic `complex.tcl`, the reader of Tcl `set` files `sets.tcl` (also for `compare.tcl` and `drawable.tcl`), the layout groups' primitive parameters `groups.tcl` |
| `xschem/` | `micromixer.sch`, `micromixer.sym`, `counts.tcl` (unit counts against the parameter file) |
| `benches/` | xschem testbenches of the micromixer (`tb_sparam.sch`, `tb_conv.sch`, `tb_ip3.sch`, `tb_p1db.sch`, `tb_ip2.sch`, `tb_noise.sch`, `tb_ports.sch`, `tb_feedthru.sch`, `tb_tails.sch`, `tb_lo.sch`, `tb_lopass.sch`), the single-bin DFT of the IF output `if_dft.spice`, the IF noise density by windows `noise_psd.spice`, the seeded Gaussian sequences of the noise bench `noise_seq.tcl`, the bench-only Marchand balun model `marchand.spice` and its symbol `marchand.sym`, and the crossing corners `crossings.toml` |
| `primitives/` | one proc `cesmo::NAME` and one cell per file, its parameter check `cesmo::NAME_check` apart: `guard_ring.tcl`, `pair_common_centroid.tcl`, `pair_interdigitated.tcl`, `pair_common_gate.tcl`, `mirror.tcl`, `gilbert_quad.tcl`, `res_array.tcl`, `mim_array.tcl`, `diff_route.tcl` |
| `primitives/lib/` | helpers the primitives share: kit facts, parameter checks, painting, finger rows, straps, the unit array, symmetric orders, the MIM unit |
| `datasheet/` | `stats.tcl`, the Monte Carlo statistics of the sign-off run (`make stats`) |
| `checks/` | own layout checks: `centroid.tcl` (common-centroid patterns, `make centroid`), `rings.tcl` (guard and deep n-well rings, closed and contacted on every side, `make rings`), `shield.tcl` (the route's shields and plane, `make shield`), `cuts.tcl` (via1 cuts of matched nets, `make cuts`) |
| `layout/prim_cells.tcl` | builds the primitive test cells into `build/prim/CELL.gds` |
| `cells/prim/` | SPICE schematics of the test cells, written apart from the layouts |
| `benches/prim/` | benches of the primitive rows (plain ngspice decks) at test size, with `res_array_large.spice` and `mirror_min.spice` for the sizes whose deck differs, and `res_series.spice` and `res_series_large.spice` for the resistor array's series units |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | `run-all`, test scripts, `cases/` (inputs written here), `faults/` (planted faults), `balun/` (the pytest proof of the balun model) |
| `doc/` | the primitives' datasheet (`primitives.md`), the review table (`design_review.rst`) and short reports (`reports/`) |

Figures, each with the run that made it, are in `doc/primitives.md` and
`doc/reports/`.
