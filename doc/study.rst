Supply current per clock edge
=============================

The study puts our clock cells and the kit's on one bench and measures what
each clock edge draws from the supply of the cell under test: the peak
current, its slope, the charge and the delay. It repeats the MUX2 comparison
of *Low-Power Logic Styles: CMOS vs CPL* (section 3.1, Table 1, with the
simulation set-up of its Fig. 2) on SG13G2 after Magic extraction, and adds
the clock gates and the clock switch. The paper's own figures are from a
0.6 um process at 3.3 V and are not compared here.

The bench is picsel/measure/study.py. The sign-off runs it as the
``study`` bench at typ_1p20V_25C and slow_1p08V_125C, and its ratios are the
specification's stretch rows ``study_*``.

Set-up
------

Five copies of a cell are connected in series, and the third is the device
under test (DUT), fed from its own VDD source. Every chain output carries
50 fF and a fan-out of two: the next copy in the chain and a load copy of the
same cell with its own 50 fF. The fifth output drives two load copies, one of
them standing for the next chain gate, so each bench holds eleven copies.

No input is driven by the simulator. The chain's first input comes from a
kit sg13g2_inv_1 driven by a 50 ps ramp, and the CPL MUX2's A0 and A0_N come
from two such inverters with inverse ramps. Every static input of every copy
has its own sg13g2_inv_1 with its input tied to a rail.

.. list-table:: Wiring of each cell
   :header-rows: 1

   * - Cell
     - Clock in, clock out
     - Static inputs
   * - picsel_mux2i_1
     - A0, Y (inverting)
     - A1 = 0, S = 0
   * - picsel_cplmux2_1
     - A0 and A0_N, X and X_N
     - A1 = 0, A1_N = 1, S = 0, S_N = 1
   * - picsel_icg_1
     - CLK, GCLK
     - GATE = 1
   * - picsel_clksw_1
     - CLK0, Y
     - CLK1 = 0, S = 0, RESET_B = 1
   * - sg13g2_mux2_1
     - A0, X
     - A1 = 0, S = 0
   * - sg13g2_lgcp_1
     - CLK, GCLK
     - GATE = 1

picsel_clksw_1 is started with its six latches in the settled state of
path 0 by ``.ic``, as the characteriser starts it, so that the bench does not
spend clock cycles on the handover. The other cells start from the operating
point, with the clock low.

The netlists are those that ``signoff extract`` writes into build/extracted
in ``make extract`` (Magic, capacitance only), for the kit's cells from the
kit's layout. Under the sign-off the bench also checks that
picsel_mux2i_1's netlist equals the sign-off's own extraction.

One clock period is simulated. At slow_1p08V_125C the source falls at 0.2 ns,
so that the chain input rises, and rises again 2.7 ns later (3.4 ns for the
switch). The run ends 2.8 ns after that (4.3 ns for the switch). Every output
settles within 2% at least 0.3 ns before the next edge or the end. The times
are 0.7 of these at typ_1p20V_25C and 0.55 of them in the runs with 5 fF,
which leaves at least 0.18 ns. The step is capped at 10 ps, with the
characteriser's options. The deck adds ``noopiter``, because sg13g2_lgcp_1 at ss gives a
singular matrix on ngspice's direct operating-point attempt, which gmin
stepping then solves.

Figures
-------

Each figure is taken for the rising and the falling edge at the DUT's input.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - As measured
   * - peak
     - uA
     - largest DUT supply current from the edge's source ramp until the DUT's
       outputs settle
   * - slope
     - mA/ns
     - 80% of the peak over the time from 10% to 90% of the peak, on the
       flank that ends at the peak. The 90% point is the last upward crossing
       before the peak and the 10% point the last one before that, both
       interpolated between samples.
   * - charge
     - fC
     - supply current integrated from 100 ps before the input's 50% point
       until every output of the DUT stays within 2% of its rail, less the
       leakage over that time
   * - leakage
     - nA
     - mean supply current over the 100 ps before the first source ramp, at
       the operating point with the clock low. It is taken off both edges.
   * - delay
     - ps
     - input 50% to the first output's 50% (Y, X or GCLK)
   * - energy per cycle
     - fJ
     - charge of both edges times VDD
   * - duty-cycle change
     - ps
     - at slow_1p08V_125C with 5 fF on every output, the output's high pulse
       less the input's high pulse that makes it, at 50% of VDD

picsel_mux2i_1 inverts, so its high output pulse is made by a low input
pulse. Its duty-cycle change is taken as the input's high pulse less the
output's low pulse, which the same two edges set. A ratio row sets each
cell's larger peak or slope of its two edges against the kit cell's larger
one, and the charge per cycle against the kit cell's.

