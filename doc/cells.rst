Cells
=====

Seven PICSEL cells are drawn: the clock MUX2 picsel_mux2i_1, the dual-rail
CPL MUX2 picsel_cplmux2_1, the latches picsel_latp_1 and picsel_latn_1, the
clock gate picsel_icg_1, the glitch-free clock switch picsel_clksw_1 and the
decap picsel_decap_4. They sit in
the kit's CoreSite rows (0.48 um sites, 3.78 um high) and use the kit's pin
names, so a kit cell can be swapped for one of ours without renaming nets.

The figures in each section are read from the Liberty that ``make lib`` writes
in the characterisation stage of ``.ci/run``, which the sign-off's rebuilt check
holds equal to the committed files. picsel/characterise/datasheet.py writes the
tables (``make datasheet``) from that Liberty, the LEF abstracts and the xschem
netlists, and tests/test_datasheet.py fails when the tables here differ from
the ones it writes from the committed Liberty.

Delays and output slews are taken at the table point that the Verilog models'
specify delays use (*Characterisation*, section "Verilog models"), and timing
checks at the fastest slew on both pins. An input's capacitance is the largest
over the cell's states (*Characterisation*, section "Delay, slew and energy").
Device counts are the transistors of the xschem netlist.

picsel_mux2i_1
--------------

The clock MUX2 has a select inverter, two transmission gates into one internal
node and an output inverter, so it inverts. A clock tree takes the inversion in
its next stage.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - A0
     - input
     - clock selected while S = 0
   * - A1
     - input
     - clock selected while S = 1
   * - S
     - input
     - select
   * - Y
     - output
     - inverse of the selected clock, Y = !(S ? A1 : A0)

S moves Y only while A0 and A1 differ, so its arcs carry a ``when`` for each
case. A0 and A1 see a transmission gate's diffusion and, while selected, the
internal node and the output inverter's gates. Their capacitance is therefore
higher than a single gate load and depends on S. The cell is two sites
narrower than the kit's sg13g2_mux2_1 (10 sites), which does not invert.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_mux2i_1
   :end-before: .. end picsel_mux2i_1

picsel_cplmux2_1
----------------

The CPL MUX2 is the 10-transistor multiplexer in complementary pass-transistor
logic that the logic-style study compares with picsel_mux2i_1. Four NMOS pass
devices steer the dual-rail data onto two internal nodes, mid = S ? A1 : A0
and mid_b = S ? A1_N : A0_N. A cross-coupled PMOS pair restores the high level
that the pass devices leave a threshold short of VDD, and two output inverters
give X from mid_b and X_N from mid.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - A0, A0_N
     - input
     - data selected while S = 0, and its complement
   * - A1, A1_N
     - input
     - data selected while S = 1, and its complement
   * - S, S_N
     - input
     - select, and its complement
   * - X
     - output
     - selected data, X = S ? A1 : A0
   * - X_N
     - output
     - its complement

Each input must always carry the inverse of its complement pin, and the two
switch together. The legal input pairs are (A0, A0_N), (A1, A1_N) and (S,
S_N), and the sign-off takes them as its ``legal`` key for the cell. The
Verilog model gives unknown outputs when a pair sits at one level. The Liberty
has arcs from every pin. An arc from a complement pin repeats the tables of its
partner's arc with the opposite sense, because both were measured on the same
pair of opposite ramps. The energy of a toggle is given once, on X and under
the true input, so that a power tool counts it once.

.. list-table::
   :header-rows: 1

   * - Devices
     - Width (um)
   * - pass NMOS (four)
     - 0.64
   * - restoring PMOS (two)
     - 0.30
   * - output inverters, NMOS and PMOS
     - 0.64 and 0.98

Every device is 0.13 um long. The restoring PMOS fights the pass device that
pulls its node down, and that fight is hardest with slow NMOS and fast PMOS.
The pair is therefore sized at mos_sf, 1.08 V and 125 C, where the cpl_sf
bench holds each node against a fully-on restoring PMOS (its gate, the other
node, tied to VSS) through each pass device in turn, with the data input at
VSS. The node must stay at least 200 mV below its output inverter's switching
threshold, which the rows cplmux2_sf_mid and cplmux2_sf_mid_b of
signoff/picsel.toml state. The same bench drives the cell from kit inverters
through every input change from every state, with one rail of each pair an
inverter ahead of the other, and checks that each falling node crosses its
threshold by that margin and that X and X_N reach their rails
(cplmux2_sf_outputs).

