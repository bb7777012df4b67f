Characterisation
================

The Liberty files in lib/ come from our own ngspice runs on the netlists that
``signoff extract`` writes (build/extracted/CELL.spice), with the kit's device
models as the sign-off loads them: the corner sections of cornerMOSlv.lib and
the other model files, and the compiled PSP models through a ``.spiceinit``.
``make lib`` runs picsel/characterise for every cell and corner in one pool of
workers, and ``make verilog`` writes the Verilog models from the typical
Liberty.

Each job of the pool keeps one ngspice in pipe mode (``ngspice -p``) for all of
its runs, and a circuit is loaded once and simulated many times, its sources and
loads changed between transients with ``alter``. A deck loads only the model
files that define a subcircuit or model it names. Our cells use the low-voltage
MOS devices alone, so their decks read cornerMOSlv.lib and nothing else. A deck
that reads every model file of the corner gives the same wave file byte for
byte (tests/test_sim.py), and so does a transient run again on a loaded circuit.
A run in which ngspice reports an error or ends fails on its own: the process is
ended with it, and a circuit loaded before it cannot be simulated again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - typ_1p20V_25C
     - tt
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ss
     - 1.08 V
     - 125 C

Thresholds are those of the kit: delays at 50%, slews from 20% to 80% with
``slew_derate_from_library`` 1. Every input edge is a straight ramp whose 0% to
100% time is the table slew divided by 0.6, and its time is its 50% point.

Every transient runs with a step of at most 10 ps and ``trtol=1``. With
ngspice's default ``trtol`` a copy's crossings moved by about a picosecond with
the other copies in its deck, which put constraint entries at the push-out and
pulse limits that much early against a 1 ps reference simulation. ``trtol=1``
holds them to about 0.1 ps of it for 7% more ngspice time.

Delay, slew and energy
----------------------

The delay and slew tables are 7 by 7, on the kit's slew index (18.6 ps to
2.5074 ns) and its load index (1 fF to 300 fF), except the switch's (below).
Each load has a schedule of its own on one copy of the cell, and the seven slews
are seven transients, with a step of at most 10 ps. The loads of a row share one
loaded circuit, whose load capacitor and input waves are altered for each
transient, and a row's transients save only the outputs and the supply current.
In each transient the related
pin toggles from every side state that the arc allows, in both directions, and
the table keeps the slowest delay and the largest slew. Each toggle that moves
the output has a slot of 1 ns plus 30 ns/pF of that deck's load after its input
ramp, which settles 300 fF at the slow corner, and the run fails if the output
is more than 5% of VDD from its due rail at the end of any slot. A light load
does not wait for the heaviest one, which is why the loads are not copies in
one transient. One more schedule, lightly loaded, takes the toggles of the same
pin that move no output, for the input pin's internal power.

Internal energy is the charge drawn from VDD over the slot times VDD, less the
leakage over the slot, and less the load's C V\ :sup:`2` only on an edge where
the output rises. It is the mean over the side states. The leakage is the mean
of the two states' operating points, which the cell's leakage job gives every
row job of its corner. The
supply current at the end of a slot is no measure of it: 0.5 ns after a toggle
that moved no output, picsel_latp_1 still drew 76 nA at typ, against a
leakage of about 0.1 nA, and subtracting such a reading took up to 0.5 fJ off a
1 fF entry. An input pin's energy is given only under a ``when`` that holds
every state from which its toggle moves no output.

Pin capacitance is the charge delivered by the input source over the swing,
with the output unloaded, in every state of the cell. The Liberty takes the
largest for each edge. Leakage is one operating point for every settled state
(for the switch, every state of its set states), with ``.nodeset`` on the
storage nodes for the stored states, and the cell's figure is the mean.

Dual-rail inputs
----------------

picsel_cplmux2_1 takes each input with its complement. Its model lists the
pairs (A0, A0_N), (A1, A1_N) and (S, S_N), and the benches toggle the three
inputs only. Each complement pin has a source of its own whose wave is the
inverse of its partner's, so the two ramps cross at their 50% points and a
delay from either pin is the same. The Liberty repeats each arc's tables under
the complement pin with the opposite sense.

One toggle moves both outputs, so it is simulated once and measures an arc on
each. Its energy, less the C V\ :sup:`2` of whichever output's load it charged,
is given once, on the first output and under the true input, and the
complement pins carry no internal power. A complement pin's capacitance is the
charge through its own source over the swing, taken on the same toggles as its
partner's.

The clock switch
----------------

