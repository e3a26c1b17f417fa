Cell classes
============

Each cell description in ``cells/`` names its storage group, and the
characterisation follows the group. This note records how the decks are
set up for each group and what is not characterised yet.

Pass rules
----------

Every constraint and pulse-width arc names its pass rule in the cell
description. A trial is judged over a window that opens half a clock ramp
before the clock edge starts (or before the constrained edge, where the
delay is taken from it) and closes 2 ns after the end of the last trial
edge. An output is at a level when it lies within 10 % of the supply of
that rail, and a trial whose output ends between 10 % and 90 % of the
supply fails under every rule. Reference delays come from the table's
relaxed trial, whose constrained edge stays 0.6 ns clear of the clock
edge, ramp end to ramp start. Q stands for GCLK on the clock gate.

.. list-table::
   :header-rows: 1

   * - Rule
     - Arcs
     - A trial passes when
   * - flip-flop
     - setup, hold and recovery of the flip-flops, the CLK pulse widths
       of the flip-flops, the enable pulse widths of the latches, the low
       CLK pulse of the clock gate
     - Q ends at the captured value, and the clock-to-Q delay is at most
       10 % over its value in the relaxed trial.
   * - removal
     - removal of RESET_B and SET_B on the flip-flops,
       ``non_seq_hold_rising``, the clear and preset pulse widths
     - Q stays at its cleared or preset rail from the clock edge to the
       end of the window.
   * - latch setup
     - setup of D on the latches, recovery of RESET_B on sg13g2_dllrq_1,
       ``non_seq_setup_rising``
     - Q ends at the new value, and the delay from the constrained edge to
       Q is at most 10 % over its value in the relaxed trial.
   * - latch hold
     - hold of D on the latches, removal of RESET_B on sg13g2_dllrq_1
     - Q ends at the stored value and swings by less than 10 % of the
       supply over the window.
   * - clock gate
     - setup and hold of GATE on sg13g2_lgcp_1
     - Where a pulse is asked for, GCLK reaches its high rail, is at least
       90 % as wide as in the relaxed trial, and its delay from CLK is at
       most 10 % over the relaxed one. Where none is asked for, GCLK stays
       below 10 % of the supply.
   * - gated pulse
     - the high CLK pulse of sg13g2_lgcp_1
     - GCLK reaches its high rail, ends below 10 % of the supply, and
       rises at most 10 % later than after the relaxed pulse.

The relaxed trial of a pulse width is a pulse 1 ns plus one ramp wide, and
the width is bisected below it. Its window closes 2 ns after the end of a
pulse twice the relaxed width. A clear or preset pulse must leave Q at the
new level from 1 ns to 3 ns after such a pulse would end. Where the arc
names side states (CLK and D on the flip-flops), every state runs at the
first and last slew, the middle slews run in the state that was widest at
both ends (in every state where the ends disagree), and each entry is the
widest over its states.

Flip-flops
----------

sg13g2_dfrbp_1 and sg13g2_dfrbp_2 share one description apart from their
output stages (sg13g2_dfrbp_2 has two-finger output inverters). CLK to Q
comes from one deck per clock slew with two clock edges, and CLK to Q_N
from a deck of its own, because each deck loads the output it times and
leaves the other open. RESET_B to Q and to Q_N come from the slowest side
state of CLK and D for that output, probed at the four corners of the
grid. A loaded Q_N speeds CLK to Q most on sg13g2_dfrbp_2, by up to 4.3 %
at the middle entry (the report on the output pins gives the figures).
Setup, hold and recovery use the flip-flop rule, removal the removal rule
by bisection.

Scan flip-flop
--------------

sg13g2_sdfbbp_1 adds a scan mux, whose output is D while SCE is low and
SCD while it is high, and a low-active SET_B that forces a stored 1 over a
low RESET_B (``clear_preset_var1 : H``). Pins a deck does not move are
held at the levels the description names (SCE and SCD low, SET_B high),
so the D, clock and clear decks are those of sg13g2_dfrbp_1.

- SET_B to Q (``preset``) and Q_N (``clear``) are taken as RESET_B is,
  with Q first clocked to 0 and the slowest side state of CLK and D.
