# PICSEL

PICSEL is a clock cell library for IHP SG13G2. It gives a receiver test chip a clock-select-and-gate macro built from its own leaf cells, drawn to keep the supply current per clock edge low beside an LNA. The cells sit in the kit's 3.78 um CoreSite rows, abut sg13g2_stdcell cells on either side and in either flip, and tie their wells under the rails as the kit's cells do.

Schematics are xschem files, layouts are drawn by Python over klayout.db, and LEF abstracts are written from the drawn shapes.

## Cells

| Cell | Function | Devices | Width |
|---|---|---|---|
| picsel_mux2i_1 | Y = !(S ? A1 : A0), transmission-gate clock MUX2 | 8 | 8 sites, 3.84 um |
| picsel_latp_1 | Q follows D while GATE = 1, Q = 0 while RESET_B = 0 | 16 | 12 sites, 5.76 um |

Widths are read from lef/. The other cells of the library (the negative latch, the clock gates, the clock switch, the X2 drives, the decap, the CPL MUX2 and the four-channel bank) are not drawn yet and stand on signoff/pending.

| Pin | Cell | Direction |
|---|---|---|
| A0, A1, S | picsel_mux2i_1 | input |
| Y | picsel_mux2i_1 | output |
| D, GATE, RESET_B | picsel_latp_1 | input |
| Q | picsel_latp_1 | output |
| VDD, VSS | both | supply, on the Metal1 rails |

## Build and test

    make         # builds every view and runs the sign-off
    make test    # runs the project's own tests

The Makefile makes a Python virtual environment under build/ from `$PYTHON_EXE` (or `python3`), which must provide the klayout module. The build needs GNU make, patch, xschem 3.4, the IHP SG13G2 kit under `$PDK_ROOT` and the sign-off command `signoff`. Views go to build/: netlists from the schematics, GDS, LEF and the extracted netlists. The committed lef/ must equal build/lef/, and the sign-off compares them.

## Sign-off

`signoff run signoff/picsel.toml` judges the library against the specification in signoff/picsel.limits.toml, which is a copy of the locked file. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason. That list also holds every cell, specification row and review case of the plan that is not built yet, so no release is cut while it holds a row.

## Layout

| Folder | Contents |
|---|---|
| schematics/ | xschem schematics and symbols, and the netlisting script |
| picsel/layout/ | row frame, cell generators and LEF writer |
| lef/ | LEF abstracts, generated |
| verilog/ | behavioural Verilog models |
| signoff/ | sign-off configuration, specification and pending list |
| tests/ | own tests, their cases and the planted faults |
| doc/ | design notes and the design review table |
