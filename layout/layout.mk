# Drawn block: pi_blend layout, extraction and picture

MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/pi_blend.gds
PYTHON_EXE ?= python3

.PHONY: layout layout-gds

build: layout-gds

# Magic reports a failed script line but still exits 0, so the GDS must be new
layout-gds:
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pi_blend.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@grep -q "^Error" $(LAYOUT_BUILD)/magic.log && { grep "^Error" $(LAYOUT_BUILD)/magic.log >&2; exit 1; } || true
	@test -s $(LAYOUT_GDS) || { echo "layout-gds: Magic wrote no $(LAYOUT_GDS), see $(LAYOUT_BUILD)/magic.log" >&2; exit 1; }
	@echo "layout-gds: wrote $(LAYOUT_GDS)"

# Layout, its capacitance-only extraction and the datasheet picture
layout: layout-gds
	signoff extract signoff/pi_blend.toml pi_blend
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) doc/pi_blend_layout.png