- SCD is constrained with SCE high and D low. SCE moves the mux only where
  D and SCD differ, one way with D low and SCD high, the other way with D
  high and SCD low. Both are characterised, as the views SCE_D0 and
  SCE_D1 on one grid, and each library entry is the larger of the two.
  The constraint check joins them in the same way: at a slew pair the
  trial on the passing side must pass in both views, and the one on the
  failing side must fail in at least one.
- The recovery of SET_B lets a low D through at the clock edge (the
  flip-flop rule, Q falling from the preset 1); its removal keeps Q at 1
  and is bisected with the removal rule. While a slow SET_B is still
  rising, Q falls late, so the recovery climbs steeply with the SET_B
  slew: on the vectors of RESET_B it missed by 8.2 ps between grid points
  at typ_1p50V_25C, and its own vectors (16 by 14) were refined there.
- The SET_B pulse starts from a stored 0, and Q must end at 1 and stay.
- SET_B and RESET_B low together hold Q at 1, because SET_B wins. Released
  first, SET_B lets the low RESET_B pull Q to 0; released after RESET_B,
  it leaves Q at 1. The non-sequential checks of SET_B against RESET_B
  rising come from decks that hold both low from the start, raise RESET_B
  at the trial's reference time and SET_B the offset before or after it.
  ``non_seq_setup_rising`` uses the latch setup rule with SET_B to Q as its
  delay: Q must end at 0 with that delay at most 10 % over its value with
  SET_B released 0.6 ns early. ``non_seq_hold_rising`` uses the removal rule
  on the 1 rail and is bisected. At typ_1p50V_25C and the fastest slews,
  SET_B released 0.10 ns ahead of RESET_B lets Q fall in time, while 0.07
  ns ahead Q falls and comes back to 1; released 0.04 ns ahead it leaves Q
  at 1, while 0.08 ns ahead Q drops to 0 (``tests/cases/scan/record.tcl``).
  OpenSTA
  times these checks only where RESET_B carries a clock, so the
  constraint check reads their model values in a run of its own.
  The non-sequential setup has a valley along the diagonal of equal
  slews: at typ_1p50V_125C it falls from 91 ps to 80 ps as the RESET_B
  slew grows at the fastest SET_B slew, and climbs to 535 ps at the
  slowest. On the bend's 8 by 8 vectors one unseen pair near the valley
  missed by 5 to 7 ps at each corner built on them. Refined at
  typ_1p50V_125C (15 by 13) and typ_1p50V_m40C (17 by 13), the vectors
  are taken by the 1.20 V corners of the same temperatures, and the
  table passes at all four.

Latches
-------

sg13g2_dlhq_1 is open while GATE is high, sg13g2_dllrq_1 while GATE_N is
low (``opening fall`` in its description); the setup and hold of D are
taken to the closing edge, so their timing types are ``setup_falling`` and
``hold_falling`` on sg13g2_dlhq_1 and ``setup_rising`` and ``hold_rising``
on sg13g2_dllrq_1.

- The enable arc (GATE to Q, GATE_N to Q) is measured from the opening edge:
  D moves while the latch is closed, and the opening edge carries it to Q,
  once rising and once falling.
- D to Q is measured with the latch held open, as a ``combinational`` arc.
- The latch setup's reference delay is D to Q with D 0.6 ns before the
  closing edge, shared along each D-slew row. A trial passes when Q holds
  the new value and D to Q is at most 10 % over the reference. The hold
  keeps the stored value through the closed phase and is bisected.
- On sg13g2_dllrq_1 RESET_B to Q (``clear``) is taken in the slowest side
  state of GATE_N and D; an open latch with D low has no 1 to clear, so
  that state is not offered. The recovery of RESET_B lets D (held high)
  through before the closing edge and uses the latch setup rule with
  RESET_B to Q as its delay; the removal keeps Q at 0 and is bisected.
- On sg13g2_dllrq_1 RESET_B released in the open latch with D high lets
  Q rise. This is written as a ``preset`` arc of RESET_B to Q with
  ``when : "D&!GATE_N"``, from a deck that holds GATE_N low and D high
  from the start and raises RESET_B at 0.5 ns.
