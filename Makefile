# Retsnap build and test targets

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := rs_bitcell rs_precharge rs_wdsw rs_wdref rs_writedrv rs_senseamp rs_header
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3
PYTHON_EXE ?= python3

.PHONY: all netlists layout slice picture sim test signoff window stepcheck crossings mismatch powersplit clean

all: netlists

# LEAF NETLISTS
# xschem exits non-zero after a good batch netlist, so the file itself is checked.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed, see build/xschem/$*.log"; exit 1; }

netlists: $(NETLISTS)

# COLUMN SLICE LAYOUT
# The schematic that LVS compares is spice/rs_slice.spice plus the column cells.
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_CELLS := rs_bitcell rs_precharge rs_wdsw rs_writedrv rs_senseamp

layout: build/layout/rs_slice.gds build/slice/rs_slice.spice

build/layout/rs_slice.gds: layout/rs_slice.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/rs_slice.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { echo "layout failed, see build/layout.log"; exit 1; }

build/slice/rs_slice.spice: spice/rs_slice.spice $(SLICE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/slice
	cat $(SLICE_CELLS:%=build/xschem/%.spice) >$@
	cat spice/rs_slice.spice >>$@

slice: layout

picture: doc/rs_slice.png

doc/rs_slice.png: build/layout/rs_slice.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/rs_slice.gds $@

# BENCHES AND SIGN-OFF
BENCH  ?= function
CORNER ?= tt

sim: netlists layout
	signoff sim signoff/retsnap.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# A whole-macro transient holds about 3.3 GB, so runs at once are limited by memory as well as cores.
JOBS := $(shell awk -v cores=$$(nproc) '/MemAvailable/ { jobs = int($$2 / 3700000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# RECORDED RUNS, TOO LONG FOR CI
window: netlists layout
	bash benches/window/run.sh

stepcheck: netlists layout
	bash benches/stepcheck/run.sh

crossings: netlists layout
	bash benches/crossings/run.sh

mismatch: netlists layout
	signoff sim -j 3 --out build/mismatch benches/mismatch/mismatch.toml screen_mc

powersplit: netlists layout
	signoff sim -j 1 --out build/powersplit benches/powersplit/powersplit.toml power_split --corner tt
	@cat build/powersplit/spec/power_split/tt/power_split.md

clean:
	rm -rf build
