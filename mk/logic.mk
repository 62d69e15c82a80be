LOGIC_RTL := rtl/inuslope_ctrl.sv
COSIM_RTL := rtl/ctrl_cosim.sv $(LOGIC_RTL)
MODEL_SRC := model/inuslope_model.sv $(LOGIC_RTL)
ROW_RTL := rtl/inuslope_row.sv
ROW_COSIM_RTL := rtl/row_cosim.sv $(ROW_RTL)

.PHONY: logic-cosim logic-model logic-test row-cosim row-lint

logic-cosim: build/ctrl.so

logic-model: build/model/inuslope_model.vvp

row-cosim: build/row.so

# vlnggen names its library after the first argument ending in ".v", so
# .sv sources give a library called ".so". Build in a folder of its own and
# rename the result.
build/ctrl.so: $(COSIM_RTL)
	rm -rf $@ build/ctrl_vl
	mkdir -p build/ctrl_vl
	cd build/ctrl_vl && ngspice vlnggen -- --top-module ctrl_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1
	test -f build/ctrl_vl/.so || { cat build/ctrl_vl/vlnggen.log; false; }
	mv build/ctrl_vl/.so $@

build/row.so: $(ROW_COSIM_RTL)
	rm -rf $@ build/row_vl
	mkdir -p build/row_vl
	cd build/row_vl && ngspice vlnggen -- --top-module row_cosim \
	    $(addprefix $(CURDIR)/,$(ROW_COSIM_RTL)) > vlnggen.log 2>&1
	test -f build/row_vl/.so || { cat build/row_vl/vlnggen.log; false; }
	mv build/row_vl/.so $@

build/model/inuslope_model.vvp: $(MODEL_SRC)
	mkdir -p build/model
	iverilog -g2012 -Wall -s inuslope_model_run -o $@ $(MODEL_SRC)

logic-test: logic-model
	python3 -m pytest -q tests/

# Verilator lint and the Yosys read at both row sizes; any warning fails
row-lint: $(ROW_COSIM_RTL)
	mkdir -p build/row_lint
	for columns in 8 256; do \
	    verilator --lint-only -Wall --top-module inuslope_row -GColumns=$$columns $(ROW_RTL) || exit 1; \
	    yosys -q -l build/row_lint/yosys_$$columns.log -p "read_slang --top inuslope_row \
	        -G Columns=$$columns $(ROW_RTL); hierarchy -check -top inuslope_row" || exit 1; \
	    grep -q "Build succeeded: 0 errors, 0 warnings" build/row_lint/yosys_$$columns.log || exit 1; \
	done
	verilator --lint-only -Wall --top-module row_cosim $(ROW_COSIM_RTL)
