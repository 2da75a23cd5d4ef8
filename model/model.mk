MODEL_BUILD ?= build/model
RTL_DIR ?= rtl
OPENVAF ?= openvaf
NGSPICE ?= ngspice
VERILATOR ?= verilator

.PHONY: model-build model-rtl-dir

model-build: $(MODEL_BUILD)/ring.osdi $(MODEL_BUILD)/ring_stage.osdi $(MODEL_BUILD)/cspll_ctrl_cosim.so

$(MODEL_BUILD)/ring.osdi $(MODEL_BUILD)/ring_stage.osdi: $(MODEL_BUILD)/%.osdi: model/%.va
	@command -v $(OPENVAF) > /dev/null || { echo "model.mk: $(OPENVAF) not found" >&2; exit 1; }
	mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# the library is rebuilt when the logic is taken from another folder
$(MODEL_BUILD)/rtl_dir: model-rtl-dir
	@mkdir -p $(@D)
	@echo $(abspath $(RTL_DIR)) | cmp -s - $@ || echo $(abspath $(RTL_DIR)) > $@

# vlnggen names its output after the first argument ending in .v and exits 0
# even when verilator or g++ fails, so the wrapper goes in under a .v link and
# the library is checked after a clean build
$(MODEL_BUILD)/cspll_ctrl_cosim.so: model/cspll_ctrl_cosim.sv $(wildcard $(RTL_DIR)/*.sv) $(MODEL_BUILD)/rtl_dir
	@for tool in $(NGSPICE) $(VERILATOR) g++; do \
	    command -v $$tool > /dev/null || { echo "model.mk: $$tool not found" >&2; exit 1; }; done
	@test -f $(RTL_DIR)/cspll_ctrl.sv || { echo "model.mk: $(RTL_DIR)/cspll_ctrl.sv not found" >&2; exit 1; }
	rm -rf $(MODEL_BUILD)/cosim $@
	mkdir -p $(MODEL_BUILD)/cosim
	ln -s $(abspath model/cspll_ctrl_cosim.sv) $(MODEL_BUILD)/cosim/cspll_ctrl_cosim.v
	cd $(MODEL_BUILD)/cosim && $(NGSPICE) vlnggen -- -Wno-fatal --top-module cspll_ctrl_cosim \
	    -y $(abspath $(RTL_DIR)) +libext+.sv cspll_ctrl_cosim.v > vlnggen.log 2>&1 || true
	@test -f $(MODEL_BUILD)/cosim/cspll_ctrl_cosim.so || { cat $(MODEL_BUILD)/cosim/vlnggen.log; \
	    echo "model.mk: vlnggen did not build the co-simulation library" >&2; exit 1; }
	cp $(MODEL_BUILD)/cosim/cspll_ctrl_cosim.so $@
