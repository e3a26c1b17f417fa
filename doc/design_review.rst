Design review
=============

The first design review of the plan, held before any design work, gave nine
findings, a second review added four cases, and a review of the changed
constraint method gave findings 10 to 14, a review of the settled
constraint decks gave findings 15 to 19, and a review of the two clock
histories gave findings 20 to 24, and a review of the other output's load
gave findings 30 to 32. Rows 37 and 38 are issues found after the release,
and so are rows 36 and 42.
This table keeps our own
record of each: the case that fails, how much it matters, what we did, and
the test or run that covers it. Where the part is not built yet, the row
says which part will cover it, and the item stands in ``signoff/pending``.

Figures quoted here come from the sample build of sg13g2_dfrbp_1 (``make
sample``) and from ``signoff run signoff/sample.toml`` on it, unless a row
names another run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - Setup of D on sg13g2_dfrbp_1 on the kit's 4 by 4 constraint grid is
       up to 11 ps off between grid points, and a relative threshold never
       triggers above 100 ps.
     - high
     - ``bin/alcorn refine`` applies the rule at the centre and the four
       edge midpoints of every grid cell, for at most three rounds, and an
       interval still unmet fails the table. An edge midpoint that misses
       adds the midpoint of its own axis only. Delay and slew tables are
       refined against half their bound (2.5 % or 1 ps) once for the
       family and keep 12 slews by 9 loads. Each constraint table has its
       own pair of vectors at each corner, kept under CELL/CORNER in
       ``config/grids.tcl`` with the run that made them. They start from
       seven points spaced as the square of a uniform step (18.6 ps,
       87.7 ps, 295 ps, 641 ps, 1.125 ns, 1.747 ns, 2.507 ns), and are
       refined against 3.5 ps, the 5 ps bound less a margin of 1.5 ps
       (see finding 10). The check at unseen slew pairs then judges every
       interval of both axes at each corner.
     - ``tests/refine.test`` (an edge midpoint that misses while the centre
       holds, three rounds passing and a fourth failing),
       ``tests/interp.test``, and ``bin/alcorn constraints`` at both sample
       corners in every CI run.
   * - 2
     - Removal of RESET_B has no output edge in a passing trial, and the
       latch setup of sg13g2_dlhq_1 has a negative GATE-to-Q delay, so a
       pushout rule fails the relaxed trial.
     - high
     - One pass rule per class (flip-flop, removal, latch setup, latch hold,
       clock gate), named per arc in the cell description. Removal judges
       the output's extremes over the window and needs no edge.
     - ``tests/outcome.test``: one passing and one failing trial per class.
       ``tests/latch.test`` and ``tests/clockgate.test`` judge recorded
       ngspice trials of sg13g2_dlhq_1 (latch setup and hold) and
       sg13g2_lgcp_1 (a pulse asked for and none asked for), one passing
       and one failing each. The setup of D rising on sg13g2_dlhq_1 at
       typ_1p50V_25C lands at 80.5 ps at the fastest slews, between the
       recorded passing 0.12 ns and failing 0.04 ns trials and far from
       the relaxed 0.637 ns.
   * - 3
     - A failing setup trial prints "measure failed" and no delay, and an
       aborted run ("timestep too small") was read as a failing trial.
     - high
     - A trial prints a settle flag, the final level, the output's extremes
       and the delay only on a crossing. No crossing, or an output that
       ends between 10 % and 90 %, is a failing trial. A missing flag, an
       aborted analysis or any other error fails the job.
     - ``tests/outcome.test`` on recorded ngspice outputs: pass, failing
       trial, abort, missing flag, garbled line.
   * - 4
     - At typ_1p20V_125C the 25 C tables are off by 0.3 % to 2.9 %, so the
       hot-corner fault hides.
     - high
     - The sample runs at typ_1p50V_25C and typ_1p50V_125C, and the fault
       names a slew item.
     - The ``hot_corner`` fault of ``signoff/sample.toml`` in every CI run.
       Measured gap at its item: see the closing table below.
   * - 5
     - CI with one cell of each group at two corners needs about 88 minutes
       on 2 cores.
     - high
     - CI builds sg13g2_dfrbp_1 alone at two corners. Every trial starts
       from a state that the preparing edges leave once per table (written
       by ``wrnodev`` and read back as ``.ic`` through an operating point),
       and its window follows the offset, so it starts 0.3 ns after the
       saved state and stops 2 ns after its last edge. An entry runs in one
       ngspice process with ``alterparam`` and ``reset`` between trials.
       Side states are probed at the grid corners, those of a pulse width
       at its end slews. Constraint entries take the secant of finding 14
       and so about 4 trials where a bisection took 12 to 16.
     - ``.ci/run`` prints its stage times; the timed run on two cores is
       given below.
   * - 6
     - Magic 8.3.629 names the pieces of a net NET.tK and NET.nK and drops
       the ``#``, so a rule expecting NET and NET.nK fails a clean cell.
     - medium
     - Nodes map to nets by removing ``.nK`` or ``.tK`` and comparing with
       the LVS name less its ``#``; any other suffix is an error.
     - ``tests/check.test`` (clean netlists pass, unknown suffix fails) and
       the ``clock_resistor`` fault, which drops ``R5 CLK CLK.t0`` and is
       caught by the port-reach rule.
   * - 7
     - The release build of six cells at fourteen corners needs 8 to 10
       hours on 8 cores.
     - high
     - Every job is a run folder that writes ``done`` last, and a folder
       whose deck or settings changed runs again, so a stopped build
       resumes and loses at most the jobs in flight.
     - ``tests/jobs.test`` (a finished job is skipped, a changed deck runs
       again). ``bin/alcorn release`` resumes each cell from its run
       folders and keeps its verdict, so checks made on the same tables
       are not made again.
   * - 8
     - A locked limits file that holds ``[library] cells`` or ``lib`` makes
       ``signoff validate`` fail as the sample grows.
     - medium
     - ``signoff/sample.limits.toml`` holds kind, kit and the corners only;
       the cell list and library paths stay in ``signoff/sample.toml``.
     - The ``lock`` check of every ``signoff run`` in CI.
   * - 9
     - A cell that misses an own check or ``signoff`` is already written
       into the library, and nothing leaves it out.
     - medium
     - ``bin/alcorn release`` writes a library of each cell alone, runs
       our own checks on it, and assembles the corner's library from the
       cells that passed; a cell that missed gets a pending row with its
       measured errors.
     - ``tests/release.test``: one cell's check fails, in both orders of
       the cells, and the assembled library lacks it while its row names
       the miss.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Case
     - Status
     - What we did
     - Test or run
   * - 1
     - A bound widened to twice its value lets an 8 % RESET_B arc ship.
     - handled
     - No bound of ours can be widened: the unseen points use 5 % or 2 ps,
       the timed paths 10 %, and ``signoff/sample.toml`` has no ``wider``
       table. An arc that misses is left out of the library and listed with
       its error.
     - ``tests/verify.test`` and ``tests/paths.test`` test each bound just
       past its limit.
   * - 2
     - A trial's figures cannot tell a clean quiet output from a runt, so a
       clock-gate setup can be optimistic; removal and latch hold never
       measure their 10 % limits.
     - fixed where built
     - Every constraint and pulse deck prints the output's minimum and
       maximum over the judged window, and clock-gate decks the GCLK width.
       Removal and latch hold are judged on the extremes, and a clock gate
       fails a runt where no pulse is expected. The clock gate
       sg13g2_lgcp_1 is characterised with this rule, every search a
       bisection.
     - ``tests/outcome.test`` on recorded pulses: full pulse, runt, no pulse.
   * - 3
     - Constraint coverage pooled over corners leaves an interval unchecked
       at the corner where it misses.
     - fixed
     - Each constraint table has its own index vectors at each corner,
       refined there, and ``bin/alcorn constraints`` checks every interval
       of both axes of every table at each sample corner on its own.
     - ``bin/alcorn constraints`` at typ_1p50V_25C and typ_1p50V_125C in
       every CI run; ``tests/verify.test`` (the pairs cover every interval,
       the last included).
   * - 4
     - An RC netlist that lost the capacitors of one net passes every rule.
     - fixed
     - The netlist check compares each net's total capacitance, grounded
       and coupling, between the RC and C-only netlists within 1 %. On the
       real cell it found that Magic 8.3.629's ``extresist`` output books
       coupling as capacitance to VSS and drops the substrate part
       (-34 % to +39 % per net), so the extraction now takes the RC
       netlist's capacitors from the C-only netlist of the same run.
     - ``tests/check.test`` (capacitance-8 and -9: one net's capacitors
       lost; clean-1a: Magic's own RC netlist fails) and
       ``tests/extract.test`` (the assembled netlist matches per net).

Findings of the constraint review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 10
     - The CI count left out the constraint check, and a full bisection at
       each unseen pair would take most of CI's hour.
     - high
     - ``bin/alcorn constraints`` decides each pair with three plain
       trials in one ngspice process: the pair's own relaxed trial, the
       value that OpenSTA reads moved 5 ps to the passing side, which must
       pass, and moved 5 ps to the failing side, which must fail. Only a
       pair that misses, and the first pair of each table, is bisected.
       The check reads the model value from OpenSTA's ``report_checks``
       (library setup, hold, recovery and removal time) on a one-cell
       netlist. It is an accuracy gate of ``.ci/run`` and never stands in
       ``signoff/pending``.
     - ``tests/constraint.test`` (decide-toy: a model 4.5 ps inside the
       boundary on either side is within, 5.5 ps is not),
       ``tests/verify.test`` (both orders of the two outcomes, OpenSTA's
       values against a hand calculation, a value OpenSTA does not give
       fails), and the check at both corners in every CI run.
   * - 11
     - The release count of 170 core-minutes a corner ignores the 44
       constraint tables of the six cells.
     - high
     - The characterisation prints the core-minutes of each table and of
       the corner, and CI prints its stage times. The release build takes
       each constraint table from the nearest kept corner that keeps it
       (the same process first, then temperature, then supply), of the cell
       itself or of the cell its description names as ``like``, the cell's
       own winning on one corner. A refinement at one corner therefore
       moves the vectors of the corners that have none nearer.
     - The figures of the sample below and ``reports/release.md`` for the
       shipped corners; the corners the kit does not ship stand in
       ``signoff/pending`` (``alcorn:liberty:CORNER/present``).
   * - 12
     - A relaxed trial shared per clock slew breaks latch setup, whose
       reference delay is D to Q and moves with the D slew.
     - high
     - The shared relaxed trial is keyed by the pin and slew where the
       class's reference delay starts: the clock slew for the flip-flop and
       clock-gate classes, the D slew for latch setup. Rail-judged classes
       (removal, latch hold) have none.
     - ``tests/constraint.test`` (relaxedkey-1, and relaxed-latch: a latch
       setup table whose rows carry 120.7 ps and 261.0 ps).
   * - 13
     - Removal, latch hold and the clock gate's disabled case pass with no
       output edge, which the secant cannot use.
     - medium
     - The deck prints facts and the class rule alone decides. The removal
       arc of sg13g2_dfrbp_1 is marked ``search bisection`` in its cell
       description, and an entry of a class without a reference delay is
       bisected. The non-sequential tables of sg13g2_sdfbbp_1 come with
       that cell (``flow:cells``).
     - ``tests/outcome.test`` (one passing and one failing trial per class)
       and ``tests/constraint.test`` (removal entries by bisection).
   * - 14
     - One passing trial cannot confirm a secant estimate.
     - medium
     - The first trial sits at the prediction and the second a Newton step
       away with a typical slope (0.095 per ps). The estimate is moved half
       the resolution (0.25 ps) to the passing side and rounded there to
       0.1 ps. It stands only when that trial passes and one 0.5 ps to the
       failing side fails, so the result brackets the boundary as closely
       as the bisection. Anything else goes to the bisection, which starts
       from the closest pass and fail already seen. Where only fails were
       seen, that start can lie so close to the bracket's end that four
       widenings do not reach the boundary (the recovery of SET_B on
       sg13g2_sdfbbp_1 at a SET_B slew of 0.64 ns), so a start that does not
       hold is given up for the bracket's own ends.
     - ``tests/bisect.test`` on the recorded push-out sweep of the setup of
       D falling at 0.25 ns and 0.25 ns: the secant lands within the
       resolution from either side; a second trial that reads 1.5 ps short
       puts the estimate 2.0 ps to the passing side and the bisection is
       taken; a prediction in the dip, or where Q does not capture, goes to
       the bisection; a bracket that never holds and a crashed trial fail;
       a start from one side too close to widen to a boundary 155 ps past
       the bracket is dropped for the bracket's own ends.

Findings of the review of the settled decks
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 15
     - The refinement ran until the constraint check passed, so the
       check's pairs steered the grid and were no longer unseen, and a
       deck bias that no added point removes would have looped without a
       count.
     - high
     - ``bin/alcorn refine`` probes only grid points, centres and edge
       midpoints, at most three rounds, and CI never runs it. The check
       runs once per table and corner, draws its pairs with its own seed a
       tenth or more inside each interval, and a miss is reported and the
       table left out, never fed back into the grid.
     - ``tests/refine.test`` (unseen-apart: no pair of the check is a
       probe of the refinement on any kept grid; unseen-probe: a pair on
       an edge midpoint would be seen).
   * - 16
     - A check from rest costs about twice a staged trial, and bisecting
       every missed pair in full has no bound, so a biased deck would
       time CI out before the errors were written.
     - medium
     - A table's full bisections are the first pair, for the report's
       figure, and the first missed pair on each side of the model, to
       1 ps. Every other miss is counted and listed in the report row with
       its two outcomes. The cost is counted in the budget rows below.
     - ``tests/recheck.test`` (plan-many, plan-first, row-many: a table
       with many misses bisects only the allowed pairs and lists the rest).
   * - 17
     - A rest counted between 50 % points left 5.8 ns at the largest
       slews, and the delay and pulse-width decks had no rest rule at all.
     - medium
     - Quiet time runs from the end of the last preparing ramp to the
       start of the first trial ramp: 5 ns in every characterisation deck
       (delay, clear and preset, constraint, pulse width) and 10 ns in the
       check, at every offset that a job can try. A deck builder refuses a
       deck that falls short.
     - ``tests/quiet.test`` (every characterisation deck of the six cells
       at the largest slews) and ``tests/recheck.test`` (quiet-CELL, every
       check deck; quiet-short: 1 ps short is refused).
   * - 18
     - Doubling the rest to show that 5 ns is enough cannot be judged on
       boundaries, which are known to 0.5 ps.
     - open
     - ``bin/alcorn settle`` compares clock-to-Q at the boundary and 5 ps
       to either side after 5 ns and 10 ns of quiet time, at the four
       corner entries of every constraint table, and reports the
       largest-slew and flattest entries. On sg13g2_dfrbp_1 the setup,
       recovery and removal tables move by 0.015 ps or less, but the hold
       tables do not come to rest: at slow_1p08V_125C hold of D rising
       moves by 2.3 ps at the largest slews (0.05 ps allowed) and keeps
       moving by about 3 ps with every further doubling of the rest, up to
       the 80 ns measured. In an 80 ns transient of the preparing deck the
       nodes that still move are two NMOS stack nodes (a_1489_191 and
       a_612_127), which float between the preparing edges and the trial
       and leak towards their DC levels. 5 ns therefore is not rest, and
       the check with its 10 ns sees the difference. The measurement
       stands in ``signoff/pending`` (``flow:cells:CELL/CORNER/settle``).
     - ``reports/settle-slow_1p08V_125C.md`` and ``tests/settle.test``
       (a move just inside and just past 0.05 ps, the flattest entry in
       both orders, an edge in one run only).
   * - 19
     - At a pair where the two SCE views of sg13g2_sdfbbp_1 differ by more
       than 10 ps, the failing-side trial still passes in the less critical
       view, so three trials in one view cannot decide the joined table.
     - medium
     - The passing-side trial must pass in every view or side state and
       the failing-side trial must fail in at least one, each view with
       its own relaxed trial. Pulse widths with side states are judged
       the same way.
     - ``tests/recheck.test`` (plan-views: one view fails on the failing
       side, in both orders, and one fails on the passing side).

Findings of the review of the two clock histories
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 20
     - Most clocked decks ran no clock edge before the trial: the setup
       of D rising, the hold of D falling, recovery and removal stored 0
       through the clear, the latches started open, and the clock gate
       had no CLK edge before its trial.
     - high
     - Every constraint and pulse-width deck of the characterisation and
       of the check runs a cycle of the cell's own clock or enable. The
       stored value is clocked in (the clear or preset is held through
       the cycle only for recovery, removal and the non-sequential
       tables), the other inputs take their levels while the clock is
       away, and the clock's edge back is the last preparing edge, ending
       exactly 5 ns before the first trial ramp. Where that edge would
       store the level a pulse needs (a low CLK pulse, an enable pulse,
       a clear pulse with CLK high and D low), D moves 0.5 ns after it
       (0.6 ns in the check). The committed tables came from the old
       decks, so slow_1p08V_125C and the sample are rebuilt, and the
       other shipped corners stand pending as single-history.
     - ``tests/quiet.test`` (quiet-CELL: every clocked deck of the six
       cells ends its cycle exactly 5 ns before the trial at the largest
       slews; quiet-late: the decks with an input after the clock's last
       edge, and only those; refused-1 to refused-3: a deck of each class
       and each pulse kind whose clock edge ends 4.9 ns or 5.1 ns before
       the trial is refused); ``tests/recheck.test`` (quiet-CELL and
       quiet-short for the check's decks); ``bin/alcorn history`` at the
       five corners
   * - 21
     - The CI count took the check's quiet time as a saving twice and a
       rest trial at 0.4 s against 0.52 s measured.
     - high
     - The two sample lanes may each start as many ngspice processes as
       the machine has cores, so that the lane that waits at the end of
       a wave leaves its core to the other. The timed run decides the
       rest; its stage times are in the closing note of the repair.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1``
   * - 22
     - A rest state with every input at its idle level closes the latch
       of sg13g2_dlhq_1 before its hold trial, and with CLK high the
       stored value sits in the master, so a node set on the slave
       chooses nothing.
     - medium
     - A rest trial starts from the operating point with every input at
       its level just before the first trial ramp, which is the level the
       clocked cycle leaves. Each cell names, per level of its clock or
       enable, what that rest state stands for and the storage nets of
       the latches closed there (the ``rest`` block of its description).
       ``.ic`` on every piece of both nets of each closed loop holds the
       stored value while the operating point is found; ``.nodeset``, as
       planned, was dropped by ngspice's gmin stepping and let up to four
       of 75 rest starts a corner land on the other value. A job whose
       outputs start more than 10 % of the supply from the rails of that
       value fails, and is never read as a failing trial.
     - ``tests/histories.test`` (rest-clockhigh: the CLK-low pulse of
       sg13g2_dfrbp_1 starts from each stored value; rest-other: a rest
       start on the other value fails the job; rest-failing: per rest
       table of the six cells, 75 in all, the check's relaxed trial passes
       and both trials far on the failing side fail);
       ``tests/cases/rest/proof.txt`` (88 operating points)
   * - 23
     - For classes judged on a rail, comparing swings after 10, 20 and
       80 ns passes whatever those histories do, because every swing is
       zero.
     - medium
     - ``bin/alcorn history`` bisects the boundary of a rail class after
       2, 5, 10, 20 and 80 ns and from rest, and the three middle ones
       must lie between 5 ns and rest to 0.5 ps. Classes with a reference
       delay compare clock-to-Q at the library's boundary and 5 ps either
       side to 0.05 ps. A step with an edge in some histories only is
       undecided, and equal swings never decide.
     - ``tests/history.test`` (three equal zero swings are undecided;
       boundaries just inside and outside 0.5 ps in both orders);
       ``reports/histories.md``
   * - 24
     - A rest boundary 0.2 ps above the clocked one failed the single
       rest trial and bisected from the clocked boundary to the relaxed
       offset, 13 to 14 trials to move the entry by 0.5 ps.
     - medium
     - The rest search steps out from the clocked boundary by 0.5, 1, 2,
       4 ps and onward, at most 13 steps (2 ns), until a rest trial
       passes, then bisects within the last step to 0.5 ps.
     - ``tests/histories.test`` (stepout-1: one extra trial and a result
       0.5 ps above; stepout-2 to stepout-5: no extra trial at or below,
       a far boundary, the other passing side, a boundary past the last
       step and bad settings)

Findings of the review of the other output's load
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 30
     - With Q at 300 fF and Q_N in its own run, taking the table load's
       charge off every edge gives Q's fall energy about -309 fJ from CLK
       and -302 fJ from RESET_B.
     - high
     - In each edge window the load's charge is taken off only in the run
       whose output rises, and each output books half of its own run's
       event.
     - char.test clockresults-2, clockresults-3 and share-1 (by hand);
       clearpower-1, a listed miss: with Q at 300 fF and Q_N open the two
       clear halves add up to 1.2 % less than the event
   * - 31
     - Separate runs for Q and Q_N double the clock and clear decks of the
       two-output cells, in the characterisation and in the checks.
     - high (budget)
     - The unseen-point check runs each output's decks in the states
       chosen for that output only. The CI stage times count the rest.
     - the timed ``.ci/run`` with its stage times
   * - 32
     - The RC netlist holds Q_N up to its pin, so 1 fF on an open Q_N is
       not open: it leaves CLK to Q of sg13g2_dfrbp_1 1.7 ps of 8.1 ps fast
       at typ_1p20V_25C and 14.9 fF.
     - low
     - The other outputs carry no capacitor at all.
     - char.test clockdeck-4 and cleardeck-2; otheroutput.test, a deck of
       its own with Q_N open against the library
   * - 37
     - CLK to Q and RESET_B to Q of sg13g2_dfrbp_2 read up to 5.6 % fast
       with Q_N open, because every table was taken with Q_N loaded like Q.
     - high
     - Every output table of the three flip-flops was taken again with the
       other output open, at all 39 cell corners of the libraries.
     - otheroutput.test; the unseen points of ``make outputs``, worst
       -1.24 % (delay) and -3.20 % (slew)

Findings after the release
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 38
     - The tables' model setting, the pass rules and the inversion entry
       were stated nowhere a reader looks.
     - low
     - Stated under Library conditions in the README, Pass rules in the
       cell notes, and in the inversion report.
     - documents only
   * - 36
     - Latch holds and flip-flop removals passed at offsets where a value
       written over its opposite is lost, as no deck wrote one.
     - high
     - The clocked cycle writes the stored value; the tables were rebuilt.
     - railjudged.test; our own check
   * - 42
     - Flip-flop removals passed at releases where Q takes D after a clear
       or preset asserted with the clock stopped, which neither stated
       history holds.
     - high
     - A third, asserted history; the tables were rebuilt.
     - railjudged.test; our own check

Measured figures
----------------

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Finding
     - Figure
     - Run
   * - 4
     - The hot-corner fault moves its item, the slew of CLK to Q falling at
       485.1 ps and 12.2 fF, by -13.6 % against the 5 % bound, more than
       twice the bound. The slews of Q and Q_N at typ_1p50V_125C differ
       from those at typ_1p50V_25C by 9 % to 14 % at the items that
       ``signoff`` drew.
     - the ``hot_corner`` fault run of ``signoff run signoff/sample.toml``
       in the CI run of commit 96aa94f
   * - 5
     - 2194 s (36.6 minutes) on two cores in all, 1739 s of it the
       characterisation of two corners (27.0 and 27.7 core-minutes, of
       which the six constraint tables took 17.9 at each corner), 191 s
       our own checks, 222 s ``signoff`` with three faults, 39 s the unit
       tests.
     - ``.ci/run`` on a clean clone of commit 2fc7d0d under
       ``taskset -c 0,1``, ending in SIGNOFF PASS
   * - 10
     - The check decides 12 pairs a table, 72 a corner, and every pair is
       within 5 ps at both corners; the bisected errors run from -0.5 ps
       to +2.0 ps. With 36 pairs a table, every one bisected, the largest
       error is 3.0 ps at typ_1p50V_25C (hold of D falling) and 3.5 ps at
       typ_1p50V_125C (hold of D rising), against 3.3 ps at the
       refinement's worst probe of those tables, which is how the margin
       of 1.5 ps below the bound was judged.
     - ``bin/alcorn constraints`` in the CI run of commit 2fc7d0d, and
       ``reports/margin-typ_1p50V_25C.md`` and
       ``reports/margin-typ_1p50V_125C.md`` on the libraries of commit
       7982cc4, which that run rebuilt equal
   * - 14
     - 4.43 to 4.63 trials an entry at typ_1p50V_25C, where 90 % to 93 %
       of the secant entries stand and the rest, mostly along the fast
       edges of a table, are bisected; 4.00 at typ_1p50V_125C, every one
       by the secant. Removal takes 9.2 to 9.3 by bisection. The kit's
       4 by 4 grid of the previous sample took 12 to 16 an entry.
     - the characterisation of the CI run of commit 2fc7d0d
   * - 16
     - 3805 s (63.4 minutes) on two cores, with the other six cores
       characterising the release at the same time: tests 53 s,
       characterisation 2607 s (42.1 and 39.4 core-minutes for the two
       corners, side by side), our own checks 877 s (the check from rest
       9.6 to 12.5 core-minutes a corner), ``signoff`` with its faults
       237 s. This is over the hour; the run of the final commit on an
       otherwise idle machine is given in the closing note of the repair.
     - ``.ci/run`` on a clean clone of commit db8391f under
       ``taskset -c 6,7``, ending in SIGNOFF PASS
   * - 18
     - sg13g2_dfrbp_1, largest move of clock-to-Q between 5 ns and 10 ns
       of rest over the four corner entries: hold of D rising 2.54 ps at
       slow_1p08V_125C, 1.22 ps at slow_1p35V_125C, 1.10 ps at
       typ_1p50V_125C, 0.12 ps and 0.06 ps at the two cold slow corners;
       setup of D falling 0.25 ps at slow_1p08V_m40C; recovery and removal
       0 ps everywhere. sg13g2_dfrbp_2 hold of D rising 2.61 ps at
       slow_1p08V_125C down to 0.10 ps at slow_1p35V_m40C; sg13g2_sdfbbp_1
       every hold table at every slow corner, up to 10.4 ps at
       slow_1p08V_125C, 42 ps at slow_1p35V_125C and 129 ps at
       slow_1p35V_m40C, the last two at trials 5 ps on the failing side;
       the latches and the clock gate 0 ps at all four slow corners.
     - ``bin/alcorn settle sg13g2_dfrbp_1 CORNER``, in
       ``reports/settle-CORNER.md``; ``bin/alcorn settle CELL CORNER``
       for the other five cells at the four slow corners, in
       ``reports/settle-cells.md`` and ``doc/cells.rst``
   * - 21
     - 3440 s (57.3 minutes) on two cores: tests 129 s, characterisation
       2189 s (36.5 and 34.9 core-minutes for the two corners sharing the
       cores, against 27.0 and 27.7 with one history), our own checks in
       both histories 804 s, inversion check 107 s, ``signoff`` with three
       faults 171 s, release libraries 11 s. The inversion stage stays in
       CI, because the run is under the hour.
     - ``.ci/run`` on a clean clone of commit 136bc25 under
       ``taskset -c 0,1`` with an empty HOME, the other six cores building
       slow_1p08V_125C, ending in ``12 passed, 0 failed`` and SIGNOFF PASS
   * - 22
     - The rest starts of all 75 tables at fast slews came up on their own
       stored value at every one of the fourteen corners with ``.ic`` on
       both nets of each closed loop. With ``.nodeset`` on one net a
       latch, two starts missed at slow_1p35V_125C and four at
       slow_1p35V_m40C; with ``.nodeset`` on both nets, three at
       slow_1p35V_m40C and two at slow_1p08V_m40C.
     - ``tests/cases/rest/sweep.tcl CORNER`` at each corner, whose output
       is ``tests/cases/rest/sweep.txt``; every rest trial of the
       characterisation and of the check makes the same test on its own
       start

