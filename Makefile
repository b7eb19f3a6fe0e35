# Retsnap build and test targets

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := rs_bitcell rs_precharge rs_wdsw rs_wdref rs_writedrv rs_senseamp rs_header
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON     ?= python3

.PHONY: all netlists sim test signoff clean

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

# BENCHES AND SIGN-OFF
BENCH  ?= function
CORNER ?= tt

sim: netlists
	signoff sim signoff/retsnap.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# RECORDED RUNS, TOO LONG FOR CI
window: netlists
	bash benches/window/run.sh

clean:
	rm -rf build
