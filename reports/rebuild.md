# Constraint tables after a written value

Written by 'bin/alcorn rebuildsummary --corners "typ_1p50V_25C typ_1p20V_25C slow_1p35V_125C fast_1p65V_m40C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_125C typ_1p50V_m40C typ_1p20V_125C typ_1p20V_m40C slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C"' from the verdicts of 'bin/alcorn rebuild CORNER' under build/rebuild, 952.4 core-minutes in all. The clocked history of every setup, hold, recovery and removal table of the latches, and of the recovery and removal tables of the flip-flops' clear and preset, now writes the stored value over the other one before the trial. Those tables were taken again in both histories, spliced into the committed library of the corner in place of the old timing groups, and checked by our own constraint check on a library of that cell alone (12 seeded unseen slew pairs per table, within 5 ps in both histories, each trial a deck of its own from time zero). The error is the check's at the pair it bisected, model less the larger boundary; the move is the largest change from the library's old table at the new grid's points; the rest column counts the entries where the rest history gave the larger value. Core-minutes are those of the tables plus the check. A cell that the corner's library does not hold has no row.

| corner | cell | verdict | tables | largest check error | largest move from the old table | rest larger | core-minutes |
|---|---|---|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +1.6 ps (recovery_rise at 0.2951, 0.0186 ns) | 56 of 98 | 5.3 + 1.6 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +1.8 ps (recovery_rise at 0.6408, 0.0186 ns) | 54 of 98 | 6.2 + 1.9 |
| typ_1p50V_25C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | +5.5 ps (hold_rise at 1.747, 2.5074 ns) | 128 of 274 | 8.3 + 1.7 |
| typ_1p50V_25C | sg13g2_dllrq_1 | pass | 6 | -1.0 ps (hold_fall) | +4.7 ps (recovery_rise at 2.5074, 0.0186 ns) | 172 of 372 | 11.0 + 2.8 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | pass | 4 | +1.0 ps (recovery_rise) | +15.9 ps (recovery_rise_SET_B at 2.1272, 2.5074 ns) | 104 of 371 | 25.8 + 5.1 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | pass | 2 | +2.0 ps (recovery_rise) | +1.7 ps (recovery_rise at 1.747, 0.08773 ns) | 54 of 98 | 6.1 + 1.5 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | pass | 2 | +2.0 ps (recovery_rise) | +2.0 ps (recovery_rise at 1.747, 0.08773 ns) | 52 of 98 | 6.1 + 1.8 |
| typ_1p20V_25C | sg13g2_dlhq_1 | pass | 4 | +2.0 ps (setup_rise) | +11.5 ps (hold_rise at 2.1272, 2.5074 ns) | 128 of 328 | 10.7 + 1.9 |
| typ_1p20V_25C | sg13g2_dllrq_1 | pass | 6 | -2.0 ps (hold_fall) | +7.0 ps (hold_fall at 1.747, 2.5074 ns) | 164 of 426 | 13.9 + 3.8 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | pass | 4 | +3.0 ps (recovery_rise) | +16.5 ps (recovery_rise_SET_B at 2.5074, 2.1272 ns) | 56 of 371 | 21.7 + 5.7 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +2.0 ps (recovery_rise at 1.125, 0.08773 ns) | 49 of 113 | 6.3 + 1.5 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | +2.2 ps (recovery_rise at 1.125, 0.0186 ns) | 49 of 113 | 7.3 + 2.2 |
| slow_1p35V_125C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | +6.5 ps (hold_rise at 2.1272, 2.5074 ns) | 120 of 332 | 9.5 + 1.9 |
| slow_1p35V_125C | sg13g2_dllrq_1 | pass | 6 | -2.0 ps (hold_fall) | +7.3 ps (recovery_rise at 2.5074, 0.0186 ns) | 166 of 445 | 12.8 + 2.6 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | pass | 4 | -2.0 ps (removal_rise) | +20.7 ps (recovery_rise_SET_B at 2.5074, 2.5074 ns) | 85 of 386 | 25.8 + 5.1 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +1.3 ps (recovery_rise at 0.2951, 0.0186 ns) | 59 of 98 | 5.1 + 1.6 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +1.2 ps (recovery_rise at 0.08773, 0.0186 ns) | 54 of 98 | 6.2 + 2.0 |
| fast_1p65V_m40C | sg13g2_dlhq_1 | pass | 4 | -1.0 ps (setup_fall) | +4.0 ps (hold_rise at 0.6408, 2.5074 ns) | 127 of 274 | 8.1 + 1.7 |
| fast_1p65V_m40C | sg13g2_dllrq_1 | pass | 6 | +1.0 ps (setup_fall) | +3.2 ps (recovery_rise at 2.5074, 0.0186 ns) | 170 of 372 | 11.4 + 3.5 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise_SET_B) | +11.7 ps (recovery_rise_SET_B at 1.5915, 2.5074 ns) | 118 of 371 | 25.7 + 5.4 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | -1.8 ps (recovery_rise at 0.2951, 0.08773 ns) | 65 of 113 | 7.2 + 1.6 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | pass | 2 | -0.5 ps (removal_rise) | -1.9 ps (recovery_rise at 0.2951, 0.0186 ns) | 63 of 113 | 7.5 + 1.7 |
| slow_1p08V_125C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | +13.2 ps (hold_rise at 2.5074, 2.5074 ns) | 120 of 332 | 10.0 + 1.7 |
| slow_1p08V_125C | sg13g2_dllrq_1 | pass | 6 | -2.0 ps (hold_fall) | +8.2 ps (hold_fall at 1.125, 2.5074 ns) | 159 of 445 | 13.6 + 2.4 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +1.1 ps (recovery_rise at 0.6408, 0.0186 ns) | 52 of 98 | 5.4 + 1.6 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +1.6 ps (recovery_rise at 0.6408, 0.0186 ns) | 51 of 98 | 6.1 + 1.9 |
| fast_1p32V_m40C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | +7.5 ps (hold_rise at 2.5074, 2.5074 ns) | 128 of 328 | 9.5 + 2.0 |
| fast_1p32V_m40C | sg13g2_dllrq_1 | pass | 6 | -1.0 ps (hold_fall) | +4.7 ps (hold_fall at 1.747, 2.5074 ns) | 170 of 426 | 13.5 + 2.7 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +2.0 ps (recovery_rise) | +15.2 ps (recovery_rise_SET_B at 2.3173, 2.5074 ns) | 97 of 371 | 23.9 + 5.1 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | -0.3 ps (recovery_rise at 0.053165, 0.0186 ns) | 60 of 113 | 5.6 + 1.5 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | pass | 2 | -0.5 ps (removal_rise) | +0.4 ps (recovery_rise at 1.747, 2.5074 ns) | 60 of 113 | 6.3 + 1.7 |
| typ_1p50V_125C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | -2.9 ps (setup_rise at 0.0186, 2.5074 ns) | 120 of 248 | 7.0 + 1.7 |
| typ_1p50V_125C | sg13g2_dllrq_1 | pass | 6 | +1.0 ps (setup_rise) | -3.5 ps (setup_rise at 2.5074, 0.08773 ns) | 154 of 361 | 9.6 + 2.6 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise_SET_B) | -2.1 ps (recovery_rise_SET_B at 0.0186, 2.5074 ns) | 89 of 386 | 25.0 + 5.2 |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | -0.6 ps (recovery_rise at 0.0186, 0.0186 ns) | 53 of 98 | 5.5 + 1.6 |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | -1.1 ps (recovery_rise at 0.08773, 2.5074 ns) | 51 of 98 | 6.0 + 1.8 |
| typ_1p50V_m40C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | +7.5 ps (hold_rise at 2.5074, 2.5074 ns) | 128 of 274 | 8.6 + 1.7 |
| typ_1p50V_m40C | sg13g2_dllrq_1 | pass | 6 | -1.0 ps (hold_fall) | +4.7 ps (hold_fall at 1.125, 2.5074 ns) | 170 of 372 | 11.1 + 2.9 |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +2.0 ps (recovery_rise) | -2.8 ps (recovery_rise at 0.0186, 2.5074 ns) | 96 of 371 | 24.1 + 5.6 |
| typ_1p20V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | -0.6 ps (recovery_rise at 0.0186, 0.08773 ns) | 51 of 113 | 5.9 + 1.4 |
| typ_1p20V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | -0.7 ps (recovery_rise at 0.08773, 0.0186 ns) | 49 of 113 | 6.6 + 1.6 |
| typ_1p20V_125C | sg13g2_dlhq_1 | pass | 4 | +2.0 ps (setup_rise) | +4.7 ps (hold_rise at 1.747, 2.5074 ns) | 120 of 248 | 6.8 + 1.6 |
| typ_1p20V_125C | sg13g2_dllrq_1 | pass | 6 | -2.0 ps (hold_fall) | -4.9 ps (setup_rise at 0.053165, 0.0186 ns) | 168 of 361 | 9.3 + 2.4 |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | pass | 4 | -2.0 ps (removal_rise) | -3.8 ps (recovery_rise_SET_B at 0.0186, 2.5074 ns) | 89 of 386 | 23.8 + 4.8 |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | pass | 2 | +2.0 ps (recovery_rise) | -1.5 ps (recovery_rise at 0.6408, 0.08773 ns) | 68 of 98 | 5.5 + 1.6 |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | -1.5 ps (recovery_rise at 0.6408, 0.08773 ns) | 68 of 98 | 6.2 + 1.8 |
| typ_1p20V_m40C | sg13g2_dlhq_1 | pass | 4 | +2.0 ps (setup_rise) | +16.0 ps (hold_rise at 2.5074, 2.5074 ns) | 128 of 328 | 9.7 + 1.6 |
| typ_1p20V_m40C | sg13g2_dllrq_1 | pass | 6 | -2.0 ps (hold_fall) | +10.7 ps (hold_fall at 2.5074, 2.5074 ns) | 163 of 426 | 12.7 + 2.5 |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +3.0 ps (recovery_rise) | +4.8 ps (removal_rise at 0.2951, 2.5074 ns) | 102 of 371 | 21.7 + 5.3 |
| slow_1p08V_m40C | sg13g2_dlhq_1 | pass | 4 | +2.0 ps (setup_rise) | +35.7 ps (hold_rise at 2.5074, 2.5074 ns) | 128 of 340 | 11.6 + 1.7 |
| slow_1p08V_m40C | sg13g2_dllrq_1 | pass | 6 | -3.0 ps (removal_rise) | +22.2 ps (hold_fall at 2.5074, 2.5074 ns) | 175 of 438 | 15.0 + 2.6 |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +4.0 ps (recovery_rise) | +17.0 ps (removal_rise at 2.5074, 2.5074 ns) | 260 of 371 | 36.5 + 5.4 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | -1.4 ps (recovery_rise at 0.6408, 0.08773 ns) | 74 of 98 | 5.3 + 1.9 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | -1.5 ps (recovery_rise at 0.6408, 0.0186 ns) | 71 of 98 | 6.1 + 2.4 |
| slow_1p35V_m40C | sg13g2_dlhq_1 | pass | 4 | +2.0 ps (setup_rise) | +15.2 ps (hold_rise at 2.5074, 2.5074 ns) | 128 of 340 | 10.9 + 1.7 |
| slow_1p35V_m40C | sg13g2_dllrq_1 | pass | 6 | -2.0 ps (hold_fall) | +9.0 ps (hold_fall at 2.5074, 2.5074 ns) | 164 of 438 | 13.3 + 2.7 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +3.0 ps (recovery_rise) | +5.0 ps (removal_rise at 0.08773, 2.5074 ns) | 102 of 371 | 23.9 + 5.6 |
| fast_1p32V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +0.4 ps (recovery_rise at 1.125, 0.6408 ns) | 63 of 113 | 5.8 + 1.4 |
| fast_1p32V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | -0.4 ps (recovery_rise at 1.747, 1.125 ns) | 62 of 113 | 6.3 + 1.7 |
| fast_1p32V_125C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | -2.0 ps (setup_fall at 1.747, 0.0186 ns) | 97 of 248 | 6.1 + 1.6 |
| fast_1p32V_125C | sg13g2_dllrq_1 | pass | 6 | +1.0 ps (setup_rise) | -3.3 ps (setup_rise at 0.053165, 0.0186 ns) | 82 of 361 | 8.9 + 2.6 |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise) | -1.8 ps (recovery_rise_SET_B at 0.0186, 2.5074 ns) | 90 of 386 | 25.6 + 4.9 |
| fast_1p65V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | -0.4 ps (recovery_rise at 1.125, 0.191415 ns) | 62 of 113 | 5.5 + 1.5 |
| fast_1p65V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | -0.4 ps (recovery_rise at 2.5074, 0.191415 ns) | 59 of 113 | 6.9 + 1.9 |
| fast_1p65V_125C | sg13g2_dlhq_1 | pass | 4 | +1.0 ps (setup_rise) | -1.8 ps (setup_fall at 2.5074, 0.0186 ns) | 58 of 248 | 6.2 + 1.7 |
| fast_1p65V_125C | sg13g2_dllrq_1 | pass | 6 | +1.0 ps (setup_rise) | -2.6 ps (setup_rise at 2.5074, 0.08773 ns) | 70 of 361 | 9.1 + 2.8 |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | pass | 4 | -0.5 ps (removal_rise_SET_B) | -1.0 ps (recovery_rise_SET_B at 0.0186, 2.5074 ns) | 86 of 386 | 26.2 + 5.5 |

