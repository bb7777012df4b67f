Clock switch and bank
=====================

picsel_bank4 gives four gated clocks, each taken from one of two unrelated
sources (CLK0 and CLK1). A channel is the glitch-free clock switch
picsel_clksw_1, an enable synchroniser and the clock gate picsel_icg_1. The
switch has its own phase bench. The bank is tiled from the library's cells and
passes the sign-off's layout checks, and its own bench (bank_phase) is not
written yet. This note follows the sections "Glitch-free clock switch" and "The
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

Settled-turn-off bench
~~~~~~~~~~~~~~~~~~~~~~

A phase sweep cannot show that the settling latch works: a master left
undecided by S gives a dip of Qk only if S lands within a small fraction of a
picosecond of the flip, and the flip moves by about 1.6 ps from deck to deck.
The planted case that feeds path 1's NOR3 from Q0 in place of Q0S passes
switch_phase at both corners. switch_held (picsel/measure/switch_held.py)
therefore forces what an undecided master does and looks at Y. It runs at both
corners on the netlist that ``signoff extract`` writes, with the drivers, load
and time step of switch_phase and its simulator options. Every copy starts
from the set state of the old path (``.ic`` on the six latches, as the
characteriser starts the switch), with RESET_B high. Each copy has its own
clock sources, the old clock falling at 1.0 ns, and Y is judged from 0.6 ns to
the end by the rules under Bench against the clock that S selects.

- **Dip cases.** S changes 0.1 ns after the old clock's fall, so the old
  master has closed on the old value and the path turns off one period later.
  An ngspice switch element (5 ohm) pulls Qk of the old path to VSS from 0.2 ns
  after the fall to the end of a window and lets it go. The windows end at
  four times spread up to half the low phase (0.306, 0.413, 0.519 and
  0.625 ns for path 0, 0.406 to 1.025 ns for path 1), and the other clock falls
  0.5 or 0.9 of the way through the window, a copy each: 16 copies, one to a
  deck, since each has its own clock phases and a deck's time step follows
  every edge in it. A dip window that starts before 0.2 ns or ends past half
  the low phase is refused. Y must be clean to the end of the other clock's
  next high phase, into which a pulse of the old clock would merge.
  switch_held.runt_pulses counts every runt and every missing, extra, merged
  or wrong-clock pulse.
- **Held masters.** S changes 0.3 ns before the old clock's fall, so D is the
  new value 0 when the master closes. From 0.2 ns before the fall a switch
  element (5 ohm) in series with a 40 mV source joins the master's qint to
  qint_b, with qint the lower, and it opens at a release time: 0.35 of the low
  phase, then 0.6, 0.4, 0.32, 0.28, 0.24, 0.2, 0.16, 0.12, 0.08 and 0.04 ns
  before the clock's next rise at its source. D drags the held node away from
  balance for about 0.2 ns after the fall, so the first release comes later
  than that. The balance level is the held node's level in the latest release
  just before it, which must have moved by at most 10 mV over the 0.3 ns
  before; every copy must be released within 20 mV of it, and qint - qint_b
  must reach half of VDD in the offset's sense (0) within 0.5 ns of its
  release. A copy released off balance, resolving the other way or still
  undecided fails the bench. Each path's eleven copies share one deck.
- **Allowance.** switch_held.allowance is the latest release, as a share of
  the low phase, at which Y stays clean with every earlier release clean too,
  the lesser of the two paths. Clean means no error and no pulse under 0.95 of
  its phase.
- **Time constant.** The regeneration time constant is read from the growth
  of qint - qint_b after each release before the clock's next rise, from three
  readings equally spaced in time between 0.1 V and 0.4 V of it:
  (d3 - d2) / (d2 - d1) = exp(h / tau), which cancels the level about which
  the difference grows. The bench gives the median of a path's copies.
