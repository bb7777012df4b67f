Clock switch and bank
=====================

picsel_bank4 gives four gated clocks, each taken from one of two unrelated
sources (CLK0 and CLK1). A channel is the glitch-free clock switch
picsel_clksw_1, an enable synchroniser and the clock gate picsel_icg_1. The
switch is drawn and has its own phase bench. The bank is not built yet, and
this note holds the rules that its build must meet. It follows the sections "Glitch-free clock switch" and "The
bank" of *PICSEL architecture*, changed for the six cases of the issue "Cases
from a second review of the plan" (R1 to R6 in *Design review table*).

Clock switch
------------

The switch has one enable path for each clock, and the two paths are
cross-coupled through their enable gates.

- Path k synchronises its enable Ek to the falling edge of CLKk with
  picsel_latp_1 (transparent while CLKk is high) followed by picsel_latn_1
  (transparent while CLKk is low). Its output Qk changes only just after a
  falling edge of CLKk.
- A settling latch, a third picsel_latp_1 on CLKk, takes Qk and gives QkS,
  which changes only just after a rising edge of CLKk.
- The enables are ``E0 = !(S | Q1 | Q1S)`` and ``E1 = !(!S | Q0 | Q0S)``, each
  a NOR3. A path therefore turns on only after the other path's Q has fallen
  and that path's settling latch has taken the 0 at the next rising edge of
  its clock.
- Each path gates its clock with a NAND2 of CLKk and Qk, and a NAND2 of the two
  gated clocks gives Y.

Because Qk moves only while CLKk is low, the gated clock of path k is always a
whole high phase of CLKk or nothing. During a switch-over Y is low for at least
one low phase of the new clock. The switch instances the three latch cells of
each path and draws its own NOR3, NAND2 and inverter devices in the same row.

The settling latch guards the turn-off. If S rises as CLK0 falls, path 0's
master can be caught undecided, and its transparent slave can let Q0 dip before
it resolves back to 1. With an enable gate on Q0 alone, that dip is a pulse on
E1 that path 1's master can take, so that both gates end up open and Y is the
OR of two unrelated clocks. Q0S is closed while CLK0 is low, so it holds through
the dip and passes Q0 only at the next rise, after half a period to resolve.
The same holds for path 1.

After an S change the old path's Qk falls at the first falling edge of its
clock that comes at least the master's setup time after the change, and QkS
follows at the next rising edge. The new path's master takes its enable at the
next falling edge of the new clock, and the first pulse of the new clock
follows at its next rising edge. The settling latch adds up to half a cycle of
the old clock to this handover, and the new path's master still decides within
about one and a half cycles of the old clock and one cycle of the new one.
S must stay put for at least three cycles of the slower clock, because a
shorter S pulse can leave both synchronisers set for one cycle, and the
handover above fits inside that time. The datasheet states this minimum and
the benches never break it. These latencies come from reading the circuit,
and switch_phase (below) and bank_phase check them with the limits given under
Bench. The flip search of switch_phase runs on the whole switch, so that the
master sees the delay of the drawn inverter and NOR3.

RESET_B clears all six latches at once. At power-up the latches take any
state, and a path whose clock is idle cannot clear itself, so RESET_B is held
low at power-up. After its release both settled enables are 0, and the
selected path gives its first whole pulse within two cycles of its own clock,
whatever the other clock does. A clock that stops while it is selected keeps
the switch on that clock until RESET_B is pulsed, which the datasheet states.

Layout
~~~~~~

picsel_clksw_1 is a composed row cell of 99 sites (47.52 um) and 122 devices.
Its generator (picsel/layout/clksw.py) places the six latch cells and five
gate cells of its own side by side in one row, so that they share rails, taps
and wells, and picsel/layout/compose.py wires them. The gate cells
(picsel/layout/gates.py) are a NOR3, a NAND2 and an inverter with 0.64 um NMOS
and 0.98 um PMOS, each in the row frame with Metal1 pads sized for a Via1.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Instances, left to right
     - Sites
     - Part
   * - master0, slave0, settle0
     - 12, 13, 12
     - picsel_latp_1, picsel_latn_1, picsel_latp_1 on CLK0
   * - gate0
     - 4
     - NAND2 of Q0 and CLK0
   * - enable1, select_b
     - 5, 3
     - NOR3 giving E1, inverter giving !S
   * - output
     - 4
     - NAND2 of the two gated clocks, giving Y
   * - enable0, gate1
     - 5, 4
     - NOR3 giving E0, NAND2 of Q1 and CLK1 (mirrored)
   * - settle1, slave1, master1
     - 12, 13, 12
     - the latches on CLK1 (mirrored)

