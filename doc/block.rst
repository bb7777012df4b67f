Routed block
============

The block in block/ places and routes every PICSEL row cell beside the kit's
cells with OpenROAD-flow-scripts on its ihp-sg13g2 platform. It is a clock
slice of the kind the bank serves. picsel_clksw_1 selects CLK0 or CLK1 without
glitches. EN is synchronised on the switched clock by picsel_latn_1 then
picsel_latp_1, picsel_icg_1 gates the clock with it, and the gated clock drives
a 16-bit counter that Yosys builds from kit flip-flops. Clock tree synthesis and
timing therefore run through our cells.

picsel_cplmux2_1 selects count[0] or count[1] by count[2] on the gated clock,
and two kit flip-flops capture X and X_N for the outputs CPL_Q and CPL_Q_N.
Every input of the dual-rail mux must carry its complement and switch with it,
so each complement is made from the true bit by its own sg13g2_inv_1, instanced
by name. Yosys keeps the three inverters as they are, and the two rails of a
pair then differ by one inverter delay.

picsel_mux2i_1 stays in the block so that the routed check sees every row cell.
It selects CLK0 or CLK1 by the same SEL, a kit inverter restores the polarity,
and its clock drives only a 4-bit counter (MUX_COUNT). The mux can glitch while
SEL moves, so its clock never reaches the gated slice. RESET_B must be held low
at power-up, because it also clears the switch's synchronisers.

The enable synchroniser leaves reset through a two-flop reset synchroniser of
kit flip-flops, clocked on the falling edge of the switched clock. Taken
straight from RESET_B, the release at enable_master missed its removal time by
0.22 ns in the first routed run with the switch: the port's input delay counts
from the ideal clock, while the switch and the clock tree put enable_master's
GATE_N 0.71 ns later. Released at a falling edge, the latches see the release
half a period from their closing edges.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Role
   * - clock_switch
     - picsel_clksw_1
     - CLK0 or CLK1 by SEL, glitch-free
   * - reset_clock, reset_first, reset_second
     - sg13g2_inv_1, two sg13g2_dfrbpq_1
     - reset synchroniser on the falling switched clock
   * - enable_master
     - picsel_latn_1
     - first synchroniser stage, open while the clock is low
   * - enable_slave
     - picsel_latp_1
     - second stage, open while the clock is high
   * - clock_gate
     - picsel_icg_1
     - gated clock for the counter
   * - count
     - 16 sg13g2_dfrbpq_1 and logic
     - counter, reset by RESET_B
   * - data0_invert, data1_invert, select_invert
     - three sg13g2_inv_1
     - complements of count[0], count[1] and count[2]
   * - data_mux
     - picsel_cplmux2_1
     - count[1] if count[2] is high, else count[0], on both rails
   * - mux_capture, mux_capture_n
     - two sg13g2_dfrbpq_1
     - capture X and X_N on the gated clock, reset by RESET_B
   * - clock_mux
     - picsel_mux2i_1
     - CLK0 or CLK1 by SEL, inverted
   * - clock_restore
     - sg13g2_inv_2
     - restores the mux clock's polarity
   * - mux_count
     - 4 sg13g2_dfrbpq_1 and logic
     - counter on the mux clock, reset by RESET_B

The block has these ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK0, CLK1
     - input
     - the two source clocks
   * - SEL
     - input
     - selects CLK1 when high
   * - EN
     - input
     - enables the gated clock, synchronised inside
   * - RESET_B
     - input
     - asynchronous reset, active low
   * - COUNT[15:0]
     - output
     - counter on the gated clock
   * - MUX_COUNT[3:0]
     - output
     - counter on the mux clock
   * - CPL_Q, CPL_Q_N
     - output
     - the captured X and X_N of data_mux

