SIGNOFF ?= signoff
# The layout script needs the klayout module, which the EDA interpreter holds.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/milan.toml
# The kit's stock OpenROAD flow, for the sequencer's gate-level bench and its flow.
export FLOW_HOME ?= /opt/orfs/flow
TT := tt_1v20_27c

# PYTHON
# The benches run as "python3 -m milan.bench" under signoff, so the venv goes first on PATH.
HOST_PYTHON := $(shell command -v python3)
VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

include mk/cosim.mk

.PHONY: all venv test unit signoff tt ota gds extracted ota-signoff crossings crossing-runs logic flow operating model-records mismatch-records tolerance clean

all: venv cosim

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# CI
test: unit cosim-smoke signoff

unit: venv
	$(PYTHON) -m pytest -q tests

# Both configurations simulate the extracted OTA cell, so the GDS is built first.
signoff: venv cosim extracted
	$(SIGNOFF) run signoff/milan_ota.toml
	$(SIGNOFF) run $(CONFIG)

# WHOLE CIRCUIT AT TT
tt: venv cosim extracted
	$(SIGNOFF) sim $(CONFIG) wake --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) func --corner $(TT)

# OTA CHARACTERISATION
# Schematic only: ota_noise names the devices of each group.
ota: venv
	$(SIGNOFF) sim $(CONFIG) ota_gm ota_noise ota_hd3 --schematic

# OTA CELL LAYOUT
gds: build/gds/milan_ota.gds

build/gds/milan_ota.gds: layout/milan_ota.py
	$(LAYOUT_PYTHON) layout/milan_ota.py

# Magic writes each finger as a device; merged, the five OTAs simulate four times faster.
extracted: venv build/extracted/milan_ota.merged.spice

build/extracted/milan_ota.merged.spice: build/gds/milan_ota.gds milan/netlist.py layout/magic.toml
	$(SIGNOFF) extract layout/magic.toml milan_ota
	$(PYTHON) -m milan.netlist merge build/extracted/milan_ota.spice $@

ota-signoff: extracted
	$(SIGNOFF) run signoff/milan_ota.toml

# SEQUENCER
# Outside signoff the bench works in build/logic and the flow in build/flow, which
# keeps the routed GDS. The flow starts afresh so that its run time is a whole run.
logic:
	bash tests/logic/run.sh

flow:
	rm -rf build/flow
	bash flow/run.sh

# CROSSINGS
# Each block's shortest bench once at every corner of doc/crossings.toml, outside CI. The
# temperature is given again with --at, because the edge and rejection rows would otherwise
# sweep 0, 27 and 70 C. It is read from the end of the corner's name.
CROSSING_CONFIG := doc/crossings.toml
CROSSING_DIR := build/crossings
CROSSINGS := ss_1v08_70c ff_1v32_0c ff_1v08_70c tt_rwcs_cbcs_27c tt_rbcs_cwcs_27c \
	ff_vdd1v08_vddd1v32_70c ff_vdd1v32_vddd1v08_70c ss_1v08_cm500_0c ss_1v08_cm400_0c
CROSSING_BENCHES := wake ac powerdown startup ota_gm
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(CROSSING_DIR)/$(corner)/$(bench).log))

# CROSSING_JOBS simulations at a time, whatever -j make was given, the longest benches first.
CROSSING_JOBS ?= 2

crossings: venv cosim extracted
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)
	date '+%F %T' > $(CROSSING_DIR)/started
	echo $(CROSSING_JOBS) > $(CROSSING_DIR)/jobs
	$(MAKE) -j$(CROSSING_JOBS) crossing-runs
	date '+%F %T' > $(CROSSING_DIR)/finished
	$(PYTHON) doc/crossings.py $(CROSSING_CONFIG) $(CROSSING_DIR) doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