The high state's leakage is not measured. Over the 100 ps before the second
source ramp the first edge's output is still in its last 2%. At
slow_1p08V_125C, in a run with half periods 0.1 ns longer, five of the six
DUTs drew 78 nA to 0.7 uA there, far more than any leakage at the operating
point (7.8 nA at most).

Results
-------

.. include:: study_figures.rst

The bench draws each DUT's supply current through the windows of both edges
as current_CELL.svg in its run folder (build/signoff/picsel/spec/study/CORNER
under the sign-off, build/study/CORNER when run alone). The plots are not
committed.

Findings
--------

- picsel_mux2i_1 draws 0.77 times the peak and 0.27 to 0.28 times the slope
  of sg13g2_mux2_1, with 0.99 times its charge per cycle. Its largest current
  comes when its output rises, from the output inverter fed through the
  transmission gates. The charge stays the same because the load does: the
  next copy's A0 is a transmission gate, so the DUT also charges that copy's
  internal node. It takes 1.20 times the kit cell's larger delay at typ and
  1.22 times at slow.
- picsel_icg_1 draws 0.71 to 0.73 times the peak, 0.63 to 0.68 times the
  slope and 0.89 times the charge per cycle of sg13g2_lgcp_1, at 1.14 times
  its larger delay at both corners.
- The CPL MUX2 draws 1.89 times the charge per cycle of the CMOS one, as the
  logic-style study found for CPL. One of its two outputs rises on every
  edge, so the DUT charges 50 fF and two loads twice a cycle (74.8 and
  75.1 fC at typ), where the CMOS multiplexer does it once (81.4 fC). It is
  slightly faster (357 against 374 ps at typ), but its energy-delay product is
  1.80 to 1.85 times the CMOS one, with 10 transistors against 8 and 1.375
  times the area.
- picsel_mux2i_1 gives back 1.95 fC (typ) on its rising input. The
  transmission-gate node rises with the input and couples into VDD through
  the output PMOS's gate, the same effect that makes its Liberty fall_power
  negative (the listed miss ``tests:characterise:fall_power_not_negative``).
- picsel_clksw_1 has no kit counterpart. It draws 1.45 times the charge per
  cycle of sg13g2_lgcp_1 at typ, and at slow_1p08V_125C with 5 fF it
  lengthens a high pulse by 91 ps, where sg13g2_lgcp_1 and picsel_icg_1
  shorten it by 35 and 38 ps.
- The charge window begins 100 ps before the input's 50% point, as the
  specification defines it, and some current flows before it. Measured from
  the source ramp, picsel_clksw_1 draws another 2.4 fC (typ) and 3.0 fC (slow)
  before its falling window, and -2.8 and -3.0 fC before its rising one. For
  the other cells it is under 1.2 fC in size. These figures stay in the
  bench's study.json as ``ahead`` and are not in the tables.

Checks
------

tests/test_study.py holds the measurement to cases of its own: a current
whose 10% and 90% points fall just either side of a sample, two pulses with
unequal peaks in both orders, a bump and a dip ahead of the flank, outputs
that settle just inside and just outside the window, an output that never
settles, a glitching input, an input edge ahead of its source ramp, and
garbled, cut and missing ngspice output, which must fail. The duty-cycle
change, the ratios and the tables are checked against hand calculations.

Four checks simulate sg13g2_lgcp_1 at typ, three of them on the study's
bench. The figures below come from the same simulations run on their own on
20 December 2026, which the test repeats.

- The rising edge's charge, 81.97 fC, lies between C V and 2 C V. C is the
  extracted GCLK net (0.53 fF), the 50 fF and two CLK pins of 4.94 fF from the
  kit's typical Liberty, 60.40 fF, so C V is 72.48 fC and the charge is
  1.13 C V. The falling edge's 14.8 fC must stay under half of C V.
- A second simulation of the rising edge with a 1 ps step, which ends 0.1 ns
  after the second source ramp, gives 271.90 uA and 3.151 mA/ns against
  272.05 uA and 3.138 mA/ns, within 0.5%. The test holds them within 5%.
- The delays lie within 10% of the kit's Liberty at the bench's input slew
  (20% to 80%) and load: 299.4 ps against 317.6 ps rising and 250.1 ps
  against 264.9 ps falling. The two edges differ by 18%, so a swapped edge
  fails.
- The leakage, 0.268 nA, lies within 10% of an operating point of one
  sg13g2_lgcp_1 with CLK low and GATE high on sources, 0.285 nA.

Cost
----

A transient's cost is its copies times devices times simulated time. In the
sign-off run named above, typ_1p20V_25C took 11.8 device-us and
slow_1p08V_125C 25.9 device-us with its 5 fF runs, 37.7 device-us in all.
picsel_clksw_1, with 122 devices a copy and the longest period, takes 25.3
of them. The bench prints each cell's devices, runs, device-us and ngspice
time, and ``.ci/run`` shows those lines after the sign-off.
