Routed block
============

The block in block/ places and routes every PICSEL row cell beside the kit's
cells with OpenROAD-flow-scripts on its ihp-sg13g2 platform. It is a clock
slice of the kind the bank serves. picsel_mux2i_1 selects CLK0 or CLK1 and a
kit inverter restores the polarity. EN is synchronised on the selected clock by
picsel_latn_1 then picsel_latp_1, picsel_icg_1 gates the clock with it, and the
gated clock drives a 16-bit counter that Yosys builds from kit flip-flops. Clock
tree synthesis and timing therefore run through our cells.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Role
   * - clock_mux
     - picsel_mux2i_1
     - CLK0 or CLK1 by SEL, inverted
   * - clock_restore
     - sg13g2_inv_2
     - restores the clock's polarity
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

``make block`` runs the flow from an empty build/block/ with one thread for
each core. Our cells come in through ADDITIONAL_LEFS (lef/), ADDITIONAL_LIBS
(lib/) and ADDITIONAL_GDS (build/gds/, so the block always holds the cells as
now drawn). On this platform ADDITIONAL_LIBS only marks the cells as black
boxes in synthesis, and Liberty is read from TYP_LIB_FILES, so the typical
Liberty is also added to ADDITIONAL_TYP_LIBS. FILL_CELLS names sg13g2_fill_1
and sg13g2_fill_2 only. The sign-off's routed check reads the final database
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
   * - clock groups
     - logically exclusive
     - the mux passes one clock at a time
   * - clock gating check at clock_gate
     - picsel_icg_1's Liberty
     - GATE against the rising CLK
   * - EN
     - false path
     - reaches the counter only through the synchroniser
   * - SEL
     - false path
     - moves only while both clocks are stopped
   * - RESET_B, COUNT
     - 20% of each clock's period
     - input and output delays

OpenSTA takes clock_gate as a clock gating end point and checks GATE with the
setup and hold of picsel_icg_1's Liberty (0.08 ns of setup in the run below).
For such an integrated gate it does not use set_clock_gating_check, and the
flow's write_sdc drops that command after synthesis, so constraint.sdc names
the check in a comment and gives no command for it.

Results
-------

The figures below are from two runs of ``make block`` of 19 December 2026 on
an 8-core machine, the second held to two cores. Both gave the same cell
counts, area, slacks and router passes. They were read from the flow's 6_report.json and 6_finish.rpt and from an
OpenSTA session on 6_final.odb with 6_final.spef, at the typical corner
(typ_1p20V_25C for our cells and the kit's).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 140 x 140 um
   * - core
     - 99.84 x 94.5 um, 25 rows
   * - standard cells, fill excluded
     - 100
   * - fill cells
     - 2,156
   * - cell area
     - 1,691 um\ :sup:`2`
   * - utilisation
     - 17.9%
   * - worst setup slack (flow)
     - 0.00 ns
   * - worst setup slack, flip-flop to flip-flop
     - 1.33 ns (clk0)
   * - clock gating setup slack at clock_gate
     - 0.73 ns (clk0)
   * - worst hold slack
     - 0.02 ns (RESET_B removal at enable_master)
   * - clock skew
     - 0.25 ns
   * - flow run time, 8 cores
     - 55 s
   * - flow run time, two cores (``taskset -c 0,1 make block``)
     - 86 s

The flow's worst setup slack of 0.00 ns is that of the paths into
picsel_latp_1 while it is open. OpenSTA gives such a path the time it borrows
and reports zero slack there, and charges the borrowed time to the path from
enable_slave to clock_gate, which keeps 0.73 ns.

Sized from CORE_UTILIZATION, the core came to about 53 um, and the platform's
pdn.tcl stopped there (PDN-0185, no room for its TopMetal2 straps). The block
therefore sets a 100 um core, which is far larger than its 100 cells need, and
the utilisation is low.

Clock tree synthesis split the kit inverter into one copy for each of the
three PICSEL clock pins, and added four buffers ahead of the latches' copies to
match their clock latency with the counter's. Those buffers switch on every
clock edge.

Pin access
----------

The flow's make_tracks.tcl sets Metal2 tracks at a 0.42 um pitch, while
CoreSite is 0.48 um wide, so a cell sees the tracks at seven different offsets
and in two orientations. tests/test_pin_access.py reads the grid from the
platform at test time and requires every signal pin to admit a whole Via1
landing on a Metal2 track in at least one of those fourteen placements, so a
pin that no track reaches in any placement fails the test.

In both runs, the router's pin access found access points for every
standard-cell pin of the block (its count of pins without one was 0).
Detailed routing rerun on a copy of the 8-core run from the same global route,
stopped after its first pass (``-droute_end_iter 0``), showed 33 spacing and
short violations. One lay at enable_master (picsel_latn_1), a Metal2 spacing
fault of the D wire against itself at the pin, and the other 32 at kit cells
and their wires. The full runs cleared them all by their fourth pass.
