Design review table
===================

Every fault found so far in the PICSEL design is listed here with its fix and
the test or run that covers it now. The first three tables take the findings of
*Design review of the first plan* in its own groups, and the fixes are carried
in *PICSEL architecture*. Where a part is not built yet, the row says so and
names the work that will cover it.

First review
------------

Ordinary operation
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The runt bound was 0.9 of the shorter of the two clocks' high phases. A
       clipped pulse of the slower clock stays above that bound, so the loss
       goes unseen.
     - high
     - A high pulse is judged against the high phase of the clock that made
       it, and a low pulse against the low phase of the clock whose rise ends
       it, both with a bound of 0.95.
     - For the switch, the switch_runt, switch_min_high and switch_min_low
       rows of switch_phase, and tests/test_switch_pulses.py (high and low
       pulses at 0.94 and 0.96 of their phases). For the bank, the bank_phase
       rows when picsel_bank4 is built.
   * - O2
     - The plan promised a switch-over low of one low phase of each clock
       (5.15 ns). When the new clock falls 0.2 ns after the old path turns
       off, the low lasts only 3.35 ns.
     - medium
     - The stated minimum is one low phase of the new clock.
     - For the switch, the switch_min_low row of switch_phase (1.0093 at typ
       and 1.0149 at slow in the sign-off's spec check of 20 December 2026).
       For the bank, the bank_min_low row when picsel_bank4 is built.
   * - O3
     - The characteriser took the load's C V\ :sup:`2` off every energy entry,
       so a falling-output entry at 300 fF came out near -420 fJ and rise plus
       fall fell short of the sign-off's energy figure.
     - medium
     - C V\ :sup:`2` is taken off only where the output rises.
     - tests/test_characterise.py: test_falling_output_energy_keeps_no_cv2,
       test_rising_output_energy_is_supply_energy_less_cv2 and
       test_output_fall_power_at_300ff_has_no_cv2_taken_off, which reads both
       committed Liberty files. test_output_fall_power_at_300ff_is_not_negative
       is a listed miss on signoff/pending: picsel_mux2i_1's Y fall_power at
       300 fF is about -3 fJ, which a second simulation confirms. The second
       simulation tests/test_second_simulation.py compares the rise and fall
       energy of one entry with C V\ :sup:`2`, and the sign-off's arcs check
       compares each pin's rise plus fall energy.
   * - O4
     - A short S pulse during a switch-over can leave both synchronisers of
       the switch set for a cycle. The case was noted and not simulated.
     - medium
     - S must stay put for at least three cycles of the slower clock. The
       datasheet states this and the bench keeps it.
     - The change list of switch_phase holds S for at least 16.4 ns after a
       rise and 14 ns after a fall, against three CLK1 cycles (12.3 ns), and
       tests/test_switch_phase.py holds it to that. bank_phase when
       picsel_bank4 is built. The datasheet section comes with the switch's
       Liberty.
   * - O5
     - The clock gate was counted at 16 devices, while its structure needs 18.
     - low
     - The device counts in the plan are corrected.
     - The drawn picsel_icg_1 takes GATE through its transmission gate straight
       onto the storage node and feeds the NAND from that node, so it needs no
       input inverter and has 16 devices. The sign-off's lvs matches the 16
       devices against the schematic, and doc/cells.rst gives the structure.

Limits, errors and mode changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With S = 0, CLK1 idle low and path 1's latches powered up at 1, Q1
       holds E0 low after Q0 falls, so the switch output stays low until CLK1
       runs.
     - high
     - Both latches take an active-low RESET_B, and the switch and the bank
       clear all their latches with it at power-up.
     - Partly built. picsel_latp_1 takes RESET_B in its forward NAND2, and the
       sign-off's logic check of picsel_latp_1 (its transistors against its
       Verilog model at both corners, reset while the latch is transparent
       included) passes in ``signoff run signoff/picsel.toml``. The
       bank_start row is not built yet and comes with bank_phase.
   * - L2
     - A latch's setup is against its closing edge, after which there is no
       clock-to-output delay to push out. A clock-gate hold failure can clip
       GCLK while its rise delay still looks normal.
     - medium
     - A latch step passes on the value still stored one phase after the
       closing edge. A clock-gate step also needs a GCLK high pulse of at
       least 90% of the CLK high phase, besides the 10% pushout.
     - For the latches, tests/test_characterise.py (push-out at 9% and 11%, a
       standing output at 9% and 11% of the swing, and a value not stored),
       tests/test_search.py (a score just inside and just past its limit, and
       a limit between two offsets a picosecond apart) and
       tests/test_second_simulation.py (the setup and hold of
       picsel_latp_1 and picsel_latn_1 at one entry, and against the wrong
       clock edge of each, and picsel_latp_1's recovery, removal and pulse
       widths). For the clock gate, tests/test_clock_gate.py
       (a GCLK pulse of 89% and 91% of the CLK high phase, push-out at 9% and
       11%, a GCLK that must stay low at 9% and 11% of the swing, a runt, a
       missing and a split pulse, and garbled and truncated wave files) and
       tests/test_second_simulation.py (GCLK whole at picsel_icg_1's setup and
       hold entries and clipped 30 ps short of each). The sign-off's arcs check
       runs every setup, hold, recovery, removal and pulse width of the three
       cells at both corners.
   * - L3
     - The CPL MUX2's restoring pair fights the pass path hardest at sf, where
       the pull-up is about 30% stronger relative to the pull-down than at ss,
       and no check ran at sf.
     - medium
     - The pair is sized at sf, and our own bench runs the cell at mos_sf,
       1.08 V and 125 C in CI.
     - The cpl_sf bench, run by the sign-off in CI at mos_sf, 1.08 V and
       125 C, with the rows cplmux2_sf_mid, cplmux2_sf_mid_b and
       cplmux2_sf_outputs, and its own tests in tests/test_cpl_sf.py,
       which also compare the margin with the balance of the two devices'
       currents.
   * - L4
     - The clock gate latched EN on the switched clock, which is no pin. An EN
       launched from a CLK0 flop lands within 50 ps of the switched clock's
       rise within 63 cycles after a switch to CLK1.
     - medium
     - Each channel synchronises EN to its switched clock with two latches
       before the clock gate, and bank_phase moves EN as well as S. R6 changes
       the order of the two latches.
     - Partly built. picsel_bank4 synchronises EN[k] with picsel_latn_1 and
       picsel_latp_1 on SWCLKk, matched by lvs. The bank_runt row comes with
       bank_phase.
   * - L5
     - Metastability offsets measured from the clock pins miss the master's
       real closing point, which the enable gate's delay moves.
     - medium
     - The flip point is found by bisection at each corner and the offsets
       are taken from it. R5 moves this search onto the bank's own netlist.
     - For the switch, switch_phase finds the flip of S at each clock by a
       search on the extracted switch at each corner (flip0_ps and flip1_ps).
       For the bank, bank_phase when picsel_bank4 is built.

