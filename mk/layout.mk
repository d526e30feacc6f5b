KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS_BUILD    := build/gds

.PHONY: layout layout-png

layout: $(GDS_BUILD)/zc_comparator.gds

$(GDS_BUILD)/zc_comparator.gds: layout/zc_comparator.py ip/zc_comparator.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/zc_comparator.py

# picture for the documentation, committed under doc/
layout-png: $(GDS_BUILD)/zc_comparator.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -rd gds=$< -rd png=doc/zc_comparator_layout.png -r layout/layout_png.py
