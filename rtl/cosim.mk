# controller co-simulation libraries

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/controller.sv rtl/controller_cosim.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/controller_cosim.so $(COSIM_DIR)/controller_short_frame.so

# Build through a one-line .v stub, because vlnggen names the library after
# the first source ending in .v and falls back to a hidden ".so" otherwise.
$(COSIM_DIR)/controller_cosim.so: $(COSIM_SOURCES) rtl/cosim.mk
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/controller_cosim_obj_dir $@
	printf '`include "controller.sv"\n`include "controller_cosim.sv"\n' > $(COSIM_DIR)/controller_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 1 -Wall -Wno-DECLFILENAME \
	  --top-module controller_cosim -I$(abspath rtl) controller_cosim.v
	@test -s $@

# slots of 100 clocks, a frame of 40 us, for the column bench
$(COSIM_DIR)/controller_short_frame.so: $(COSIM_SOURCES) rtl/cosim.mk
	@mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/controller_short_frame_obj_dir $@
	printf '`include "controller.sv"\n`include "controller_cosim.sv"\n' > $(COSIM_DIR)/controller_short_frame.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 1 -Wall -Wno-DECLFILENAME -GSLOT_CLOCKS=100 \
	  --top-module controller_cosim -I$(abspath rtl) controller_short_frame.v
	@test -s $@
