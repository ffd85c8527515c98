# ============================================================================
# Makefile : netlists, lane run and tests of apaeyetrack
# ============================================================================

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS    := $(basename $(notdir $(wildcard cells/*.cell)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists schematics lane test clean signoff
.DELETE_ON_ERROR:
.PRECIOUS: cells/%.sch cells/%.sym

all: netlists

# schematics from the cell lists
schematics: $(addprefix cells/,$(addsuffix .sch,$(CELLS)))

cells/%.sch cells/%.sym: cells/%.cell cells/assemble.tcl
	tclsh cells/assemble.tcl $<

# the lane top places the symbols of every other cell
cells/lane.sch: $(addprefix cells/,$(addsuffix .sym,$(filter-out lane,$(CELLS))))

# Netlists come from the schematics, one xschem run at a time, because
# parallel runs started in the same second can cut a netlist short.
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlists build/xschem $(HOME)/.xschem
	cd cells && flock ../build/xschem/lock xschem -n -s -q -x \
	    --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o ../build/xschem $*.sch >../build/xschem/$*.log 2>&1
	$(PYTHON) cells/own_subckt.py $* build/xschem/$*.spice >$@

lane: netlists
	signoff sim signoff/apaeyetrack.toml lane --corner typical

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: netlists
	signoff run signoff/apaeyetrack.toml

clean:
	rm -rf build
