# PICSEL

PICSEL is a clock cell library for IHP SG13G2. It gives a receiver test chip a clock-select-and-gate macro built from its own leaf cells, drawn to keep the supply current per clock edge low beside an LNA. The cells sit in the kit's 3.78 um CoreSite rows, abut sg13g2_stdcell cells on either side and in either flip, and tie their wells under the rails as the kit's cells do.

Schematics are xschem files, layouts are drawn by Python over klayout.db, and LEF abstracts are written from the drawn shapes. Liberty comes from our own ngspice characterisation of the extracted netlists, and the Verilog models carry specify delays written from the typical Liberty.

## Cells

| Cell | Function | Devices | Width |
|---|---|---|---|
| picsel_mux2i_1 | Y = !(S ? A1 : A0), transmission-gate clock MUX2 | 8 | 8 sites, 3.84 um |
| picsel_latp_1 | Q follows D while GATE = 1, Q = 0 while RESET_B = 0 | 16 | 12 sites, 5.76 um |
| picsel_latn_1 | Q follows D while GATE_N = 0, Q = 0 while RESET_B = 0 | 16 | 13 sites, 6.24 um |
| picsel_icg_1 | GCLK = CLK & E, where E follows GATE while CLK = 0 (Liberty latch_posedge) | 16 | 14 sites, 6.72 um |
| picsel_clksw_1 | glitch-free clock switch, Y follows CLK0 while S = 0 and CLK1 while S = 1 | 122 | 99 sites, 47.52 um |
| picsel_cplmux2_1 | X = S ? A1 : A0 and X_N = !X, CPL multiplexer with dual-rail inputs | 10 | 11 sites, 5.28 um |
| picsel_decap_4 | decoupling capacitance between VDD and VSS | 2 | 4 sites, 1.92 um |
| picsel_bank4 | four channels of clock switch, enable synchroniser and clock gate (a block) | 696 | 70.56 um by 15.56 um |

Widths are read from lef/, and doc/cells.rst holds a datasheet for each cell. picsel_clksw_1 is composed of the latch cells and its own gates, wired on Metal2 and Metal3, with its pins on Metal3. Its Liberty describes its six latches as a statetable, and its tables are measured with the selection settled, on a grid of four slews and three loads (max_transition 640.8 ps, max_capacitance 108 fF). doc/bank.rst describes its circuit, its phase bench and its settled-turn-off bench switch_held, which pulls the turning-off path's Q low across a fall of the other clock and holds each master at its balance point across its closing edge. picsel_cplmux2_1 takes every input with its complement (A0 and A0_N, A1 and A1_N, S and S_N), which must always be driven inverted and switch together. Its restoring PMOS pair is sized at the sf corner, where our own bench cpl_sf holds each internal node at least 200 mV below its output inverter's threshold. The study bench sets picsel_mux2i_1, picsel_cplmux2_1, picsel_icg_1 and picsel_clksw_1 beside the kit's sg13g2_mux2_1 and sg13g2_lgcp_1 and measures the peak, slope and charge of the supply current on each clock edge. doc/study.rst gives its set-up and figures. picsel_decap_4 is an NMOS and a PMOS gate capacitor whose gates are held through each other's channels, and its bench decap measures its capacitance and leakage beside sg13g2_decap_4's. picsel_bank4 is tiled from these cells by picsel/layout/bank.py, four channel rows that each hold a switch, the enable synchroniser (picsel_latn_1 then picsel_latp_1 on the switched clock), a clock gate and two decaps. doc/bank.rst gives its floorplan and checks. The other cells of the library (the clock gate with a double output stage, the switch with a double output stage and the X2 drives) are not drawn yet and stand on signoff/pending.

| Pin | Cell | Direction |
|---|---|---|
| A0, A1, S | picsel_mux2i_1 | input |
| Y | picsel_mux2i_1 | output |
| D, GATE, RESET_B | picsel_latp_1 | input |
| D, GATE_N, RESET_B | picsel_latn_1 | input |
| Q | picsel_latp_1, picsel_latn_1 | output |
| CLK, GATE | picsel_icg_1 | input |
| GCLK | picsel_icg_1 | output |
| CLK0, CLK1, S, RESET_B | picsel_clksw_1 | input, on Metal3 |
| Y | picsel_clksw_1 | output, on Metal3 |
| A0, A0_N, A1, A1_N, S, S_N | picsel_cplmux2_1 | input, in complementary pairs |
| X, X_N | picsel_cplmux2_1 | output |
| VDD, VSS | every row cell | supply, on the Metal1 rails |
| CLK0, CLK1, S[3:0] | picsel_bank4 | input, on Metal2 at the bottom edge |
| RESET_B[3:0] | picsel_bank4 | input, on Metal3 at the left edge |
| EN[3:0] | picsel_bank4 | input, on Metal3 at the right edge |
| GCLK[3:0] | picsel_bank4 | output, on Metal3 at the right edge |
| VDD, VSS | picsel_bank4 | supply, on two Metal2 straps from the bottom edge to the top |

## Build and test

    make         # builds every view and the routed block, and runs the sign-off
    make test    # runs the project's own tests
    make block   # places and routes the clock slice of block/ with OpenROAD-flow-scripts

The Makefile makes a Python virtual environment under build/ from `$PYTHON_EXE` (or `python3`), which must provide the klayout module. The build needs GNU make 4.3 or later, patch, xschem 3.4, ngspice, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (default /opt/orfs/flow) with Yosys, OpenROAD and KLayout, and the sign-off command `signoff`. Views go to build/: netlists from the schematics, GDS, LEF, the extracted netlists, Liberty (`make lib`) and Verilog models (`make verilog`). The committed lef/, lib/ and verilog/ must equal their rebuilt copies in build/, and the sign-off compares them.

