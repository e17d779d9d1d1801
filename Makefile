PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard thorn_timer/cells/*.toml)))
SOURCES := $(wildcard thorn_timer/*.py thorn_timer/*/*.py thorn_timer/cells/*.toml)
DRAWN := $(basename $(notdir $(shell grep -l '^\[layout\]' thorn_timer/cells/*.toml)))
VIEWS := $(foreach cell,$(CELLS),build/spice/$(cell).spice build/standin/$(cell).spice) $(foreach cell,$(DRAWN),build/gds/$(cell).gds build/lef/$(cell).lef)

.PHONY: all views check test signoff size characterise clean

all: views

$(VENV)/ready: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

views: $(VIEWS)

$(VIEWS) &: $(VENV)/ready $(SOURCES)
	$(PY) -m thorn_timer build --out build $(CELLS)

test: views
	$(PY) -m pytest -q

signoff: views
	signoff run signoff/wta16.toml

# Worst-corner sizing of or_node, outside make check; it rewrites the sizes in the description
size: $(VENV)/ready
	$(PY) -m thorn_timer size or_node --workers $(or $(WORKERS),2)

# Monte Carlo of the comparator channel at the cold corners, outside make check (JOBS ngspice runs at once)
characterise: views
	signoff sim signoff/wta16.toml vtc --corner ss_1v0_m40 --samples 40 -j $(or $(JOBS),2)
	signoff sim signoff/wta16.toml vtc --corner sf_1v0_m40 --samples 40 -j $(or $(JOBS),2)

# Tests first, then the whole sign-off, then the list of what is still open
check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
