LOGIC_RTL := rtl/inuslope_ctrl.sv
COSIM_RTL := rtl/ctrl_cosim.sv $(LOGIC_RTL)
MODEL_SRC := model/inuslope_model.sv $(LOGIC_RTL)

.PHONY: logic-cosim logic-model logic-test

logic-cosim: build/ctrl.so

logic-model: build/model/inuslope_model.vvp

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

build/model/inuslope_model.vvp: $(MODEL_SRC)
	mkdir -p build/model
	iverilog -g2012 -Wall -s inuslope_model_run -o $@ $(MODEL_SRC)

logic-test: logic-model
	python3 -m pytest -q tests/
