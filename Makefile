PYTHON ?= python3
SIGNOFF ?= signoff
# The layout script needs the klayout module, which the EDA interpreter holds.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/milan.toml
TT := tt_1v20_27c

include mk/cosim.mk

.PHONY: all test unit signoff tt ota gds extracted ota-signoff clean

all: cosim

# CI
test: unit cosim-smoke signoff

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations simulate the extracted OTA cell, so the GDS is built first.
signoff: cosim extracted
	$(SIGNOFF) run signoff/milan_ota.toml
	$(SIGNOFF) run $(CONFIG)

# WHOLE CIRCUIT AT TT
tt: cosim
	$(SIGNOFF) sim $(CONFIG) wake --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) func --corner $(TT)

# OTA CHARACTERISATION
ota:
	$(SIGNOFF) sim $(CONFIG) ota_gm --schematic
	$(SIGNOFF) sim $(CONFIG) ota_noise --schematic --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) ota_noise --schematic --corner ff_1v32_70c
	$(SIGNOFF) sim $(CONFIG) ota_hd3 --schematic --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) ota_hd3 --schematic --corner ss_1v08_0c

# OTA CELL LAYOUT
gds: build/gds/milan_ota.gds

build/gds/milan_ota.gds: layout/milan_ota.py
	$(LAYOUT_PYTHON) layout/milan_ota.py

# Magic writes each finger as a device; merged, the five OTAs simulate four times faster.
extracted: build/extracted/milan_ota.merged.spice

build/extracted/milan_ota.merged.spice: build/gds/milan_ota.gds milan/netlist.py layout/magic.toml
	$(SIGNOFF) extract layout/magic.toml milan_ota
	$(PYTHON) -m milan.netlist merge build/extracted/milan_ota.spice $@

ota-signoff: extracted
	$(SIGNOFF) run signoff/milan_ota.toml

clean: cosim-clean
	rm -rf build