# A run that fails still leaves its log, with the exit status on its last line, for the note.
# ota_gm reads device parameters by instance name, which only the schematic keeps.
$(CROSSING_DIR)/%.log:
	mkdir -p $(@D)
	corner=$(notdir $(@D)); temp=$${corner##*_}; \
	{ $(SIGNOFF) sim $(CROSSING_CONFIG) $(basename $(@F)) --corner $$corner --at temp=$${temp%c} \
		$(if $(filter ota_gm.log,$(@F)),--schematic) --samples 0 -j 1 --out $(CROSSING_DIR)/$*; \
		echo "exit $$?"; } > $@ 2>&1

# OPERATING CONDITIONS
# The recovery bench at the three corners, outside CI, for the datasheet: a vdd interruption
# and a vdd dip while enabled, and an input overload.
OPERATING_DIR := build/operating
OPERATING_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c

operating: venv extracted
	rm -rf $(OPERATING_DIR)
	mkdir -p $(OPERATING_DIR)
	$(MAKE) -j3 $(foreach corner,$(OPERATING_CORNERS),$(OPERATING_DIR)/$(corner).log)
	grep -h "^recovery" $(OPERATING_DIR)/*.log

$(OPERATING_DIR)/%.log:
	$(SIGNOFF) sim $(CONFIG) recovery --corner $* -j 1 --out $(OPERATING_DIR)/$* > $@ 2>&1

# MODEL RECORDS
# The model's trim across temperature, noise spectrum and 1000 Gm mismatch draws at each corner,
# outside CI. Each corner first runs 30 mismatch samples of ota_gm, whose Gm spread the draws use.
# ota_gm reads devices by their schematic names, so those samples are of the schematic cell.
# Two simulations at a time, whatever -j make was given.
MODEL_DIR := build/model
MODEL_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c

model-records: venv extracted
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	date '+%F %T' > $(MODEL_DIR)/started
	$(MAKE) -j2 $(foreach corner,$(MODEL_CORNERS),$(MODEL_DIR)/ota_gm_$(corner).log)
	$(MAKE) -j2 $(foreach corner,$(MODEL_CORNERS),$(MODEL_DIR)/records_$(corner).log)
	date '+%F %T' > $(MODEL_DIR)/finished
	tail -n 40 $(MODEL_DIR)/records_*/spec/model_records/*/command.log

# A sample that fails leaves its log, and the records name it and leave it out.
$(MODEL_DIR)/ota_gm_%.log:
	$(SIGNOFF) sim $(CONFIG) ota_gm --corner $* --samples 30 --schematic -j 1 --out $(MODEL_DIR)/ota_gm_$* > $@ 2>&1 \
		|| echo "exit $$?" >> $@

$(MODEL_DIR)/records_%.log: $(MODEL_DIR)/ota_gm_%.log
	$(SIGNOFF) sim $(CONFIG) model_records --corner $* --samples 0 -j 1 --out $(MODEL_DIR)/records_$* > $@ 2>&1

# MISMATCH RECORDS
# 300 samples of the core at each corner, each trimmed at 27 C and held at its code from 0 to 70 C,
# outside CI, for doc/mismatch.md. The corners run one after the other, MISMATCH_JOBS simulations
# at a time, whatever -j make was given. signoff exits 1 when a sample fails; its log then ends
# with that status and the next corner still runs, because the note lists every failed sample.
MISMATCH_DIR := build/mismatch
MISMATCH_CORNERS := tt_1v20_27c ss_1v08_0c ff_1v32_70c
MISMATCH_SAMPLES := 300
MISMATCH_JOBS ?= 6

mismatch-records: venv extracted
	rm -rf $(MISMATCH_DIR)
	mkdir -p $(MISMATCH_DIR)
	git describe --always --dirty > $(MISMATCH_DIR)/commit
	echo $(MISMATCH_JOBS) > $(MISMATCH_DIR)/jobs
	echo $(MISMATCH_SAMPLES) > $(MISMATCH_DIR)/samples
	date '+%F %T' > $(MISMATCH_DIR)/started
	for corner in $(MISMATCH_CORNERS); do \
		{ $(SIGNOFF) sim $(CONFIG) mismatch --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
			--out $(MISMATCH_DIR)/$$corner; echo "exit $$?"; } > $(MISMATCH_DIR)/$$corner.log 2>&1; \
	done
	date '+%F %T' > $(MISMATCH_DIR)/finished
	$(PYTHON) doc/mismatch.py $(MISMATCH_DIR) doc/mismatch.md $(MISMATCH_CORNERS)

# MAINS TOLERANCE
# A 10 Hz tone beside a 60 Hz tone of each amplitude, outside CI. Each amplitude is its own run of
# one ngspice thread, TOLERANCE_JOBS at a time, and the corners follow each other. A corner that
# fails leaves its log, with the exit status on its last line, for the note.
TOLERANCE_DIR := build/tolerance
TOLERANCE_CORNERS := tt_1v20_27c ss_1v08_0c
TOLERANCE_AMPLITUDES := 50m 100m 200m 300m
TOLERANCE_JOBS ?= 4
empty :=
comma := ,

tolerance: venv extracted
	rm -rf $(TOLERANCE_DIR)
	mkdir -p $(TOLERANCE_DIR)
	date '+%F %T' > $(TOLERANCE_DIR)/started
	git describe --always --dirty > $(TOLERANCE_DIR)/commit
	echo $(TOLERANCE_JOBS) > $(TOLERANCE_DIR)/jobs
	echo "make tolerance" > $(TOLERANCE_DIR)/command
	for corner in $(TOLERANCE_CORNERS); do \
		{ $(SIGNOFF) sim $(CONFIG) tolerance --corner $$corner \
			--at a60=$(subst $(empty) $(empty),$(comma),$(TOLERANCE_AMPLITUDES)) \
			-j $(TOLERANCE_JOBS) --out $(TOLERANCE_DIR)/$$corner; \
			echo "exit $$?"; } > $(TOLERANCE_DIR)/$$corner.log 2>&1; \
	done
	date '+%F %T' > $(TOLERANCE_DIR)/finished
	$(PYTHON) doc/tolerance.py $(TOLERANCE_DIR) doc/tolerance.md "$(TOLERANCE_CORNERS)" "$(TOLERANCE_AMPLITUDES)"

clean: cosim-clean
	rm -rf build $(VENV)