- **Mean time between failures.** MTBF = exp(t / tau) / (T_w f_clock f_S),
  with t the allowance times the low phase, f_clock the path's clock, f_S the
  fastest S changes that the datasheet allows (one in three cycles of the
  slower clock, every 12.3 ns), and T_w the aperture: picsel_latp_1's setup
  plus hold for D falling against GATE falling, read from the corner's
  Liberty at the enable's and the clock's 20% to 80% slews seen in the held
  copy. t leaves out the time that a master released 40 mV off balance still
  takes to resolve (115 ps at typ, 215 ps at slow, 2.6 tau), so the figure
  errs low by up to about exp(2.6), 13 times. failureK_log10_per_change is the
  chance that one S change makes path K fail, T_w f_clock exp(-t / tau).

The figures below come from ``signoff sim signoff/picsel.toml switch_held``
on 21 December 2026 (sources of this change). The planted case's figures come
from the same bench run on a copy of the project with
tests/faults/clksw_settled_turnoff.patch applied and the switch rebuilt and
extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - runt_pulses, design as drawn
     - 0
     - 0
   * - runt_pulses, planted case
     - 4
     - 2
   * - shortest high pulse over its phase in the dip cases
     - 0.985
     - 0.977
   * - allowance, path 0 (CLK0, 2.5 ns)
     - 0.904
     - 0.808
   * - allowance, path 1 (CLK1, 4.1 ns)
     - 0.942
     - 0.902
   * - regeneration time constant, path 0 / path 1
     - 45.0 / 45.3 ps
     - 79.8 / 81.0 ps
   * - aperture T_w, path 0 / path 1
     - 12.9 / 12.9 ps
     - 22.0 / 21.7 ps
   * - MTBF at S every 12.3 ns, path 0 / path 1
     - 10^5.3 s / 10^13.1 s
     - 10^-0.36 s / 10^4.3 s
   * - chance of a failure per S change, path 0 / path 1
     - 10^-13.2 / 10^-21.0
     - 10^-7.6 / 10^-12.2

On the planted case the dip cases fail as the review found (finding H1 of
*Design review table*): at typ three windows with CLK1 falling 0.39 to 0.49 ns
after CLK0 gave a high pulse of Y that runs from CLK0's rise into CLK1's high
phase (wrong-clock pulses at 2.42 ns), and at slow the longest window with CLK1
falling 0.58 ns after CLK0 did the same, with a runt after it. The design as
drawn stayed clean in all 16 dip cases at both corners. On the planted case
the held masters give the same figures as on the design, since the planted
fault only touches E1's inputs.

Findings:

- Y suffers in a band of releases, not beyond a point. A master that
  resolves just as the slave closes at the clock's rise clips the next pulse
  of the old clock (a runt, or a pulse of 0.13 to 0.18 of its phase). One that
  resolves later still leaves Y clean, because the slave has closed on a
  master that reads as 1 at its balance point and the master opens to D at the
  rise. At slow, path 0's band takes in the releases at 0.84 of the low phase,
  and path 1's those at 0.922 and 0.941.
- The allowance sits about a resolution time short of the whole low phase:
  the master has the low phase, less the time it takes to resolve and pass
  through the slave, before the gate opens.
- At slow, path 0 is weak as a synchroniser. With tau = 79.8 ps and 1.01 ns
  to resolve, one S change in 10^7.6 could clip a pulse of CLK0. Changing S
  once a millisecond gives an MTBF of about 10^4.55 s (10 hours) at 125 C and
  1.08 V. Path 1 and typ are far better. A stronger master latch (its
  feedback devices are 0.48 um and 0.42 um) or a slower CLK0 would raise it.

Why the settling latch stays. Held at its balance point, the drawn master
reads as a solid 1 downstream (the review measured its output at 1.047 V at tt
and 0.924 V at ss), so on this extracted cell a master that resolves late
towards 1 makes no dip of Qk. The held masters above show the same: while
the master was held, Qk stayed at or above 1.146 V at typ and 1.029 V at slow
in every copy of both paths. That
margin is a property of the nominal devices. Over 30 mismatch samples at tt
the review found the master's output at balance anywhere from 0.652 V to
1.101 V, so in a real chip a slave can pass a dip, and coupling from the clock
wires beside Qk can make one too. The dip cases make that dip directly, and
only the settling latch keeps E1 from taking it: without it the switch gives
Y the OR of two unrelated clocks.

