PYTHON ?= python3
CONFIG := signoff/ssece.toml
CORNER ?= typ
BENCH ?= extraction

include mk/rtl.mk
include mk/layout.mk

.PHONY: all main sim test signoff conditions clean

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

# settled harvester states and drive levels for the benches (takes about a minute)
conditions:
	$(PYTHON) model/make_conditions.py benches/harvester_conditions.inc

clean:
	rm -rf build
