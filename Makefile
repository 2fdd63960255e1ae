PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/milan.toml
TT := tt_1v20_27c

include mk/cosim.mk

.PHONY: all test unit signoff tt ota clean

all: cosim

# CI
test: unit cosim-smoke signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: cosim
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

clean: cosim-clean
	rm -rf build
