RTL_BUILD      := build/rtl
IVERILOG       ?= iverilog
IVERILOG_FLAGS := -g2012 -Wall
PYTHON         ?= python3

.PHONY: rtl test-rtl logic-power

rtl: $(RTL_BUILD)/ssece_ctrl.vvp $(RTL_BUILD)/tracking_ctrl.vvp

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/ssece_ctrl.vvp: rtl/ssece_ctrl.sv rtl/ssece_ctrl_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s ssece_ctrl_cosim -o $@ $^

$(RTL_BUILD)/tracking_ctrl.vvp: rtl/ssece_ctrl.sv benches/tracking_ctrl.sv | $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tracking_ctrl -o $@ $^

test-rtl: rtl
	$(PYTHON) -m pytest -q tests/test_rtl.py

logic-power: | $(RTL_BUILD)
	bash rtl/logic_power.sh
