# Clock histories between the two stated ones

Written by 'bin/alcorn histories' from the verdicts of 'bin/alcorn history CELL CORNER', whose reports under build/history give every figure. At the largest-slew entry of every constraint and pulse-width table, clock-to-Q at the library's boundary and 5 ps either side after 10, 20 and 80 ns of quiet time must lie between its values after 5 ns and from rest to 0.05 ps, and for classes judged on a rail the boundary itself, bisected in every history, must lie between to 0.5 ps. The move from 5 ns to 2 ns is given and decides nothing.

| corner | cell | tables | passed | largest move from 5 ns to 2 ns | core-minutes |
|---|---|---|---|---|---|
| slow_1p08V_125C | sg13g2_dfrbp_1 | 2 | 1 | -0.078 ps (recovery_rise) | 0.9 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | 2 | 1 | +0.316 ps (removal_rise) | 1.0 |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | 4 | 0 | -2.536 ps (recovery_rise) | 2.5 |
| slow_1p08V_125C | sg13g2_dlhq_1 | 5 | 5 | -5.890 ps (setup_fall) | 1.2 |
| slow_1p08V_125C | sg13g2_dllrq_1 | 8 | 7 | -6.668 ps (setup_rise) | 2.1 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | 2 | 2 | -0.009 ps (recovery_rise) | 0.9 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | 2 | 2 | +0.012 ps (recovery_rise) | 1.0 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | 4 | 3 | +0.316 ps (removal_rise) | 2.8 |
| typ_1p50V_125C | sg13g2_dlhq_1 | 5 | 5 | -2.282 ps (setup_fall) | 1.1 |
| typ_1p50V_125C | sg13g2_dllrq_1 | 8 | 8 | -2.051 ps (setup_rise) | 2.1 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | 2 | 2 | +0.015 ps (recovery_rise) | 0.9 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | 2 | 2 | +0.011 ps (recovery_rise) | 1.1 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | 4 | 2 | -0.945 ps (recovery_rise) | 2.7 |
| slow_1p35V_125C | sg13g2_dlhq_1 | 5 | 4 | -2.562 ps (setup_fall) | 1.2 |
| slow_1p35V_125C | sg13g2_dllrq_1 | 8 | 6 | -2.616 ps (setup_rise) | 2.1 |
| slow_1p08V_m40C | sg13g2_dfrbp_1 | not measured | | | |
| slow_1p08V_m40C | sg13g2_dfrbp_2 | not measured | | | |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | 4 | 4 | -2.002 ps (recovery_rise) | 2.7 |
| slow_1p08V_m40C | sg13g2_dlhq_1 | 5 | 5 | -3.021 ps (setup_fall) | 1.1 |
| slow_1p08V_m40C | sg13g2_dllrq_1 | 8 | 8 | -3.057 ps (recovery_rise) | 2.2 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | 2 | 1 | -0.116 ps (recovery_rise) | 0.9 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | 2 | 1 | +0.078 ps (recovery_rise) | 1.1 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | 4 | 3 | -0.868 ps (recovery_rise) | 2.9 |
| slow_1p35V_m40C | sg13g2_dlhq_1 | 5 | 5 | -2.292 ps (setup_fall) | 1.2 |
| slow_1p35V_m40C | sg13g2_dllrq_1 | 8 | 6 | -1.320 ps (setup_rise) | 2.0 |

37.5 core-minutes in all.

Tables outside the band, or undecided:

- sg13g2_dfrbp_1 at slow_1p08V_125C, recovery_rise: delay 0.369 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_1 slow_1p08V_125C --tables recovery_rise removal_rise`)
- sg13g2_dfrbp_2 at slow_1p08V_125C, recovery_rise: delay 0.481 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_2 slow_1p08V_125C --tables recovery_rise removal_rise`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, recovery_rise: delay 9.463 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, removal_rise: boundary 5.058 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, recovery_rise_SET_B: delay 0.374 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, removal_rise_SET_B: boundary 2.845 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_dllrq_1 at slow_1p08V_125C, recovery_rise: delay 0.392 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 slow_1p08V_125C`)
- sg13g2_sdfbbp_1 at typ_1p50V_125C, recovery_rise: delay 0.135 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 typ_1p50V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_sdfbbp_1 at slow_1p35V_125C, recovery_rise: delay 3.047 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_sdfbbp_1 at slow_1p35V_125C, removal_rise: boundary 1.581 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_125C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_dlhq_1 at slow_1p35V_125C, setup_fall: an output edge in some histories only at step 1 (`bin/alcorn history sg13g2_dlhq_1 slow_1p35V_125C`)
- sg13g2_dllrq_1 at slow_1p35V_125C, setup_rise: an output edge in some histories only at step 1 (`bin/alcorn history sg13g2_dllrq_1 slow_1p35V_125C`)
- sg13g2_dllrq_1 at slow_1p35V_125C, recovery_rise: delay 0.083 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 slow_1p35V_125C`)
- sg13g2_dfrbp_1 at slow_1p35V_m40C, recovery_rise: delay 0.152 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_1 slow_1p35V_m40C --tables recovery_rise removal_rise`)
- sg13g2_dfrbp_2 at slow_1p35V_m40C, recovery_rise: delay 0.281 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_2 slow_1p35V_m40C --tables recovery_rise removal_rise`)
- sg13g2_sdfbbp_1 at slow_1p35V_m40C, recovery_rise_SET_B: delay 0.107 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_m40C --tables recovery_rise removal_rise recovery_rise_SET_B removal_rise_SET_B`)
- sg13g2_dllrq_1 at slow_1p35V_m40C, setup_rise: an output edge in some histories only at step 1 (`bin/alcorn history sg13g2_dllrq_1 slow_1p35V_m40C`)
- sg13g2_dllrq_1 at slow_1p35V_m40C, recovery_rise: delay 0.973 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 slow_1p35V_m40C`)
