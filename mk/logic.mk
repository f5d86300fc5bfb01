# =============================================================================
# logic.mk  --  trim search logic as a d_cosim shared object
# =============================================================================

LOGIC_RTL := rtl/trim_search_cosim.sv rtl/trim_search.sv
LOGIC_DIR := $(BUILD)/logic
LOGIC_SO  := $(LOGIC_DIR)/trim_search_cosim.so

.PHONY: logic

logic: $(LOGIC_SO)

# vlnggen names its output after the first source ending in .v, writes a
# hidden ".so" for anything else, and takes ngspice's own options for any
# flag, so the wrapper and the search are joined into one .v file. Verilator
# takes the wrapper as top because nothing instantiates it. It also
# exits 0 when Verilator fails, so the object is removed first and checked
# afterwards. The log is searched for -march=native, which gcc 12.2
# miscompiles on some hosts.
$(LOGIC_SO): $(LOGIC_RTL)
	@mkdir -p $(@D)
	rm -f $@
	cat $(LOGIC_RTL) >$(LOGIC_DIR)/trim_search_cosim.v
	cd $(LOGIC_DIR) && ngspice vlnggen trim_search_cosim.v >vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen failed, see $(LOGIC_DIR)/vlnggen.log"; exit 1; }
	@! grep -q -- '-march=native' $(LOGIC_DIR)/vlnggen.log || \
	  { echo "$@ was compiled with -march=native"; rm -f $@; exit 1; }
