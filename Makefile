SIGNOFF ?= signoff
CONFIG := signoff/milan.toml
TT := tt_1v20_27c

# PYTHON
# The benches run as "python3 -m milan.bench" under signoff, so the venv goes first on PATH.
HOST_PYTHON := $(shell command -v python3)
VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

include mk/cosim.mk

.PHONY: all venv test unit signoff tt ota clean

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

signoff: venv cosim
	$(SIGNOFF) run $(CONFIG)

# WHOLE CIRCUIT AT TT
tt: venv cosim
	$(SIGNOFF) sim $(CONFIG) wake --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) func --corner $(TT)

# OTA CHARACTERISATION
ota: venv
	$(SIGNOFF) sim $(CONFIG) ota_gm --schematic
	$(SIGNOFF) sim $(CONFIG) ota_noise --schematic --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) ota_noise --schematic --corner ff_1v32_70c
	$(SIGNOFF) sim $(CONFIG) ota_hd3 --schematic --corner $(TT)
	$(SIGNOFF) sim $(CONFIG) ota_hd3 --schematic --corner ss_1v08_0c

clean: cosim-clean
	rm -rf build $(VENV)