Budgets
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A transient of a 20-device kit cell took 0.43 s (tt) and 0.49 s (ss) at
       a 10 ps step, not the assumed 0.15 s, and a 50 ps step moved a delay by
       6 ps. At that rate 5,000 runs take 19 minutes on two cores against a
       budget of 14.
     - high
     - One transient serves a whole table row with a cell copy for each load,
       searches start from the neighbour point's result, and characterisation
       has 15 minutes set from the measured rate.
     - The characterisation stage time that ``.ci/run`` prints, with the
       count of ngspice runs and transients and the device-nanoseconds that
       the characteriser prints. doc/characterisation.rst gives the measured
       figures for the first two cells.
   * - B2
     - Searching the switch's S setup and hold on the whole switch takes 1,440
       runs of about 7 s, or 168 core-minutes.
     - high
     - S is searched on a one-path bench (about 0.7 s a run) and its
       constraints are single values. The whole switch only confirms them.
     - Partly built. picsel_clksw_1 is drawn and not characterised. Its S
       flip is searched on the whole extracted switch by switch_phase (four
       copies a transient, short transients to the master's outcome), which
       took 68 device-us a corner with the main run, and the Liberty holds no
       setup or hold on S. The characterisation stage time comes with the
       switch's Liberty.
   * - B3
     - bank_phase as 128 runs of 18 s at each corner took 38 minutes, past the
       sign-off's 30-minute limit for one run.
     - high
     - One transient of about 400 ns at each corner with 16 change times on
       each channel, clocks of 2.5 ns and 4.1 ns, and minutes = 12 on the
       bench.
     - Not built yet. The sign-off's bench time for bank_phase when
       picsel_bank4 is built.
   * - B4
     - The stage budgets added up to exactly 60 minutes and left out the
       sign-off's DRC (42 s a cell and 143 s for 340 abutted pairs).
     - medium
     - The plan is 50 minutes with the sign-off's parts listed, and 10 minutes
       stay unallocated.
     - Partly built. ``.ci/run`` prints the time of each stage. The stages
       that exist now are install, views (netlists, layouts, LEF),
       extraction, own tests and the sign-off. The others are timed as they
       are added.
   * - B5
     - At 72 sites picsel_clksw_1 leaves 16 sites for 22 drawn devices, which
       need about 17 at the kit's density.
     - medium
     - Budgets of 79 sites for picsel_clksw_1 and 81 for picsel_clksw_2. R3
       raises both again.
     - lef/picsel_clksw_1.lef: 99 sites (47.52 um) for 122 devices, which
       the sign-off's lef and lvs checks read. picsel_clksw_2 is not drawn
       yet.

Found while drawing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The plan's latch (a clocked input inverter into the storage node, a
       forward NAND2 with RESET_B, a clocked feedback inverter, an output
       inverter and one clock inverter, 16 devices) puts three inversions
       between D and Q, so Q would follow !D.
     - high
     - picsel_latp_1 takes D through a transmission gate into the storage
       node and keeps RESET_B in the forward NAND2, so that reset acts while
       the latch is transparent. GATE is buffered by two clock inverters,
       which keeps 16 devices and leaves the GATE pin a single gate load.
       picsel_latn_1, not drawn yet, has the same three inversions in the
       plan and is to take the same form.
     - The sign-off's lvs of picsel_latp_1 against its schematic, and its
       logic check at both corners (Q follows D while GATE = 1, holds while
       GATE = 0 and is 0 while RESET_B = 0).
   * - D2
     - The switch's tables of two slews and two loads read delays 9% short
       between points (typ).
     - medium
     - Four slews and three loads.
     - tests/test_switch_interpolation.py, at every grid middle at both
       corners.
   * - D3
     - switch_held gives path 0 a chance of 10^-7.6 per S change at
       slow_1p08V_125C, which misses switch_failure (at most -12).
     - high
     - A first latch before each path's master (*PICSEL architecture*), not
       built yet.
     - ``unbuilt:spec:switch_failure``

