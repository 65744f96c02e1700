# controller co-simulation libraries

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/controller.sv rtl/controller_cosim.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/controller_cosim.so $(COSIM_DIR)/controller_short_frame.so

# Build library $(1) with Verilator flags $(2), through a one-line .v stub,
# because vlnggen names the library after the first source ending in .v and
# falls back to a hidden ".so" otherwise.
define vlnggen_library
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/$(1)_obj_dir $@
	printf '`include "controller.sv"\n`include "controller_cosim.sv"\n' > $(COSIM_DIR)/$(1).v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 1 -Wall -Wno-DECLFILENAME $(2) \
	  --top-module controller_cosim -I$(abspath rtl) $(1).v
	@test -s $@
endef

$(COSIM_DIR)/controller_cosim.so: $(COSIM_SOURCES) rtl/cosim.mk
	$(call vlnggen_library,controller_cosim,)

# slots of 100 clocks, a frame of 40 us, for the column bench
$(COSIM_DIR)/controller_short_frame.so: $(COSIM_SOURCES) rtl/cosim.mk
	$(call vlnggen_library,controller_short_frame,-GSLOT_CLOCKS=100)
