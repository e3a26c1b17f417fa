# Clock histories between the two stated ones

Written by 'bin/alcorn histories' from the verdicts of 'bin/alcorn history CELL CORNER', whose reports under build/history give every figure. At the largest-slew entry of every constraint and pulse-width table, clock-to-Q at the library's boundary and 5 ps either side after 10, 20 and 80 ns of quiet time must lie between its values after 5 ns and from rest to 0.05 ps, and for classes judged on a rail the boundary itself, bisected in every history, must lie between to 0.5 ps. The move from 5 ns to 2 ns is given and decides nothing.

| corner | cell | tables | passed | largest move from 5 ns to 2 ns | core-minutes |
|---|---|---|---|---|---|
| slow_1p08V_125C | sg13g2_dfrbp_1 | 12 | 12 | +1.871 ps (hold_rise) | 9.0 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | 12 | 12 | +1.975 ps (hold_rise) | 10.2 |
| slow_1p08V_125C | sg13g2_sdfbbp_1 | 32 | 28 | +11.515 ps (hold_fall_SCD) | 31.9 |
| slow_1p08V_125C | sg13g2_dlhq_1 | 5 | 5 | +0.906 ps (GATE_high) | 1.8 |
| slow_1p08V_125C | sg13g2_dllrq_1 | 8 | 7 | -1.126 ps (GATE_N_low) | 3.1 |
| slow_1p08V_125C | sg13g2_lgcp_1 | 6 | 4 | +1.536 ps (CLK_low) | 2.6 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | 12 | 11 | -0.987 ps (CLK_low) | 9.6 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | 12 | 11 | -1.138 ps (CLK_low) | 9.2 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | 32 | 29 | +3.004 ps (hold_rise_SCE_D0) | 37.9 |
| typ_1p50V_125C | sg13g2_dlhq_1 | 5 | 5 | +1.269 ps (GATE_high) | 1.9 |
| typ_1p50V_125C | sg13g2_dllrq_1 | 8 | 7 | -0.644 ps (GATE_N_low) | 3.7 |
| typ_1p50V_125C | sg13g2_lgcp_1 | 6 | 6 | +0.271 ps (CLK_low) | 3.4 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | 12 | 12 | -0.739 ps (CLK_low) | 8.1 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | 12 | 12 | -0.878 ps (CLK_low) | 10.1 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | 32 | 29 | +120.464 ps (hold_fall_SCE_D1) | 36.7 |
| slow_1p35V_125C | sg13g2_dlhq_1 | 5 | 5 | +0.888 ps (GATE_high) | 2.0 |
| slow_1p35V_125C | sg13g2_dllrq_1 | 8 | 8 | -0.730 ps (GATE_N_low) | 3.8 |
| slow_1p35V_125C | sg13g2_lgcp_1 | 6 | 6 | +0.608 ps (CLK_low) | 3.2 |
| slow_1p08V_m40C | sg13g2_dfrbp_1 | 12 | 11 | -0.948 ps (RESET_B_low/CLK0_D0) | 9.5 |
| slow_1p08V_m40C | sg13g2_dfrbp_2 | 12 | 11 | -0.948 ps (RESET_B_low/CLK0_D0) | 9.5 |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | 32 | 28 | +16.804 ps (hold_fall_SCD) | 35.2 |
| slow_1p08V_m40C | sg13g2_dlhq_1 | 5 | 5 | -0.049 ps (GATE_high) | 2.0 |
| slow_1p08V_m40C | sg13g2_dllrq_1 | 8 | 7 | -0.121 ps (GATE_N_low) | 3.5 |
| slow_1p08V_m40C | sg13g2_lgcp_1 | 6 | 6 | +2.146 ps (CLK_low) | 3.1 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | 12 | 12 | -0.632 ps (RESET_B_low/CLK0_D0) | 10.0 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | 12 | 12 | -0.632 ps (RESET_B_low/CLK1_D1) | 10.9 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | 32 | 29 | +71.575 ps (hold_fall_SCE_D1) | 36.8 |
| slow_1p35V_m40C | sg13g2_dlhq_1 | 5 | 5 | -0.010 ps (GATE_high) | 1.8 |
| slow_1p35V_m40C | sg13g2_dllrq_1 | 8 | 7 | -0.316 ps (RESET_B_low) | 3.9 |
| slow_1p35V_m40C | sg13g2_lgcp_1 | 6 | 5 | +0.418 ps (CLK_low) | 3.3 |

