# Constraint tables from the settled decks

Every characterisation deck now rests 5 ns between its last preparing ramp and its first measured ramp, where the constraint and pulse-width decks used to save their state 0.8 ns after the last preparing edge. The constraint check became a second simulation with decks of its own: every trial runs from time zero with no saved state and at least 10 ns of rest, and pulse widths are checked the same way at seeded unseen slews. This report gives the check's worst figure per table kind before and after, at the corners built again so far.

Before is the check of the libraries committed at dfa0f11 (`bin/alcorn constraints CELL CORNER --library FILE`, run on sg13g2_dfrbp_1 only). After is the check inside `bin/alcorn release CORNER --cells CELL --from typ_1p50V_25C` on the tables of the settled decks, at typ_1p50V_125C the check of CI run db8391f (the sample, written afresh). A figure is the largest error of the bisected pairs (model less ngspice, 1 ps bisection), and "within" counts the pairs whose passing trial passed and failing trial failed, 5 ps to either side of the model.

## sg13g2_dfrbp_1

| corner | table | before: within, error | after: within, error |
|---|---|---|---|
| typ_1p50V_25C | setup (rise, fall) | 12/12 +2.0 ps, 12/12 +0.5 ps | 12/12 +2.0 ps, 12/12 +0.5 ps |
| typ_1p50V_25C | hold (rise, fall) | 12/12 +1.0 ps, 12/12 -1.0 ps | 12/12 +0.5 ps, 12/12 -0.5 ps |
| typ_1p50V_25C | recovery, removal | 12/12 +1.0 ps, 12/12 -0.5 ps | 12/12 +1.0 ps, 12/12 -0.5 ps |
| typ_1p50V_25C | pulse (CLK high, CLK low, RESET_B low) | 1/4 -12.0 ps, 3/4 +8.5 ps, 1/4 -9.0 ps | 6/6 +3.0 ps, 6/6 +1.0 ps, 6/6 +0.0 ps |
| typ_1p50V_125C | setup (rise, fall) | 12/12 +1.0 ps, 12/12 +0.0 ps | 12/12 +1.0 ps, 12/12 +0.0 ps |
| typ_1p50V_125C | hold (rise, fall) | 10/12 +5.0 ps, 12/12 +0.0 ps | 12/12 +0.5 ps, 12/12 -0.5 ps |
| typ_1p50V_125C | recovery, removal | 12/12 +0.0 ps, 12/12 -1.0 ps | 12/12 -0.0 ps, 12/12 -1.0 ps |
| typ_1p50V_125C | pulse (CLK high, CLK low, RESET_B low) | 5/6 -7.0 ps, 6/6 +2.0 ps, 2/6 -12.0 ps | 6/6 +2.0 ps, 6/6 +0.0 ps, 6/6 +0.5 ps |
| slow_1p08V_125C | setup (rise, fall) | 12/12 +0.0 ps, 12/12 +1.0 ps | 12/12 +0.0 ps, 12/12 +1.0 ps |
| slow_1p08V_125C | hold (rise, fall) | 0/12 +6.0 ps, 10/12 +5.0 ps | 5/12 +9.0 ps, 11/12 +5.0 ps |
| slow_1p08V_125C | recovery, removal | 12/12 +0.5 ps, 12/12 -0.5 ps | 12/12 +0.5 ps, 12/12 -0.5 ps |
| slow_1p08V_125C | pulse (CLK high, CLK low, RESET_B low) | 2/6 -17.0 ps, 1/6 +33.0 ps, 1/6 -20.0 ps | 2/6 -8.0 ps, 4/6 -6.0 ps, 3/6 -11.0 ps |
| fast_1p65V_m40C | setup (rise, fall) | 12/12 +2.0 ps, 12/12 +0.0 ps | 12/12 +2.0 ps, 12/12 -0.0 ps |
| fast_1p65V_m40C | hold (rise, fall) | 12/12 +1.0 ps, 12/12 -1.0 ps | 12/12 +0.0 ps, 12/12 -1.0 ps |
| fast_1p65V_m40C | recovery, removal | 12/12 +1.0 ps, 12/12 -0.5 ps | 12/12 +1.0 ps, 12/12 -0.5 ps |
| fast_1p65V_m40C | pulse (CLK high, CLK low, RESET_B low) | 4/6 -7.0 ps, 6/6 +2.0 ps, 3/6 -17.0 ps | 7/7 +0.0 ps, 7/7 +1.0 ps, 7/7 -1.0 ps |
| fast_1p32V_m40C | setup (rise, fall) | 12/12 +2.0 ps, 12/12 +0.0 ps | 12/12 +2.0 ps, 12/12 +0.0 ps |
| fast_1p32V_m40C | hold (rise, fall) | 12/12 +1.0 ps, 12/12 +0.0 ps | 12/12 +0.5 ps, 12/12 -1.0 ps |
| fast_1p32V_m40C | recovery, removal | 12/12 +1.0 ps, 12/12 -1.0 ps | 12/12 +1.0 ps, 12/12 -1.0 ps |
| fast_1p32V_m40C | pulse (CLK high, CLK low, RESET_B low) | 5/6 -8.5 ps, 5/6 -6.0 ps, 2/6 -15.0 ps | 11/11 +1.0 ps, 11/11 +0.0 ps, 11/11 -0.0 ps |