Second review
-------------

The issue "Cases from a second review of the plan" gives six more cases, all
in the clock switch and the bank. We judged them by reading the plan. No
simulation was run for them, because neither the switch nor the bank is built.
Each rule below is written into *Clock switch and bank*, and each case stands
on the sign-off's pending list under the key in the status column until the
part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
   * - R1
     - bank_phase judges each pulse only against the clock that made it and
       never asks for a pulse to exist. A channel whose GCLK is dead, that
       never turns on its CLK1 path, that ignores EN or whose S pins are
       crossed still passes.
     - high
     - bank_phase derives the expected clock of each channel from S and EN.
       After the stated handover and enable latency it counts every missing,
       extra or wrong-clock pulse in runt_pulses.
     - Not built yet (bank). Pending as ``unbuilt:case:bank_expected_pulses``.
   * - R2
     - If each S interval holds one EN change, every S rise can meet EN = 1 and
       every S fall EN = 0 (or the reverse). A fault in the switching
       direction taken while EN = 0 then never reaches GCLK.
     - medium
     - The pulse, ratio and runt rules apply to each channel's switched clock
       (the CLK node of its clock gate) as well as to GCLK.
     - Not built yet (bank). Pending as ``unbuilt:case:bank_switched_clock``.
   * - R3
     - S rises as CLK0 falls and catches path 0's master undecided. The
       transparent slave lets Q0 dip, E1 pulses high and path 1's master takes
       it, so Q1 rises at the next CLK1 fall while Q0 resolves back to 1. Both
       gates are then open and the switch output is the OR of two unrelated
       clocks.
     - high
     - Each path has a picsel_latp_1 on its own clock after Qk, and the other
       path's enable NOR takes both Qk and that latch's output, so it sees
       only a settled turn-off.
     - Built in picsel_clksw_1, whose lvs matches the settling latches and
       NOR3 enables. The planted case tests/faults/clksw_settled_turnoff.patch
       takes Q0S out of E1, and switch_phase does not catch it: the last
       search transients show no undecided master. It is a listed miss,
       ``picsel:faults:clksw_settled_turnoff``.
   * - R4
     - One RESET_B clears every switch and synchroniser of the bank, so
       recovering one channel from a stopped clock cuts pulses on the other
       three.
     - medium
     - The bank has RESET_B[3:0], one for each channel's switch and enable
       synchroniser, and all four are held low at power-up.
     - Built in picsel_bank4, whose lvs matches four RESET_B bits, one for
       each channel's switch and enable latches. The sign-off's logic check
       of the bank resets channel 2 alone while the other three run, and its
       GCLK bits agree with the structural model at both corners (clean-clone
       .ci/run of commit 65bcbcc). bank_start, which holds all four low at
       power-up, comes with bank_phase.
   * - R5
     - The metastability points are aimed with another circuit (the one-path
       bench with another time step). A shift of more than 10 ps puts all six
       points on one side of the flip, so no undecided master is simulated
       and nothing reports it.
     - high
     - The flip time is found on the bank's own netlist with its drivers and
       time step, and the bench fails unless the master's outcome differs
       between the points before and after it.
     - Not built yet (bank). Pending as ``unbuilt:case:bank_flip_in_bank``.
   * - R6
     - In the order picsel_latp_1, picsel_latn_1, clock gate latch on the
       switched clock, the last two are both transparent while the switched
       clock is low and both close at its next rise. The second latch adds no
       time, and only one low phase is left to resolve.
     - medium
     - EN goes into picsel_latn_1, then picsel_latp_1, then picsel_icg_1,
       which gives a whole period to resolve with the same devices and the
       same start-up cycle count.
     - Built in picsel_bank4 and its schematic (picsel_latn_1, then
       picsel_latp_1, then picsel_icg_1, all on SWCLKk), matched by lvs, and
       held by tests/test_bank_schematic.py and the tiler's net list in
       tests/test_bank_tiler.py.

