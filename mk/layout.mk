# LAYOUT
LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png

all: layout

layout: $(LAYOUT_DIR)/quell_core.gds

# Magic loads a cell from disk when a file of that name exists, so the
# script runs in an emptied folder.
$(LAYOUT_DIR)/quell_core.gds: layout/quell_core.tcl
	@rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > magic.log 2>&1 \
	  || { cat $(LAYOUT_DIR)/magic.log; exit 1; }
	@test -s $@ || { cat $(LAYOUT_DIR)/magic.log; exit 1; }

# PICTURE
layout-png: $(LAYOUT_DIR)/quell_core.gds
	@command -v klayout > /dev/null || { echo "layout-png: klayout is not installed"; exit 1; }
	klayout -zz -rd gds=$< -rd png=doc/quell_core_layout.png -r layout/png.py
	@test -s doc/quell_core_layout.png
