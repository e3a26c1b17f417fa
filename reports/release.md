# Release build

Every constraint and pulse-width table of slow_1p08V_125C is the larger of the two clock histories, clocked (a cycle of the cell's own clock or enable whose last edge ends exactly 5 ns before the trial) and rest (the operating point with the closed latches held at the stored value while it is found). The rows of that corner were written by 'bin/alcorn summary --corners slow_1p08V_125C --cells ...' from the verdicts of 'bin/alcorn release slow_1p08V_125C --cells CELL' in the session of the two-history repair, predicted from each table's own neighbours. Before them the pulse-width slews of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 were refined at the corner ('bin/alcorn refine CELL slow_1p08V_125C --tables pulse', 13 and 14 slews); the other cells kept the slews refined there before. Each cell is characterised at the corner, written into a library of its own, and checked there in both histories: the constraints at 12 seeded unseen slew pairs per table and the pulse widths at seeded unseen slews (one in every interval, four at least), each trial a transient of its own from time zero (within 5 ps, passing in both histories on the passing side and failing in one on the failing side), and 12 unseen delay and slew points per table (within 5 % or 2 ps). The constraint column gives the largest error of the bisected pairs, the unseen column the largest error of the worst points; core-minutes are those of the run folders (tables plus checks). A cell that missed on constraint or pulse-width tables alone is written without them, unless a setup, hold, recovery or removal check would lose every table and the whole cell is left out; signoff/pending names each with its error in both histories.

| corner | cell | own checks | constraint error | unseen error | core-minutes |
|---|---|---|---|---|---|
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.82 % | 48.9 + 17.2 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | pass | +1.0 ps | -1.14 % | 54.3 + 17.1 |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | miss | +13.0 ps | -2.72 % | 237.4 + 68.4 |
| slow_1p08V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +0.70 % | 19.0 + 2.9 |
| slow_1p08V_125C | sg13g2_dllrq_1 | pass | +3.0 ps | -1.49 % | 27.1 + 6.2 |
| slow_1p08V_125C | sg13g2_lgcp_1 | pass | -1.0 ps | -1.32 % | 38.9 + 4.7 |

| corner | core-minutes |
|---|---|
| slow_1p08V_125C | 542.1 |

| corner | cell | tables where rest was the larger |
|---|---|---|
| slow_1p08V_125C | sg13g2_dfrbp_1 | removal_rise 49 of 49, up to 14.5 ps; CLK_high 9 of 13, up to 1.5 ps; CLK_low 9 of 13, up to 1.0 ps; RESET_B_low 19 of 19, up to 9.0 ps |
| slow_1p08V_125C | sg13g2_dfrbp_2 | removal_rise 49 of 49, up to 15.0 ps; CLK_high 8 of 13, up to 1.5 ps; CLK_low 10 of 13, up to 1.5 ps; RESET_B_low 19 of 19, up to 8.5 ps |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | removal_rise 49 of 49, up to 7.5 ps; removal_rise_SET_B 29 of 49, up to 8.5 ps; non_seq_setup_rise 25 of 64, up to 2.0 ps; non_seq_hold_rise 15 of 49, up to 2.0 ps; CLK_high 9 of 14, up to 4.5 ps; RESET_B_low 20 of 20, up to 2.0 ps |
| slow_1p08V_125C | sg13g2_dlhq_1 | hold_rise 156 of 156, up to 5.5 ps; hold_fall 50 of 56, up to 2.0 ps |
| slow_1p08V_125C | sg13g2_dllrq_1 | hold_rise 156 of 156, up to 4.8 ps; hold_fall 8 of 56, up to 0.5 ps; removal_rise 44 of 49, up to 10.5 ps; GATE_N_low 10 of 12, up to 6.0 ps; RESET_B_low 12 of 12, up to 3.5 ps |
| slow_1p08V_125C | sg13g2_lgcp_1 | setup_rise 36 of 64, up to 4.0 ps; hold_rise 154 of 156, up to 2.0 ps; hold_fall 156 of 156, up to 4.0 ps; CLK_high 12 of 12, up to 3.5 ps |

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