- The enable's pulse width is taken with the latch closed, 0 stored and D
  high: a pulse to the open level must pass D to Q, with the delay from
  its opening edge at most 10 % over that of a wide pulse. The low pulse
  of RESET_B on sg13g2_dllrq_1 is taken on the closed latch holding 1,
  which must end at 0 and stay there.

Clock gate
----------

sg13g2_lgcp_1 is written with its ``statetable`` and internal pin
int_GATE, ``clock_gating_integrated_cell : "latch_posedge"`` and the
clock-gate pin attributes. CLK to GCLK is measured with GATE held high.
The setup and hold of GATE to CLK rising use the clock-gate rule on a CLK
pulse of 1 ns: where a pulse is asked for, GCLK must reach its rail with
at least 90 % of the relaxed width and at most 10 % more delay; where none
is asked for, GCLK must stay below 10 % of the supply. Every search is a
bisection, because a trial that asks for no pulse has no edge to push out.

The pulse widths of CLK are taken on the open gate. A high pulse runs
with GATE high throughout, and GCLK must reach 90 % of the supply, come
back below 10 % and rise at most 10 % later than after a wide pulse. For
a low pulse GATE is latched low, CLK rises, GATE rises, and the low pulse
must let GATE in, so that GCLK follows the next rise of CLK at most 10 %
late. OpenSTA times no pulse width on the clock pin of an integrated clock
gate, with the kit's library as with ours, so the constraint check reads
these two tables from the library itself and interpolates them straight
between their slews, as OpenSTA does for a table of one axis.

Clock histories
---------------

Every constraint and pulse-width deck runs a cycle of the cell's own clock
or enable before its trial, in the characterisation and in the check
alike. The clock leaves the level it has at the trial and stores the
table's value, the other inputs take their trial levels while it is away,
and its return is the last preparing edge. The characterisation places
the cycle at 1 ns and 3 ns with the other inputs at 2 ns, the check at
1 ns and 2.6 ns with the other inputs at 1.8 ns, and both end the cycle
exactly 5 ns before the first trial ramp.

- Flip-flops: CLK rises with D at the stored value and falls last. For
  recovery and removal CLK rises with D high (low), RESET_B (SET_B) falls
  while CLK is high and clears (sets) the stored value, and it stays low
  to the trial. The non-sequential tables hold both low.
- Latches: the enable closes on the other value, D moves to the stored
  value while the latch is closed, and the enable opens last, so the
  opening writes the stored value over the other one and the latch is
  open for 5 ns before it closes at the trial. For the recovery and
  removal of sg13g2_dllrq_1 the latch closes on a 1 with D high, and
  RESET_B falls while it is closed and stays low to the trial.
- Clock gate: CLK rises with GATE at its level and falls last.
- A pulse of the clock or enable can show only a value that D took after
  the cycle's last edge, because that edge stores D. Before a low CLK
  pulse, an enable pulse and the low CLK pulse of the clock gate, and
  before a clear or preset pulse in a side state with CLK high and D
  against the stored value, D (GATE) therefore moves 0.5 ns after the
  clock's return (0.6 ns in the check). ``tests/quiet.test`` names exactly
  these decks.

A value that was written over its opposite leaves the middle nodes of the
clocked inverters' stacks elsewhere than a value that was only held. At
slow_1p08V_m40C two of them in sg13g2_dlhq_1 sit 0.27 and 0.44 V away
after a write and do not return within the phase. A running design
writes, so the clocked history does too. The flip-flops' hold decks move
D while CLK is high, so their master writes at the cycle's fall, and in
their setup decks the trial's own D edge writes the master.

At slow_1p08V_m40C and slews of 2.2 and 0.42 ns, the library gives
-466.2 ps for the hold of D falling of sg13g2_dlhq_1 (``make rebuild``,
``reports/rebuild.md``). A deck of ``tests/railjudged.test`` that writes
the value with its own timing finds the boundary at -463.8 ps, so the
table is 2.5 ps early, inside the 5 ps of our own check. The same deck
finds the removal of SET_B of sg13g2_sdfbbp_1 after a preset from 0 at
-263.3 ps, which now lies 22 ps before the library, because the table
also holds the asserted history below.