.. list-table:: The cpl_sf bench on the extracted cell (python -m picsel.measure.cpl_sf, 20 December 2026)
   :header-rows: 1

   * - Node
     - Inverter threshold
     - Level held against the PMOS
     - Margin
   * - mid
     - 583.2 mV
     - 101.6 mV
     - 481.6 mV
   * - mid_b
     - 583.2 mV
     - 101.6 mV
     - 481.6 mV

The A0 and A1 pass devices give the same level to 0.1 mV. The level is where
the pass NMOS's current equals the restoring PMOS's, and the tests compute it
again from each device simulated alone at sf: the currents balance at 101.6 mV,
and at the threshold the NMOS carries 3.0 times the PMOS's current. The
transient part had no output errors, and every falling node reached VSS.

The cell is 11 sites wide (5.28 um) and has 10 devices. One site more than
the devices need gives S a Metal2 track of its own. The kit has no CPL
multiplexer.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_cplmux2_1
   :end-before: .. end picsel_cplmux2_1

picsel_latp_1
-------------

D enters the storage node through a transmission gate. A NAND2 of the storage
node and RESET_B drives the clocked feedback and the output inverter, and two
inverters buffer GATE, so that GATE is a single gate load. The latch is
transparent while GATE = 1 and closes on the falling edge of GATE.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - D
     - input
     - data
   * - GATE
     - input
     - enable, transparent while high
   * - RESET_B
     - input
     - reset, active low
   * - Q
     - output
     - stored data

.. list-table::
   :header-rows: 1

   * - RESET_B
     - GATE
     - Q
   * - 0
     - any
     - 0
   * - 1
     - 1
     - D
   * - 1
     - 0
     - held

RESET_B clears Q through the NAND2 whatever GATE does, and while the latch is
closed the feedback then clears the storage node too. Besides the clear arc the
Liberty has a combinational_rise arc from RESET_B to Q, which is taken when
RESET_B rises while the latch is transparent with D = 1. D sees the
transmission gate's diffusion and, while the latch is transparent, the storage
node, so its capacitance is higher than GATE's and depends on the state. The
kit's sg13g2_dlhrq_1 is 15 sites wide.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_latp_1
   :end-before: .. end picsel_latp_1

picsel_latn_1
-------------

The negative latch is transparent while GATE_N = 0 and closes on the rising
edge of GATE_N. Its circuit is that of picsel_latp_1 with the clock phases of
the transmission gate and the clocked feedback exchanged.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - D
     - input
     - data
   * - GATE_N
     - input
     - enable, transparent while low
   * - RESET_B
     - input
     - reset, active low
   * - Q
     - output
     - stored data

.. list-table::
   :header-rows: 1

   * - RESET_B
     - GATE_N
     - Q
   * - 0
     - any
     - 0
   * - 1
     - 0
     - D
   * - 1
     - 1
     - held

The layout is picsel_latp_1's with the same exchange. The poly that joins the
outer clock network can then no longer be the second clock inverter's gate, so
a separate poly column, contacted twice from the buffered clock, sits between
the clock inverters and the loop. The cell is therefore one site wider than
picsel_latp_1, and the kit's sg13g2_dllrq_1 is 16 sites wide. RESET_B and D act
as in picsel_latp_1, including the combinational_rise arc from RESET_B to Q
while the latch is transparent with D = 1.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_latn_1
   :end-before: .. end picsel_latn_1

picsel_icg_1
------------

The clock gate is a positive-edge integrated clock gate (Liberty
``latch_posedge``). Its latch takes GATE while CLK = 0, and a NAND2 and an
inverter give GCLK = CLK & E, where E is the latched GATE. GATE is set up and
held against the rising edge of CLK, so GCLK gives whole high phases of CLK
only.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - CLK
     - input
     - clock
   * - GATE
     - input
     - enable, taken while CLK = 0
   * - GCLK
     - output
     - gated clock, GCLK = CLK & E

The cell has 16 devices, not the 18 given in *PICSEL architecture*, section
"Latches and clock gate". GATE enters the latch through a transmission gate
straight onto the storage node, and the NAND2 takes the storage node as its
enable, so the latch has 8 devices rather than 10. The transmission gate and the
clocked feedback need both clock phases, so a local clock inverter makes clkb
from CLK.

While GATE is steady, a CLK edge switches only CLK and clkb, and with GATE = 1
the NAND2 output nclk and GCLK as well, which is the gated clock itself. The
NAND2's clock NMOS sits next to its output, so with the enable low its inner
node nmid charges on the first CLK rise and then stays. The clocked feedback's
inner nodes nf and pf stay put, because their data transistors hold them or the
storage node does. The node names are those of the xschem netlist.

