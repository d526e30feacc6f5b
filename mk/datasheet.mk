PYTHON ?= python3

SWEEP_CORNERS := typ,slow_hot
SWEEP_PEAKS   := 1.0,1.5,2.0,2.5,2.8,3.0
SWEEP_OUT     := build/efficiency_sweep

.PHONY: efficiency-sweep plots

# extraction bench over the piezo peak, outside the sign-off (twelve runs of 6 to 8 CPU-minutes)
# signoff sim exits non-zero whenever the efficiency rows, which hold at 2.8 V, are missed at the
# low peaks, so its status is ignored. The collection fails instead when a run stops or prints
# no figure, and it still writes that run into the CSV with its reason.
efficiency-sweep: rtl layout
	revision=$$(git describe --always --dirty); \
	signoff sim signoff/ssece.toml extraction --corner $(SWEEP_CORNERS) --samples 0 \
	  --at peak=$(SWEEP_PEAKS) --out $(SWEEP_OUT) -j 3; \
	$(PYTHON) doc/efficiency_sweep.py $(SWEEP_OUT) doc/efficiency_sweep.csv \
	  --corners $(SWEEP_CORNERS) --peaks $(SWEEP_PEAKS) --revision $$revision

# datasheet pictures under doc/; needs matplotlib, which the rest of the project does not
plots:
	$(PYTHON) doc/plots.py
