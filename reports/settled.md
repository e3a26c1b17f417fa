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

The before figures at typ_1p50V_25C were taken from the sample library of dfa0f11 with four unseen pulse slews a table, and with an earlier state of the check whose deck range allowed 960 ps of widening (now 1 ns) and whose stop time was not yet rounded as the tran line writes it; the other two used six slews. A bisected figure is that of the table's first pair and its first miss on each side, so a table whose misses lie beyond its bisected pairs can show a small figure next to a low count.

At slow_1p08V_125C hold of D rising still misses after the repair, now by +9.0 ps at the first pair, and every miss lies on the failing side: the library is more pessimistic than the check by more than 5 ps. That is the rest the two decks keep, not interpolation. The characterisation rests 5 ns and the check 10 ns, and at this corner clock-to-Q at the hold boundary still moves by 2.3 ps between the two (reports/settle-slow_1p08V_125C.md), which at a push-out slope of about 0.3 ps per ps moves the boundary by about 8 ps.

The pulse widths of the old libraries sat on the kit's four slews and missed between them by up to 33 ps; they now sit on seven slews crowded at small slews. At slow_1p08V_125C seven slews are still not enough (the CLK high width stays near 0.2 ns up to 0.09 ns of slew and then rises steeply), so those tables are left out and need refined vectors at that corner.

## Every cell, after

| corner | cell | tables within at every pair | worst error | left out |
|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | 9 of 9 | +3.0 ps (CLK high pulse) | none |
| typ_1p50V_25C | sg13g2_dfrbp_2 | 9 of 9 | +2.0 ps (setup of D rising, CLK high pulse) | none |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | 20 of 20 | +4.0 ps (CLK low pulse) | none |
| typ_1p50V_25C | sg13g2_dlhq_1 | 5 of 5 | +1.0 ps | none |
| typ_1p50V_25C | sg13g2_dllrq_1 | 8 of 8 | +4.5 ps (GATE_N low pulse) | none |
| typ_1p50V_25C | sg13g2_lgcp_1 | 4 of 4 | +2.0 ps (setup of GATE rising) | none |
| slow_1p08V_125C | sg13g2_dfrbp_1 | 4 of 9 | +9.0 ps (hold of D rising) | hold of D rising and falling, three pulse widths (-6.0 to -11.0 ps) |
| slow_1p08V_125C | sg13g2_dfrbp_2 | 8 of 9 | +10.0 ps (hold of D rising) | hold of D rising |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | 13 of 20 | +12.0 ps (setup of SCE rising) | removal of RESET_B (+5.0 ps), setup and hold of SCE rising (+12.0, +5.0 ps), four pulse widths (-10.0 to +8.5 ps) |
| slow_1p08V_125C | sg13g2_dlhq_1 | 5 of 5 | +1.0 ps | none |
| slow_1p08V_125C | sg13g2_dllrq_1 | 8 of 8 | +3.0 ps (RESET_B low pulse) | none |
| slow_1p08V_125C | sg13g2_lgcp_1 | 4 of 4 | -1.0 ps | none |

At typ_1p50V_25C every table of every cell passes, and the library `liberty/sg13g2_alcorn_typ_1p50V_25C.lib` is assembled from these verdicts (`bin/alcorn release typ_1p50V_25C --cells ... --assemble 1`). The unseen delay and slew points passed at both corners for every cell.

The misses of sg13g2_sdfbbp_1 at slow_1p08V_125C are those of the old build within 0.5 ps, so they do not come from the rest. The pulse-width misses were interpolation: at the grid slew 0.6408 ns the check bisects the CLK high width of sg13g2_dfrbp_1 to the library's 0.5059 ns within 1 ps, but between 0.088 ns and 0.295 ns the width bends from 0.21 ns to 0.34 ns. The pulse-width slews of sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 were then refined at this corner (`bin/alcorn refine CELL slow_1p08V_125C --tables pulse`, 12 or 13 slews in two rounds, 13.0 core-minutes for sg13g2_dfrbp_2), and their pulse widths now pass the check. The rows above give those cells after the refinement.

The library `liberty/sg13g2_alcorn_slow_1p08V_125C.lib` is assembled from these verdicts. Leaving out both hold tables of sg13g2_dfrbp_1 would leave it with no hold check, and leaving out the removal of RESET_B would do the same to sg13g2_sdfbbp_1, so both cells are left out whole and stand in `signoff/pending` with their errors. sg13g2_dfrbp_2 keeps the hold of D falling. Yosys maps the counter and the shift register to sg13g2_dfrbp_2, and OpenSTA times all four checks on each flip-flop (`bin/alcorn mapping`). The kit median of the four cells is 7.28 % (`signoff run signoff/alcorn.toml --only liberty,reference`).

The corners typ_1p20V_25C, slow_1p35V_125C, fast_1p32V_m40C and fast_1p65V_m40C are not built again yet.

## Core-minutes

Core-minutes of the run folders (tables, then own checks), from the verdicts of `bin/alcorn release`. The build ran in lanes of three ngspice processes with all eight cores busy, and part of typ_1p50V_25C ran twice after a stopped run, so the figures run high.

| cell | typ_1p50V_25C | slow_1p08V_125C |
|---|---|---|
| sg13g2_dfrbp_1 | 41.1 + 12.5 | 42.0 + 13.5 |
| sg13g2_dfrbp_2 | 52.7 + 17.6 | 62.2 + 17.8 |
| sg13g2_sdfbbp_1 | 201.0 + 59.6 | 224.2 + 64.8 |
| sg13g2_dlhq_1 | 16.0 + 2.5 | 18.6 + 2.6 |
| sg13g2_dllrq_1 | 24.9 + 4.7 | 27.5 + 4.6 |
| sg13g2_lgcp_1 | 23.2 + 2.4 | 37.6 + 2.6 |
| corner | 359.0 + 99.3 = 458.3 | 412.1 + 105.9 = 518.0 |

The plan counts 310 to 480 core-minutes a corner with its checks. The check from rest takes 2.4 to 65 core-minutes a cell, about a fifth of a corner.
