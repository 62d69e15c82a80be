CONFIGS := $(filter-out %.limits.toml signoff/crossing% signoff/row_full.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := startup opamp dac ramp comparator azloop noise
ROW_CROSSING_BENCHES := line line_ring bias_loops row_kick row_startup

.PHONY: all test unit signoff conversion crossings row-full clean layout layout-gds layout-plot

# the first rule is the default, so it comes ahead of the included ones
all: logic-cosim logic-model row-cosim

include mk/logic.mk

unit: all row-lint
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed in turn
signoff: all layout
	@status=0; pids=""; for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

# the ramp core's drawing, rebuilt every time since a planted fault patches its script
layout-gds:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/ramp_core.tcl > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; false; }
	test -s build/layout/ramp_core.gds

# its extracted netlist, with the dac fingers merged, for the benches
layout: layout-gds
	rm -f build/extracted/ramp_core.spice build/layout/ramp_core.spice
	signoff extract signoff/ramp_core.toml ramp_core -D merged= > build/layout/extract.log 2>&1 || \
	    { cat build/layout/extract.log; false; }
	$(PYTHON) layout/merge_fingers.py build/extracted/ramp_core.spice build/layout/ramp_core.spice

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/layout/ramp_core.gds doc/ramp_core_layout.png

conversion: all
	signoff sim signoff/inuslope.toml convert --corner tt

# shortest bench of each block, the column's and the row's, at the range crossings, outside
# ci; three runs at once, figures and row verdicts written to doc/crossings.rst
crossings: all layout
	rm -rf build/crossings
	mkdir -p build/crossings
	git describe --always --dirty --abbrev=12 > build/crossings/commit.txt
	@status=0; for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 3 \
	        --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || status=1; \
	    cat build/crossings/$$corner.txt; \
	    signoff sim signoff/crossings_array.toml $(ROW_CROSSING_BENCHES) --corner $$corner \
	        --samples 0 -j 3 --out build/crossings/$$corner.row \
	        > build/crossings/$$corner.row.txt 2>&1 || status=1; \
	    cat build/crossings/$$corner.row.txt; \
	done; $(PYTHON) doc/crossings.py build/crossings doc/crossings.rst || status=1; exit $$status

# the whole row of 256 transistor columns at tt, dark and bright, outside ci
row-full: all layout
	mkdir -p build/row_full
	git describe --always --dirty --abbrev=12 > build/row_full/commit.txt
	@status=0; signoff sim signoff/row_full.toml row_full --corner tt --samples 0 \
	    > build/row_full/run.txt 2>&1 || status=1; cat build/row_full/run.txt; exit $$status

clean:
	rm -rf build
