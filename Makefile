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

.PHONY: all netlists schematics lane test logic reset-test rotator converter crossed clean signoff layout rotator-inl
.DELETE_ON_ERROR:
.PRECIOUS: cells/%.sch cells/%.sym

all: netlists

# schematics from the cell lists
schematics: $(addprefix cells/,$(addsuffix .sch,$(CELLS)))

cells/%.sch cells/%.sym: cells/%.cell cells/assemble.tcl
	tclsh cells/assemble.tcl $<

# the lane top places the symbols of every other cell
cells/lane.sch: $(addprefix cells/,$(addsuffix .sym,$(filter-out lane,$(CELLS))))

# the clock tree places the symbols of its clock cells
cells/clock_tree.sch: $(addprefix cells/,$(addsuffix .sym,bias_gen cml_buffer phase_rotator clock_mixer edge_mixer cml_to_cmos))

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
	signoff sim signoff/apaeyetrack.toml lane --corner typical --at temp=25

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# logic bench around the model, and the reset test on its own
logic:
	$(PYTHON) tb/run_bench.py --work build/logic

reset-test:
	bash tb/reset_test.sh build/reset_test

# L rotator over codes 0 to 64 and across code 32 at slow
rotator: netlists
	signoff sim signoff/apaeyetrack.toml rotator --corner slow

# clock converter over swing, phase step and mismatch at slow
converter: netlists
	signoff sim signoff/apaeyetrack.toml converter --corner slow

# Block benches at the corner crossings, outside CI (doc/crossed_corners.rst).
# Each runs at its corner's own temperature only, since the limits' rows at
# -40 C would otherwise run every bench a second time at each crossing.
crossed: netlists
	for corner in slow_cold_bcs:-40 fast_hot_low:125 fast_wcs:-40 slow_bcs:125; do \
	  for bench in sampler driver rotator clock_path converter retimer; do \
	    signoff sim bench/crossed/crossed.toml $$bench --corner $${corner%:*} --at temp=$${corner#*:} \
	      --samples 0 --out build/signoff/crossed_$${bench}_$${corner%:*} || exit 1; \
	  done; \
	done

# L rotator over all 128 codes at each corner, outside CI
rotator-inl: netlists
	for corner in typical slow fast slow:-40; do \
	  case $$corner in *:*) at="--at temp=$${corner#*:}" ;; *) at="" ;; esac; \
	  signoff sim bench/sweeps/sweeps.toml rotator_inl --corner $${corner%:*} $$at \
	    --out build/signoff/rotator_inl_$$(echo $$corner | tr : _) || exit 1; \
	done

# Drawn rotator; the match compares it with build/netlists/phase_rotator.spice
layout: build/netlists/phase_rotator.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/phase_rotator.tcl </dev/null >build/layout/magic.log 2>&1
	@grep -q '^phase_rotator: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

signoff: netlists
	signoff run signoff/apaeyetrack.toml

clean:
	rm -rf build