The rest history starts the same trial from the operating point, with
every input at the level that the cycle leaves. The storage nets of the
latches that are closed at each level of the clock or enable are named in
the ``rest`` block of each description. Every piece of them in the RC
netlist is held at its level for the stored value by ``.ic`` while the
operating point is found, and released when the transient starts, so the
rest of the cell, the floating stack nodes among them, settles to its DC
level around the stored value. The nets were found on operating points at
mos_tt, 1.5 V and 25 C with the data input held against the stored value,
so that only the chosen nets could decide it
(``tests/cases/rest/proof.txt``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Clock or enable low
     - Clock or enable high
   * - sg13g2_dfrbp_1
     - clock stopped low: slave a_1583_191 (net5, equal to Q) and
       a_1840_334
     - clock stopped high: master a_298_337 (net6, inverse of Q) and
       a_324_432
   * - sg13g2_dfrbp_2
     - clock stopped low: slave a_1583_191 and a_1811_331
     - clock stopped high: master a_298_337 and a_324_432
   * - sg13g2_sdfbbp_1
     - clock stopped low: pre_q a_2128_482 and DbbLatch2 a_1962_460
     - clock stopped high: master a_1179_136 and a_1339_271, with the
       open slave's a_1962_460 and a_2128_482
   * - sg13g2_dlhq_1
     - latch held closed: qint a_626_193 and a_423_370
     - latch held open
   * - sg13g2_dllrq_1
     - latch held open
     - latch held closed: qint a_701_414 and a_957_428
   * - sg13g2_lgcp_1
     - clock stopped low, latch open
     - clock stopped high: net1 a_134_80 (inverse of int_GATE) and
       a_66_116

The plan chose the stored value with ``.nodeset``. A sweep of the rest
starts of all 75 tables at fast slews (``tests/cases/rest/sweep.tcl``,
the operating point of each rest deck with its outputs read at 1 ps)
showed that this does not hold: ngspice
drops nodesets when its direct iteration fails and gmin stepping takes
over. With one net a latch, two starts at slow_1p35V_125C (the setup of D
rising of both flip-flops) and four at slow_1p35V_m40C came up on the
other value; with both nets of every loop, three at slow_1p35V_m40C and two
at slow_1p08V_m40C still did (the low CLK pulses of the flip-flops, views
of SCE on sg13g2_sdfbbp_1). With ``.ic`` on both nets every rest start of
every table came up on its own value at all fourteen corners
(``tests/cases/rest/sweep.txt``). A rest job also checks, at every
trial, that its outputs start within 10 % of the rails of the stored
value, and fails otherwise, so a start on the other value is never read
as a trial.

Clear or preset with the clock stopped
--------------------------------------

Neither stated history ends on the clear or preset of a flip-flop. In the
clocked one a clock edge follows it, and in the rest one it has been
asserted for all time. A flip-flop cleared or preset while its clock is
stopped low, and released near the next clock edge, starts from another
state, which relaxes toward the rest state only slowly. Its removal is
the latest of the three, so the recovery and removal tables of the
flip-flops' clear and preset hold for a third history, asserted, in the
characterisation and in the check alike:

- The operating point has CLK low, D at the value opposite the one that
  the pin forces, the other clear or preset released (SCE and SCD low on
  sg13g2_sdfbbp_1), and the closed slave held at D's value by ``.ic``.
- RESET_B (SET_B) falls, clearing (setting) Q, and its edge ends exactly
  5 ns before the first trial ramp, with no clock edge between.

Removal searches this history, and the clocked and rest histories step
out from its boundary. Recovery searches the clocked history, and the
rest and asserted histories step out. The characterisation saves the
asserted state once per table after the pin's edge, as it does for the
clocked cycle, and the check simulates it from time zero on its own deck.
At slow_1p08V_m40C and slews of 2.2 and 0.42 ns, the removal of SET_B of
sg13g2_sdfbbp_1 was -265.5 ps in the library before this history, and a
deck of ``tests/railjudged.test`` that asserts SET_B 5 ns before the check
with CLK stopped low finds -239.9 ps. The tables were taken again at every
corner whose library holds the cell (``make rebuild``,
``reports/rebuild-asserted.md``), and the library now gives -241.3 ps,
1.4 ps early, inside the 5 ps of our own check. The removal tables moved
by up to +27.0 ps (SET_B of sg13g2_sdfbbp_1 at slow_1p08V_m40C), +16.0 ps
at typ_1p20V_m40C and +12.5 ps on sg13g2_dfrbp_1 at slow_1p35V_m40C, and
by 0.8 to 5.8 ps at the fast corners. Recovery moved by 1.0 ps at most.
Eighty nanoseconds after the preset the same boundary lies no later than
after 5 ns (railjudged-25), the one longer stop that was measured; a release sooner
than 5 ns after the clear or preset lies outside the libraries'
conditions.

The latch sg13g2_dllrq_1 has the same kind of history, a clear asserted
while the latch is held open and released near its closing edge. Its
tables do not hold it: at slow_1p08V_m40C (2.2/0.42 ns) its removal
boundary lies 11.7 ps later than the library's (railjudged-26, a listed
miss).

