CELLS := picsel_mux2i_1 picsel_latp_1

PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
XSCHEM ?= xschem
SIGNOFF ?= signoff
CONFIG := signoff/picsel.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

.PHONY: all netlists gds lef extract signoff test clean

all: netlists gds lef extract signoff

netlists: $(NETLISTS)

gds: $(GDS)

lef: $(LEFS)

extract: $(EXTRACTED)

# SCHEMATICS
build/netlist/%.spice: schematics/%.sch schematics/%.sym schematics/netlist.sh
	schematics/netlist.sh $< $@

# LAYOUT
build/gds/%.gds: picsel/layout/*.py
	@mkdir -p $(@D)
	$(PYTHON) -m picsel.layout gds $* $@

build/lef/%.lef: build/gds/%.gds picsel/layout/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m picsel.layout lef $< $@

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

signoff: netlists gds lef
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