Each enable NOR3 sits beside the other path's settling latch, and path 1 is
mirrored, so that only E0, E1 and RESET_B cross the middle of the row. The
gated clock's NAND2 takes CLKk on the input next to its output.

Every connection is a vertical Metal2 stub from a Via1 on a leaf pin to a
horizontal Metal3 trunk, one trunk for each net, on seven tracks at 0.41 um
pitch from 0.645 um to 3.105 um. No stub is closer than 0.41 um to another,
and no Metal2 or Metal3 comes within 0.5 um of a rail centre, because the
platform's power grid drops via stacks on the rails where its straps cross a
row. The five ports are their Metal3 trunks, labelled on Metal3, which a
router reaches from Metal4. The platform's Via3 puts a pad 0.21 um across on a
0.20 um trunk, so a pad on a trunk boxed in by its neighbours breaks Mn.b. Y
has one terminal and the shortest trunk (1 um), so it is placed first, on an
outer track, with the track beside it kept clear over one pad. The longer port
trunks reach open track at an end. The first routed block with the switch
ended with Y shorted to a neighbouring trunk, before Y had that pad.

Each port's LEF pin is a 1 um window of its trunk, drawn on Metal3.pin, and the
rest of the trunk is an obstruction. The window sits on the place nearest the
trunk's middle where the platform's Via3 pad keeps 0.21 um from every other
trunk, or at the trunk's end where the trunk holds no such place and its own
track leads to one. With whole trunks of up to 39 um as pins, the router's pin
access took 163 s of the block's global routing and again most of its detailed
routing. With the windows it took 26 s, on a machine that was running a
characterisation at the same time. The LEF covers every other piece of Metal1, Metal2
and Metal3 with OBS. The bank is to place its switches with the same Row class
and wire function.

Phase bench
~~~~~~~~~~~

switch_phase (picsel/measure/switch_phase.py) runs at both corners on the
netlist that ``signoff extract`` writes. CLK0 (2.5 ns) and CLK1 (4.1 ns), S
and RESET_B each come through a sg13g2_inv_1 of the kit from an ideal source
with 20 ps edges, and Y drives a sg13g2_inv_1 with 5 fF on its output. The
step is at most 10 ps.

- The main run starts each of two copies with a RESET_B pulse and moves S
  through 16 change times, 8 in each direction. S rises at eight phases
  spread evenly over CLK0's period and falls at eight spread over CLK1's
  period, and each change takes the remaining phase that puts it farthest
  from the other clock's phases already used. S stays put for at least
  16.4 ns after a rise and 14 ns after a fall, which keeps its minimum hold
  of three CLK1 cycles, and for as long again as it takes the new clock to
  give a pulse that must be present. The two copies run 151 ns and 150 ns.
- For each clock a flip search finds the time of the S change at which the
  turned-off path's master flips, against that clock's fall, starting from a
  set state (``.ic`` on the six latches). Each transient holds four copies as
  probes. Four short rounds narrow a bracket of 600 ps to 1.6 ps by reading
  the master half a period after the edge. The last transients spread a
  bracket's width either side of it, run through the whole handover and are
  judged by the rules under Bench. The bench fails (straddled_flips under 2)
  unless their outcomes differ, and it takes at most two such tries. The
  other clock falls 250 ps after the searched edge, so that any pulse on the
  other path's enable meets its master as it closes.
- The S path in the search is the drawn inverter and NOR3 of the switch
  itself, not a one-path stand-in.

Y is judged against the clocks at the switch's pins by the rules under Bench. A Y
pulse belongs to the clock whose rise and fall both lie within 0.3 ns of its
own. The rows are the project's own, in signoff/picsel.toml.

.. list-table::
   :header-rows: 1
   :widths: 25 35 15

   * - Row
     - Figure
     - Bound
   * - switch_runt
     - switch_phase.runt_pulses
     - max 0
   * - switch_min_high
     - switch_phase.min_high_ratio
     - min 0.95
   * - switch_min_low
     - switch_phase.min_low_ratio
     - min 0.95
   * - switch_flips_straddled
     - switch_phase.straddled_flips
     - min 2

Bank
----

picsel_bank4 has four channels, one to a row. A channel is picsel_clksw_1,
whose output Y is the channel's switched clock, then the enable synchroniser on
Y, then picsel_icg_1 on Y, which gives GCLK. EN is asynchronous to both clocks,
and the synchroniser keeps the clock gate's latch from closing on a moving
input.

