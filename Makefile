# =============================================================================
# Makefile  --  build sourwood-sense from source
# =============================================================================

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlist clean test trim trim-sweep comparator

all: netlist logic

-include mk/logic.mk

# Leaf cells
netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder even with an empty HOME, and undo in memory
# so that parallel jobs do not collide.
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# Main job: one trim run of the whole channel at typical
trim: all
	signoff sim signoff/channel.toml trim --corner tt

# Trim-array code sweep at every corner, recorded failures included
CORNERS := tt slow fast
trim-sweep: netlist
	@mkdir -p doc/results
	@for corner in $(CORNERS); do \
	  echo "== trim_sweep $$corner"; \
	  signoff sim signoff/channel.toml trim_sweep --corner $$corner 2>&1 || echo "run failed at $$corner"; \
	done | tee doc/results/trim_sweep.txt

# Tests: measurement code, then every sign-off configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
