# unaset build and checks
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlists test pytest signoff clean

all: netlists
	signoff sim signoff/unaset.toml pattern --corner tt

netlists: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the wrapper lines are opened here
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.raw.spice $(CURDIR)/$<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' build/xschem/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists pytest signoff
	cat signoff/pending

# read energy by block group, outside CI
.PHONY: energy-breakdown
energy-breakdown: netlists
	$(PYTHON) benches/energy_breakdown.py

# far column core, drawn by Magic in batch
.PHONY: layout
layout:
	@mkdir -p build/layout
	rm -f build/layout/column_far.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column_far.tcl < /dev/null
	@test -s build/layout/column_far.gds || { echo "magic wrote no build/layout/column_far.gds"; exit 1; }

# each block's shortest bench at the crossings of the corner ranges, outside CI
.PHONY: crossings
crossings: netlists layout
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