picsel_clksw_1 is characterised only with its selection settled. Its model
(picsel/characterise/cells.py) lists two set states, path 0 on with S = 0 and
path 1 on with S = 1, each with RESET_B = 1, and only the states that these
give at the four levels of CLK0 and CLK1 are measured. Every deck starts at the
set state of its first toggle, with ``.ic`` on both storage nodes of all six
latches, so no reset and no handover is simulated. A row of seven copies of the
switch took 11 to 33 s at ss when each copy was brought to its state through a
handover.

- The arcs from CLK0 and CLK1 are measured in their own set state, at both
  levels of the other clock, and carry ``when`` conditions of !S and S.
- A toggle of the clock that is not selected moves no output. It is measured in
  the other set state, for the clock pin's internal power.
- S toggles are measured from both set states and each is toggled back at once,
  so that no handover starts.
- A RESET_B fall leaves the set states for good, since the latches need clock
  cycles to come back. Each such toggle is therefore a copy of its own with one
  slot, and these copies share a deck. The capacitance run follows each of them
  with the RESET_B rise that gives the other edge.
- A slot whose toggle leaves the set states subtracts the leakage of the state
  before it alone. In a cleared state with a clock high, the storage nodes of
  the open latches need not hold the level that the model gives, so no
  operating point is taken there.

The tables take four input slews (18.6, 96.6, 251.7 and 640.8 ps) and three
loads (1, 12.2 and 108 fF). The delay bends sharply with input slew below about
250 ps, and at the slowest input slews the output slew bends with load below
about 25 fF, so the inner points sit there, two of them midpoints of the kit's
index. tests/test_switch_interpolation.py holds the tables between their points
(*Cells*, section "picsel_clksw_1"). Its bench (picsel/measure/interpolation.py)
builds the rows' own benches at each point it is given, so that every toggle
starts from a state reached as the rows reach it and is measured as they
measure it. At the first grid point it gave every entry of both corners to
0.05% (test run of 22 December 2026).

Constraints
-----------

Setup, hold, recovery and removal tables are 3 by 3 on the constrained and
related pin slews (18.6 ps, 640.8 ps and 2.5074 ns). Minimum pulse widths are
tables of three entries on the pin's own slew. Each entry is the least offset
that a simulation passed, with a failing one no further below it than the
search's resolution: 1 ps, or 0.1% of the entry's slower ramp where that is
wider (4.2 ps at 2.5074 ns).

All races of a cell are one job, which takes the typical corner and then the
slow one. Each trial is a transient of its own on one copy of the cell, which is
loaded once for every state that a race starts in, with ``.ic`` on its storage
nodes, so a latch has five such circuits at each corner. An entry's search
starts from the first of these that it has:

- its entry in the committed Liberty (lib/), which the search checks by trying
  that offset and the one a resolution below it, one step of two copies;
- the same entry at the corner already done, moved by the difference between
  the two corners at the entries that seed it (the plane through three inner
  neighbours, or the one neighbour along an axis), with a half window of 10 ps;
  the first entry of a table, which has no such neighbour, takes the other
  corner's value with a half window of 40 ps plus half that value;
- its neighbours at this corner: along one slew axis its neighbour's result,
  with a half window of 40 ps plus a tenth of the change of the slower ramp (a
  pulse width adds half that change, since a pulse of straight ramps must widen
  with its ramp to reach the same share of the swing), and for an inner entry
  the plane through its three found neighbours, with a half window of 40 ps;
- for the first entry of a table with none of these, four offsets from -1.5 ns
  to 1.5 ns (5 ps to 1.5 ns for a pulse width).

A search with no committed entry opens once the entries that seed it are found.
A seeded search tries the two ends of its window. Until it has a passing and a
failing offset, each step tries one offset beyond the tried ones by twice their
span, as many times as it takes the span past the 3 ns of the wide window (and
at least three times), so a checking step whose entry has moved far still
brackets its limit. Once bracketed, the search halves the bracket in each step,
and its count of steps is fixed there: the steps so far, the halvings that take
the bracket to the resolution, and for a continuous criterion up to four steps
of interpolation. A search that has not met its resolution within its count
fails the run. Each search's seed, offsets and results are written to
searches.txt in the corner's run folder.

