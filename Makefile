# Fosic: the reference filter from its design file, and its checks
PYTHON ?= python3
DESIGN ?= designs/flf7.toml
SIGNOFF ?= signoff

.PHONY: all views check test signoff clean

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
