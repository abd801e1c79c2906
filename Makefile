# Cesmo: builds every view from source and runs sign-off.
#   make          views, then signoff (the main job)
#   make views    every view from source, nothing else run
#   make signoff  signoff on each configuration that exists so far
#   make test     the project's own tests, then make, then signoff/pending
# Needs magic, netgen, ngspice, klayout, tclsh and the machine's signoff
# command; the sky130A kit under PDK_ROOT.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH := tclsh

PRIM_CELLS := pair_cc_min pair_cc_test pair_cc_large \
              ring_min ring_test ring_large ring_ptap_test
PRIM_GDS := $(PRIM_CELLS:%=build/prim/%.gds)
PRIM_SRC := $(wildcard primitives/*.tcl primitives/lib/*.tcl) layout/prim_cells.tcl

.PHONY: all views prims signoff test
.DELETE_ON_ERROR:

all: views signoff

views: prims

prims: build/prim/.built

# One Magic run draws every primitive test cell; the stamp is made only
# when every GDS it should write is there.
build/prim/.built: $(PRIM_SRC)
	$(MAGIC) layout/prim_cells.tcl </dev/null
	@for f in $(PRIM_GDS); do test -s $$f || { echo "missing $$f"; exit 1; }; done
	touch $@

# signoff exits 0 on PASS and OPEN, non-zero on FAIL and ERROR. The table
# that follows is read from its own values.csv (one value a row a corner).
signoff: views
	signoff run signoff/primitives.toml
	@echo "== primitive rows at each corner (build/signoff/primitives/spec/values.csv)"
	@cat build/signoff/primitives/spec/values.csv

test:
	$(TCLSH) tests/run-all
	$(MAKE) all
	@echo "== signoff/pending"
	@cat signoff/pending