Setup, recovery and pulse width are continuous up to their limit, so their
searches also read each step's distance from it: the logarithm of the push-out
over 10%, or of 90% over a gated clock's pulse ratio, whichever is further past
its limit. Each part counts only once it has moved by more than 0.5% from the
reference run, where it is still flat. When two such readings lie near the
limit, the step instead tries the offset where the line through them crosses
zero, rounded up by half the resolution, and one a resolution below it, which
ends the search when the first passes and the second fails. An end kept through
interpolated steps counts for half as much each time (the Illinois rule), and
an interpolated step that did not halve the bracket is followed by a halving
one. Hold and removal are judged by the stored value, which flips between two
offsets a picosecond apart with no reading between, so they only halve.

Every race that moves the output first runs at a reference offset, where the
related edge starts 1 ns after the constrained ramp has ended, and that delay is
what push-out counts from. A latch counts its delay from the constrained edge,
which the related edge cannot reach, so one reference run at 18.6 ps related
slew serves every related slew. The clock gate counts from its clock's rise and
runs a reference at each pair of slews.

A latch step passes when the output holds its due value 1 ns after the later
ramp has ended, within 10% of VDD, and when either

- its delay from the counted edge is pushed out by less than 10% against the
  reference (setup, recovery and pulse width), or
- an output that must stand strays by less than 10% of VDD (hold and removal).

The storage node starts from ``.ic`` where the race begins in a stored state.
A pulse width covers storing either level, and the table takes the larger.

The clock gate's latch is seen only through GCLK, so its steps are judged on
one high phase of CLK, as long as the slower ramp and 1.5 ns. GCLK is read
0.5 ns after CLK's fall has ended. The due outcome is the output while CLK is
high after its last rise in the race.

- Where a GCLK pulse is due (GATE setup rising, GATE hold falling, and both
  CLK pulse widths), the step passes when the longest GCLK pulse, timed at 50%
  of VDD, lasts at least 90% of CLK's high phase, reaches within 10% of VDD,
  and its delay from CLK's rise is pushed out by less than 10% against the
  reference.
- Where GCLK must stay low (GATE setup falling and hold rising), the step
  passes when GCLK stays under 10% of VDD from the first edge to the end of
  the phase.

A CLK low pulse is followed by a rise and a full high phase, in which the
stored GATE must show as a whole GCLK pulse.

Verilog models
--------------

picsel/characterise/verilog.py writes verilog/CELL.v from the hand-written
behaviour in verilog/behaviour/CELL.v and the typical Liberty. A path delay is
the Liberty entry at 96.6 ps input slew and 23.4 fF load, or, in a table whose
grid does not hold that point (the switch's), the value that a timer
interpolates there. Setup, hold,
recovery, removal and width are the entries at 18.6 ps on both pins, and a
check with a rising and a falling table takes the larger. A cell with no pins
(picsel_decap_4) gets an empty specify block, as the kit's decaps do.

Cells with no pins
------------------

picsel_decap_4 has no signal pins and one state. Its leakage job takes one
operating point, which must show the inner net a within 5% of VDD from VSS and
b within 5% from VDD, the state in which both of its devices are on. The
operating point is found without ``.nodeset``. Its Liberty group holds the area,
the leakage of that state as cell_leakage_power and the attributes that the
kit's decaps carry (cell_footprint "decap", dont_touch, dont_use and
is_decap_cell). Nothing else is simulated.

A run over some of the cells with ``--merge lib`` writes each Liberty file as
the committed one with the named cells' groups replaced in place, or added
after the others, and fails unless its header comes out as the committed one.
The other cells' groups are copied as they stand. picsel_decap_4 was added so,
with ``python -m picsel.characterise build/lib picsel_decap_4 --lef build/lef
--seeds lib --merge lib``, in two ngspice runs.

Run time
--------

All limits are counts of steps and runs, and no run is cut off by time. Each
job of the pool runs on one thread with an ngspice of its own, in run folders
under build/characterise/CORNER/CELL/, and the pool has as many workers as the
machine has cores. The constraint jobs, each a long chain of runs, are handed
out first, then the leakage jobs, which the row jobs wait for. The
characteriser prints its work by cell and by part (rows, constraints,
capacitance, leakage): ngspice runs (circuit loads and transients), transients,
device-us and seconds of ngspice, and writes the same to
build/characterise/ledger.tsv, which ``.ci/run`` prints again at its end. A
device-us is one device of one copy simulated for a microsecond. ngspice spends
its time evaluating the models of every copy at every time point, so the work of
a transient is about its copies times its devices times its simulated time.

On 21 December 2026 we characterised the six cells at both corners twice side by
side on one 8-core machine, each run on three cores of its own
(``taskset``) with three workers: once with the characteriser of commit
8c2217d and once with this one, seeded from lib/. This one ended first, and the
other ran its last 350 s with those three cores idle. The parts of 8c2217d are
its jobs' times, since it kept no ledger by part, and its rows hold the leakage
runs that each row job then made.