``make block`` runs the flow from an empty build/block/ with one thread for
each core. Our cells come in through ADDITIONAL_LEFS (lef/), ADDITIONAL_LIBS
(lib/) and ADDITIONAL_GDS (build/gds/, so the block always holds the cells as
now drawn). On this platform ADDITIONAL_LIBS only marks the cells as black
boxes in synthesis, and Liberty is read from TYP_LIB_FILES, so the typical
Liberty is also added to ADDITIONAL_TYP_LIBS. FILL_CELLS names sg13g2_fill_1
and sg13g2_fill_2 only.

picsel_decap_4 goes into every row through the flow's tap step. The kit has no
tap cells, and the platform's step only calls ``cut_rows``, so block/config.mk
sets TAPCELL_TCL to block/tapcell.tcl, which calls ``cut_rows`` and then
``tapcell`` with picsel_decap_4 as the tap master and a distance of 25 um. The
tap step places one every 50 um along a row, offset by 25 um from row to row.
In the run of ``taskset -c 0-2 make block`` after the decap was added it placed
40 of them as fixed instances (PICSEL_DECAP_TAPCELL_ROW_*), and each of the 25
rows holds one to three. The design's Verilog does not instance the decap, and
tests/test_block.py counts the tap master among the cells that the block uses.
``make block`` took 144 s of wall time on those three cores, and the sign-off's
routed check then passed 9 of 9 items, with LVS matching 1,628 devices (80 more than
before, two for each decap) and no DRC violation.

The sign-off's routed check reads the final database
and GDS and runs the kit's DRC and LVS on them, so no step of ours repeats
them. The flow's own ``make lvs`` is not used.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clk0 on CLK0
     - 2.5 ns
     - the faster clock
   * - clk1 on CLK1
     - 4.1 ns
     - the slower clock
   * - clk0_switched, clk1_switched on clock_switch/Y
     - combinational generated clocks
     - Y carries each source only while it is selected
   * - clock groups
     - asynchronous, and physically exclusive at Y
     - CLK0 and CLK1 are unrelated, and Y carries one at a time
   * - clock gating check at clock_gate
     - picsel_icg_1's Liberty
     - GATE against the rising CLK
   * - EN
     - false path
     - reaches the counter only through the synchroniser
   * - SEL
     - false path
     - the switch synchronises it and has no check on S, and the mux clock may glitch
   * - RESET_B to reset_first and reset_second
     - false path
     - the reset synchroniser takes the release at any phase
   * - RESET_B, COUNT, MUX_COUNT, CPL_Q, CPL_Q_N
     - 20% of each clock's period
     - input and output delays

OpenSTA takes clock_gate as a clock gating end point and checks GATE with the
setup and hold of picsel_icg_1's Liberty (0.09 ns of setup in the run below).
For such an integrated gate it does not use set_clock_gating_check, and the
flow's write_sdc drops that command after synthesis, so constraint.sdc names
the check in a comment and gives no command for it.

TritonCTS stops with CTS-0114 when two clocks have their root on one net, as
clk0_switched and clk1_switched do at the switch's Y. The block config therefore
gives CTS_ARGS with the roots named (-clk_nets), the same six nets that
TritonCTS finds by itself when only one switched clock is defined. The Y net
and the mux output are named by their driving pins, because
repair_clock_inverters renames the net after clock_restore.

Yosys reads picsel_clksw_1's Liberty as a black box with its five pins and
leaves out its whitebox (the internal statetable nodes have no function). ABC,
however, reads Y's function as an AND-OR gate of ten inputs, the internal nodes
among them, so every PICSEL cell is listed in DONT_USE_CELLS to keep it out of
mapping and resizing.

Results
-------

The figures below are from one run of ``taskset -c 4-7 make block`` on
20 December 2026, on four of the machine's eight cores (NUM_CORES=4), with
picsel_cplmux2_1 in the block. They are read from the flow's 6_report.json,
6_finish.rpt and stage logs. The block config sets no CORNERS, so the flow
times the typical corner only. Another sign-off run shared the machine when the
flow started.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 140 x 140 um
   * - core
     - 25 rows
   * - standard cells, fill excluded
     - 144
   * - fill cells
     - 1,907
   * - cell area
     - 2,636 um\ :sup:`2`
   * - utilisation
     - 27.9%
   * - worst setup slack, typical
     - 0.69 ns, at clock_gate's GATE
   * - worst hold slack, typical
     - 0.15 ns
   * - setup and hold violations
     - 0
   * - clock skew
     - 0.24 ns
   * - detailed routing violations left
     - 0

