RTL_BUILD      := build/rtl
IVERILOG       ?= iverilog
IVERILOG_FLAGS := -g2012 -Wall
PYTHON         ?= python3

.PHONY: rtl test-rtl logic-power logic-bench peak-table

rtl: $(RTL_BUILD)/ssece_ctrl.vvp $(RTL_BUILD)/tracking_ctrl.vvp $(RTL_BUILD)/reset_ctrl.vvp

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/ssece_ctrl.vvp: rtl/ssece_ctrl.sv rtl/ssece_ctrl_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s ssece_ctrl_cosim -o $@ $^

$(RTL_BUILD)/tracking_ctrl.vvp: rtl/ssece_ctrl.sv benches/tracking_ctrl.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tracking_ctrl -o $@ $^

$(RTL_BUILD)/reset_ctrl.vvp: rtl/ssece_ctrl.sv rtl/ssece_ctrl_cosim.sv benches/reset_ctrl.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s reset_ctrl -o $@ $^

test-rtl: rtl
	$(PYTHON) -m pytest -q tests/test_rtl.py

logic-power: | $(RTL_BUILD)
	bash rtl/logic_power.sh

# every Icarus testbench in tests/rtl, as the logic bench of the sign-off runs them
logic-bench:
	$(PYTHON) benches/logic_bench.py

# settled peaks of the model for the logic bench (about 4 minutes on three cores)
peak-table:
	$(PYTHON) model/peak_table.py tests/cases/peak_table.svh
