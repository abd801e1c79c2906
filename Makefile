#------------------------------------------------------------------------------
# Makefile  Cesmo views and sign-off
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH := tclsh

PRIM_CELLS := pair_cc_min pair_cc_test pair_cc_large pair_cc_e2 \
              pair_cg_min pair_cg_test pair_cg_large pair_cg_rep \
              pair_id_min pair_id_test pair_id_large \
              mirror_min mirror_test mirror_large mirror_block mirror_rep \
              quad_min quad_test quad_large quad_e2 \
              mim_min mim_test mim_large mim_pair_test \
              res_min res_test res_large res_series_test res_series_large \
              route_min route_test route_large \
              ring_min ring_test ring_large ring_ptap_test
PRIM_GDS   := $(PRIM_CELLS:%=build/prim/%.gds)
PRIM_SRC   := $(wildcard primitives/*.tcl primitives/lib/*.tcl) layout/prim_cells.tcl

PARAMS     := build/params/micromixer.tcl build/params/micromixer.spice
SIZING_SRC := sizing/micromixer.tcl $(wildcard sizing/lib/*.tcl)
PRIM_CHECK := sizing/drawable.tcl $(wildcard primitives/*.tcl primitives/lib/*.tcl)

# cells drawn common-centroid, which the centroid check holds. pair_cg_rep
# is left out: its replica stands at a row end, off the pair's centroid.
CC_CELLS   := pair_cc_min pair_cc_test pair_cc_large pair_cc_e2 \
              pair_cg_min pair_cg_test pair_cg_large \
              mirror_min mirror_test mirror_large mirror_block mirror_rep \
              quad_min quad_test quad_large quad_e2

ROUTE_CELLS := route_min route_test route_large

# unit-array cells, whose matched nets the cut check holds
CUT_CELLS  := pair_cc_min pair_cc_test pair_cc_large pair_cc_e2 \
              pair_cg_min pair_cg_test pair_cg_large pair_cg_rep \
              pair_id_min pair_id_test pair_id_large \
              mirror_min mirror_test mirror_large mirror_block mirror_rep \
              quad_min quad_test quad_large quad_e2

XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; \
              append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; \
              source $(CURDIR)/build/params/micromixer.tcl
BENCH_TCL  := append XSCHEM_LIBRARY_PATH :$(CURDIR)/benches
# xschem reads and writes its settings under HOME, so each run has its own.
XSCHEM      = HOME=$$(mktemp -d) xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all views prims prim-benches params gmid netlists benches compare compare-mc stats crossings \
        centroid rings shield cuts balun signoff test
.DELETE_ON_ERROR:

all: views signoff

#----------------------------------------------------------------- views ----

views: params netlists benches prims prim-benches

prims: build/prim/.built

params: $(PARAMS)

# One Magic run draws every test cell. The stamp is made only when every GDS
# is there, because Magic exits 0 from a script that stops on an error.
build/prim/.built: $(PRIM_SRC)
	$(MAGIC) layout/prim_cells.tcl </dev/null
	@for f in $(PRIM_GDS); do test -s $$f || { echo "missing $$f"; exit 1; }; done
	touch $@

#-------------------------------------------------------------- netlists ----

netlists: build/netlists/micromixer.spice

build/netlists/micromixer.spice: xschem/micromixer.sch xschem/micromixer.sym \
        xschem/counts.tcl $(PARAMS)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(@D) -N $(@F) $<
	$(TCLSH) xschem/counts.tcl build/params/micromixer.tcl $@

# The conditions a testbench marks for CACE become the parameters that
# signoff sets.
benches: build/benches/sparam.spice build/benches/tails.spice build/benches/lo.spice \
         build/benches/conv.spice build/benches/lopass.spice build/benches/ports.spice \
         build/benches/ip3.spice build/benches/p1db.spice build/benches/ip2.spice build/benches/noise.spice \
         build/benches/feedthru.spice

# The _min and _large benches of the primitives: each test deck with its
# cell's name changed. The resistor array's and mirror_min have their own.
PRIM_LARGE := pair_cc pair_cg pair_id mirror quad diff_route
PRIM_MIN   := pair_cc pair_cg pair_id quad diff_route
prim-benches: $(PRIM_LARGE:%=build/benches/prim/%_large.spice) \
              $(PRIM_MIN:%=build/benches/prim/%_min.spice)

build/benches/prim/%_large.spice: benches/prim/%.spice
	@mkdir -p $(@D)
	sed 's/\([a-z_]*\)_test\>/\1_large/g' $< > $@

# quad_min's tails carry the test cell's current density, 56 uA for its
# 6.72 um a tail against 2 mA for 240 um
build/benches/prim/%_min.spice: benches/prim/%.spice
	@mkdir -p $(@D)
	sed -e 's/\([a-z_]*\)_test\>/\1_min/g' -e 's/^\.param itail = 2m$$/.param itail = 56u/' $< > $@

build/benches/%.spice: benches/tb_%.sch xschem/micromixer.sym benches/marchand.sym \
        benches/marchand.spice benches/if_dft.spice benches/noise_psd.spice \
        benches/noise_seq.tcl $(PARAMS)
	@mkdir -p $(@D)
	$(XSCHEM) --tcl '$(subst set top_is_subckt 1;,,$(XSCHEM_TCL)); $(BENCH_TCL)' \
	    -o $(@D) -N $*.raw.spice $<
	sed 's/CACE{\([a-z_]*\)}/{\1}/g' $(@D)/$*.raw.spice > $@

#--------------------------------------------------------------- compare ----

# The sparam bench on the schematic at the three corners, the tails bench
# over 300 mismatch samples, the two LO benches and the conv bench, then
# the sizing's predictions and the LO port's passivity against them.
# A row that misses makes signoff sim exit non-zero; the comparison still
# runs, and a run that left no log fails it, as the old runs are removed
# first.
compare: views
	rm -rf build/signoff/micromixer.sim.*
	-signoff sim signoff/micromixer.toml sparam --schematic
	-signoff sim signoff/micromixer.toml tails --schematic --samples 300
	-signoff sim signoff/micromixer.toml lo --schematic
	-signoff sim signoff/micromixer.toml lopass --schematic
	-signoff sim signoff/micromixer.toml conv --schematic
	-signoff sim signoff/micromixer.toml feedthru --schematic --samples 0
	$(TCLSH) sizing/compare.tcl sizing/targets.tcl build/params/micromixer.tcl \
	    build/signoff/micromixer.sim.sparam/spec/sparam \
	    build/signoff/micromixer.sim.tails/spec/tails \
	    build/signoff/micromixer.sim.lo/spec/lo \
	    build/signoff/micromixer.sim.lopass/spec/lopass \
	    build/signoff/micromixer.sim.conv/spec/conv \
	    build/signoff/micromixer.sim.feedthru/spec/feedthru

# The worst of the sign-off run's feedthrough samples against the
# prediction; make all runs them.
compare-mc:
	$(TCLSH) sizing/compare.tcl -mc build/params/micromixer.tcl \
	    build/signoff/micromixer/spec/feedthru

# Median and spread of the sampled rows of the sign-off run, whose worst
# must equal signoff's own figure
stats:
	$(TCLSH) datasheet/stats.tcl -values build/signoff/micromixer/spec/values.csv \
	    -report build/signoff/micromixer/report.json -limits signoff/micromixer.limits.toml

#------------------------------------------------------------- crossings ----

# The shortest benches at the crossings of the corner ranges, on the
# schematic, outside CI. The faults are left out of the copy.
crossings: views
	sed '/^#-* faults/,$$d' signoff/micromixer.toml > build/crossings_mm.toml
	cat benches/crossings.toml >> build/crossings_mm.toml
	signoff sim build/crossings_mm.toml sparam --schematic
	signoff sim build/crossings_mm.toml conv --schematic
	signoff sim build/crossings_mm.toml lopass --schematic
	signoff sim build/crossings_mm.toml ports --schematic

#-------------------------------------------------------------- centroid ----

# Every cell is read before the target fails.
centroid: prims
	@fail=0; for c in $(CC_CELLS); do \
	    $(TCLSH) checks/centroid.tcl -gds build/prim/$$c.gds -cell $$c || fail=1; \
	done; exit $$fail

#----------------------------------------------------------------- rings ----

# Every test cell is read before the target fails.
rings: prims
	@fail=0; for c in $(PRIM_CELLS); do \
	    $(TCLSH) checks/rings.tcl -gds build/prim/$$c.gds -cell $$c || fail=1; \
	done; exit $$fail

#---------------------------------------------------------------- shield ----

# Every route cell is read before the target fails.
shield: prims
	@fail=0; for c in $(ROUTE_CELLS); do \
	    $(TCLSH) checks/shield.tcl -gds build/prim/$$c.gds -cell $$c || fail=1; \
	done; exit $$fail

#------------------------------------------------------------------ cuts ----

# Every unit-array cell is read before the target fails.
cuts: prims
	@fail=0; for c in $(CUT_CELLS); do \
	    $(TCLSH) checks/cuts.tcl -gds build/prim/$$c.gds -cell $$c || fail=1; \
	done; exit $$fail

#----------------------------------------------------------------- balun ----

# The venv is made by .ci/run from tests/balun/requirements.txt.
BALUN_PY ?= build/venv-balun/bin/python

balun:
	$(BALUN_PY) -B -m pytest -q tests/balun

#---------------------------------------------------------------- sizing ----

# One run writes both forms of the parameter file. A group that its
# primitive refuses removes both, so the next make sizes again.
$(PARAMS) &: $(SIZING_SRC) $(PRIM_CHECK) sizing/targets.tcl sizing/gmid.tab
	$(TCLSH) sizing/micromixer.tcl -out build/params
	$(TCLSH) sizing/drawable.tcl build/params/micromixer.tcl || { rm -f $(PARAMS); exit 1; }

# The committed table is rebuilt only on request; the tests hold it equal to
# a fresh run of its generator.
gmid:
	$(TCLSH) sizing/gmid_run.tcl sizing/gmid.tab

#--------------------------------------------------------------- signoff ----

# signoff exits 0 on PASS and OPEN, and non-zero on FAIL and ERROR.
signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/micromixer.toml
	@echo "== primitive rows at each corner (build/signoff/primitives/spec/values.csv)"
	@cat build/signoff/primitives/spec/values.csv

#------------------------------------------------------------------ test ----

test:
	$(TCLSH) tests/run-all
	$(MAKE) centroid
	$(MAKE) rings
	$(MAKE) shield
	$(MAKE) cuts
	$(MAKE) balun
	$(MAKE) compare
	$(MAKE) all
	$(MAKE) compare-mc
	$(MAKE) stats
	@echo "== signoff/pending"
	@cat signoff/pending
