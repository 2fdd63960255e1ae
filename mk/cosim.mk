# SEQUENCER CO-SIMULATION LIBRARY
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/milan_seq_cosim.so
COSIM_RTL := rtl/milan_seq_cosim.sv rtl/milan_seq.sv

.PHONY: cosim cosim-clean cosim-smoke

cosim: $(COSIM_LIB)

# vlnggen names its output after an argument that ends in .v. With .sv sources
# it writes a bare ".so" (and "_obj_dir"), so the library is renamed here.
# vlnggen also stops beside a stale inputs.h, so the folder is emptied first.
$(COSIM_LIB): $(COSIM_RTL) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module milan_seq_cosim \
		$(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || (cat $(COSIM_DIR)/vlnggen.log; false)
	mv $(COSIM_DIR)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR)

cosim-smoke: $(COSIM_LIB)
	ngspice -b tests/cosim_smoke.sp