Characterisation runs a pool of workers, one for each core, each job with one ngspice kept open for its runs. Every constraint search starts by checking its entry in the committed Liberty of lib/, so a cell whose entries still hold takes two trials an entry. It prints its work by cell and by part (rows, constraints, capacitance, leakage): ngspice runs, transients, device-us (copies times devices times simulated time) and seconds of ngspice, and writes the same to build/characterise/ledger.tsv. doc/characterisation.rst describes the method.

## In an OpenROAD-flow-scripts design

PICSEL cells go into an ihp-sg13g2 design of OpenROAD-flow-scripts through the design's config.mk, as block/config.mk does. Run `make views` first, because the GDS is built and not committed. Set PICSEL_HOME to this repository and list the cells the design instances.

    export PICSEL_HOME = /path/to/picsel
    PICSEL_CELLS = picsel_mux2i_1 picsel_latp_1 picsel_latn_1 picsel_icg_1 picsel_clksw_1 picsel_cplmux2_1 picsel_decap_4
    export ADDITIONAL_LEFS += $(foreach cell,$(PICSEL_CELLS),$(PICSEL_HOME)/lef/$(cell).lef)
    export ADDITIONAL_LIBS += $(PICSEL_HOME)/lib/picsel_typ_1p20V_25C.lib
    export ADDITIONAL_TYP_LIBS += $(PICSEL_HOME)/lib/picsel_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS += $(PICSEL_HOME)/lib/picsel_slow_1p08V_125C.lib
    export ADDITIONAL_GDS += $(foreach cell,$(PICSEL_CELLS),$(PICSEL_HOME)/build/gds/$(cell).gds)
    export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
    export DONT_USE_CELLS += $(PICSEL_CELLS)

The platform reads Liberty from TYP_LIB_FILES, which takes ADDITIONAL_TYP_LIBS, while ADDITIONAL_LIBS only marks the cells as black boxes in synthesis, so both are needed. ADDITIONAL_SLOW_LIBS is read only where CORNERS is set, and PICSEL has no fast corner yet. The cells are instanced by name in the design's Verilog, and DONT_USE_CELLS keeps ABC from mapping logic onto them: it reads picsel_clksw_1's Y as an AND-OR gate of its internal nodes. A design with the switch gives each selected clock a generated clock on its Y, and TritonCTS then needs its clock nets named in CTS_ARGS, because it stops when two clocks share a root net. picsel_cplmux2_1 takes each complement from the design, as block/picsel_slice.v makes each one with a kit inverter of its own, and its cpl_sf bench drives the cell with one rail of each pair an inverter ahead of the other. picsel_decap_4 is placed by the flow's tap step: a TAPCELL_TCL that calls the platform's `cut_rows` and then `tapcell -tapcell_master picsel_decap_4 -distance 25` puts it into every row, as block/tapcell.tcl does. doc/block.rst describes the block that the sign-off routes.

### Placing the bank

picsel_bank4 is a block (LEF CLASS BLOCK) and goes in as a macro, with lef/picsel_bank4.lef in ADDITIONAL_LEFS and build/gds/picsel_bank4.gds in ADDITIONAL_GDS, instanced by name and placed by hand or by MACRO_PLACEMENT_TCL. Its wells are tied inside, and its boundary takes in its NWell and its outer half rails. Bit k of S, EN, RESET_B and GCLK belongs to channel k, which is row k counted from the bottom edge. The LEF obstructs Metal1 to Metal3 over the whole block except a space around each pin, so a power grid can meet VDD and VSS only on Metal2 at the bottom or top end of their straps, and a router can reach the signal pins only from outside the block. The bank has no Liberty, so static timing treats it as a black box, and no bench measures its timing yet (bank_phase is not written). RESET_B[3:0] must all be held low at power-up, and S[k] must stay put for at least four cycles of the slower clock plus 1 ns. The bank has not yet been placed in a routed design here.

## Sign-off

`signoff run signoff/picsel.toml` judges the library against the specification in signoff/picsel.limits.toml, which is a copy of the locked file. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. That list also holds every cell, specification row and review case of the plan that is not built yet, so no release is cut while it holds a row.

## Layout

| Folder | Contents |
|---|---|
| schematics/ | xschem schematics and symbols, and the netlisting script |
| picsel/layout/ | row frame, cell generators, row composition and wiring, and LEF writer |
| picsel/sim.py | what the characteriser and the benches share: the ngspice runner, its persistent sessions and loaded circuits, the ledger, the wave reader, the PWL writer, the netlist readers and the corners with their model files |
| picsel/libread.py | the Liberty reader of the model and datasheet writers, the tests and the switch's held-master bench |
| picsel/libcompare.py | the comparison of one cell's tables and figures in two Liberty files, entry by entry |
| picsel/stages.py | the printer of CI's stage times and of the sign-off's check times |
| picsel/characterise/ | ngspice characterisation, Liberty writer and Verilog model writer |
| picsel/measure/ | the clock switch's phase and settled-turn-off benches and their pulse judge, the bench that re-simulates the switch's arcs between its table points, the CPL MUX2's bench at sf, the decap's bench, and the study's bench and table writer |
| lef/ | LEF abstracts, generated |
| lib/ | Liberty at typ_1p20V_25C and slow_1p08V_125C, generated |
| verilog/ | Verilog models with specify delays, and the bank's structural model, which takes its delays from the cells it instances, generated from verilog/behaviour/ |
| block/ | OpenROAD-flow-scripts design of the routed clock slice |
| signoff/ | sign-off configuration, specification and pending list |
| tests/ | own tests, their cases and the planted faults |
| doc/ | datasheets, design notes, the study of supply current per clock edge and the design review table |
