export PICSEL_HOME ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = picsel_slice
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PICSEL_HOME)/block/picsel_slice.v
export SDC_FILE      = $(PICSEL_HOME)/block/constraint.sdc

# PICSEL VIEWS
# ADDITIONAL_LIBS only marks the cells as black boxes in synthesis. The platform reads Liberty
# from TYP_LIB_FILES (and SLOW_LIB_FILES with CORNERS), so the same files go there as well.
PICSEL_CELLS = picsel_mux2i_1 picsel_latp_1 picsel_latn_1 picsel_icg_1 picsel_clksw_1 picsel_cplmux2_1 picsel_decap_4
export ADDITIONAL_LEFS += $(foreach cell,$(PICSEL_CELLS),$(PICSEL_HOME)/lef/$(cell).lef)
export ADDITIONAL_LIBS += $(PICSEL_HOME)/lib/picsel_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS += $(PICSEL_HOME)/lib/picsel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(PICSEL_HOME)/lib/picsel_slow_1p08V_125C.lib
export ADDITIONAL_GDS += $(foreach cell,$(PICSEL_CELLS),$(PICSEL_HOME)/build/gds/$(cell).gds)

# The cells are instanced by name in the design, never mapped. ABC reads picsel_clksw_1's statetable output as an
# AND-OR gate of its internal nodes, so it and the rest are kept out of mapping and resizing.
export DONT_USE_CELLS += $(PICSEL_CELLS)

# SYNTHESIS
# The platform takes ABC's target from the first -period in the SDC, which is a Tcl variable
# there and reads as 0, so CLK0's period is given here.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Plain fill only: the platform's default list also holds sg13g2_decap_4 and sg13g2_decap_8.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN
# The tap step places picsel_decap_4 in every row.
export TAPCELL_TCL = $(PICSEL_HOME)/block/tapcell.tcl

# A core sized from CORE_UTILIZATION leaves the platform's pdn.tcl no room for its TopMetal2 straps.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# CLOCK TREE
# TritonCTS stops with CTS-0114 when two clocks are rooted on one net, as clk0_switched and
# clk1_switched are on the switch's Y. The roots are named instead, the ports and the driving
# pins of the nets that its own search finds with one switched clock. Pins are used because
# repair_clock_inverters renames the net after clock_restore.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -clk_nets {CLK0 CLK1 clock_switch/Y clock_gate/GCLK clock_mux/Y}
