# Release build

Written by 'bin/alcorn summary' from the verdicts of 'bin/alcorn release CORNER --cells CELL --from typ_1p50V_25C' under build/release. Each cell is characterised at the corner, written into a library of its own, and checked there: the constraints at 12 seeded unseen slew pairs per table (within 5 ps), and 12 unseen delay and slew points per table (within 5 % or 2 ps). The constraint column gives the largest error of the bisected pairs, the unseen column the largest error of the worst points; core-minutes are those of the run folders (tables plus checks).

| corner | cell | own checks | constraint error | unseen error | core-minutes |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.88 % | 43.4 + 4.5 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | pass | +1.5 ps | -1.16 % | 47.3 + 6.1 |
| typ_1p20V_25C | sg13g2_dlhq_1 | pass | +2.0 ps | +0.86 % | 18.8 + 1.7 |
| typ_1p20V_25C | sg13g2_dllrq_1 | pass | -2.0 ps | -1.83 % | 24.2 + 2.5 |
| typ_1p20V_25C | sg13g2_lgcp_1 | pass | +1.0 ps | -1.93 % | 28.7 + 2.3 |
| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.59 % | 42.5 + 5.3 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.35 % | 55.0 + 5.4 |
| typ_1p50V_25C | sg13g2_dlhq_1 | pass | +1.0 ps | -0.67 % | 18.0 + 1.8 |
| typ_1p50V_25C | sg13g2_dllrq_1 | pass | +1.0 ps | -1.57 % | 25.5 + 2.7 |
| typ_1p50V_25C | sg13g2_lgcp_1 | pass | +2.5 ps | -1.56 % | 27.1 + 2.3 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | +1.0 ps | +1.85 % | 43.7 + 4.3 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | not built | | | |
| slow_1p08V_125C | sg13g2_dlhq_1 | pass | +1.5 ps | +0.70 % | 18.2 + 1.9 |
| slow_1p08V_125C | sg13g2_dllrq_1 | pass | -2.0 ps | -1.52 % | 25.3 + 2.5 |
| slow_1p08V_125C | sg13g2_lgcp_1 | miss | +5.0 ps | -1.32 % | 29.6 + 2.3 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | pass | -1.0 ps | +1.86 % | 40.9 + 4.7 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | pass | -0.8 ps | -1.58 % | 53.5 + 6.4 |
| slow_1p35V_125C | sg13g2_dlhq_1 | pass | +1.5 ps | +0.76 % | 20.8 + 1.9 |
| slow_1p35V_125C | sg13g2_dllrq_1 | pass | -1.5 ps | -1.66 % | 24.8 + 3.1 |
| slow_1p35V_125C | sg13g2_lgcp_1 | pass | +1.5 ps | -1.72 % | 31.9 + 2.2 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | +1.57 % | 40.3 + 4.8 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | pass | +2.0 ps | -1.38 % | 50.1 + 5.8 |
| fast_1p32V_m40C | sg13g2_dlhq_1 | pass | +1.5 ps | -0.68 % | 20.4 + 1.7 |
| fast_1p32V_m40C | sg13g2_dllrq_1 | pass | -1.0 ps | -1.78 % | 24.3 + 2.6 |
| fast_1p32V_m40C | sg13g2_lgcp_1 | pass | +2.5 ps | -1.76 % | 31.7 + 2.2 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | pass | +2.0 ps | -1.54 % | 42.8 + 5.2 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | pass | +2.5 ps | -1.32 % | 52.3 + 6.9 |
| fast_1p65V_m40C | sg13g2_dlhq_1 | pass | +1.5 ps | -1.04 % | 17.2 + 2.0 |
| fast_1p65V_m40C | sg13g2_dllrq_1 | pass | +1.5 ps | -2.21 % | 25.0 + 2.8 |
| fast_1p65V_m40C | sg13g2_lgcp_1 | pass | +2.5 ps | -1.40 % | 29.2 + 2.3 |

| corner | core-minutes |
|---|---|
| typ_1p20V_25C | 179.5 |
| typ_1p50V_25C | 185.7 |
| slow_1p08V_125C | 127.7 |
| slow_1p35V_125C | 190.3 |
| fast_1p32V_m40C | 183.8 |
| fast_1p65V_m40C | 185.7 |