Review of the changed switch and bank
-------------------------------------

These are the findings of *Design review of the first plan*, section "Review
of the changed switch and bank". The switch is built and judged by
switch_phase at both corners. The bank is tiled and passes drc, lvs, pex, lef
and logic, and its bench bank_phase is not written yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - picsel_latn_1 still takes an EN change that comes 23.4 ps (tt) or
       36.5 ps (ss) after the switched clock's 50% point, so an enable latency
       counted from that point makes a working bank fail bank_runt.
     - high
     - The enable latency is counted from the capture instant that the flip
       search finds.
     - Not built yet (bank). bank_phase and a case in its own tests with EN
       20 ps after the rise. switch_phase already measures its handover from
       the S change and finds the capture instant of S by the same kind of
       search (flip0_ps and flip1_ps in its output).
   * - C2
     - bank_phase with searches from reset took 16 to 19 minutes a corner
       against minutes = 12, and 400 ns is too short for its change list.
     - high
     - Searches start from a set state, end at the outcome, use four probes
       and stop at a fixed count. The run's length follows from the change
       list, and minutes comes from a measured run.
     - For the switch, switch_phase works this way: ``.ic`` set states, four
       copies a transient, four short rounds and at most two last ones, and
       two main-run copies of about 150 ns that follow from its change list.
       It simulates 68.1 device-us a corner. In the sign-off's spec check of
       20 December 2026 a corner took 244 s (typ) and 240 s (slow) on two
       cores, and the bench states minutes = 10. bank_phase is not built
       yet.
   * - C3
     - An edge moves by up to 8 ps with the simulation's history, so a flip
       found in a short search and placed in a long run can miss the
       undecided master.
     - medium
     - The undecided master is judged in the search's own last transients,
       which straddle the flip, at a step of 10 ps or less.
     - switch_phase: the last transients of each search run through the
       handover and are judged by the pulse rules, and the row
       switch_flips_straddled needs both searches to straddle.
       tests/test_switch_phase.py has a search whose last transients agree,
       which must not count. The bank's search is not built yet.
   * - C4
     - A table row of seven copies of the switch took 10.8 to 32.9 s at ss,
       about 20 minutes of characterisation against 15.
     - medium
     - Switch rows start from a set state, and the switch's budget is checked
       on a measured row before its tables are fixed.
     - Not built yet. The switch's Liberty comes with the issue "The switch's
       Liberty and its place in the routed block".
   * - C5
     - The one-path bench used a NOR2, while the switch has NOR3s, so the S
       setup came out 39 to 70 ps optimistic at ss.
     - medium
     - The S path of the search is the drawn NOR3.
     - switch_phase searches on the whole extracted switch, so S goes through
       its drawn inverter and NOR3.