Histories between the two
-------------------------

``bin/alcorn history CELL CORNER`` measures, on the largest-slew entry of
every constraint and pulse-width table, whether the histories between the
two stated ones lie between them: clock-to-Q at the library's boundary
and 5 ps either side after 10, 20 and 80 ns of quiet time must lie between
its values after 5 ns and from rest to 0.05 ps, and for classes judged on
a rail the boundary, bisected in every history, to 0.5 ps. It ran for the
six cells at slow_1p08V_125C, typ_1p50V_125C, slow_1p35V_125C,
slow_1p08V_m40C and slow_1p35V_m40C, 375 tables in 317.8 core-minutes
(``reports/histories.md``).

- The flip-flops meet the rule on almost every table. Clock-to-Q at the
  boundary of the hold of D rising of sg13g2_dfrbp_1 at slow_1p08V_125C
  (-407.1 ps) runs 900.0, 897.8, 894.8, 887.5 and 868.2 ps after 5, 10,
  20 and 80 ns and from rest, close to the measurement that started the
  repair (902.3, 897.0 and 889.5 ps after 5, 20 and 80 ns, 869.7 ps from
  the operating point, at -414 ps).
- The low CLK pulse of the flip-flops is the clearest exception: at
  typ_1p50V_125C clock-to-Q at the boundary is 373.7 ps after 5 ns,
  377.7 ps after 80 ns and 376.0 ps from rest, so a stop of 80 ns lies
  1.6 ps (sg13g2_dfrbp_1) and 0.9 ps (sg13g2_dfrbp_2) above both. The
  trial at the boundary still passes after 80 ns, because the limit is
  10 % over the relaxed delay, 383.4 ps.
- The other tables outside the band are off by 0.05 ps to 0.4 ps in
  delay, or by one or two steps of the bisection (0.63 ps, 1.26 ps) in a
  rail boundary: the recovery of sg13g2_dllrq_1 at four corners, the
  setups of D falling (and of SCD and SCE) of the flip-flops at
  slow_1p08V_m40C, two tables of the clock gate, and the non-sequential
  tables, the SET_B removal and the low CLK pulse of sg13g2_sdfbbp_1. The
  hold of SCE rising with D high on sg13g2_sdfbbp_1 at slow_1p35V_m40C is
  1.88 ps outside. Each stands in ``signoff/pending`` with its figure.
- The move from 5 ns to 2 ns is 2 ps or less on every table but the hold
  and SCE tables of sg13g2_sdfbbp_1 (11.5 ps at slow_1p08V_125C, 16.8 ps
  at slow_1p08V_m40C, 71.6 ps at slow_1p35V_m40C and 120 ps at
  slow_1p35V_125C). The latter comes from the trial 5 ps to the failing
  side of the boundary, where the flip-flop barely captures. A clock phase
  shorter than 5 ns lies outside the libraries' conditions.

Quiet time
----------

Every delay deck lets the cell rest 5 ns between the end of its last
preparing ramp and the start of the first ramp that is measured: the
second clock edge of the clock deck, the clear and preset edges. A
constraint or pulse-width table saves its state 5 ns after its clock
cycle, so the rest costs one preparing run per table.