At typ_1p20V_25C and slow_1p35V_125C the check from rest was not run on the old libraries. There the before figures are only those of the old check, which ran the characterisation's own deck and so could not see its rest (dd14d52, `reports/release.md`: sg13g2_dfrbp_1 +2.0 ps and -1.0 ps); after the repair sg13g2_dfrbp_1 gives +3.0 ps (hold of D rising) and +2.0 ps (CLK high pulse).

At the two fast corners the before figures are the check from rest on the libraries of dfa0f11, run in the session that built them again (`bin/alcorn constraints sg13g2_dfrbp_1 CORNER --library FILE`, six pulse slews a table); at the fast corners the rest of the old decks did not show in the constraint tables, and only the pulse widths missed, between the kit's four slews.

The before figures at typ_1p50V_25C were taken from the sample library of dfa0f11 with four unseen pulse slews a table, and with an earlier state of the check whose deck range allowed 960 ps of widening (now 1 ns) and whose stop time was not yet rounded as the tran line writes it; the other two used six slews. A bisected figure is that of the table's first pair and its first miss on each side, so a table whose misses lie beyond its bisected pairs can show a small figure next to a low count.

At slow_1p08V_125C hold of D rising still misses after the repair, now by +9.0 ps at the first pair, and every miss lies on the failing side: the library is more pessimistic than the check by more than 5 ps. That is the rest the two decks keep, not interpolation. The characterisation rests 5 ns and the check 10 ns, and at this corner clock-to-Q at the hold boundary still moves by 2.3 ps between the two (reports/settle-slow_1p08V_125C.md), which at a push-out slope of about 0.3 ps per ps moves the boundary by about 8 ps.

The pulse widths of the old libraries sat on the kit's four slews and missed between them by up to 33 ps; they now sit on seven slews crowded at small slews. At slow_1p08V_125C seven slews are still not enough (the CLK high width stays near 0.2 ns up to 0.09 ns of slew and then rises steeply), so those tables are left out and need refined vectors at that corner.

## Every cell, after

The check inside `bin/alcorn release CORNER --cells CELL --from typ_1p50V_25C` on the tables of the settled decks, at the four shipped corners built again first, and inside `bin/alcorn release CORNER --cells CELL` at the two fast corners, built again in a later session without `--from` (their constraint searches started from their own neighbours). At typ_1p20V_25C, slow_1p08V_125C and slow_1p35V_125C the pulse-width slews of every cell were refined at the corner before its release (`bin/alcorn refine CELL CORNER --tables pulse`); at typ_1p50V_25C they are the seven slews spaced by the bend. The release arc of sg13g2_dllrq_1 and the CLK pulse widths of sg13g2_lgcp_1 are in every one of these libraries. The non-sequential checks of sg13g2_sdfbbp_1 are characterised at slow_1p35V_125C and the two fast corners; at all three the hold is written and the setup is left out.