The stage times are the elapsed times in the flow's logs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time
   * - synthesis
     - 1.8 s
   * - floorplan and power grid
     - 3.2 s
   * - placement
     - 4.1 s
   * - clock tree
     - 9.4 s
   * - global routing
     - 21.4 s, of which pin access took 20 s
   * - detailed routing
     - 41.8 s, of which pin access took 20 s
   * - fill, GDS merge and reports
     - 8.1 s
   * - all stages
     - 89.7 s

The flow ran for about 120 s from the empty folder to its last line. In all,
``make block`` took 127 s, because it first rebuilt the GDS of the five older
cells after a change in picsel/layout/. The sign-off's routed check
(``taskset -c 4-7 signoff run signoff/picsel.toml --only routed -v``) then
passed 8 of 8 items in 27 s. Every row cell, picsel_cplmux2_1 among them, is
in the block as now drawn, LVS matched 1,548 devices, KLayout DRC found no
violation, and the block holds 2,051 instances with fill. In the clean-clone
``.ci/run`` of commit b43e0d4 under ``taskset -c 0,1`` the block stage took
129 s, and the sign-off's routed check passed there too.

Before picsel_cplmux2_1 was added, the block had 133 cells and 2,469
um\ :sup:`2`, and one run of ``make block`` on 20 December 2026 took 417 s on
eight cores shared with a characterisation and the project's tests, 184 s of it
in pin access. In the clean-clone ``.ci/run`` of the same day the flow took 394 s on
eight cores, with nothing else running, and 163 s of its global routing went to
the router's pin access on the switch's long Metal3 pins. The switch's LEF now
gives each port a 1 um window of its trunk as the pin (*Clock switch and bank*,
section "Layout"), and the next run of the flow took 144 s with 26 s of pin
access, on eight cores shared with a characterisation, with the same cell
count, area and slacks to within 5 ps. Held to two cores
(``taskset -c 0,1 make block``), ``make block`` then took 173 s, with 39 s of
pin access.

Sized from CORE_UTILIZATION, the core came to about 53 um, and the platform's
pdn.tcl stopped there (PDN-0185, no room for its TopMetal2 straps). The block
therefore sets a 100 um core, which is far larger than its cells need, and the
utilisation is low.

Pin access
----------

The flow's make_tracks.tcl sets Metal2 tracks at a 0.42 um pitch, while
CoreSite is 0.48 um wide, so a cell sees the tracks at seven different offsets
and in two orientations. tests/test_pin_access.py reads the grid from the
platform at test time and requires every signal pin to admit a whole Via1
landing on a Metal2 track in at least one of those fourteen placements, so a
pin that no track reaches in any placement fails the test.

picsel_clksw_1's ports are Metal3 trunks, which the router reaches with the
platform's Via3, whose Metal3 pad is 0.21 um across a 0.20 um trunk. The test
also requires every such port to have a place for that pad, read from the
platform's technology LEF, where it keeps 0.21 um from every other Metal3
shape of the cell, on the trunk or reached along its own track. The first
routed run with the switch had none on Y, whose short trunk lay between two
busy tracks: detailed routing spent about 20 minutes and ended with Y shorted
to a neighbouring trunk, and LVS failed. The switch's generator now keeps such
a place clear beside Y (*Clock switch and bank*, section "Layout"). In the run
above, detailed routing left 68, 9, 3 and then no violations after its four
passes.

The earlier notes on detailed routing passes at enable_master, from the block
of 19 December 2026, were not repeated for this run.