Review of the quiet output stages and the cheaper characterisation
------------------------------------------------------------------

These are the findings of *Design review of the first plan*, section "Review
of the quiet output stages and the cheaper characterisation". The
characterisation rows are built. No quiet output stage is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A break-before-make stage with 200 ps gate edges took 1.26 times
       sg13g2_lgcp_1's rising delay and 1.51 times its falling delay at typ,
       and still drew 0.91 times its peak current. Holding the plan's peak and
       slope targets needs about 390 ps to half swing, past the 1.2 times
       delay bound, and each quiet stage lengthened a high pulse by 30 ps at
       ss.
     - high
     - No fixed turn-on time. The stage form and its point are chosen by a
       sweep against delay at ss within 1.2 times the kit's, starting from
       picsel_mux2i_1's form, and the study reports each cell's duty-cycle
       change at ss with a light load.
     - In part. The study bench reports each cell's duty-cycle change at
       slow_1p08V_125C with 5 fF (*Supply current per clock edge*). The
       quiet stages and their sweep come with the double output stage
       cells, pending as ``unbuilt:cell:picsel_icg_2``,
       ``unbuilt:cell:picsel_clksw_2`` and ``unbuilt:cell:picsel_mux2i_2``.
       switch_phase already bounds the switch's high and low pulses at 0.95
       of their phases.
   * - Q2
     - The plan said a quiet stage removes crowbar charge, but in
       sg13g2_lgcp_1 at typ the output PMOS drew 78.9 fC of 98.6 fC a cycle
       (the load's C V), and a quiet version drew 1.01 times the kit's charge.
     - high
     - The text of *PICSEL architecture* is corrected: the stage shapes the
       current, and charge per cycle falls only with fewer or smaller clocked
       devices.
     - The study's charge rows study_mux_charge, study_icg_charge and
       study_cpl_charge, measured at both corners by the study bench.
   * - Q3
     - The budget counted single-copy runs while every table row held seven
       copies, so ten cells would overrun the 15 minutes of characterisation
       on two cores.
     - medium
     - Characterisation is counted in device-us, 1,100 for the ten cells at
       both corners, and the first four cells come down to 0.40 of their
       1,682.3.
     - The characteriser prints each cell's ngspice runs, transients,
       device-us and ngspice time, and .ci/run shows them. The four cells now
       simulate 590.8 device-us (0.351 of 1,682.3), from per-load row decks,
       searches that bracket, interpolate or halve to a resolution, and decks
       grouped by their slower ramp (doc/characterisation.rst). The budget row
       of signoff/pending gives the two-worker time and the projection for
       ten cells.
   * - Q4
     - A latch's hold criterion is binary: the stored value flips between two
       offsets a picosecond apart with no reading between, so interpolating a
       stray to a fixed level put the hold 38 ps late.
     - medium
     - Only setup, recovery and pulse width interpolate, on push-out or pulse
       ratio. Hold and removal halve their bracket, with a count of steps
       sized for the bracket and the resolution.
     - tests/test_search.py: a limit between two offsets a picosecond apart, a
       continuous search on a criterion with nothing to read, a halving count
       sized for its bracket, and a search that does not bracket within its
       moves, which fails. tests/test_second_simulation.py checks a setup,
       hold, recovery, removal and both pulse width entries of picsel_latp_1
       at typ at a 1 ps step. The sign-off's arcs check passed every
       constraint of the four cells at both corners on the new Liberty.

Review of the held masters and the bank's bench
-----------------------------------------------

These are the findings of *Design review of the first plan*, section "Review
of the held masters and the bank's bench". The switch's bench switch_held is
built (*Clock switch and bank*, section "Settled-turn-off bench"). The bank is
tiled and its bench is not written yet, so H3 and H5 stand as rows of the bank's
cases on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A master held at its balance point reads as a solid 1 downstream, so
       Q0 never dips and the held-master bench cannot catch the planted case
       that feeds path 1's NOR3 from Q0; pulling Q0 low across a fall of CLK1
       does.
     - high
     - switch_held's gating part is the dip case, whose runt count takes
       merged, extra, missing and wrong-clock pulses against the clock that S
       selects. The fault is aimed at that row, and the held master stays as
       a recorded allowance.
     - switch_held_runt at both corners (0 on the design as drawn in
       ``signoff sim`` of 21 December 2026; 4 at typ and 2 at slow on a copy
       with the planted patch), the sign-off's faults check of
       clksw_settled_turnoff, which simulates switch_held alone and caught it
       with 4 at typ and 2 at slow (``signoff run signoff/picsel.toml --only
       faults``, 21 December 2026), and
       tests/test_switch_held.py's merged pulse of both clocks. Held, Q0
       stayed at or above 1.146 V (typ) and 1.029 V (slow), as the review
       found.
   * - H2
     - With the element closed before the closing edge, D drags the held node
       far from balance for about 0.2 ns, and a copy released then with its
       offset towards the old value resolved the other way, so a bench that
       checks every outcome fails a correct switch.
     - medium
     - Releases start once the held node is within a stated margin of
       balance, and the bench checks that margin at release and the outcome.
     - switch_held releases first at 0.35 of the low phase, reads the
       balance level from the latest release, and fails a copy released more
       than 20 mV from it, resolving against its 40 mV offset or undecided
       0.5 ns after its release. tests/test_switch_held.py has a copy 25 mV
       off balance, one 15 mV off (passes), one resolving the wrong way and
       one never resolving. At both corners every copy was within 3 mV.
   * - H3
     - Eight S changes a direction on each channel, held 12.3 ns, need a
       main run of 184.5 ns, about 202 device-us a corner for the bench.
     - high
     - Four S changes a direction on each channel (still 16 phases of each
       clock in each direction over the bank), a main run of about 100 ns,
       170 device-us a corner in all.
     - Not built yet (bank): ``unbuilt:case:bank_phase_count``. bank_phase
       is to print its device-us for each part.
   * - H4
     - The row was given as about 138 sites, while the plan's widths add to
       144 to 148.
     - low
     - Row widths are read from the leaf LEFs, and the decap count follows
       from them.
     - picsel/layout/bank.py reads each cell's width from build/lef/ and
       refuses a LEF that disagrees with the drawing. tests/test_bank_tiler.py
       pads rows of unequal content and fails a row off the decap grid. The
       rows are 138 sites of logic and two decaps, and the bank's LEF is
       70.56 um by 15.56 um.
   * - H5
     - The bank's held enable latch, picsel_latn_1, closes on the switched
       clock's rise, so a release a quarter into the low phase tests nothing.
     - low
     - It is held across the rising edge and released a quarter of the high
       phase after it.
     - Not built yet (bank): ``unbuilt:case:bank_held_enable_latch``, for
       bank_phase's held case.