| corner | cell | tables within at every pair | worst error | left out |
|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | 9 of 9 | +3.0 ps (CLK high pulse) | none |
| typ_1p50V_25C | sg13g2_dfrbp_2 | 9 of 9 | +2.0 ps (setup of D rising) | none |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | 20 of 20 | +4.0 ps (CLK low pulse) | none |
| typ_1p50V_25C | sg13g2_dlhq_1 | 5 of 5 | +1.0 ps | none |
| typ_1p50V_25C | sg13g2_dllrq_1 | 8 of 8 | +4.5 ps (GATE_N low pulse) | none |
| typ_1p50V_25C | sg13g2_lgcp_1 | 6 of 6 | +3.0 ps (CLK low pulse) | none |
| typ_1p20V_25C | sg13g2_dfrbp_1 | 9 of 9 | +3.0 ps (hold of D rising) | none |
| typ_1p20V_25C | sg13g2_dfrbp_2 | 9 of 9 | +2.5 ps (hold of D rising) | none |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | 19 of 20 | +6.0 ps (setup of SCE rising) | setup of SCE rising |
| typ_1p20V_25C | sg13g2_dlhq_1 | 5 of 5 | +2.0 ps | none |
| typ_1p20V_25C | sg13g2_dllrq_1 | 8 of 8 | -2.0 ps | none |
| typ_1p20V_25C | sg13g2_lgcp_1 | 6 of 6 | +1.0 ps | none |
| slow_1p08V_125C | sg13g2_dfrbp_1 | 4 of 9 | +9.0 ps (hold of D rising) | the whole cell: hold of D rising and falling (+9.0, +5.0 ps), three pulse widths (-6.0 to -11.0 ps) |
| slow_1p08V_125C | sg13g2_dfrbp_2 | 8 of 9 | +10.0 ps (hold of D rising) | hold of D rising |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | 13 of 20 | +12.0 ps (setup of SCE rising) | the whole cell: removal of RESET_B (+5.0 ps), setup and hold of SCE rising (+12.0, +5.0 ps), four pulse widths (-10.0 to +8.5 ps) |
| slow_1p08V_125C | sg13g2_dlhq_1 | 5 of 5 | +1.0 ps | none |
| slow_1p08V_125C | sg13g2_dllrq_1 | 8 of 8 | +3.0 ps (RESET_B low pulse) | none |
| slow_1p08V_125C | sg13g2_lgcp_1 | 6 of 6 | -1.0 ps | none |
| slow_1p35V_125C | sg13g2_dfrbp_1 | 9 of 9 | +2.0 ps (CLK high pulse) | none |
| slow_1p35V_125C | sg13g2_dfrbp_2 | 9 of 9 | +1.0 ps | none |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | 21 of 22 | +6.0 ps (non-sequential setup of SET_B) | non-sequential setup of SET_B |
| slow_1p35V_125C | sg13g2_dlhq_1 | 5 of 5 | +1.0 ps | none |
| slow_1p35V_125C | sg13g2_dllrq_1 | 8 of 8 | -2.0 ps | none |
| slow_1p35V_125C | sg13g2_lgcp_1 | 6 of 6 | +2.0 ps (CLK low pulse) | none |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | 9 of 9 | +2.0 ps (setup of D rising) | none |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | 9 of 9 | +2.0 ps (setup of D rising) | none |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | 21 of 22 | +6.5 ps (non-sequential setup of SET_B) | non-sequential setup of SET_B |
| fast_1p65V_m40C | sg13g2_dlhq_1 | 5 of 5 | -1.0 ps | none |
| fast_1p65V_m40C | sg13g2_dllrq_1 | 8 of 8 | -3.0 ps (RESET_B low pulse) | none |
| fast_1p65V_m40C | sg13g2_lgcp_1 | 6 of 6 | +2.0 ps (setup of GATE rising) | none |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | 9 of 9 | +2.0 ps (setup of D rising) | none |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | 9 of 9 | +2.0 ps (setup of D rising) | none |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | 21 of 22 | +5.0 ps at the bisected pair, two more pairs missed on the failing side (non-sequential setup of SET_B) | non-sequential setup of SET_B |
| fast_1p32V_m40C | sg13g2_dlhq_1 | 5 of 5 | +2.0 ps (GATE high pulse) | none |
| fast_1p32V_m40C | sg13g2_dllrq_1 | 8 of 8 | -1.0 ps | none |
| fast_1p32V_m40C | sg13g2_lgcp_1 | 6 of 6 | +2.0 ps (setup of GATE rising) | none |

The unseen delay and slew points passed at every corner for every cell, the release arc of sg13g2_dllrq_1 among them. The libraries are assembled from these verdicts (`bin/alcorn release CORNER --cells ... --assemble 1`).

At slow_1p08V_125C hold of D rising still misses after the repair, by +9.0 ps on sg13g2_dfrbp_1 and +10.0 ps on sg13g2_dfrbp_2 at the first pair, and every miss lies on the failing side: the library is more pessimistic than the check by more than 5 ps. That is the rest the two decks keep, not interpolation. The characterisation rests 5 ns and the check 10 ns, and at this corner clock-to-Q at the hold boundary still moves by 2.3 ps between the two (reports/settle-slow_1p08V_125C.md), which at a push-out slope of about 0.3 ps per ps moves the boundary by about 8 ps. At slow_1p35V_125C, where it moves by 1.2 ps, the hold tables of both pass, within +1.0 ps. The misses of sg13g2_sdfbbp_1 at slow_1p08V_125C and typ_1p20V_25C are those of the old build within 0.5 ps, so they do not come from the rest.

