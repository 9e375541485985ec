# unaset build and checks
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlists test pytest signoff clean

# the macro benches simulate the drawn far column, so the layout is built too
all: netlists layout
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

# the far column's own amplifier offset at tt, nominal devices, drawn against schematic, outside CI
.PHONY: offset-far
offset-far: netlists layout
	signoff sim benches/offset_far.toml offset_far --corner tt --out build/offset_far/extracted
	signoff sim benches/offset_far.toml offset_far --corner tt_schematic --schematic --out build/offset_far/schematic
	@grep -H "offset_mv" build/offset_far/extracted/spec/offset_far/*/run.log build/offset_far/schematic/spec/offset_far/*/run.log

# host port benches in Icarus
.PHONY: logic
logic:
	$(PYTHON) tb/run_logic.py

# the self-test's own macro cycles on the transistor macro at tt and ss_cold, outside CI. The whole
# run is 480 cycles and takes hours; MARCH_CYCLES=N keeps the first N.
.PHONY: march
march: netlists layout
	$(PYTHON) benches/march_deck.py deck $(if $(MARCH_CYCLES),--cycles $(MARCH_CYCLES))
	signoff sim build/march/march.toml march --corner tt --out build/march/tt
	signoff sim build/march/march.toml march --corner ss_cold --out build/march/ss_cold

# host port through the stock ORFS flow
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# model records over supply, temperature and mismatch at every corner, outside CI
.PHONY: model-records
model-records: netlists layout
	$(PYTHON) model/records.py

# datasheet plots from recorded runs, outside CI: VALUES is spec/values.csv of a whole signoff run
# and LABEL names that run; the energy table and the model records come from make energy-breakdown
# and make model-records
VALUES ?= build/signoff/unaset/spec/values.csv
LABEL ?= local run
.PHONY: plots
plots: netlists
	signoff sim signoff/unaset.toml snm --out build/plots/snm
	$(PYTHON) doc/plots.py --values $(VALUES) --label "$(LABEL)" --snm build/plots/snm/spec/snm \
	    --energy build/energy_breakdown/table.txt --records $(sort $(wildcard build/model_records/records*.md))

clean:
	rm -rf build
