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
	$(PYTHON) doc/plots.py --parameters doc/model_parameters_typ.json

# zcc_residual over 30 mismatch samples at slow_high and fast, outside the sign-off
# (60 whole-circuit runs of about 10 CPU-minutes); the summary lines of signoff sim are the record
ZCC_OUT := build/zcc_seeds

.PHONY: zcc-seeds
zcc-seeds: rtl layout
	signoff sim signoff/ssece.toml extraction --corner slow_high,fast --samples 30 \
	  --out $(ZCC_OUT) -j $(shell nproc) > $(ZCC_OUT).log 2>&1; status=$$?; \
	grep -E '^row (zcc_residual|efficiency) ' $(ZCC_OUT).log; exit $$status
