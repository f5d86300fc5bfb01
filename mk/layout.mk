# =============================================================================
# layout.mk  --  drawn core cells from their Magic scripts
# =============================================================================

LAYOUT_CELLS := $(filter-out units,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_DIR   := $(BUILD)/layout
LAYOUT_GDS   := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-plot layout-parts well-cap

layout: $(LAYOUT_GDS)

# Magic stays at its prompt after a Tcl error, so stdin is closed and the
# GDS is removed first and checked afterwards. Magic leaves nSD and EXTBlock
# off rhigh resistors, so mark_rhigh.py adds them.
define magic_gds
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(basename $@).log 2>&1
	@test -f $@ || { echo "magic wrote no $@, see $(basename $@).log"; exit 1; }
	$(PYTHON_EXE) scripts/mark_rhigh.py $@
endef

$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/units.tcl scripts/mark_rhigh.py
	$(magic_gds)

# Datasheet picture of the drawn core
layout-plot: $(LAYOUT_GDS)
	@mkdir -p doc/plots
	$(PYTHON_EXE) scripts/plot_layout.py doc/plots/core_layout.png $(LAYOUT_GDS)

# n-well capacitance of the bulk-driven inputs, which Magic does not extract
well-cap: $(LAYOUT_DIR)/vcii.gds
	$(PYTHON_EXE) scripts/well_cap.py $< --top vcii

# rhigh strips and a MOS capacitor through the same procs, DRC and LVS only
$(LAYOUT_DIR)/layout_parts.gds: tests/cases/layout_parts.tcl layout/units.tcl scripts/mark_rhigh.py
	$(magic_gds)

layout-parts: $(LAYOUT_DIR)/layout_parts.gds
	signoff run tests/cases/layout_parts.toml --only drc,lvs
