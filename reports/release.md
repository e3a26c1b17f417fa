# Release build

Written by 'bin/alcorn summary --corners "typ_1p50V_125C typ_1p50V_m40C typ_1p20V_125C typ_1p20V_m40C slow_1p08V_125C slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C" --cells "sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1"' from the verdicts of 'bin/alcorn release CORNER --cells CELL' under build/release. Every constraint and pulse-width table is the larger of the two clock histories, clocked (a cycle of the cell's own clock or enable whose last edge ends exactly 5 ns before the trial) and rest (the operating point with the closed latches held at the stored value while it is found). Each cell is characterised at the corner, written into a library of its own, and checked there in both histories: the constraints at 12 seeded unseen slew pairs per table and the pulse widths at seeded unseen slews (one in every interval, four at least), each trial a transient of its own from time zero (within 5 ps, passing in both histories on the passing side and failing in one on the failing side), and 12 unseen delay and slew points per table (within 5 % or 2 ps). Core-minutes are those of the run folders (tables plus checks). A cell that missed on constraint or pulse-width tables alone is written without them, unless a setup, hold, recovery or removal check would lose every table and the whole cell is left out; signoff/pending names each with its error in both histories.

The trials column gives the bisection trials per constraint and pulse-width entry, clocked plus rest, and the most that one entry took; the relaxed trials that a table shares are not counted. Where the clocked search had to widen its bracket (plus and minus 32 ps about the prediction, doubled at most 4 times), it gives the entries widened and the most widenings of one.

The error columns give the largest error of each kind: the bisected constraint pairs, the pulse widths at unseen slews, and the unseen delay and slew points. The refinement column gives the rounds of the vectors kept for the cell at the corner in config/grids.tcl, and the size they grew to.

| corner | cell | own checks | constraint error | pulse-width error | delay error | slew error | refinement | core-minutes | trials per entry |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p50V_125C | sg13g2_dfrbp_1 | pass | +1.0 ps | +2.0 ps | -0.74 % | -1.34 % | setup_rise grown once, 8 by 8; setup_fall grown once, 7 by 8; hold_rise grown once, 9 by 8; hold_fall grown once, 8 by 7; recovery_rise grown once, 8 by 8; removal_rise kept as started, 7 by 7 | 25.8 + 7.7 | 5.5 + 2.1, most 22 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | pass | +1.0 ps | +1.0 ps | -0.71 % | -1.26 % | pulse grown once, 9 | 28.5 + 9.0 | 6.0 + 2.0, most 23, 4 widened (up to once) |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | pass | -2.0 ps | +0.5 ps | -0.95 % | -1.90 % | pulse grown once, 10; non_seq_setup_rise grown 2 times, 15 by 13 | 127.5 + 36.3 | 5.7 + 1.5, most 21, 9 widened (up to once) |
| typ_1p50V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +1.0 ps | -0.70 % | -0.56 % | pulse grown once, 9 | 12.7 + 2.5 | 7.6 + 2.6, most 19 |
| typ_1p50V_125C | sg13g2_dllrq_1 | pass | +1.0 ps | +0.0 ps | -1.07 % | -2.00 % | pulse grown once, 9 | 21.4 + 4.3 | 7.5 + 2.4, most 22 |
| typ_1p50V_125C | sg13g2_lgcp_1 | pass | +2.0 ps | +2.5 ps | -1.11 % | -1.05 % | pulse kept as started, 7 | 15.2 + 2.8 | 9.6 + 1.9, most 20 |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | +3.0 ps | -0.74 % | +1.82 % | none at the corner | 21.4 + 7.5 | 5.4 + 2.0, most 26 |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | pass | +2.0 ps | +3.5 ps | -0.85 % | -1.41 % | pulse grown once, 10 | 32.3 + 11.2 | 6.1 + 1.9, most 25, 6 widened (up to once) |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | pass | +2.0 ps | +2.0 ps | -1.06 % | +1.87 % | pulse kept as started, 10; non_seq_setup_rise grown 3 times, 17 by 13 | 141.2 + 38.6 | 5.8 + 1.4, most 23, 14 widened (up to 3 times) |
| typ_1p50V_m40C | sg13g2_dlhq_1 | pass | +1.0 ps | +2.0 ps | -0.75 % | -0.48 % | pulse kept as started, 9 | 14.1 + 2.2 | 7.6 + 2.3, most 18 |
| typ_1p50V_m40C | sg13g2_dllrq_1 | pass | -1.0 ps | +1.0 ps | -1.08 % | -1.83 % | pulse grown once, 10 | 22.4 + 4.6 | 7.7 + 2.1, most 23 |
| typ_1p50V_m40C | sg13g2_lgcp_1 | pass | +2.0 ps | -0.5 ps | -1.16 % | -1.76 % | pulse grown once, 10 | 17.3 + 2.9 | 9.6 + 1.7, most 20 |
| typ_1p20V_125C | sg13g2_dfrbp_1 | pass | -1.0 ps | +0.5 ps | -0.73 % | +1.60 % | pulse kept as started, 13 | 27.9 + 9.3 | 6.3 + 2.2, most 24, 5 widened (up to 2 times) |
| typ_1p20V_125C | sg13g2_dfrbp_2 | pass | -1.0 ps | +2.0 ps | -0.56 % | -1.49 % | pulse kept as started, 11 | 30.8 + 10.0 | 6.2 + 2.1, most 24, 5 widened (up to once) |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | pass | -2.0 ps | +0.5 ps | -1.13 % | -1.79 % | pulse kept as started, 12 | 123.6 + 36.5 | 5.8 + 1.5, most 22, 21 widened (up to 2 times) |
| typ_1p20V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | -0.0 ps | -0.61 % | -0.47 % | pulse kept as started, 12 | 9.1 + 2.2 | 7.5 + 2.8, most 19, 2 widened (up to once) |
| typ_1p20V_125C | sg13g2_dllrq_1 | pass | -2.0 ps | +0.0 ps | -1.14 % | -1.80 % | pulse kept as started, 11 | 14.6 + 3.4 | 7.4 + 2.6, most 23, 1 widened (up to once) |
| typ_1p20V_125C | sg13g2_lgcp_1 | pass | +1.0 ps | +0.5 ps | -1.15 % | -1.40 % | pulse kept as started, 11 | 14.1 + 2.8 | 9.7 + 2.2, most 19, 2 widened (up to once) |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | pass | +1.0 ps | +1.0 ps | -0.74 % | +1.73 % | pulse grown once, 14 | 31.3 + 9.9 | 6.2 + 2.2, most 28, 12 widened (up to 2 times) |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | pass | +1.0 ps | +2.0 ps | -0.61 % | -0.90 % | pulse grown once, 12 | 36.5 + 10.8 | 6.1 + 2.2, most 28, 12 widened (up to 2 times) |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | miss | +9.0 ps | +1.0 ps | -1.21 % | -2.79 % | pulse kept as started, 12 | 144.4 + 39.4 | 5.6 + 1.4, most 26, 48 widened (up to 3 times) |
| typ_1p20V_m40C | sg13g2_dlhq_1 | pass | +2.0 ps | +0.5 ps | -0.57 % | +0.73 % | pulse kept as started, 12 | 12.2 + 2.0 | 7.8 + 3.4, most 20, 6 widened (up to once) |
| typ_1p20V_m40C | sg13g2_dllrq_1 | pass | -2.0 ps | +0.5 ps | -1.23 % | -1.79 % | pulse kept as started, 11 | 16.9 + 3.3 | 7.8 + 2.5, most 26, 8 widened (up to once) |
| typ_1p20V_m40C | sg13g2_lgcp_1 | pass | +0.5 ps | +1.0 ps | -1.26 % | -1.82 % | pulse kept as started, 11 | 18.2 + 2.8 | 9.6 + 2.3, most 22, 5 widened (up to once) |
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | +1.0 ps | +2.0 ps | -0.76 % | +1.82 % | hold_rise grown once, 12 by 13; pulse grown 2 times, 13 | 48.9 + 17.2 | 6.2 + 2.2, most 28, 14 widened (up to 2 times) |
| slow_1p08V_125C | sg13g2_dfrbp_2 | pass | +1.0 ps | +1.0 ps | -0.61 % | -1.14 % | pulse grown 2 times, 13 | 54.3 + 17.1 | 6.2 + 2.2, most 28, 14 widened (up to 2 times) |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | miss | +13.0 ps | +2.0 ps | -1.15 % | -2.72 % | pulse grown 3 times, 14 | 237.4 + 68.4 | 5.6 + 1.4, most 25, 65 widened (up to 3 times) |
| slow_1p08V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +0.5 ps | -0.57 % | +0.70 % | pulse grown once, 12 | 19.0 + 2.9 | 7.9 + 4.4, most 21, 5 widened (up to once) |
| slow_1p08V_125C | sg13g2_dllrq_1 | pass | -2.0 ps | +3.0 ps | -1.19 % | -1.49 % | pulse grown 2 times, 12 | 27.1 + 6.2 | 7.8 + 3.7, most 25, 8 widened (up to once) |
| slow_1p08V_125C | sg13g2_lgcp_1 | pass | -1.0 ps | +1.0 ps | -1.23 % | -1.32 % | hold_fall grown 3 times, 13 by 12; pulse grown 2 times, 12 | 38.9 + 4.7 | 9.6 + 3.8, most 23, 4 widened (up to once) |
| slow_1p08V_m40C | sg13g2_dfrbp_1 | miss | +6.0 ps | +0.0 ps | -0.65 % | -1.88 % | pulse kept as started, 14 | 30.1 + 10.6 | 6.2 + 2.2, most 30, 5 widened (up to once) |
| slow_1p08V_m40C | sg13g2_dfrbp_2 | miss | +8.0 ps | +1.0 ps | -0.55 % | -0.85 % | pulse kept as started, 13 | 38.7 + 11.8 | 6.1 + 2.2, most 29, 4 widened (up to once) |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | miss | +20.0 ps | +2.0 ps | -0.93 % | -1.67 % | pulse kept as started, 14 | 155.4 + 43.1 | 5.7 + 1.4, most 25, 14 widened (up to once) |
| slow_1p08V_m40C | sg13g2_dlhq_1 | pass | +2.0 ps | +0.0 ps | -0.50 % | +0.74 % | pulse kept as started, 12 | 13.2 + 1.9 | 7.9 + 4.8, most 22, 2 widened (up to once) |
| slow_1p08V_m40C | sg13g2_dllrq_1 | pass | -3.0 ps | +1.0 ps | -0.85 % | -0.85 % | pulse kept as started, 15 | 18.7 + 3.5 | 7.8 + 3.2, most 27, 2 widened (up to once) |
| slow_1p08V_m40C | sg13g2_lgcp_1 | pass | -3.0 ps | +2.0 ps | -0.97 % | -0.70 % | pulse kept as started, 14 | 23.6 + 2.8 | 9.6 + 2.9, most 29, 5 widened (up to once) |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | pass | -1.5 ps | +1.0 ps | -0.74 % | +2.09 % | pulse kept as started, 12 | 28.4 + 9.6 | 6.0 + 1.9, most 27, 11 widened (up to 3 times) |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | pass | -2.0 ps | +2.0 ps | -0.61 % | -0.99 % | pulse kept as started, 12 | 36.5 + 11.4 | 6.0 + 1.9, most 27, 9 widened (up to 2 times) |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | miss | +9.0 ps | +0.5 ps | -1.16 % | -2.45 % | pulse grown once, 12 | 153.5 + 41.9 | 5.6 + 1.4, most 25, 39 widened (up to 2 times) |
| slow_1p35V_m40C | sg13g2_dlhq_1 | pass | +2.0 ps | +0.0 ps | -0.58 % | +1.03 % | pulse kept as started, 12 | 12.9 + 2.0 | 7.9 + 3.3, most 19, 4 widened (up to once) |
| slow_1p35V_m40C | sg13g2_dllrq_1 | pass | -2.0 ps | +0.5 ps | -1.13 % | -1.81 % | pulse kept as started, 11 | 17.3 + 3.5 | 7.8 + 2.5, most 25, 1 widened (up to once) |
| slow_1p35V_m40C | sg13g2_lgcp_1 | pass | +0.0 ps | +0.0 ps | -1.18 % | -1.88 % | pulse kept as started, 11 | 22.6 + 2.8 | 9.5 + 2.3, most 22, 3 widened (up to once) |
| fast_1p32V_125C | sg13g2_dfrbp_1 | pass | +1.0 ps | +0.0 ps | -0.71 % | -1.39 % | pulse kept as started, 12 | 25.9 + 8.9 | 6.1 + 2.0, most 23, 4 widened (up to once) |
| fast_1p32V_125C | sg13g2_dfrbp_2 | pass | +1.0 ps | +2.0 ps | -0.67 % | -1.31 % | pulse kept as started, 11 | 34.6 + 9.9 | 6.6 + 2.0, most 23, 4 widened (up to once) |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | miss | +5.0 ps | +0.5 ps | -0.96 % | -1.90 % | pulse kept as started, 10 | 119.6 + 34.8 | 5.7 + 1.5, most 22, 11 widened (up to once) |
| fast_1p32V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +1.0 ps | -0.68 % | -0.53 % | pulse kept as started, 9 | 8.6 + 1.8 | 7.7 + 2.5, most 19 |
| fast_1p32V_125C | sg13g2_dllrq_1 | pass | +1.0 ps | +1.0 ps | -1.07 % | -2.03 % | pulse kept as started, 10 | 13.5 + 3.2 | 7.5 + 2.3, most 22 |
| fast_1p32V_125C | sg13g2_lgcp_1 | pass | +2.0 ps | +0.0 ps | -1.07 % | -1.36 % | pulse kept as started, 10 | 12.9 + 2.5 | 9.7 + 1.8, most 20 |
| fast_1p65V_125C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.0 ps | -0.81 % | -1.24 % | pulse kept as started, 9 | 24.9 + 8.2 | 5.8 + 2.0, most 21, 2 widened (up to once) |
| fast_1p65V_125C | sg13g2_dfrbp_2 | pass | +2.0 ps | +1.0 ps | -1.00 % | -1.21 % | pulse kept as started, 8 | 28.0 + 9.9 | 5.8 + 1.9, most 21, 2 widened (up to once) |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | miss | +5.0 ps | +2.0 ps | -0.97 % | -1.77 % | pulse kept as started, 8 | 116.0 + 34.5 | 5.7 + 1.4, most 21, 5 widened (up to once) |
| fast_1p65V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +0.0 ps | -0.85 % | -0.50 % | pulse kept as started, 9 | 8.5 + 1.8 | 7.7 + 2.5, most 22 |
| fast_1p65V_125C | sg13g2_dllrq_1 | pass | +1.0 ps | -2.0 ps | -1.05 % | -1.80 % | pulse kept as started, 8 | 13.7 + 3.1 | 7.7 + 2.1, most 19 |
| fast_1p65V_125C | sg13g2_lgcp_1 | pass | +2.0 ps | -1.0 ps | -1.09 % | -1.05 % | pulse kept as started, 7 | 12.6 + 2.4 | 9.5 + 1.7, most 17 |

Per corner, the core-minutes and trials of its cells, and the largest error of each kind over its cells, with the cell; a cell left out or written without a table counts with the error it missed by.

| corner | core-minutes | trials per entry | constraint error | pulse-width error | delay error | slew error |
|---|---|---|---|---|---|---|
| typ_1p50V_125C | 293.7 | 6.4 + 1.8 | -2.0 ps (sg13g2_sdfbbp_1) | +2.5 ps (sg13g2_lgcp_1) | -1.11 % (sg13g2_lgcp_1) | -2.00 % (sg13g2_dllrq_1) |
| typ_1p50V_m40C | 315.6 | 6.4 + 1.7 | +2.0 ps (sg13g2_dfrbp_1) | +3.5 ps (sg13g2_dfrbp_2) | -1.16 % (sg13g2_lgcp_1) | +1.87 % (sg13g2_sdfbbp_1) |
| typ_1p20V_125C | 284.2 | 6.5 + 1.9 | -2.0 ps (sg13g2_sdfbbp_1) | +2.0 ps (sg13g2_dfrbp_2) | -1.15 % (sg13g2_lgcp_1) | -1.80 % (sg13g2_dllrq_1) |
| typ_1p20V_m40C | 327.9 | 6.5 + 1.9 | +9.0 ps (sg13g2_sdfbbp_1) | +2.0 ps (sg13g2_dfrbp_2) | -1.26 % (sg13g2_lgcp_1) | -2.79 % (sg13g2_sdfbbp_1) |
| slow_1p08V_125C | 542.1 | 6.6 + 2.4 | +13.0 ps (sg13g2_sdfbbp_1) | +3.0 ps (sg13g2_dllrq_1) | -1.23 % (sg13g2_lgcp_1) | -2.72 % (sg13g2_sdfbbp_1) |
| slow_1p08V_m40C | 353.6 | 6.6 + 2.2 | +20.0 ps (sg13g2_sdfbbp_1) | +2.0 ps (sg13g2_sdfbbp_1) | -0.97 % (sg13g2_lgcp_1) | -1.88 % (sg13g2_dfrbp_1) |
| slow_1p35V_m40C | 342.4 | 6.6 + 1.9 | +9.0 ps (sg13g2_sdfbbp_1) | +2.0 ps (sg13g2_dfrbp_2) | -1.18 % (sg13g2_lgcp_1) | -2.45 % (sg13g2_sdfbbp_1) |
| fast_1p32V_125C | 276.2 | 6.6 + 1.8 | +5.0 ps (sg13g2_sdfbbp_1) | +2.0 ps (sg13g2_dfrbp_2) | -1.07 % (sg13g2_dllrq_1) | -2.03 % (sg13g2_dllrq_1) |
| fast_1p65V_125C | 263.6 | 6.4 + 1.7 | +5.0 ps (sg13g2_sdfbbp_1) | +2.0 ps (sg13g2_sdfbbp_1) | -1.09 % (sg13g2_lgcp_1) | -1.80 % (sg13g2_dllrq_1) |

These 9 corners took 2999.3 core-minutes (50.0 core-hours) in the run folders.

Each constraint and pulse-width entry is the larger of the clocked and the rest history. The tables where rest gave the larger value, with the entries where it did and the largest amount:

| corner | cell | tables where rest was the larger |
|---|---|---|
| typ_1p50V_125C | sg13g2_dfrbp_1 | setup_rise 21 of 64, up to 3.0 ps; recovery_rise 12 of 64, up to 1.5 ps; removal_rise 48 of 49, up to 8.0 ps; CLK_high 4 of 7, up to 0.5 ps; RESET_B_low 13 of 13, up to 2.0 ps |
| typ_1p50V_125C | sg13g2_dfrbp_2 | setup_rise 18 of 64, up to 2.5 ps; recovery_rise 12 of 64, up to 1.5 ps; removal_rise 48 of 49, up to 7.0 ps; CLK_high 4 of 9, up to 0.5 ps; CLK_low 1 of 9, up to 0.5 ps; RESET_B_low 13 of 15, up to 2.0 ps |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | hold_fall 1 of 56, up to 0.5 ps; removal_rise 49 of 49, up to 7.0 ps; removal_rise_SET_B 40 of 49, up to 11.0 ps; non_seq_setup_rise 68 of 195, up to 1.5 ps; non_seq_hold_rise 15 of 49, up to 1.5 ps; CLK_high 6 of 10, up to 1.5 ps; RESET_B_low 10 of 16, up to 1.0 ps |
| typ_1p50V_125C | sg13g2_dlhq_1 | hold_rise 72 of 72, up to 6.5 ps; hold_fall 37 of 56, up to 1.5 ps |
| typ_1p50V_125C | sg13g2_dllrq_1 | setup_fall 1 of 56, up to 0.5 ps; hold_rise 66 of 72, up to 3.0 ps; hold_fall 26 of 56, up to 1.0 ps; recovery_rise 18 of 64, up to 3.0 ps; removal_rise 30 of 49, up to 6.0 ps; GATE_N_low 6 of 9, up to 1.2 ps; RESET_B_low 5 of 9, up to 0.5 ps |
| typ_1p50V_125C | sg13g2_lgcp_1 | setup_rise 7 of 64, up to 1.0 ps; hold_rise 67 of 72, up to 1.0 ps; hold_fall 51 of 56, up to 3.0 ps; CLK_high 2 of 7, up to 0.5 ps |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | setup_rise 15 of 64, up to 2.0 ps; recovery_rise 4 of 49, up to 0.5 ps; removal_rise 49 of 49, up to 7.5 ps; CLK_high 5 of 7, up to 1.5 ps; CLK_low 5 of 7, up to 0.5 ps; RESET_B_low 13 of 13, up to 5.0 ps |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | setup_rise 11 of 64, up to 1.5 ps; recovery_rise 2 of 49, up to 0.5 ps; removal_rise 49 of 49, up to 8.0 ps; CLK_high 6 of 10, up to 1.0 ps; CLK_low 9 of 10, up to 0.5 ps; RESET_B_low 16 of 16, up to 4.5 ps |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | hold_fall 4 of 56, up to 1.0 ps; removal_rise 49 of 49, up to 4.0 ps; hold_rise_SCE_D1 7 of 90, up to 1.0 ps; removal_rise_SET_B 31 of 49, up to 8.0 ps; non_seq_setup_rise 97 of 221, up to 2.0 ps; non_seq_hold_rise 27 of 49, up to 3.5 ps; CLK_high 7 of 10, up to 3.5 ps; RESET_B_low 14 of 16, up to 1.0 ps |
| typ_1p50V_m40C | sg13g2_dlhq_1 | hold_rise 90 of 90, up to 3.0 ps; hold_fall 28 of 56, up to 1.0 ps |
| typ_1p50V_m40C | sg13g2_dllrq_1 | hold_rise 81 of 90, up to 2.0 ps; hold_fall 11 of 56, up to 0.5 ps; recovery_rise 9 of 49, up to 2.0 ps; removal_rise 34 of 49, up to 5.0 ps; GATE_N_low 8 of 10, up to 4.0 ps; RESET_B_low 10 of 10, up to 2.5 ps |
| typ_1p50V_m40C | sg13g2_lgcp_1 | setup_rise 19 of 64, up to 1.7 ps; hold_rise 63 of 90, up to 1.0 ps; hold_fall 47 of 56, up to 1.5 ps; CLK_high 6 of 10, up to 1.0 ps |
| typ_1p20V_125C | sg13g2_dfrbp_1 | setup_rise 11 of 64, up to 1.8 ps; recovery_rise 2 of 64, up to 0.3 ps; removal_rise 49 of 49, up to 12.0 ps; CLK_high 6 of 13, up to 0.5 ps; CLK_low 7 of 13, up to 0.5 ps; RESET_B_low 19 of 19, up to 4.0 ps |
| typ_1p20V_125C | sg13g2_dfrbp_2 | setup_rise 7 of 64, up to 1.5 ps; removal_rise 49 of 49, up to 11.5 ps; CLK_high 7 of 11, up to 0.5 ps; CLK_low 7 of 11, up to 0.5 ps; RESET_B_low 17 of 17, up to 3.2 ps |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 7.5 ps; removal_rise_SET_B 41 of 49, up to 14.0 ps; non_seq_setup_rise 78 of 195, up to 1.5 ps; non_seq_hold_rise 12 of 49, up to 2.0 ps; CLK_high 8 of 12, up to 1.5 ps; RESET_B_low 17 of 18, up to 1.0 ps |
| typ_1p20V_125C | sg13g2_dlhq_1 | hold_rise 72 of 72, up to 4.8 ps; hold_fall 44 of 56, up to 2.0 ps |
| typ_1p20V_125C | sg13g2_dllrq_1 | setup_fall 1 of 56, up to 0.5 ps; hold_rise 72 of 72, up to 3.5 ps; hold_fall 20 of 56, up to 0.5 ps; recovery_rise 10 of 64, up to 3.0 ps; removal_rise 36 of 49, up to 8.0 ps; GATE_N_low 8 of 11, up to 2.5 ps; RESET_B_low 11 of 11, up to 1.0 ps |
| typ_1p20V_125C | sg13g2_lgcp_1 | setup_rise 20 of 64, up to 1.0 ps; setup_fall 1 of 56, up to 0.2 ps; hold_rise 72 of 72, up to 1.5 ps; hold_fall 54 of 56, up to 3.5 ps; CLK_high 5 of 11, up to 0.5 ps |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | setup_rise 4 of 64, up to 1.5 ps; removal_rise 49 of 49, up to 10.5 ps; CLK_high 11 of 14, up to 1.5 ps; CLK_low 13 of 14, up to 1.0 ps; RESET_B_low 20 of 20, up to 8.7 ps |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | setup_rise 1 of 64, up to 0.5 ps; removal_rise 49 of 49, up to 10.7 ps; CLK_high 9 of 12, up to 2.0 ps; CLK_low 10 of 12, up to 1.5 ps; RESET_B_low 18 of 18, up to 9.0 ps |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 4.0 ps; removal_rise_SET_B 11 of 49, up to 5.0 ps; non_seq_setup_rise 104 of 195, up to 2.0 ps; non_seq_hold_rise 25 of 49, up to 3.0 ps; CLK_high 9 of 12, up to 5.5 ps; CLK_low 1 of 12, up to 0.3 ps; RESET_B_low 18 of 18, up to 2.0 ps |
| typ_1p20V_m40C | sg13g2_dlhq_1 | hold_rise 144 of 144, up to 4.0 ps; hold_fall 36 of 56, up to 1.0 ps |
| typ_1p20V_m40C | sg13g2_dllrq_1 | hold_rise 128 of 144, up to 2.5 ps; hold_fall 4 of 56, up to 0.5 ps; recovery_rise 3 of 49, up to 0.5 ps; removal_rise 40 of 49, up to 6.5 ps; GATE_N_low 9 of 11, up to 7.5 ps; RESET_B_low 11 of 11, up to 4.0 ps |
| typ_1p20V_m40C | sg13g2_lgcp_1 | setup_rise 29 of 64, up to 3.5 ps; hold_rise 133 of 144, up to 1.0 ps; hold_fall 52 of 56, up to 3.5 ps; CLK_high 10 of 11, up to 4.0 ps |
| slow_1p08V_125C | sg13g2_dfrbp_1 | removal_rise 49 of 49, up to 14.5 ps; CLK_high 9 of 13, up to 1.5 ps; CLK_low 9 of 13, up to 1.0 ps; RESET_B_low 19 of 19, up to 9.0 ps |
| slow_1p08V_125C | sg13g2_dfrbp_2 | removal_rise 49 of 49, up to 15.0 ps; CLK_high 8 of 13, up to 1.5 ps; CLK_low 10 of 13, up to 1.5 ps; RESET_B_low 19 of 19, up to 8.5 ps |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 7.5 ps; removal_rise_SET_B 29 of 49, up to 8.5 ps; non_seq_setup_rise 25 of 64, up to 2.0 ps; non_seq_hold_rise 15 of 49, up to 2.0 ps; CLK_high 9 of 14, up to 4.5 ps; RESET_B_low 20 of 20, up to 2.0 ps |
| slow_1p08V_125C | sg13g2_dlhq_1 | hold_rise 156 of 156, up to 5.5 ps; hold_fall 50 of 56, up to 2.0 ps |
| slow_1p08V_125C | sg13g2_dllrq_1 | hold_rise 156 of 156, up to 4.8 ps; hold_fall 8 of 56, up to 0.5 ps; removal_rise 44 of 49, up to 10.5 ps; GATE_N_low 10 of 12, up to 6.0 ps; RESET_B_low 12 of 12, up to 3.5 ps |
| slow_1p08V_125C | sg13g2_lgcp_1 | setup_rise 36 of 64, up to 4.0 ps; hold_rise 154 of 156, up to 2.0 ps; hold_fall 156 of 156, up to 4.0 ps; CLK_high 12 of 12, up to 3.5 ps |
| slow_1p08V_m40C | sg13g2_dfrbp_1 | removal_rise 49 of 49, up to 5.5 ps; CLK_high 10 of 14, up to 3.0 ps; CLK_low 10 of 14, up to 2.0 ps; RESET_B_low 20 of 20, up to 17.0 ps |
| slow_1p08V_m40C | sg13g2_dfrbp_2 | removal_rise 49 of 49, up to 6.0 ps; CLK_high 9 of 13, up to 3.0 ps; CLK_low 10 of 13, up to 2.5 ps; RESET_B_low 19 of 19, up to 16.5 ps |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 3.0 ps; recovery_rise_SET_B 18 of 224, up to 0.5 ps; non_seq_setup_rise 126 of 221, up to 2.5 ps; non_seq_hold_rise 8 of 49, up to 1.0 ps; CLK_high 10 of 14, up to 8.0 ps; RESET_B_low 20 of 20, up to 4.0 ps |
| slow_1p08V_m40C | sg13g2_dlhq_1 | hold_rise 156 of 156, up to 9.3 ps; hold_fall 8 of 56, up to 0.5 ps |
| slow_1p08V_m40C | sg13g2_dllrq_1 | hold_rise 156 of 156, up to 3.0 ps; hold_fall 1 of 56, up to 0.3 ps; removal_rise 44 of 49, up to 7.0 ps; GATE_N_low 11 of 15, up to 13.0 ps; RESET_B_low 15 of 15, up to 6.5 ps |
| slow_1p08V_m40C | sg13g2_lgcp_1 | setup_rise 43 of 64, up to 8.0 ps; hold_rise 37 of 156, up to 0.5 ps; hold_fall 147 of 156, up to 16.0 ps; CLK_high 14 of 14, up to 18.5 ps |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | setup_rise 2 of 64, up to 0.5 ps; removal_rise 49 of 49, up to 6.0 ps; CLK_high 9 of 12, up to 2.0 ps; CLK_low 10 of 12, up to 1.0 ps; RESET_B_low 18 of 18, up to 9.0 ps |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | removal_rise 49 of 49, up to 6.5 ps; CLK_high 9 of 12, up to 2.0 ps; CLK_low 8 of 12, up to 1.5 ps; RESET_B_low 18 of 18, up to 9.0 ps |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 3.5 ps; removal_rise_SET_B 9 of 49, up to 3.8 ps; non_seq_setup_rise 104 of 221, up to 2.5 ps; non_seq_hold_rise 23 of 49, up to 3.0 ps; CLK_high 9 of 12, up to 5.0 ps; CLK_low 1 of 12, up to 0.5 ps; RESET_B_low 18 of 18, up to 2.0 ps |
| slow_1p35V_m40C | sg13g2_dlhq_1 | hold_rise 156 of 156, up to 3.5 ps; hold_fall 23 of 56, up to 0.5 ps |
| slow_1p35V_m40C | sg13g2_dllrq_1 | hold_rise 142 of 156, up to 2.5 ps; hold_fall 2 of 56, up to 0.5 ps; recovery_rise 2 of 49, up to 0.5 ps; removal_rise 40 of 49, up to 5.5 ps; GATE_N_low 9 of 11, up to 7.5 ps; RESET_B_low 11 of 11, up to 3.5 ps |
| slow_1p35V_m40C | sg13g2_lgcp_1 | setup_rise 36 of 64, up to 4.5 ps; hold_rise 72 of 156, up to 0.5 ps; hold_fall 145 of 156, up to 3.0 ps; CLK_high 11 of 11, up to 3.5 ps |
| fast_1p32V_125C | sg13g2_dfrbp_1 | setup_rise 24 of 64, up to 3.5 ps; recovery_rise 16 of 64, up to 2.0 ps; removal_rise 47 of 49, up to 7.5 ps; RESET_B_low 7 of 18, up to 1.5 ps |
| fast_1p32V_125C | sg13g2_dfrbp_2 | setup_rise 20 of 64, up to 3.0 ps; recovery_rise 15 of 64, up to 2.0 ps; removal_rise 47 of 49, up to 6.5 ps; CLK_high 2 of 11, up to 0.5 ps; RESET_B_low 25 of 44, up to 1.0 ps |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 7.0 ps; removal_rise_SET_B 41 of 49, up to 9.5 ps; non_seq_setup_rise 60 of 195, up to 1.5 ps; non_seq_hold_rise 9 of 49, up to 1.5 ps; CLK_high 4 of 10, up to 0.5 ps; RESET_B_low 9 of 16, up to 0.5 ps |
| fast_1p32V_125C | sg13g2_dlhq_1 | hold_rise 72 of 72, up to 6.5 ps; hold_fall 39 of 56, up to 2.0 ps |
| fast_1p32V_125C | sg13g2_dllrq_1 | setup_fall 1 of 56, up to 0.5 ps; hold_rise 63 of 72, up to 2.5 ps; hold_fall 32 of 56, up to 1.0 ps; recovery_rise 23 of 64, up to 3.0 ps; removal_rise 29 of 49, up to 5.0 ps; GATE_N_low 6 of 10, up to 1.0 ps; RESET_B_low 6 of 10, up to 0.5 ps |
| fast_1p32V_125C | sg13g2_lgcp_1 | setup_rise 2 of 64, up to 0.5 ps; hold_rise 65 of 72, up to 1.0 ps; hold_fall 43 of 56, up to 3.0 ps; CLK_high 1 of 10, up to 0.5 ps |
| fast_1p65V_125C | sg13g2_dfrbp_1 | setup_rise 30 of 64, up to 4.5 ps; recovery_rise 26 of 64, up to 3.0 ps; removal_rise 37 of 49, up to 4.5 ps; CLK_high 1 of 9, up to 0.5 ps; RESET_B_low 6 of 15, up to 1.0 ps |
| fast_1p65V_125C | sg13g2_dfrbp_2 | setup_rise 27 of 64, up to 4.0 ps; recovery_rise 23 of 64, up to 3.0 ps; removal_rise 34 of 49, up to 3.8 ps; RESET_B_low 4 of 14, up to 0.5 ps |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 6.5 ps; removal_rise_SET_B 37 of 49, up to 5.5 ps; non_seq_setup_rise 66 of 195, up to 1.5 ps; non_seq_hold_rise 8 of 49, up to 1.5 ps; CLK_high 1 of 8, up to 0.5 ps; RESET_B_low 6 of 14, up to 1.0 ps; SET_B_low 1 of 14, up to 0.5 ps |
| fast_1p65V_125C | sg13g2_dlhq_1 | hold_rise 69 of 72, up to 8.5 ps; hold_fall 34 of 56, up to 2.0 ps |
| fast_1p65V_125C | sg13g2_dllrq_1 | hold_rise 60 of 72, up to 2.5 ps; hold_fall 36 of 56, up to 1.0 ps; recovery_rise 25 of 64, up to 2.0 ps; removal_rise 25 of 49, up to 3.0 ps; GATE_N_low 5 of 8, up to 0.5 ps; RESET_B_low 1 of 8, up to 0.5 ps |
| fast_1p65V_125C | sg13g2_lgcp_1 | hold_rise 56 of 72, up to 1.0 ps; hold_fall 44 of 56, up to 3.0 ps |

## How the slow and fast corners were built

slow_1p08V_m40C, slow_1p35V_m40C, fast_1p32V_125C and fast_1p65V_125C were built by `make release-new` in the session of issue 15, from commit 8dd4cc7. Its changes since 103ed3c leave every characterisation deck as it was. Their leakage was then measured again with the hold of 6a48ecc, 2 ms instead of 2 us (`reports/signoff-release.md`). They ran in lanes of one corner each on eight cores (`NEW=CORNER`, `ALCORN_JOBS` 2 to 4), with the two fast corners in one lane at first.

The lanes were stopped twice and resumed from their run folders:
- once to give fast_1p65V_125C a lane of its own;
- once to drop the refinement of the non-sequential setup of sg13g2_sdfbbp_1 (`NON_SEQ_REFINED=`), so that the four corners would finish within the session.

sg13g2_sdfbbp_1 therefore took the non-sequential vectors refined at the typical corner of its temperature by the nearest-kept-corner rule: 17 by 13 from typ_1p50V_m40C at -40 C, and 15 by 13 from typ_1p50V_125C at 125 C. With them its non-sequential tables pass at three of the four corners. At slow_1p08V_m40C both miss: non_seq_setup_rise by +7.0 ps and non_seq_hold_rise by +6.0 ps.

Before slow_1p08V_m40C was built, `make quiet` measured its quiet time and trial window. The figures are in the cell notes and `reports/settle-slow_1p08V_m40C.md`; that run took 50.9 core-minutes, not counted above.

At slow_1p08V_m40C both flip-flops miss their hold tables and are left out:
- sg13g2_dfrbp_1 by +6.0 ps, sg13g2_dfrbp_2 by +8.0 ps. The hold surface there has a ridge where the two slews come close.
- A refinement of sg13g2_dfrbp_1's hold vectors was started. It was stopped in its third round, after 44.9 core-minutes (not counted above), and nothing was kept.
- For lack of a flip-flop, that corner has no timed paths.
- Yosys does not map the counter to its libraries, because it will not use sg13g2_sdfbbp_1 for a flip-flop with an asynchronous reset alone. The corner stands pending as such.

How far the search had to widen its bracket (plus and minus 32 ps about the prediction) is measured at slow_1p08V_m40C from the entries of this build. Of its 4,095 constraint and 498 pulse-width entries, 32 were widened, each once: 5 of sg13g2_dfrbp_1, 4 of sg13g2_dfrbp_2, 14 of sg13g2_sdfbbp_1, 2 of sg13g2_dlhq_1, 2 of sg13g2_dllrq_1 and 5 of sg13g2_lgcp_1. No bracket came near the four doublings that end a search. At slow_1p35V_m40C one entry of sg13g2_dfrbp_1 was widened three times.

The four corners took 1,235.8 core-minutes for tables and checks, 264 to 354 a corner. The plan counts 520 to 690 a corner with both histories.

## How the typical corners were built

The four typical corners were built by `make release-typical` (now `make release-new`) in the session of issue 14, in two lanes on eight cores (`TYPICAL="typ_1p50V_125C typ_1p20V_125C"` and `TYPICAL="typ_1p50V_m40C typ_1p20V_m40C"`, `ALCORN_JOBS=5` each), from commit 576d156. Where a refinement at one 1.50 V corner changed the pulse slews that the other 1.50 V corner had been characterised on, its `bin/alcorn refine` refused the tables, and the cell was run again alone at that corner (sg13g2_dlhq_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 at typ_1p50V_m40C). sg13g2_sdfbbp_1 first missed its non-sequential setup at both 1.50 V corners (+7.0 ps at typ_1p50V_125C, +5.0 ps at typ_1p50V_m40C); its vectors were then refined there (`bin/alcorn refine sg13g2_sdfbbp_1 CORNER --tables non_seq_setup_rise`, 51.3 and 64.0 core-minutes, not counted in the table above) and the cell released again, and it passed. The 1.20 V corners of the same temperatures took those vectors while they were characterised. The core-minutes count the run folders as they stand: runs whose folders a later grid overwrote are not counted.

## Single-history corners

The five other shipped corners still carry constraint and pulse-width tables from the single-history decks (no clock cycle before the trial, 5 ns of quiet time, no rest history), and each stands pending as such. Their rows were written by 'bin/alcorn summary' from the verdicts of those builds: typ_1p50V_25C, typ_1p20V_25C and slow_1p35V_125C with '--from typ_1p50V_25C' (commit 94aa660), fast_1p65V_m40C and fast_1p32V_m40C predicted from their own neighbours in a later session. Their check ran from rest with 10 ns of quiet time.

| corner | cell | own checks | constraint error | unseen error | core-minutes |
|---|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | +3.0 ps | +1.59 % | 41.1 + 12.5 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.35 % | 52.7 + 17.6 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | pass | +4.0 ps | -1.71 % | 201.0 + 59.6 |
| typ_1p50V_25C | sg13g2_dlhq_1 | pass | +1.0 ps | -0.67 % | 16.0 + 2.5 |
| typ_1p50V_25C | sg13g2_dllrq_1 | pass | +4.5 ps | -1.65 % | 27.8 + 4.9 |
| typ_1p50V_25C | sg13g2_lgcp_1 | pass | +3.0 ps | -1.56 % | 25.4 + 3.1 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | pass | +3.0 ps | +1.88 % | 52.4 + 17.2 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | pass | +2.5 ps | -1.15 % | 72.4 + 19.4 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | miss | +6.0 ps | -2.26 % | 248.4 + 68.9 |
| typ_1p20V_25C | sg13g2_dlhq_1 | pass | +2.0 ps | +0.76 % | 21.0 + 2.9 |
| typ_1p20V_25C | sg13g2_dllrq_1 | pass | -2.0 ps | -1.96 % | 34.1 + 4.9 |
| typ_1p20V_25C | sg13g2_lgcp_1 | pass | +1.0 ps | -1.93 % | 37.0 + 3.1 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.88 % | 52.6 + 15.0 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | pass | +1.0 ps | -1.60 % | 61.4 + 16.9 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | miss | +6.0 ps | +1.83 % | 248.1 + 56.5 |
| slow_1p35V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +0.76 % | 19.5 + 2.6 |
| slow_1p35V_125C | sg13g2_dllrq_1 | pass | -2.0 ps | -1.84 % | 31.7 + 4.5 |
| slow_1p35V_125C | sg13g2_lgcp_1 | pass | +2.0 ps | -1.72 % | 40.5 + 2.6 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | -1.58 % | 41.8 + 12.0 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.28 % | 56.6 + 13.5 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | miss | +6.5 ps | -2.06 % | 226.5 + 55.1 |
| fast_1p65V_m40C | sg13g2_dlhq_1 | pass | -1.0 ps | -1.04 % | 15.3 + 2.0 |
| fast_1p65V_m40C | sg13g2_dllrq_1 | pass | -3.0 ps | -2.26 % | 27.0 + 3.8 |
| fast_1p65V_m40C | sg13g2_lgcp_1 | pass | +2.0 ps | -1.40 % | 29.5 + 3.1 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.54 % | 56.6 + 17.1 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.38 % | 62.3 + 15.3 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | miss | +5.0 ps | -1.86 % | 240.0 + 55.9 |
| fast_1p32V_m40C | sg13g2_dlhq_1 | pass | +2.0 ps | -0.68 % | 19.8 + 2.4 |
| fast_1p32V_m40C | sg13g2_dllrq_1 | pass | -1.0 ps | -1.98 % | 26.3 + 4.1 |
| fast_1p32V_m40C | sg13g2_lgcp_1 | pass | +2.0 ps | -1.76 % | 33.0 + 2.9 |

| corner | core-minutes |
|---|---|
| typ_1p50V_25C | 464.3 |
| typ_1p20V_25C | 581.7 |
| slow_1p35V_125C | 552.0 |
| fast_1p65V_m40C | 486.2 |
| fast_1p32V_m40C | 535.7 |

## The release's core-minutes

The fourteen libraries took 5,619.2 core-minutes (93.7 core-hours) for their tables and own checks, counted in the run folders:
- the nine corners of both histories above, 2,999.3;
- the five single-history corners below, 2,619.9 (464.3, 581.7, 552.0, 486.2 and 535.7).

Outside that count are:
- the refinements of the non-sequential setup at the 1.50 V typical corners, 115.3;
- the quiet-time and window measurement at slow_1p08V_m40C, 50.9;
- the stopped hold refinement there, 44.9;
- the pulse-width refinements at each corner;
- runs whose folders a later grid overwrote.
