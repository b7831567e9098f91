# Fosic: the reference filter from its design file, and its checks
PYTHON ?= python3
DESIGN ?= designs/flf7.toml
SIGNOFF ?= signoff

.PHONY: all views check test signoff clean ota-gm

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

# Gm and operating point of the unit OTA at tt (doc/ota.md)
ota-gm: views
	sh benches/ota_gm_tt/run.sh build/spice/ota.spice