EN goes into picsel_latn_1 (transparent while Y is low), then picsel_latp_1
(transparent while Y is high), then the clock gate, whose latch is transparent
while Y is low. The three latches alternate in phase, so a value left
undecided when picsel_latn_1 closes at a rising edge of Y has a whole period to
resolve before the clock gate's latch closes. With picsel_latp_1 first, the
second latch and the clock gate's latch would both be transparent while Y is
low and both close at the next rise, which leaves only one low phase. The order
uses the same devices as the plan and keeps the synchroniser's start-up within
two cycles of Y.

Each channel has its own RESET_B[k], which clears that channel's switch and
enable synchroniser. All four are held low at power-up. A channel whose
selected clock has stopped is recovered by pulsing its own RESET_B[k] while the
other three keep running.

CLK0 and CLK1 are shared by the four channels. Decap cells fill each row to a
common width. Rows alternate in flip so that neighbouring rows share a rail,
vertical Metal2 straps join the rails of all rows, and the pins sit on Metal2
at the bottom edge and on Metal3 at the sides. The bank is tiled by a Python
script from the committed leaf-cell generators and is LVS-checked against its
xschem top cell, which instances the leaf cells' symbols. The top cell gives
each channel's switched clock a named net so that the bench can probe it. With
the settling latches the bank holds about 688 devices and the decaps, an
estimate against the plan's 544.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Meaning
   * - CLK0, CLK1
     - input
     - the two clock sources
   * - S[3:0]
     - input
     - source select for each channel, 0 selects CLK0, held for at least three
       cycles of the slower clock
   * - EN[3:0]
     - input
     - clock enable for each channel, asynchronous
   * - RESET_B[3:0]
     - input
     - active-low reset of each channel's switch and enable synchroniser, all
       held low at power-up
   * - GCLK[3:0]
     - output
     - gated clock of each channel
   * - VDD, VSS
     - supply
     - 1.2 V

Bench
-----

bank_phase drives CLK0 and CLK1 from kit inverters at unrelated periods of
2.5 ns and 4.1 ns. Each channel's S and EN move through a fixed list of change
times, 64 for each direction of each input and 16 of them on each channel, in
one transient of about 400 ns at each corner. The list covers both clocks'
periods evenly and keeps the minimum hold of S. The bench states minutes = 12.

The bench derives from S the clock that each channel's Y should carry, and
from EN whether GCLK should carry it. Y and GCLK of every channel are judged by
the same rules.

- Outside a handover, Y carries every pulse of the selected clock and no other.
- After an S change, Y may carry one more whole pulse of the old clock that
  starts after the change, then stays low, then carries the new clock. Every
  pulse of the new clock that starts later than one and a half cycles of the
  old clock plus two cycles of the new clock after the change must be
  present. A pulse of the old clock
  after the first pulse of the new one is an error.
- At the first rise of Y after an EN change, GCLK follows the old EN. At the
  second it may follow either value, and from the third on it must follow the
  new one.
- Every missing, extra or wrong-clock pulse counts in runt_pulses, as does
  every runt. A runt is a swing that crosses 10% of VDD without reaching 90%,
  or the reverse.
- A high pulse must last at least 0.95 of the high phase of its source clock,
  and a low pulse at least 0.95 of the low phase of the clock whose rising
  edge ends it. The ratios are the shortest seen over the whole run.

For each clock and corner the bench finds the S change time at which a path's
master flips, by a bisection of 20 steps on the bank's own netlist with the
bench's drivers and time step, and adds change times 1, 3 and 10 ps either side
of it. The same is done for EN at the synchroniser's picsel_latn_1. The bench
fails unless the master's outcome at the points before the flip differs from
its outcome at the points after it, so that an undecided master is known to be
simulated. The time these searches take is not measured yet and must fit in the
bench's stated minutes.

The start case holds CLK1 low, starts every latch at 1, pulses all four
RESET_B bits with EN high, and counts the cycles of CLK0 from the release to the
first whole GCLK pulse. The switch takes up to two of them and the enable
synchroniser up to two more. During the run one channel's RESET_B is pulsed on
its own. That channel is not judged from the fall of its reset until its first
whole pulse after the release, and the other three are judged throughout.

.. list-table::
   :header-rows: 1
   :widths: 25 35 15

   * - Row
     - Figure
     - Bound
   * - bank_runt
     - bank_phase.runt_pulses
     - max 0
   * - bank_min_high
     - bank_phase.min_high_ratio
     - min 0.95
   * - bank_min_low
     - bank_phase.min_low_ratio
     - min 0.95
   * - bank_start
     - bank_phase.start_cycles
     - max 5