317.8 core-minutes in all.

Tables outside the band, or undecided:

- sg13g2_sdfbbp_1 at slow_1p08V_125C, removal_rise_SET_B: boundary 1.264 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, non_seq_setup_rise: delay 0.097 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, non_seq_hold_rise: boundary 0.632 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p08V_125C, CLK_low: delay 0.076 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_125C --jobs 2`)
- sg13g2_dllrq_1 at slow_1p08V_125C, recovery_rise: delay 0.114 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 slow_1p08V_125C --jobs 2`)
- sg13g2_lgcp_1 at slow_1p08V_125C, setup_rise: delay 0.051 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_lgcp_1 slow_1p08V_125C --jobs 2`)
- sg13g2_lgcp_1 at slow_1p08V_125C, hold_fall: delay 0.071 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_lgcp_1 slow_1p08V_125C --jobs 2`)
- sg13g2_dfrbp_1 at typ_1p50V_125C, CLK_low: delay 1.639 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_1 typ_1p50V_125C --jobs 2`)
- sg13g2_dfrbp_2 at typ_1p50V_125C, CLK_low: delay 0.855 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_2 typ_1p50V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at typ_1p50V_125C, hold_rise_SCE_D1: delay 0.152 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 typ_1p50V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at typ_1p50V_125C, non_seq_hold_rise: boundary 0.632 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 typ_1p50V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at typ_1p50V_125C, CLK_low: delay 0.492 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 typ_1p50V_125C --jobs 2`)
- sg13g2_dllrq_1 at typ_1p50V_125C, setup_rise: delay 0.186 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 typ_1p50V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p35V_125C, non_seq_setup_rise: delay 0.079 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p35V_125C, non_seq_hold_rise: boundary 0.632 ps outside the band, over 0.50 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_125C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p35V_125C, CLK_low: delay 0.077 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_125C --jobs 2`)
- sg13g2_dfrbp_1 at slow_1p08V_m40C, setup_fall: delay 0.108 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_1 slow_1p08V_m40C --jobs 3`)
- sg13g2_dfrbp_2 at slow_1p08V_m40C, setup_fall: delay 0.111 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dfrbp_2 slow_1p08V_m40C --jobs 3`)
- sg13g2_sdfbbp_1 at slow_1p08V_m40C, setup_fall: delay 0.127 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_m40C --jobs 3`)
- sg13g2_sdfbbp_1 at slow_1p08V_m40C, setup_fall_SCD: delay 0.127 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_m40C --jobs 3`)
- sg13g2_sdfbbp_1 at slow_1p08V_m40C, setup_fall_SCE_D0: delay 0.128 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_m40C --jobs 3`)
- sg13g2_sdfbbp_1 at slow_1p08V_m40C, setup_rise_SCE_D1: delay 0.127 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p08V_m40C --jobs 3`)
- sg13g2_dllrq_1 at slow_1p08V_m40C, recovery_rise: delay 0.287 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 slow_1p08V_m40C --jobs 3`)
- sg13g2_sdfbbp_1 at slow_1p35V_m40C, setup_fall: delay 0.051 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_m40C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p35V_m40C, hold_rise_SCE_D1: delay 1.881 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_m40C --jobs 2`)
- sg13g2_sdfbbp_1 at slow_1p35V_m40C, non_seq_setup_rise: delay 0.055 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_sdfbbp_1 slow_1p35V_m40C --jobs 2`)
- sg13g2_dllrq_1 at slow_1p35V_m40C, recovery_rise: delay 0.398 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_dllrq_1 slow_1p35V_m40C --jobs 2`)
- sg13g2_lgcp_1 at slow_1p35V_m40C, hold_fall: delay 0.054 ps outside the band, over 0.05 ps (`bin/alcorn history sg13g2_lgcp_1 slow_1p35V_m40C --jobs 2`)
