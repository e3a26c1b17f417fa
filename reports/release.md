# Release build

Written by 'bin/alcorn summary' from the verdicts of 'bin/alcorn release CORNER --cells CELL' under build/release, most of them run with '--from typ_1p50V_25C'. Each cell is characterised at the corner, written into a library of its own, and checked there: the constraints at 12 seeded unseen slew pairs per table (within 5 ps), and 12 unseen delay and slew points per table (within 5 % or 2 ps). The constraint column gives the largest error of the bisected pairs, the unseen column the largest error of the worst points; core-minutes are those of the run folders (tables plus checks). A cell that missed on constraint tables alone is written without them, and signoff/pending names each.

| corner | cell | own checks | constraint error | unseen error | core-minutes |
|---|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.59 % | 42.5 + 5.3 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.35 % | 55.0 + 5.4 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | pass | +1.5 ps | -1.71 % | 191.2 + 26.3 |
| typ_1p50V_25C | sg13g2_dlhq_1 | pass | +1.0 ps | -0.67 % | 18.0 + 1.8 |
| typ_1p50V_25C | sg13g2_dllrq_1 | pass | +1.0 ps | -1.57 % | 26.5 + 2.5 |
| typ_1p50V_25C | sg13g2_lgcp_1 | pass | +2.5 ps | -1.56 % | 27.1 + 2.3 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.88 % | 43.4 + 4.5 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | pass | +1.5 ps | -1.16 % | 47.3 + 6.1 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | miss | +6.5 ps | -2.24 % | 205.1 + 25.3 |
| typ_1p20V_25C | sg13g2_dlhq_1 | pass | +2.0 ps | +0.86 % | 18.8 + 1.7 |
| typ_1p20V_25C | sg13g2_dllrq_1 | pass | -2.0 ps | -1.83 % | 25.2 + 2.6 |
| typ_1p20V_25C | sg13g2_lgcp_1 | pass | +1.0 ps | -1.93 % | 28.7 + 2.3 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | pass | -1.0 ps | +1.86 % | 40.9 + 4.7 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | pass | -0.8 ps | -1.58 % | 53.5 + 6.4 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | pass | +2.0 ps | +1.83 % | 203.7 + 23.8 |
| slow_1p35V_125C | sg13g2_dlhq_1 | pass | +1.5 ps | +0.76 % | 20.8 + 1.9 |
| slow_1p35V_125C | sg13g2_dllrq_1 | pass | -1.5 ps | -1.66 % | 25.8 + 3.0 |
| slow_1p35V_125C | sg13g2_lgcp_1 | pass | +1.5 ps | -1.72 % | 38.4 + 1.7 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | -1.54 % | 42.8 + 5.2 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | pass | +2.5 ps | -1.32 % | 52.3 + 6.9 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | not built | | | |
| fast_1p65V_m40C | sg13g2_dlhq_1 | pass | +1.5 ps | -1.04 % | 17.2 + 2.0 |
| fast_1p65V_m40C | sg13g2_dllrq_1 | pass | +1.5 ps | -2.21 % | 26.2 + 2.8 |
| fast_1p65V_m40C | sg13g2_lgcp_1 | pass | +2.5 ps | -1.40 % | 29.2 + 2.3 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | +1.0 ps | +1.85 % | 43.7 + 4.3 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | pass | +1.0 ps | -1.08 % | 49.5 + 5.5 |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | miss | +12.5 ps | -2.74 % | 201.8 + 23.7 |
| slow_1p08V_125C | sg13g2_dlhq_1 | pass | +1.5 ps | +0.70 % | 18.2 + 1.9 |
| slow_1p08V_125C | sg13g2_dllrq_1 | pass | -2.0 ps | -1.52 % | 26.3 + 2.5 |
| slow_1p08V_125C | sg13g2_lgcp_1 | pass | -0.3 ps | -1.32 % | 37.0 + 1.9 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.57 % | 40.3 + 4.8 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.38 % | 50.1 + 5.8 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | not built | | | |
| fast_1p32V_m40C | sg13g2_dlhq_1 | pass | +1.5 ps | -0.68 % | 20.4 + 1.7 |
| fast_1p32V_m40C | sg13g2_dllrq_1 | pass | -1.0 ps | -1.78 % | 25.3 + 2.8 |
| fast_1p32V_m40C | sg13g2_lgcp_1 | pass | +2.5 ps | -1.76 % | 31.7 + 2.2 |

| corner | core-minutes |
|---|---|
| typ_1p50V_25C | 404.0 |
| typ_1p20V_25C | 411.1 |
| slow_1p35V_125C | 424.7 |
| fast_1p65V_m40C | 186.9 |
| slow_1p08V_125C | 416.4 |
| fast_1p32V_m40C | 185.0 |
