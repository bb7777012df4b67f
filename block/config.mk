export PICSEL_HOME ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = picsel_slice
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PICSEL_HOME)/block/picsel_slice.v
export SDC_FILE      = $(PICSEL_HOME)/block/constraint.sdc

# PICSEL VIEWS
# ADDITIONAL_LIBS only marks the cells as black boxes in synthesis. The platform reads Liberty
# from TYP_LIB_FILES (and SLOW_LIB_FILES with CORNERS), so the same files go there as well.
PICSEL_CELLS = picsel_mux2i_1 picsel_latp_1 picsel_latn_1 picsel_icg_1
export ADDITIONAL_LEFS += $(foreach cell,$(PICSEL_CELLS),$(PICSEL_HOME)/lef/$(cell).lef)
export ADDITIONAL_LIBS += $(PICSEL_HOME)/lib/picsel_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS += $(PICSEL_HOME)/lib/picsel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(PICSEL_HOME)/lib/picsel_slow_1p08V_125C.lib
export ADDITIONAL_GDS += $(foreach cell,$(PICSEL_CELLS),$(PICSEL_HOME)/build/gds/$(cell).gds)

# Plain fill only: the platform's default list also holds sg13g2_decap_4 and sg13g2_decap_8.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLOORPLAN
# A core sized from CORE_UTILIZATION leaves the platform's pdn.tcl no room for its TopMetal2 straps.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60