Leaving out both hold tables of sg13g2_dfrbp_1 at slow_1p08V_125C would leave it with no hold check, and leaving out the removal of RESET_B would do the same to sg13g2_sdfbbp_1, so both cells are left out whole and stand in `signoff/pending` with their errors. sg13g2_dfrbp_2 keeps the hold of D falling, and Yosys maps the counter and the shift register to it with all four checks timed on each flip-flop (`bin/alcorn mapping`).

## Pulse-width slews

The pulse widths of the old libraries sat on the kit's four slews and missed between them by up to 33 ps; at typ_1p50V_25C they now sit on seven slews crowded at small slews. At slow_1p08V_125C seven slews were not enough (the CLK high width of sg13g2_dfrbp_1 stays near 0.21 ns up to 0.09 ns of slew and reaches 0.34 ns by 0.3 ns), and the check missed five cells by up to 11 ps, so the slews are now refined at each corner built for the first time. Each round bisects every pulse table at the midpoint of each interval and adds the midpoints that miss the straight line by more than 3.5 ps. The refined slews are kept in `config/grids.tcl` with their runs:

| corner | cells | slews | rounds | worst probe after |
|---|---|---|---|---|
| typ_1p20V_25C | all six | 11 to 13 | one or two | 2.9 to 3.4 ps |
| slow_1p08V_125C | sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_lgcp_1 | 12 or 13 | one or two | 2.9 to 3.5 ps |
| slow_1p35V_125C | all six | 10 or 11 | one | 2.9 to 3.4 ps |
| fast_1p65V_m40C | all six | 7 or 8 | none or one | 2.7 to 3.4 ps |
| fast_1p32V_m40C | all six | 10 to 12 | one or two | 2.7 to 3.3 ps |

Every pulse width of these cells passes the check after the refinement; sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 at slow_1p08V_125C, which are left out whole for other tables, were not refined there.

## Core-minutes

Core-minutes of the run folders (tables, then own checks), from the verdicts of `bin/alcorn release`. The builds ran in lanes of three and four ngspice processes with all eight cores busy. A run folder keeps the CPU time of its last run, so a table whose deck did not change since an earlier build counts that build's time, and the tables of typ_1p20V_25C and slow_1p35V_125C count some folders that the settled decks no longer use; the figures run high.

| cell | typ_1p50V_25C | typ_1p20V_25C | slow_1p08V_125C | slow_1p35V_125C | fast_1p65V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 41.1 + 12.5 | 52.4 + 17.2 | 42.0 + 13.5 | 52.6 + 15.0 | 41.8 + 12.0 | 56.6 + 17.1 |
| sg13g2_dfrbp_2 | 52.7 + 17.6 | 72.4 + 19.4 | 75.2 + 19.1 | 61.4 + 16.9 | 56.6 + 13.5 | 62.3 + 15.3 |
| sg13g2_sdfbbp_1 | 201.0 + 59.6 | 248.4 + 68.9 | 224.2 + 64.8 | 248.1 + 56.5 | 226.5 + 55.1 | 240.0 + 55.9 |
| sg13g2_dlhq_1 | 16.0 + 2.5 | 21.0 + 2.9 | 20.8 + 2.8 | 19.5 + 2.6 | 15.3 + 2.0 | 19.8 + 2.4 |
| sg13g2_dllrq_1 | 27.8 + 4.9 | 34.1 + 4.9 | 32.4 + 4.6 | 31.7 + 4.5 | 27.0 + 3.8 | 26.3 + 4.1 |
| sg13g2_lgcp_1 | 25.4 + 3.1 | 37.0 + 3.1 | 43.1 + 3.2 | 40.5 + 2.6 | 29.5 + 3.1 | 33.0 + 2.9 |
| corner | 364.1 + 100.2 = 464.3 | 465.3 + 116.5 = 581.7 | 437.7 + 108.1 = 545.8 | 453.8 + 98.2 = 552.0 | 396.7 + 89.5 = 486.2 | 438.0 + 97.7 = 535.7 |

The plan counts 310 to 480 core-minutes a corner with its checks. The settled decks, the refined pulse-width slews and the check from rest bring a shipped corner to about 460 to 580 core-minutes, of which the check takes 100 to 117. sg13g2_sdfbbp_1 alone takes 260 to 320. The non-sequential tables are in the slow_1p35V_125C and fast figures of sg13g2_sdfbbp_1 only. The fast corners were built from empty run folders, so their figures count every table once; they ran with four lanes of two and three ngspice processes beside the quiet-time measurement, and their tables and checks took 1022 core-minutes in all, about 165 minutes on eight cores.
