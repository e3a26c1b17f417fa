# Release build

Written by 'bin/alcorn summary' from the verdicts of 'bin/alcorn release CORNER --cells CELL' under build/release, those of the four corners built first with '--from typ_1p50V_25C' (commit 94aa660), those of fast_1p65V_m40C and fast_1p32V_m40C without it, predicted from their own neighbours, in a later session ('bin/alcorn summary --corners ... --cells ...' run on each build; the rows of both runs stand together here). Each cell is characterised at the corner, written into a library of its own, and checked there: the constraints at 12 seeded unseen slew pairs per table and the pulse widths at seeded unseen slews (one in every interval, four at least), each trial a transient of its own from rest (within 5 ps), and 12 unseen delay and slew points per table (within 5 % or 2 ps). The constraint column gives the largest error of the bisected pairs, the unseen column the largest error of the worst points; core-minutes are those of the run folders (tables plus checks). A cell that missed on constraint or pulse-width tables alone is written without them, unless a setup, hold, recovery or removal check would lose every table and the whole cell is left out; signoff/pending names each.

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
| slow_1p08V_125C | sg13g2_dfrbp_1 | miss | -11.0 ps | +1.82 % | 42.0 + 13.5 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | miss | +10.0 ps | -1.14 % | 75.2 + 19.1 |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | miss | +12.0 ps | -2.72 % | 224.2 + 64.8 |
| slow_1p08V_125C | sg13g2_dlhq_1 | pass | +1.0 ps | +0.70 % | 20.8 + 2.8 |
| slow_1p08V_125C | sg13g2_dllrq_1 | pass | +3.0 ps | -1.49 % | 32.4 + 4.6 |
| slow_1p08V_125C | sg13g2_lgcp_1 | pass | -1.0 ps | -1.32 % | 43.1 + 3.2 |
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
| slow_1p08V_125C | 545.8 |
| slow_1p35V_125C | 552.0 |
| fast_1p65V_m40C | 486.2 |
| fast_1p32V_m40C | 535.7 |
