# =============================================================================
# layout.mk  --  drawn core cells from their Magic scripts
# =============================================================================

LAYOUT_CELLS := $(filter-out units,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_DIR   := $(BUILD)/layout
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-plot

layout: $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# Magic stays at its prompt after a Tcl error, so stdin is closed and the
# GDS is removed first and checked afterwards.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/units.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(LAYOUT_DIR)/$*.log 2>&1
	@test -f $@ || { echo "magic wrote no $@, see $(LAYOUT_DIR)/$*.log"; exit 1; }

# Datasheet picture of the drawn core
PYTHON_EXE ?= python3
layout-plot: layout
	@mkdir -p doc/plots
	$(PYTHON_EXE) scripts/plot_layout.py doc/plots/core_layout.png \
	  $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