Core-minutes of each table in the run folders:

| corner | cell | tables |
|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | recovery_rise 1.6, removal_rise 3.7 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | recovery_rise 1.9, removal_rise 4.2 |
| typ_1p50V_25C | sg13g2_dlhq_1 | setup_rise 2.1, setup_fall 2.0, hold_rise 2.6, hold_fall 1.5 |
| typ_1p50V_25C | sg13g2_dllrq_1 | setup_rise 1.9, setup_fall 2.0, hold_rise 2.6, hold_fall 1.6, recovery_rise 1.0, removal_rise 1.8 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | recovery_rise 2.6, removal_rise 6.2, recovery_rise_SET_B 10.9, removal_rise_SET_B 6.0 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | recovery_rise 1.7, removal_rise 4.4 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | recovery_rise 1.7, removal_rise 4.4 |
| typ_1p20V_25C | sg13g2_dlhq_1 | setup_rise 2.5, setup_fall 2.3, hold_rise 4.3, hold_fall 1.6 |
| typ_1p20V_25C | sg13g2_dllrq_1 | setup_rise 2.4, setup_fall 2.5, hold_rise 4.6, hold_fall 1.7, recovery_rise 1.0, removal_rise 1.7 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | recovery_rise 2.4, removal_rise 4.4, recovery_rise_SET_B 10.2, removal_rise_SET_B 4.7 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | recovery_rise 2.1, removal_rise 4.2 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | recovery_rise 2.4, removal_rise 4.8 |
| slow_1p35V_125C | sg13g2_dlhq_1 | setup_rise 2.1, setup_fall 1.9, hold_rise 4.0, hold_fall 1.5 |
| slow_1p35V_125C | sg13g2_dllrq_1 | setup_rise 2.0, setup_fall 1.9, hold_rise 4.3, hold_fall 1.6, recovery_rise 1.2, removal_rise 1.8 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.3, removal_rise 6.4, recovery_rise_SET_B 10.6, removal_rise_SET_B 5.5 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | recovery_rise 1.8, removal_rise 3.3 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | recovery_rise 2.2, removal_rise 4.1 |
| fast_1p65V_m40C | sg13g2_dlhq_1 | setup_rise 2.0, setup_fall 1.9, hold_rise 2.6, hold_fall 1.6 |
| fast_1p65V_m40C | sg13g2_dllrq_1 | setup_rise 1.9, setup_fall 2.0, hold_rise 2.9, hold_fall 1.8, recovery_rise 1.2, removal_rise 1.8 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | recovery_rise 2.6, removal_rise 6.0, recovery_rise_SET_B 11.5, removal_rise_SET_B 5.6 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | recovery_rise 2.3, removal_rise 4.8 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | recovery_rise 2.5, removal_rise 5.1 |
| slow_1p08V_125C | sg13g2_dlhq_1 | setup_rise 2.4, setup_fall 2.0, hold_rise 4.1, hold_fall 1.5 |
| slow_1p08V_125C | sg13g2_dllrq_1 | setup_rise 2.4, setup_fall 2.2, hold_rise 4.4, hold_fall 1.7, recovery_rise 1.2, removal_rise 1.8 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | recovery_rise 1.6, removal_rise 3.8 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | recovery_rise 1.8, removal_rise 4.3 |
| fast_1p32V_m40C | sg13g2_dlhq_1 | setup_rise 2.1, setup_fall 2.0, hold_rise 3.9, hold_fall 1.5 |
| fast_1p32V_m40C | sg13g2_dllrq_1 | setup_rise 2.1, setup_fall 2.3, hold_rise 4.4, hold_fall 1.8, recovery_rise 1.1, removal_rise 1.8 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | recovery_rise 2.5, removal_rise 5.0, recovery_rise_SET_B 10.9, removal_rise_SET_B 5.5 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | recovery_rise 2.1, removal_rise 3.5 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | recovery_rise 2.3, removal_rise 4.0 |
| typ_1p50V_125C | sg13g2_dlhq_1 | setup_rise 1.7, setup_fall 1.6, hold_rise 2.1, hold_fall 1.7 |
| typ_1p50V_125C | sg13g2_dllrq_1 | setup_rise 1.5, setup_fall 1.3, hold_rise 2.0, hold_fall 1.6, recovery_rise 1.4, removal_rise 1.8 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.0, removal_rise 6.4, recovery_rise_SET_B 10.1, removal_rise_SET_B 5.5 |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | recovery_rise 1.7, removal_rise 3.8 |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | recovery_rise 1.9, removal_rise 4.1 |
| typ_1p50V_m40C | sg13g2_dlhq_1 | setup_rise 2.4, setup_fall 2.1, hold_rise 2.5, hold_fall 1.6 |
| typ_1p50V_m40C | sg13g2_dllrq_1 | setup_rise 2.0, setup_fall 2.1, hold_rise 2.6, hold_fall 1.6, recovery_rise 1.0, removal_rise 1.7 |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | recovery_rise 2.4, removal_rise 4.8, recovery_rise_SET_B 11.6, removal_rise_SET_B 5.3 |
| typ_1p20V_125C | sg13g2_dfrbp_1 | recovery_rise 1.9, removal_rise 4.0 |
| typ_1p20V_125C | sg13g2_dfrbp_2 | recovery_rise 2.2, removal_rise 4.4 |
| typ_1p20V_125C | sg13g2_dlhq_1 | setup_rise 1.9, setup_fall 1.6, hold_rise 1.9, hold_fall 1.5 |
| typ_1p20V_125C | sg13g2_dllrq_1 | setup_rise 1.6, setup_fall 1.4, hold_rise 1.9, hold_fall 1.5, recovery_rise 1.2, removal_rise 1.7 |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | recovery_rise 2.9, removal_rise 6.2, recovery_rise_SET_B 9.5, removal_rise_SET_B 5.2 |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | recovery_rise 1.7, removal_rise 3.9 |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | recovery_rise 1.9, removal_rise 4.3 |
| typ_1p20V_m40C | sg13g2_dlhq_1 | setup_rise 2.4, setup_fall 2.2, hold_rise 3.6, hold_fall 1.4 |
| typ_1p20V_m40C | sg13g2_dllrq_1 | setup_rise 2.2, setup_fall 2.4, hold_rise 4.0, hold_fall 1.6, recovery_rise 1.0, removal_rise 1.5 |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | recovery_rise 3.6, removal_rise 3.7, recovery_rise_SET_B 10.6, removal_rise_SET_B 3.8 |
| slow_1p08V_m40C | sg13g2_dlhq_1 | setup_rise 3.0, setup_fall 2.7, hold_rise 4.4, hold_fall 1.5 |
| slow_1p08V_m40C | sg13g2_dllrq_1 | setup_rise 2.7, setup_fall 2.9, hold_rise 4.9, hold_fall 1.6, recovery_rise 1.6, removal_rise 1.3 |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | recovery_rise 6.2, removal_rise 3.9, recovery_rise_SET_B 22.5, removal_rise_SET_B 3.9 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | recovery_rise 1.8, removal_rise 3.4 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | recovery_rise 2.1, removal_rise 4.0 |
| slow_1p35V_m40C | sg13g2_dlhq_1 | setup_rise 2.6, setup_fall 2.3, hold_rise 4.3, hold_fall 1.5 |
| slow_1p35V_m40C | sg13g2_dllrq_1 | setup_rise 2.3, setup_fall 2.4, hold_rise 4.4, hold_fall 1.6, recovery_rise 1.0, removal_rise 1.6 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | recovery_rise 4.2, removal_rise 3.9, recovery_rise_SET_B 11.6, removal_rise_SET_B 4.2 |
| fast_1p32V_125C | sg13g2_dfrbp_1 | recovery_rise 2.1, removal_rise 3.6 |
| fast_1p32V_125C | sg13g2_dfrbp_2 | recovery_rise 2.4, removal_rise 3.9 |
| fast_1p32V_125C | sg13g2_dlhq_1 | setup_rise 1.3, setup_fall 1.3, hold_rise 2.0, hold_fall 1.6 |
| fast_1p32V_125C | sg13g2_dllrq_1 | setup_rise 1.2, setup_fall 1.1, hold_rise 2.1, hold_fall 1.6, recovery_rise 1.3, removal_rise 1.6 |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.1, removal_rise 6.5, recovery_rise_SET_B 10.6, removal_rise_SET_B 5.5 |
| fast_1p65V_125C | sg13g2_dfrbp_1 | recovery_rise 2.3, removal_rise 3.2 |
| fast_1p65V_125C | sg13g2_dfrbp_2 | recovery_rise 2.9, removal_rise 4.0 |
| fast_1p65V_125C | sg13g2_dlhq_1 | setup_rise 1.4, setup_fall 1.2, hold_rise 2.1, hold_fall 1.6 |
| fast_1p65V_125C | sg13g2_dllrq_1 | setup_rise 1.3, setup_fall 1.1, hold_rise 2.0, hold_fall 1.6, recovery_rise 1.5, removal_rise 1.6 |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.0, removal_rise 6.7, recovery_rise_SET_B 11.0, removal_rise_SET_B 5.3 |

Core-minutes of each corner, tables and checks:

| corner | core-minutes |
|---|---|
| typ_1p50V_25C | 69.5 |
| typ_1p20V_25C | 73.1 |
| slow_1p35V_125C | 74.8 |
| fast_1p65V_m40C | 70.8 |
| slow_1p08V_125C | 45.6 |
| fast_1p32V_m40C | 71.8 |
| typ_1p50V_125C | 66.2 |
| typ_1p50V_m40C | 69.0 |
| typ_1p20V_125C | 64.1 |
| typ_1p20V_m40C | 68.6 |
| slow_1p08V_m40C | 73.0 |
| slow_1p35V_m40C | 73.7 |
| fast_1p32V_125C | 65.0 |
| fast_1p65V_125C | 67.2 |
