Characterisation
================

The Liberty files in lib/ come from our own ngspice runs on the netlists that
``signoff extract`` writes (build/extracted/CELL.spice), with the kit's device
models loaded as the sign-off loads them: the corner sections of
cornerMOSlv.lib and the other model files, and the compiled PSP models through
a ``.spiceinit`` in each run folder. ``make lib`` runs picsel/characterise for
every cell and corner in one pool of workers, and ``make verilog`` writes the
Verilog models from the typical Liberty.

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
2.5074 ns) and its load index (1 fF to 300 fF). One transient serves one row of
a table: the deck holds a copy of the cell for each load, each with its own
input sources and its own VDD source, and the time step is at most 10 ps. In
that transient the related pin toggles from every side state that the arc
allows, in both directions, and the table keeps the slowest delay and the
largest slew. Each toggle has a slot long enough for the output to settle, and
the run fails if any output of any copy is more than 5% of VDD from its due
rail at the end of a slot. One more copy, lightly loaded, takes the toggles of
the same pin that move no output, for the input pin's internal power.

Internal energy is the charge drawn from VDD over the slot times VDD, less the
leakage over the slot (read from the settled current before and after the
toggle), and less the load's C V\ :sup:`2` only on an edge where the output
rises. It is the mean over the side states. An input pin's energy is given
only under a ``when`` that holds every state from which its toggle moves no
output.

Pin capacitance is the charge delivered by the input source over the swing,
with the output unloaded, in every state of the cell. The Liberty takes the
largest for each edge. Leakage is one operating point for every settled state,
with ``.nodeset`` on the storage nodes for the stored states, and the cell's
figure is the mean.

Constraints
-----------

Setup, hold, recovery and removal tables are 3 by 3 on the constrained and
related pin slews (18.6 ps, 640.8 ps and 2.5074 ns). Minimum pulse widths are
tables of three entries on the pin's own slew. Each entry is the least offset
that passes, found by a search of a fixed count of steps. A step simulates four
copies of the cell at four offsets in one transient, so that each step narrows
the bracket to a fifth. The first row of a table starts from a window of
-1.5 ns to 1.5 ns and takes five steps. Every later row starts from the
neighbour entry's result, 60 ps either side, and takes three steps. A window
that misses the limit moves by twice its width. A search may move its window
up to four times before it has both a passing and a failing offset, and it then
takes the rest of its steps to narrow that bracket, so a bracket found late is
narrowed as far as one found at once. A search that has not bracketed its limit
after four windows fails the run. The spare moves were added for
picsel_icg_1's hold at the slow corner, whose entry moves by more than a
nanosecond between rows of the related slew.

A latch step passes when the output holds its due value one phase after the
closing edge (the slower ramp plus 1.5 ns), within 10% of VDD, and when either

- its delay from the counted edge is pushed out by less than 10% against the
  same race at an ample offset (setup, recovery and pulse width), or
- an output that must stand strays by less than 10% of VDD (hold and removal).

The storage node starts from ``.ic`` where the race begins in a stored state.
A pulse width covers storing either level, and the table takes the larger.

The clock gate's latch is seen only through GCLK, so its steps are judged on
one high phase of CLK, as long as a latch's reading phase. The due outcome is
the output while CLK is high after its last rise in the race.

- Where a GCLK pulse is due (GATE setup rising, GATE hold falling, and both
  CLK pulse widths), the step passes when the longest GCLK pulse, timed at 50%
  of VDD, lasts at least 90% of CLK's high phase, reaches within 10% of VDD,
  and its delay from CLK's rise is pushed out by less than 10% against the same
  race at an ample offset.
- Where GCLK must stay low (GATE setup falling and hold rising), the step
  passes when GCLK stays under 10% of VDD from the first edge to the end of
  the phase.

A CLK low pulse is followed by a rise and a full high phase, in which the
stored GATE must show as a whole GCLK pulse.

Verilog models
--------------

picsel/characterise/verilog.py writes verilog/CELL.v from the hand-written
behaviour in verilog/behaviour/CELL.v and the typical Liberty. A path delay is
the Liberty entry at 96.6 ps input slew and 23.4 fF load. Setup, hold,
recovery, removal and width are the entries at 18.6 ps on both pins, and a
check with a rising and a falling table takes the larger.

Run time
--------

All limits are counts of steps and runs, and no run is cut off by time. Each
ngspice process runs on one thread in its own folder under
build/characterise/CORNER/CELL/, and the pool has as many workers as the
machine has cores. The characteriser prints the count of ngspice runs and
transients, the device-nanoseconds simulated and the time, and ``.ci/run``
prints the stage time.

For picsel_mux2i_1, picsel_latp_1, picsel_latn_1 and picsel_icg_1 at both
corners, ``make lib`` makes 468 ngspice runs with 592 transients. On an 8-core
machine it took 426 s with eight workers and 2,784 s of ngspice time in all.
The same command with ``--workers 2`` took 1,353 s, and its Liberty files were
the same byte for byte. Of the 2,670 s of ngspice time in that run,
picsel_mux2i_1 took 161 s, picsel_latp_1 906 s, picsel_latn_1 898 s and
picsel_icg_1 739 s, and the constraint searches took about 617 s of each of
the last three. At that rate the plan's 15 minutes on two cores do not hold
for ten cells (see signoff/pending).