Checks of the bench's own code are in tests/test_switch_held.py: a merged
pulse of both clocks counts, a dip window just inside half the low phase is
built and one just past it is refused, a copy released off balance (25 mV),
one resolving the wrong way and one never resolving fail, allowances from
clean and unclean releases in both orders, the growth reading on a wave with
a known time constant, the mean time between failures against a hand
calculation, the aperture against the Liberty read on its own with the slews
swapped, and missing or broken ngspice output. The time constant is checked
against a second simulation: path 0's master held and released at 0.52 of the
low phase at typ gave 44.3 ps at the bench's 10 ps step and 45.5 ps at a 1 ps
step with reltol 1e-4 (at slow 79.3 and 80.1 ps), within the 20% the test
allows. Because the MTBF goes as exp(t / tau), that 2.7% in tau moves the
typ MTBF of path 0 by about a factor of two, so the MTBF is given in decades.

Cost: 16 dip decks of one copy and two held decks of eleven, 18 transients and
27.18 device-us a corner as planned and as simulated; the bench refuses a plan
over 30. On one core of this machine a corner took 138 s (slow) and 143 s
(typ). The planted fault clksw_settled_turnoff is aimed at switch_held_runt,
so the sign-off's faults check simulates this bench alone, on the clean and
on the planted design. In ``signoff run signoff/picsel.toml --only faults`` of
21 December 2026 it was caught with 4 runt pulses at typ and 2 at slow, and
the whole check took 378 s on eight cores. It had run switch_phase, 68.1
device-us a corner, and did not catch the planted case there. In the
clean-clone .ci/run of commit 784ec68 on two cores (21 December 2026) the
bench took 135 s (typ) and 134 s (slow) in the sign-off's spec check, with
the same figures as above, and the faults check, which caught the planted
case with the same 4 and 2, took 265 s.

.. list-table::
   :header-rows: 1
   :widths: 25 35 15

   * - Row
     - Figure
     - Bound
   * - switch_held_runt
     - switch_held.runt_pulses
     - max 0
   * - switch_held_allowance
     - switch_held.allowance
     - min 0.5, stretch (recorded)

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

CLK0 and CLK1 are shared by the four channels. The top schematic
(schematics/picsel_bank4.sch) instances the leaf symbols and names each
channel's switched clock SWCLKk, its first enable latch's output ENMk and its
second's ENSk, and the layout labels SWCLKk on its Metal3 trunk, so that a
bench can probe it.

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
     - source select for each channel, 0 selects CLK0, held for at least four
       cycles of the slower clock plus 1 ns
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

Floorplan
~~~~~~~~~

picsel/layout/bank.py tiles the bank. Each channel is one row, built with the
switch's own Row class, placement and net list (picsel/layout/clksw.py) and
wired by the same function (picsel/layout/compose.py): the switch's twelve
parts, then picsel_latn_1, picsel_latp_1 and picsel_icg_1, then decaps. The
tiler reads every cell's width from its LEF in build/lef/ and refuses a LEF
that disagrees with the drawing. The widest row gets two decaps, and every
other row is filled with decaps to the same width, which fails if a row falls
short by a part of a decap. With four equal rows each row is 138 sites of logic
and two decaps, 146 sites (70.08 um).

Rows 1 and 3 are flipped, so that rows 0 and 1 share a VDD rail and rows 1 and 2
a VSS rail, and the outer rails are VSS. Channel k is row k from the bottom.

- Each row wires its nets with vertical Metal2 stubs to horizontal Metal3
  trunks, as the switch does, on nine tracks at 0.41 um pitch from 0.25 um to
  3.53 um. Inside the bank no power grid lands on the rails, so the tracks may
  come nearer to them than in the switch, and eight are used. A stub keeps
  0.105 um from its row's edge, because the flipped row beside it has its
  stubs at the same places.
