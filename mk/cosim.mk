# Control co-simulation

COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/tac_ctrl.so
COSIM_SOURCES := rtl/tac_ctrl.sv rtl/tac_ctrl_cosim.sv

.PHONY: cosim synth-check

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v argument, so the sources are joined into tac_ctrl.v and read as SystemVerilog
$(COSIM_LIB): $(COSIM_SOURCES) mk/cosim.mk
	@echo "cosim: building $@ with vlnggen"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cat $(COSIM_SOURCES) > $(COSIM_DIR)/tac_ctrl.v
	cd $(COSIM_DIR) && ngspice -- vlnggen -sv --top-module tac_ctrl_cosim tac_ctrl.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen made no $@"; exit 1; }
	@echo "cosim: $@ ready"

synth-check:
	@echo "synth-check: synthesising tac_ctrl with Yosys"
	TMPDIR=/tmp yosys -q -p "read_slang rtl/tac_ctrl.sv; synth -top tac_ctrl; check -assert; select -assert-none t:\$$_DLATCH*; tee -o /dev/stdout stat"
