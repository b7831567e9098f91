# Fosic: the reference filter from its design file, and its checks
DESIGN ?= designs/flf7.toml
SIGNOFF ?= signoff

# Fosic runs in a virtual environment of its own, made on first use with the
# packages that pyproject.toml lists and nothing else.
BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed

.PHONY: all venv views check test signoff clean ota-gm ota-gm-extracted parasitics-check

all: views

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	@$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || \
		{ echo "make: Fosic needs Python 3.11 or newer as $(BASE_PYTHON)" >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

# gm/ID tables of the kit's devices at every corner of the specification
TABLES = build/tables/built
LIMITS = signoff/flf7.limits.toml

$(TABLES): $(INSTALLED) fosic/tables.py $(LIMITS)
	$(PYTHON) -m fosic tables --limits $(LIMITS)
	touch $@

# sizes from the tables, then schematic, symbol, netlist and layout of every cell
views: $(TABLES)
	$(PYTHON) -m fosic size $(DESIGN) --limits $(LIMITS)
	$(PYTHON) -m fosic write $(DESIGN)

# the tests read the reference build's tables and budget, so they follow the views
test: views
	$(PYTHON) -m pytest -q

signoff: views
	$(SIGNOFF) run signoff/flf7.toml

check: test signoff parasitics-check

clean:
	rm -rf build

# Gm and operating point of the unit OTA at tt, on the schematic and on the extracted layout
ota-gm: views
	sh benches/ota_gm_tt/run.sh build/spice/ota.spice

ota-gm-extracted: views
	$(SIGNOFF) extract signoff/flf7.toml ota
	RUN_DIR=/tmp/fosic_ota_gm_extracted sh benches/ota_gm_tt/run.sh build/extracted/ota.spice ota_gm_tt

# The OTA's internal net capacitances in designs/ota_parasitics.toml against a fresh extraction
# of the layout in build/
parasitics-check: views
	$(PYTHON) -m fosic parasitics $(DESIGN) --check
