CELLS := picsel_mux2i_1 picsel_latp_1 picsel_latn_1 picsel_icg_1 picsel_clksw_1 picsel_cplmux2_1 picsel_decap_4
CORNERS := typ_1p20V_25C slow_1p08V_125C
BLOCKS := picsel_bank4
BANK_CELLS := picsel_clksw_1 picsel_latp_1 picsel_latn_1 picsel_icg_1 picsel_decap_4
KIT_CELLS := sg13g2_mux2_1 sg13g2_lgcp_1 sg13g2_decap_4

BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/picsel.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/picsel_%.lib)
TYPICAL := build/lib/picsel_typ_1p20V_25C.lib
MODELS := $(CELLS:%=build/verilog/%.v) $(BLOCKS:%=build/verilog/%.v)
LAYOUT_SOURCES := picsel/__init__.py $(wildcard picsel/layout/*.py)
MODEL_WRITER := picsel/characterise/verilog.py picsel/libread.py
DATASHEET_WRITER := picsel/characterise/datasheet.py picsel/characterise/verilog.py picsel/libread.py picsel/layout/area.py picsel/layout/tech.py
CHARACTERISE_SOURCES := $(filter-out $(MODEL_WRITER) $(DATASHEET_WRITER),$(wildcard picsel/characterise/*.py)) picsel/sim.py picsel/libread.py
SEEDS := $(CORNERS:%=lib/picsel_%.lib)
FIGURES := build/doc/cell_figures.rst

FLOW_HOME ?= /opt/orfs/flow
BLOCK_DIR := build/block
BLOCK_CONFIG := block/config.mk
BLOCK_RESULTS := $(BLOCK_DIR)/results/ihp-sg13g2/picsel_slice/base
BLOCK_SOURCES := $(BLOCK_CONFIG) block/picsel_slice.v block/constraint.sdc block/tapcell.tcl

.PHONY: all views netlists gds lef extract lib verilog datasheet block signoff test venv clean

all: views extract lib verilog datasheet block signoff

views: netlists gds lef

netlists: $(NETLISTS) $(BLOCKS:%=build/netlist/%.spice)

gds: $(GDS) $(BLOCKS:%=build/gds/%.gds)

lef: $(LEFS) $(BLOCKS:%=build/lef/%.lef)

extract: $(EXTRACTED) $(BLOCKS:%=build/extracted/%.spice)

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

# The switch's netlist takes in the latch schematics that it instances.
build/netlist/picsel_clksw_1.spice: $(foreach cell,picsel_latp_1 picsel_latn_1,schematics/$(cell).sch schematics/$(cell).sym)

# The bank's takes in the switch's and those of the other cells in its channels.
build/netlist/picsel_bank4.spice: $(foreach cell,$(BANK_CELLS),schematics/$(cell).sch schematics/$(cell).sym)

# LAYOUT
build/gds/%.gds: $(LAYOUT_SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m picsel.layout gds $* $@

# The bank's tiler takes its rows' widths from the LEFs of the cells in them.
build/gds/picsel_bank4.gds: $(BANK_CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds picsel/layout/lef.py | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m picsel.layout lef $< $@

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

# the kit's cells on the study's and the decap's benches, from the kit's layout
build/extracted/sg13g2_%.spice:
	$(SIGNOFF) extract $(CONFIG) sg13g2_$*

# CHARACTERISATION
lib: $(LIBS)

verilog: $(MODELS)

# One run writes every corner, so that all corners share the worker pool. Each constraint search starts from its
# entry in the committed Liberty, which the run checks or searches again from.
$(LIBS) &: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CHARACTERISE_SOURCES) $(SEEDS) signoff/picsel.limits.toml | $(VENV)/.installed
	$(PYTHON) -m picsel.characterise build/lib $(CELLS) --lef build/lef --seeds lib

build/verilog/%.v: verilog/behaviour/%.v $(TYPICAL) $(MODEL_WRITER) | $(VENV)/.installed
	$(PYTHON) -m picsel.characterise.verilog $(TYPICAL) verilog/behaviour build/verilog $*

# A block's structural model takes its delays from the models of the cells it instances, so it needs no Liberty.
$(BLOCKS:%=build/verilog/%.v): build/verilog/%.v: verilog/behaviour/%.v $(MODEL_WRITER) | $(VENV)/.installed
	$(PYTHON) -m picsel.characterise.verilog --structural verilog/behaviour build/verilog $*

# DATASHEET
datasheet: $(FIGURES)

$(FIGURES): $(LIBS) $(LEFS) $(NETLISTS) $(DATASHEET_WRITER) | $(VENV)/.installed
	$(PYTHON) -m picsel.characterise.datasheet $(LIBS) build/lef build/netlist $@ $(CELLS)

# ROUTED BLOCK
block: $(BLOCK_RESULTS)/6_final.odb

# The flow does not follow our views, so every run starts from an empty folder.
$(BLOCK_RESULTS)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/picsel_%.lib)
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	cd $(BLOCK_DIR) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) NUM_CORES=$$(nproc) > flow.log 2>&1 || \
	  { tail -40 flow.log; echo "flow failed, log in $(BLOCK_DIR)/flow.log" >&2; exit 1; }
	tail -25 $(BLOCK_DIR)/flow.log

# SIGN-OFF
signoff: views extract lib verilog datasheet block
	$(SIGNOFF) run $(CONFIG)

test: views extract
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