Before the two histories, ``bin/alcorn settle`` tested whether 5 ns is
rest, with decks that had no clock cycle. At the four corner
entries of each constraint table it bisects the boundary with 5 ns, then
runs the trials at the boundary and 5 ps to either side again with 10 ns.
The plan allows 0.05 ps of clock-to-Q. On sg13g2_dfrbp_1 the setup,
recovery and removal tables meet that almost everywhere, but the hold
tables do not (largest move over the four entries):

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_rise
     - hold_fall
     - setup_fall
     - setup_rise, recovery, removal
   * - slow_1p08V_125C
     - 2.54 ps
     - 0.70 ps
     - 0.015 ps
     - 0.003 ps or less
   * - slow_1p35V_125C
     - 1.22 ps
     - 0.31 ps
     - 0.013 ps
     - 0 ps
   * - slow_1p08V_m40C
     - 0.12 ps
     - 0.07 ps
     - 0.25 ps
     - 0 ps
   * - slow_1p35V_m40C
     - 0.06 ps
     - 0.13 ps
     - 0.011 ps
     - 0 ps

The hold trials start from a stored value whose preparing edges leave two
NMOS stack nodes of the flip-flop floating (a_1489_191 and a_612_127 in
the extracted netlist). They leak towards their DC levels far slower than
5 ns: at slow_1p08V_125C the delay at the hold boundary of the largest
slews drops by 2.3 ps, 2.9 ps, 3.5 ps and 3.8 ps with each doubling of the
rest from 5 ns to 80 ns, so no practical rest meets 0.05 ps there. The hold
of a flip-flop that has idled for a long time is therefore less than a
library of 5 ns alone gives at hot corners, and the check of that time,
which rested 10 ns, saw part of the difference. The figures come from
``reports/settle-CORNER.md``.

The other five cells were measured the same way at the four slow corners
(``bin/alcorn settle CELL CORNER``). The latches and the clock gate move
by nothing at all at every one of them, because their decks start with
the latch open at its operating point and have no preparing edge whose
trace could linger. sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 fail on their hold
tables at every slow corner (largest move over the four corner entries):

.. list-table::
   :header-rows: 1

   * - Corner
     - sg13g2_dfrbp_2 hold_rise, hold_fall
     - sg13g2_sdfbbp_1 hold tables
     - sg13g2_sdfbbp_1 SET_B recovery, removal
   * - slow_1p08V_125C
     - 2.61 ps, 0.86 ps
     - 2.2 ps to 10.4 ps
     - 0.17 ps, 6.33 ps
   * - slow_1p35V_125C
     - 1.23 ps, 0.48 ps
     - 1.31 ps to 42.4 ps
     - 0.19 ps, 1.79 ps
   * - slow_1p08V_m40C
     - 0.13 ps, 0.11 ps
     - 0.09 ps to 15.1 ps
     - 0.003 ps, 0.48 ps
   * - slow_1p35V_m40C
     - 0.10 ps, 0.28 ps
     - 0.18 ps to 129 ps
     - 0.017 ps, 0.17 ps

Their setup tables move by 0.047 ps or less and the recovery and removal
of RESET_B by nothing. The largest figures of sg13g2_sdfbbp_1 (42.4 ps on
hold_fall of SCE with D high at slow_1p35V_125C, 129 ps on hold_rise of
SCD at slow_1p35V_m40C) come from the trial 5 ps on the failing side of
the boundary, where the flip-flop barely captures and its clock-to-Q runs
to 1.1 ns, so the little that has not come to rest moves it far. At the
boundary itself those two entries move by 3.6 ps and 0.6 ps. The reports
of these runs are in ``reports/settle-cells.md``. No quiet time that a
trial can afford reaches rest, which is why every table is now the larger
of the clocked and the rest history, and why ``bin/alcorn history``
replaces this measurement.

Quiet time and trial window at slow_1p08V_m40C
----------------------------------------------

slow_1p08V_m40C has the largest slews and delays of the release, so its
quiet time and trial window were measured before its build, on the decks
of both histories' clocked trial: a cycle of the cell's own clock whose
last edge ends 5 ns before the trial (``make quiet``, that is
``bin/alcorn settle CELL slow_1p08V_m40C`` for the six cells, 51
core-minutes, in the session of issue 15; ``reports/settle-slow_1p08V_m40C.md``).
At the four corner entries of every constraint table the boundary is
bisected to 0.5 ps, and the trials at it and 5 ps to either side are run
again. Pulse-width tables were not measured: ``bin/alcorn settle`` runs
constraint tables only.