.. list-table:: Nodes that switch on a CLK edge with GATE steady
   :header-rows: 1

   * - Node
     - Gates it drives or role
     - GATE = 0
     - GATE = 1
   * - CLK
     - clock inverter, transmission gate PMOS, feedback NMOS, NAND2 clock pair
     - switches
     - switches
   * - clkb
     - transmission gate NMOS, feedback PMOS
     - switches
     - switches
   * - qint
     - storage node, NAND2 enable
     - low
     - high
   * - qb
     - storage inverter output, feedback data
     - high
     - low
   * - nf, pf
     - clocked feedback inner nodes
     - steady
     - steady
   * - nmid
     - NAND2 inner node
     - steady after the first CLK rise
     - low
   * - nclk
     - NAND2 output
     - high
     - switches
   * - GCLK
     - output
     - low
     - switches

Note that while CLK = 0 the GATE pin sees the transmission gate's diffusion and
the storage node with the gates on it. Its capacitance in the table below is
therefore well above a single gate load and depends on the state of the cell.
For comparison, sg13g2_lgcp_1's GATE is 2.30 fF (0.002298 pF in the kit's
typical Liberty). sg13g2_lgcp_1 is 15 sites wide.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_icg_1
   :end-before: .. end picsel_icg_1

picsel_clksw_1
--------------

The glitch-free clock switch passes CLK0 to Y while S = 0 and CLK1 while
S = 1, and changes over only at clock phases where neither clock is cut short.
Each clock has a path of three latches: a negative-edge synchroniser
(picsel_latp_1, then picsel_latn_1) that gives Qk, and a settling latch
(picsel_latp_1) that gives QkS. A path's enable is a NOR3 of S (or its inverse)
and the other path's Qk and QkS, and Y is the AND-OR of CLKk and Qk in NAND2
gates. *Clock switch and bank* gives the circuit and the layout in full.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - CLK0
     - input
     - clock passed while S = 0
   * - CLK1
     - input
     - clock passed while S = 1
   * - S
     - input
     - select, asynchronous to both clocks
   * - RESET_B
     - input
     - clears all six latches, active low
   * - Y
     - output
     - the selected clock, Y = (CLK0 & Q0) | (CLK1 & Q1)

Handover
~~~~~~~~

S is taken by each path's synchroniser at any phase of its clock. After S
changes, the old path's Qk falls just after the first falling edge of the old
clock that comes at least the master latch's setup time after the change, so
the old clock gives at most one more whole pulse. Its settling latch takes the
0 at the next rising edge, half a cycle later. The new path's enable then
rises, its master takes it during the next high phase of the new clock, and Qk
rises at the falling edge that ends that phase. The first whole pulse of the new
clock follows at its next rising edge. The handover therefore takes up to one
and a half cycles of the old clock and then up to one and a half cycles of the
new one, and Y stays low for at least one low phase of the new clock. These
counts come from reading the circuit. The switch_phase bench judges every Y
pulse of its main run, in which S changes 16 times at phases spread over both
clocks, against the clock that should produce it, at both corners (*Clock
switch and bank*, section "Phase bench").

S must stay put for at least three cycles of the slower clock. A shorter S
pulse can leave both synchronisers set for a cycle. The Liberty holds no setup
or hold on S, because S is never sampled against one edge: a late S change
costs a cycle of latency, and a master caught undecided has half a period of
its clock to resolve before its path's gate opens. At slow_1p08V_125C that
leaves path 0 a chance of 10^-7.6 per S change of clipping a pulse of CLK0
(switch_held, *Clock switch and bank*), which fails the specification's
switch_failure (at most -12).

Power-up and reset
~~~~~~~~~~~~~~~~~~

RESET_B must be held low at power-up. The latches start in any state, and a
path whose clock is idle cannot clear itself, so without the reset the selected
clock could stay blocked for as long as the other clock is idle. After RESET_B
rises, the selected path gives its first whole pulse within two cycles of its
own clock, whatever the other clock does. A clock that stops while it is
selected keeps the switch on that clock until RESET_B is pulsed again. While
RESET_B is low Y is low, and a RESET_B fall while Y is high ends the pulse
(the ``clear`` arc from RESET_B to Y). The release of RESET_B needs no timing
against either clock, because the selected path's synchroniser takes its first
enable the way it takes an S change, so the Liberty has no recovery or removal
on RESET_B.

Liberty
~~~~~~~