.. list-table::
   :header-rows: 1

   * - Figure
     - 8c2217d
     - This characteriser
   * - ngspice runs
     - 968
     - 2,450
   * - transients
     - 2,198
     - 2,372
   * - device-us
     - 742.1
     - 536.4
   * - seconds of ngspice
     - 2,405
     - 1,371
   * - rows
     - 1,062 s
     - 1,097 s
   * - constraints
     - 1,299 s
     - 191 s
   * - capacitance
     - 74 s
     - 70 s
   * - leakage
     - 13 s
     - 13 s
   * - wall time
     - 829 s
     - 477 s

The ngspice time is 0.57 of the first, short of the 0.45 that the budget asks.
Nearly all of the gain is in the constraints. The rows run the same schedules
as before, transient for transient, and cost what they did: one row job
(picsel_latp_1's D at typ) took 20.3 s of ngspice in eight decks and 19.9 s on
one loaded circuit, each alone on a core. The start of ngspice and the reading
of the model files were a smaller share than one deck's profile suggested: the
decks of 8c2217d run in persistent sessions with cornerMOSlv.lib alone gave the
same Liberty byte for byte in 0.84 of the time, most of it in the short
constraint decks.

The constraint searches now take two trials an entry where the committed entry
still holds. picsel_latp_1 took 598 trials at typ and 597 at slow before, and
137 at each corner now. A cell with no committed entries is searched cold: from
its neighbours at typ, 608 trials, and from the typical corner at slow, 430.
Each transient of a search holds one copy, which at the fastest slews was found
less exact than a copy among others: picsel_latp_1's setup of D rising at
18.6 ps passed at 11.3 ps, where the 1 ps simulation of
tests/test_second_simulation.py fails it (push-out of 10.4%). Such entries and
their reference runs now take a 2 ps step, which gave the 1 ps simulation's
verdict at that entry and at picsel_icg_1's setup, and cost 19 s of ngspice
more.

Two ways of cutting the rows were tried and left. Starting every toggle from
.ic in its state, with no toggles to bring the cell there, took 18% off the
rows' device-us but moved delays at the 2.5074 ns slew by up to 3.7 ps
(picsel_latp_1's RESET_B rise at 1 fF). A 2.5 ns ramp takes 3.5 ps to cross a
millivolt, so a start that differs from a state reached by toggles by a
millivolt on a node that sets the threshold moves the delay that much; which
node differs was not traced. The switch shows it at the fastest slew too
(runs of 22 December 2026): CLK0's fall to Y at 18.6 ps and 1 fF took 83.54 to
84.02 ps (typ) over its side states from ``.ic`` in its state, with the edge
0.2 or 1.05 ns after the start, and 82.25 to 82.69 ps where CLK0 had risen
1.1 ns before, as in the rows. The same copies side by side in one transient
cost 2.8 s of ngspice a device-us against 2.2 for one copy.

The delay, slew, energy, capacitance and leakage of every cell are within 0.5%
or 0.5 ps of those of 8c2217d. Of the 336 constraint entries of picsel_latp_1,
picsel_latn_1 and picsel_icg_1 at both corners, 312 are within 1 ps and 24 are
not (6, 13 and 5): each had an end of its bracket within a few tenths of a
picosecond of its limit, where a copy of its own and a copy among others in a
deck differ. tests/test_same_liberty.py compares picsel_latp_1 at both corners
and lists its six. A run seeded from its own output writes the same Liberty byte
for byte.

The switch's grid was chosen from a study at nine slews and nine loads at both
corners, the kit's index points up to 640.8 ps and 108 fF and the midpoints
between them, with the interpolation bench in its first form (commits 011a5c1
to 1b9817b), which started every toggle from ``.ic`` in its state. For each grid drawn from these points with both ends kept, tables were
taken from the study's own values and read at every point of it. The grid taken
has the fewest slot lengths in the characteriser's rows among those whose worst
reading stayed within 70% of the allowance of 5% or 2 ps. The grid of fewest
slot lengths overall reached 88% for 0.6% less. With its Liberty, the study's
81 points at both corners gave every delay and slew within 3.9% (711 device-us,
run of 21 December 2026 with the Liberty of commit 32debc9). make lib of that
commit on eight workers took 159.7 device-us for the switch at both corners: 147.2 for the rows and 12.6 for the
capacitance. That is more than the 155 device-us that the budget left the two
switches together. Scaled by device count from today's cells, with
picsel_clksw_2 on the same grid, the ten cells project to about 1,030 of the
1,100 device-us that the plan gives characterisation.

Budgets
-------

The plan budgets each stage of ``.ci/run`` in minutes of wall time on two cores.
Three clean clones of commit 4dc619d ran ``.ci/run`` side by side on
21 December 2026, each under ``taskset`` on two cores of its own with an empty
HOME, so six of the machine's eight cores were busy. The CPU
seconds are user and system time of every process of the stage. Each run ended
green, SIGNOFF OPEN with only the pending rows failing.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget
     - Wall time of the three runs
     - CPU seconds
     - First release
   * - install, netlists, layouts, LEF, extraction
     - 2 min
     - 29, 23 and 24 s
     - 29, 23 and 23
     - 1 min
   * - characterisation, both corners
     - 15 min
     - 613, 643 and 627 s
     - 1,218, 1,272 and 1,231
     - 17 min
   * - own tests and the routed block, side by side
     - 5 min
     - 252, 240 and 256 s
     - 394, 376 and 393
     - 5 min
   * - sign-off, all checks side by side
     - 30 min
     - 891, 871 and 872 s
     - 1,520, 1,492 and 1,477
     - 34 min
   * - whole run
     - 52 min
     - 1,786, 1,778 and 1,780 s
     - 3,162, 3,164 and 3,126
     - 57 min

Characterisation took 1,201, 1,254 and 1,213 s of ngspice, against the 4,022 s
that the issue "CI within 45 minutes on two cores" reports for commit 8c2217d in
such a run. In the sign-off, arcs took 620 to 637 s,
logic 489 to 552 s, spec 484 to 581 s and faults 245 to 253 s. Its benches took
198 to 203 s a corner for switch_phase (68.1 device-us), 120 and 128 s for
switch_held (27.2), 51 and 124 s for study (11.8 and 25.9) and 3 s for cpl_sf.

The first release column is a projection, not a measurement. Characterisation
adds picsel_mux2i_2 as picsel_mux2i_1 with a quarter more devices (160 s of
ngspice), picsel_icg_2 as picsel_icg_1 with 22 devices to 16 (195 s), and
picsel_clksw_2 and the switch's first latches as picsel_clksw_1 with 154 devices
to 122 (310 and 62 s). picsel_decap_4 takes its operating points alone. That is
about 1,980 s of ngspice, or 17 minutes at today's two workers. A new cell's
first run searches its constraints cold, which for picsel_icg_2 adds about two
minutes once. The sign-off adds bank_phase's 340 device-us at both corners
(about 1,200 s of ngspice at the switch benches' 3 to 4.5 s a device-us),
switch_phase's growth to about 170 device-us, switch_dip and switch_held at
about 80 and their two fault runs, and the bank's drc, lvs, pex and logic, about
2,300 CPU seconds more in all, so the sign-off rather than characterisation is
the stage most at risk.

The clean-clone .ci/run of commit 65bcbcc, which adds picsel_decap_4 and
picsel_bank4, took 2,054 s (3,697 CPU seconds) under taskset on two cores with
an empty HOME on 21 December 2026, with the rest of the machine nearly idle:
characterisation 674 s (1,327 CPU, 1,308 s of ngspice for the same 536.4
device-us), the tests and the block side by side 224 s, and the sign-off
1,107 s (1,962 CPU). The sign-off is 216 to 236 s and 442 to 485 CPU seconds
over the three runs above. In it logic took 714 s, against 489 to 552 s, since
the bank's 54 vectors of 1 ns on 696 devices (37.6 device-us a corner) take
180 s of wall time on two cores alone. The decap's bench simulates 0.04
device-us a corner.

The clean-clone .ci/run of commit 8069fac, in which the switch's tables take
four slews and three loads, took 1,286 s (2,363 CPU seconds) under taskset on
two cores with an empty HOME on 21 December 2026, with the rest of the machine
nearly idle. Characterisation took 423 s (837 CPU, 826 s of ngspice for 621.7
device-us), the tests and the block side by side 245 s, of which
tests/test_switch_interpolation.py simulates 55.0 device-us, and the sign-off
590 s (1,045 CPU), with arcs 443 s and logic 387 s. ngspice spent 1.33 s a
device-us in characterisation, against 2.2 to 2.3 s in the three runs of
4dc619d, so these wall times are not comparable with theirs. At the two rates,
the ten cells' 1,030 device-us would take about 1,370 s and 2,350 s of ngspice,
11 and 20 minutes on two workers.