- CLK0, CLK1 and S[3:0] come in on Metal2 columns from the bottom edge. The
  clock columns cross all four rows and land by a Via2 on each row's clock
  trunk, and the column of S[k] runs up to row k. Every row keeps its stubs
  clear of all six columns.
- RESET_B[k] runs on its Metal3 trunk to the left edge, and EN[k] and GCLK[k]
  to the right edge.
- A VSS and a VDD strap, 0.8 um of Metal2 each, run from the bottom edge to
  the top over the decaps at the right end, with two Via1 on every rail of
  their net.

The boundary takes in the NWell overhang at the sides (0.24 um) and the outer
half rails (0.22 um), so the bank is 70.56 um by 15.56 um. Its LEF is CLASS
BLOCK. Each pin is the part of its net under the pin shapes (the bottom 1 um
of a column, the 1 um of a trunk at its edge, the whole of a strap). The
obstructions cover the whole block on Metal1 to Metal3 except the minimum
space around each pin, in which only the pin's own wire continues.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Size
     - 70.56 um by 15.56 um, 1,097.9 um2 (lvs's picsel_bank4.area_um2)
   * - Rows
     - four of 146 sites: picsel_clksw_1 (99), picsel_latn_1 (13),
       picsel_latp_1 (12), picsel_icg_1 (14), two picsel_decap_4 (8)
   * - Devices
     - 696 (348 NMOS, 348 PMOS), of which 16 in the eight decaps
   * - Pins
     - 20 signal pins (CLK0, CLK1, S[3:0], EN[3:0], RESET_B[3:0],
       GCLK[3:0]), VDD and VSS

Views and checks
~~~~~~~~~~~~~~~~

The sign-off takes the bank as a [[cell]] with row = false. Its structural
Verilog model (verilog/behaviour/picsel_bank4.v) instances the leaf cells'
models with the schematic's instance and net names, and the logic check
compiles it with the leaf models. The bank has no Liberty, and the sign-off's
liberty and arcs checks have nothing of it to judge.

The logic check's own tour of the bank simulated a transient of 1.8 us on the
extracted 696 devices at each corner, and it was stopped after 11 minutes. The bank's [[cell]] therefore gives it 54 vectors of
1 ns. Every channel starts from reset on its clock, then channel 0 hands over
from CLK0 to CLK1 and channel 1 back, channel 2 is enabled and channel 3
disabled, and channel 2 is reset alone while the others run. The clocks take
turns and overlap, so that each GCLK shows which clock it carries. The
vectors leave out S and EN changes near a clock edge, a stopped clock, and
every state that the sequence does not reach. bank_phase is to cover the
changes at any phase.

The clean-clone .ci/run of commit 65bcbcc on two cores (taskset, empty HOME,
21 December 2026) gave these items for the bank. The sign-off reports seconds
by check and not by cell, so the seconds below are from a run of the same
checks with a configuration that holds the bank alone, on eight cores. On two
cores that run took 182 s, in which drc waited behind the two corners of logic
(180 s of wall time and 358 s of CPU), and ``signoff extract`` of the bank took
2.3 s.

.. list-table::
   :header-rows: 1
   :widths: 15 60 25

   * - Check
     - Result
     - Seconds
   * - drc
     - no violation in the kit's deck
     - 10
   * - lvs
     - 696 devices and 20 ports match, ports in the LEF's order
     - 2
   * - pex
     - 427.9 fF of wiring
     - 2
   * - lef
     - 70.56 um by 15.56 um, 20 pins, no metal under no PIN or OBS
     - under 1
   * - original
     - differs from all 168 kit cells
     - under 1
   * - logic
     - 54 steps agree for each GCLK bit at both corners
     - 169 (both corners side by side, 315 s of CPU)
   * - rebuilt
     - lef/picsel_bank4.lef and verilog/picsel_bank4.v equal their rebuilt copies
     - under 1

Bench
-----

bank_phase is not written yet. What follows is its first plan, which the
sections of *PICSEL architecture* and the review findings H3, M1 and M4 of
*Design review table* have since changed.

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