Quiet time, as finding 18 of the design review measures it (5 ns against
10 ns, no delay to move by more than 0.05 ps). sg13g2_dlhq_1 passes on
every table. The others fail on these (largest move over the four
entries):

- sg13g2_dfrbp_1: hold_rise 0.115 ps, hold_fall 0.072 ps.
- sg13g2_dfrbp_2: hold_rise 0.126 ps, hold_fall 0.113 ps, setup_fall
  0.053 ps.
- sg13g2_sdfbbp_1: its eight hold tables, 0.086 ps (hold_rise) to
  13.48 ps (hold_fall_SCD at the largest slews), and the SET_B removal,
  1.04 ps.
- sg13g2_dllrq_1: recovery 0.080 ps, removal 1.48 ps.
- sg13g2_lgcp_1: setup_rise 0.071 ps, hold_rise 1.02 ps, hold_fall
  0.61 ps.

The latches and the clock gate now move where the decks before the two
histories did not, because the clocked trial now follows a cycle of the
cell's own clock. As at the other slow corners, no quiet time that a
trial can afford is rest. Every table is therefore the larger of the
clocked and the rest history, and ``bin/alcorn history`` measures the
histories between them (``reports/histories.md``).

Trial window (a stop 2 ns after the last trial edge against 4 ns, no
delay to move by more than 0.1 ps, no trial to gain or lose an output
edge). Every trial with an output edge gives the same delay to 0.001 ps
with 4 ns, on every table of the six cells. The removal tables of the
three flip-flops fail. At the smallest slews (0.0186 ns on both pins),
the trial at the boundary leaves Q at its reset rail for the 2 ns, and
the flip-flop, held near its metastable point, lets Q rise later: on
sg13g2_dfrbp_1 it crosses 50 % 2.41 ns after the clock's edge.
Bisected again with 4 ns, the boundary moves later, so the 2 ns window is
optimistic there:

- sg13g2_dfrbp_1 and sg13g2_dfrbp_2: +0.25 ps;
- sg13g2_sdfbbp_1: +1.01 ps on the removal of RESET_B, +0.50 ps on that
  of SET_B, +0.25 ps on non_seq_setup_rise;
- every other entry and table: 0.00 ps.

A second simulation on the constraint check's own deck (from time zero,
no saved state; ``tests/cases/window/second.tcl``, bisected to 0.25 ps)
gives the same boundary with 2 ns and with 4 ns at those two entries:
-240.35 ps on sg13g2_dfrbp_1 and -70.99 ps on sg13g2_sdfbbp_1. These lie
within 0.03 ps of the characterisation deck's 4 ns boundaries (-240.38
and -70.98 ps). The bias is thus the characterisation deck's, at most
1.0 ps early in the clocked history, and well inside the check's 5 ps.
The rest history, which gives the larger removal at most entries of the
other corners, was not measured: ``bin/alcorn settle`` runs the clocked
decks only. The window was kept at 2 ns for the build. The three removal
tables stand in ``signoff/pending`` with these figures.

Pulse-width slews
-----------------

Pulse widths start on seven slews spaced by the bend, crowded at small
slews. At slow_1p08V_125C that is not enough: the CLK high width of
sg13g2_dfrbp_1 stays near 0.21 ns up to a slew of 0.09 ns and reaches
0.34 ns by 0.3 ns, and the check missed five cells there by up to 11 ps.
``bin/alcorn refine CELL CORNER --tables pulse`` therefore refines the
slews of a cell's pulse widths at a corner. It bisects every pulse table
at the midpoint of each interval, in the side states that the
characterisation chose for its middle slews, and adds the midpoints where
the straight line misses by more than 3.5 ps, at most three rounds. The
slews are kept under CELL/CORNER in ``config/grids.tcl`` and are taken
only at corners of the same process and supply, nearest in temperature
first, since at another supply the width bends elsewhere.