The Liberty describes the six latches as a ``statetable`` with internal nodes
M0, Q0, Q0S, M1, Q1 and Q1S, and Y as a ``state_function`` of them. The arcs
from CLK0 and CLK1 to Y are combinational, so that a timer propagates both
clocks through the switch. They carry ``when`` conditions of !S and S, because
the tables are measured with the selection settled: every latch is started at
its level with ``.ic``, and no handover is simulated. A toggle of the clock that
is not selected moves no output, and its energy is the clock pin's
``internal_power`` under the opposite condition.

The tables take input slews of 18.6, 96.6, 251.7 and 640.8 ps and loads of 1,
12.2 and 108 fF. Each input's max_transition is therefore 640.8 ps and Y's
max_capacitance 108 fF, which suits a clock switch that drives the first buffer
of a tree. At the middle of every grid cell, each delay and slew table, read as
a timer interpolates it, is within 5% or 2 ps of a re-simulation at both
corners (tests/test_switch_interpolation.py). The figures below and the Verilog
specify delays are the tables' values at 96.6 ps and 23.4 fF, read the same way.
No min_pulse_width is characterised yet (signoff/pending).

The cell is 99 sites wide (47.52 um) and has 122 devices. It has no
counterpart in the kit.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_clksw_1
   :end-before: .. end picsel_clksw_1

picsel_decap_4
--------------

The decap is an NMOS and a PMOS gate capacitor between VDD and VSS, wired as in
a tie cell so that no gate touches a rail. The NMOS's gate B is held at VDD
through the PMOS's channel, and the PMOS's gate A at VSS through the NMOS's
channel. At the operating point both devices are on, and each gate oxide is a
capacitor between the rails. The cell has no signal pins.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source and bulk
     - W/L (um)
   * - MN
     - A
     - B
     - VSS
     - 0.36/1
   * - MP
     - B
     - A
     - VDD
     - 1.24/1

The NMOS gate leaks about six times as much current per area as the PMOS gate,
so the PMOS takes all the height that NW.c and pSD.i leave between the n-well's
edge and the pSD's top, and the NMOS is kept narrow. The NMOS width was chosen
on the decap bench from widths of 0.30 to 0.42 um: at 0.36 um both ratios
against sg13g2_decap_4 keep about the same margin. Both devices are 1 um long,
as in the kit's cell, with a contact column on either side, and the gate
contacts sit between the two rows of diffusion.

The decap bench (picsel/measure/decap.py) puts the cell and sg13g2_decap_4, each
extracted, on their own VDD sources in one deck. The leakage is the VDD current
at the operating point at the corner's VDD, and the capacitance is the charge
drawn by a 20 mV VDD step about 1.2 V, less the leakage, over the step. The
bench fails unless A rests within 10% of VDD from VSS and B within 10% from
VDD. The figures below are from ``signoff sim signoff/picsel.toml decap``. The
rows decap_density and decap_leakage bound the two ratios at 1.0.

A hand calculation checks the capacitance. The kit's ngspice model cards
(sg13g2_moslv_parm.lib under libs.tech/ngspice/models) give toxo = 2.2404 nm
for sg13_lv_nmos and 1.9704 nm for sg13_lv_pmos with epsroxo = 3.9, so Cox is
15.4 and 17.5 fF/um2. On the bench at typ, the PMOS alone (1.24 um by 1 um)
gives 15.4 fF against 21.7 fF for Cox W L, and the NMOS alone (0.36 um by 1 um)
4.79 fF against 5.55 fF. The inversion charge sits below the oxide and the
poly gate depletes, so the simulated figures are lower. tests/test_decap.py
holds each within 0.6 to 1.2 of Cox W L, which a factor of two either way
fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - capacitance (fF), picsel_decap_4
     - 20.09
     - 19.28
   * - capacitance (fF), sg13g2_decap_4
     - 18.02
     - 17.29
   * - leakage (nA), picsel_decap_4
     - 0.320
     - 0.0895
   * - leakage (nA), sg13g2_decap_4
     - 0.327
     - 0.0905
   * - capacitance per area over the kit's
     - 1.115
     - 1.115
   * - leakage per capacitance over the kit's
     - 0.877
     - 0.887

Both cells are 4 sites wide. The Liberty gives the area and the leakage of the
one state and marks the cell as the kit marks its decaps (``is_decap_cell``,
``dont_use``, ``dont_touch``). The Verilog model is a module with no ports, as
in the kit.

.. include:: cell_figures.rst
   :start-after: .. begin picsel_decap_4
   :end-before: .. end picsel_decap_4
