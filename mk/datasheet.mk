PYTHON ?= python3

SWEEP_CORNERS := typ,slow_hot
SWEEP_PEAKS   := 1.0,1.5,2.0,2.5,2.8,3.0
SWEEP_OUT     := build/efficiency_sweep

.PHONY: efficiency-sweep plots

# extraction bench over the piezo peak, outside the sign-off (twelve runs of about 10 CPU-minutes)
# Three runs at once leave the machine's other cores free. The CSV is written even when a run
# stops, and the target then still fails.
efficiency-sweep: rtl layout
	status=0; revision=$$(git describe --always --dirty); \
	signoff sim signoff/ssece.toml extraction --corner $(SWEEP_CORNERS) --samples 0 \
	  --at peak=$(SWEEP_PEAKS) --out $(SWEEP_OUT) -j 3 || status=1; \
	$(PYTHON) doc/efficiency_sweep.py $(SWEEP_OUT) doc/efficiency_sweep.csv \
	  --corners $(SWEEP_CORNERS) --peaks $(SWEEP_PEAKS) --revision $$revision || status=1; \
	exit $$status

# datasheet pictures under doc/; needs matplotlib, which the rest of the project does not
plots:
	$(PYTHON) doc/plots.py
