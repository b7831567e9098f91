# Fosic: the reference filter from its design file, and its checks
PYTHON ?= python3
DESIGN ?= designs/flf7.toml
SIGNOFF ?= signoff

.PHONY: all views check test signoff clean ota-gm ota-gm-extracted

all: views

# schematic, symbol, netlist and layout of every cell
views:
	$(PYTHON) -m fosic write $(DESIGN)

test:
	$(PYTHON) -m pytest -q

signoff: views
	$(SIGNOFF) run signoff/flf7.toml

check: test signoff

clean:
	rm -rf build

# Gm and operating point of the unit OTA at tt, on the schematic and on the extracted layout
ota-gm: views
	sh benches/ota_gm_tt/run.sh build/spice/ota.spice

ota-gm-extracted: views
	$(SIGNOFF) extract signoff/flf7.toml ota
	RUN_DIR=/tmp/fosic_ota_gm_extracted sh benches/ota_gm_tt/run.sh build/extracted/ota.spice ota_gm_tt