Hold tables at slow_1p08V_m40C
------------------------------

At slow_1p08V_m40C both flip-flops miss their hold tables at unseen
pairs, and with them the whole cell is left out. sg13g2_dfrbp_1 misses
by +6.0 ps on hold_rise (clocked +6.0 ps, rest +87.0 ps) and on hold_fall
(clocked +6.0 ps, rest +18.9 ps). sg13g2_dfrbp_2 misses by +8.0 ps
(clocked +8.0 ps, rest +94.0 ps) and +5.0 ps (clocked +5.0 ps, rest
+17.0 ps). Both are pessimistic, and the clocked history is the larger
there. The vectors, 12 by 13, are those that the hold of D rising grew to
at slow_1p08V_125C. The hold of D rising of sg13g2_dfrbp_1 there is not
monotonic in the clock's slew: it dips where the two slews come close.
At a D slew of 0.0186 ns it is 201.1 ps at a clock slew of 0.8829 ns,
187.0 ps at 1.125 ns and 204.7 ps at 1.436 ns. At 0.8829 ns of D slew it
runs -84.1, -61.7, -74.0 and -105.8 ps from 0.8829 to 1.747 ns of clock
slew (``build/char/slow_1p08V_m40C/sg13g2_dfrbp_1/tables.tcl``). A
rectangular table follows such a ridge only by crowding both axes.

``bin/alcorn refine sg13g2_dfrbp_1 slow_1p08V_m40C --tables "hold_rise
hold_fall"`` was started in the session of issue 15:

- Round 1 of hold_rise found 50 midpoints off by more than 3.5 ps and grew
  the vectors to 12 by 19.
- Round 2 found 14 more and grew them to 21 by 26.
- The run was stopped during round 3, after 44.9 core-minutes, so that the
  four corners could finish within the session. Its probes stay in the
  run folders, and a rerun resumes from them.

Nothing was kept in ``config/grids.tcl``. Once kept, the vectors would
reach every cell that starts from sg13g2_dfrbp_1's vectors (``like``) at
this corner, and at the other slow corners that have no nearer kept hold
vectors. Both flip-flops stand pending with their errors.

Tables and cells left out
-------------------------

A constraint or pulse-width table that misses the constraint check is
left out of the corner's library and stands in ``signoff/pending`` with
its error. Where that would take every table of a setup, hold, recovery
or removal arc (both edges of the hold of D, say), the whole cell is left
out instead, because STA would then time the pin with no such check at
all and pass any violation. A synthesis run then maps to another cell of
the library, and ``bin/alcorn mapping`` shows that every flip-flop of the
shift register still carries all four checks. A table left out beside a
kept one (the hold of D rising only) keeps the arc with its other edge.

Not characterised yet
---------------------

These stand in ``signoff/pending``:

- The non-sequential setup of sg13g2_sdfbbp_1 is left out at
  slow_1p35V_125C, fast_1p65V_m40C and fast_1p32V_m40C, whose vectors
  are the bend's, and at slow_1p08V_m40C (+7.0 ps, with the
  non-sequential hold, +6.0 ps), whose vectors are those refined at
  typ_1p50V_m40C. At slow_1p08V_125C the whole cell is left out.
- The setup of SCE rising of sg13g2_sdfbbp_1 is left out at
  typ_1p20V_25C, typ_1p20V_m40C, slow_1p08V_m40C, slow_1p35V_m40C,
  fast_1p32V_125C and fast_1p65V_125C (+5.0 to +20.0 ps). At
  slow_1p35V_m40C the hold of SCE falling is also left out (+8.0 ps), and
  at slow_1p08V_m40C the setups of D and SCD falling (+5.0 ps).
- sg13g2_dfrbp_1 and sg13g2_dfrbp_2 are left out at slow_1p08V_m40C on
  their hold tables (above), so that corner has no timed paths, and Yosys
  does not map the counter to its library.
- The non-sequential checks of sg13g2_sdfbbp_1 are characterised only at
  the corners built after their rule was written.
- The libraries of the corners that are not built again yet lack the
  CLK pulse widths of sg13g2_lgcp_1 and the RESET_B to Q rising arc of
  sg13g2_dllrq_1.
