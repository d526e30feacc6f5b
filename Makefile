PYTHON ?= python3
CONFIG := signoff/ssece.toml
CORNER ?= typ
BENCH ?= extraction

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk

.PHONY: all main sim test signoff crossings offset-bias conditions clean

all: rtl layout

# main job: the whole circuit at the typical corner
main: rtl layout
	signoff sim $(CONFIG) extraction --corner typ

# one bench at one corner while designing
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/zc_comparator.toml

# shortest bench of every block and the whole circuit at the crossed corners, outside the sign-off
CROSSED := x_fast_low,x_ss_bcs,x_ff_wcs
# Both parts run even when the first stops; the target still fails if either did.
crossings: rtl layout
	status=0; \
	signoff sim mk/crossings.toml sequence --corner $(CROSSED) --samples 0 --at code=64 --at start=0 \
	  --out build/crossings/sequence -j $(shell nproc) || status=1; \
	signoff sim mk/crossings.toml sequence --corner $(CROSSED) --samples 0 --at code=32 --at start=3 \
	  --out build/crossings/settled -j $(shell nproc) || status=1; \
	signoff sim mk/crossings.toml switching comparator_timing comparator_offset peak_detector \
	  peak_detector_startup power_sense bias_mirror \
	  --corner $(CROSSED) --samples 0 --out build/crossings/blocks -j $(shell nproc) || status=1; \
	exit $$status

# comparator offset over 100 mismatch samples at slow with ib from bias_mirror, outside the sign-off
offset-bias: layout
	signoff sim mk/offset_bias.toml comparator_offset_bias --corner slow --samples 100 \
	  --out build/offset_bias -j $(shell nproc)

# settled harvester states and drive levels for the benches (takes about a minute)
conditions:
	$(PYTHON) model/make_conditions.py benches/harvester_conditions.inc

clean:
	rm -rf build
