CELLS := picsel_mux2i_1 picsel_latp_1

BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/picsel.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LAYOUT_SOURCES := $(wildcard picsel/*.py picsel/layout/*.py)

.PHONY: all views netlists gds lef extract signoff test venv clean

all: views extract signoff

views: netlists gds lef

netlists: $(NETLISTS)

gds: $(GDS)

lef: $(LEFS)

extract: $(EXTRACTED)

venv: $(VENV)/.installed

# PYTHON
# The venv sees the base interpreter's packages, so a klayout already there is reused.
$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# SCHEMATICS
build/netlist/%.spice: schematics/%.sch schematics/%.sym schematics/netlist.sh schematics/xschemrc
	schematics/netlist.sh $< $@

# LAYOUT
build/gds/%.gds: $(LAYOUT_SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m picsel.layout gds $* $@

build/lef/%.lef: build/gds/%.gds picsel/layout/lef.py | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m picsel.layout lef $< $@

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

# SIGN-OFF
signoff: views
	$(SIGNOFF) run $(CONFIG)

test: views
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
