KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS_BUILD    := build/gds
# The kit's PCell library writes each preprocessed PCell module under a fixed name in the
# temporary folder and deletes it once loaded, so two KLayout runs at once (the sign-off builds
# its fault copies in parallel) can delete each other's file: each run gets a folder of its own.
KLAYOUT_RUN   = tmp=$$(mktemp -d) && trap 'rm -rf "$$tmp"' EXIT && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT)

.PHONY: layout layout-png

layout: $(GDS_BUILD)/zc_comparator.gds

$(GDS_BUILD)/zc_comparator.gds: layout/zc_comparator.py ip/zc_comparator.spice
	$(KLAYOUT_RUN) -zz -r layout/zc_comparator.py

# picture for the documentation, committed under doc/
layout-png: $(GDS_BUILD)/zc_comparator.gds
	$(KLAYOUT_RUN) -zz -rd gds=$< -rd png=doc/zc_comparator_layout.png -r layout/layout_png.py
