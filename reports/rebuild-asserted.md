# Constraint tables written again

Written by 'bin/alcorn rebuildsummary --corners "typ_1p50V_25C typ_1p20V_25C slow_1p35V_125C fast_1p65V_m40C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_125C typ_1p50V_m40C typ_1p20V_125C typ_1p20V_m40C slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C"' from the verdicts of 'bin/alcorn rebuild CORNER' under build/rebuild, 666.2 core-minutes in all. Each row's tables were taken again in every history of the library: clocked, where the clocked cycle writes the stored value over the other one before the trial, rest, and for the recovery and removal of a flip-flop's clear and preset also asserted, where the clear or preset is asserted with the clock stopped low and its edge ends exactly 5 ns before the first trial ramp. Removal searches the asserted history and every other table the clocked one, and the other histories step out from that boundary. The tables were spliced into the committed library of the corner in place of the old timing groups and checked by our own constraint check on a library of that cell alone (12 seeded unseen slew pairs per table, within 5 ps in every history, each trial a deck of its own from time zero). The error is the check's at the pair it bisected, model less the largest boundary; the move is the largest change from the library's old table at the new grid's points; the last but one column counts the entries where a history other than the searched one gave the larger value. Core-minutes are those of the tables plus the check. A cell that the corner's library does not hold has no row.

| corner | cell | verdict | tables | largest check error | largest move from the old table | another history larger | core-minutes |
|---|---|---|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +2.0 ps (removal_rise at 0.0186, 0.0186 ns) | 8 of 98 | 4.0 + 2.0 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +2.0 ps (removal_rise at 0.0186, 0.0186 ns) | 5 of 98 | 4.6 + 2.4 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | pass | 4 | +1.0 ps (recovery_rise) | +5.3 ps (removal_rise at 0.0186, 2.5074 ns) | 28 of 371 | 29.4 + 8.5 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | pass | 2 | +2.0 ps (recovery_rise) | +6.0 ps (removal_rise at 2.5074, 0.0186 ns) | 5 of 98 | 5.0 + 2.3 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | pass | 2 | +2.0 ps (recovery_rise) | +5.5 ps (removal_rise at 2.5074, 0.0186 ns) | 3 of 98 | 5.0 + 2.7 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | pass | 4 | +3.0 ps (recovery_rise) | +10.5 ps (removal_rise_SET_B at 1.125, 0.08773 ns) | 18 of 371 | 22.4 + 6.8 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +4.2 ps (removal_rise at 2.5074, 0.0186 ns) | 0 of 113 | 5.1 + 2.1 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | +3.7 ps (removal_rise at 2.5074, 0.0186 ns) | 0 of 113 | 5.5 + 2.5 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | pass | 4 | -2.0 ps (removal_rise) | +6.0 ps (removal_rise at 0.08773, 2.5074 ns) | 7 of 386 | 27.1 + 7.8 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +1.7 ps (removal_rise at 0.0186, 2.5074 ns) | 23 of 98 | 6.0 + 3.1 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +1.5 ps (removal_rise at 0.0186, 2.5074 ns) | 21 of 98 | 7.6 + 3.3 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise_SET_B) | +3.8 ps (removal_rise at 0.08773, 2.5074 ns) | 45 of 371 | 25.9 + 8.8 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +11.2 ps (removal_rise at 2.5074, 0.0186 ns) | 17 of 113 | 5.9 + 2.5 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | +10.0 ps (removal_rise at 2.5074, 0.0186 ns) | 14 of 113 | 7.2 + 3.3 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +2.7 ps (removal_rise at 1.747, 0.0186 ns) | 4 of 98 | 5.7 + 2.7 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +2.5 ps (removal_rise at 0.0186, 0.0186 ns) | 4 of 98 | 5.6 + 3.5 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +2.0 ps (recovery_rise) | +5.8 ps (removal_rise at 0.08773, 2.5074 ns) | 27 of 371 | 24.0 + 7.2 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | pass | 2 | +0.5 ps (recovery_rise) | +1.5 ps (removal_rise at 0.0186, 0.0186 ns) | 13 of 113 | 5.4 + 2.3 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | pass | 2 | -0.5 ps (removal_rise) | +1.5 ps (removal_rise at 0.0186, 0.0186 ns) | 12 of 113 | 5.7 + 2.9 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise) | +2.0 ps (removal_rise at 0.08773, 2.5074 ns) | 24 of 386 | 24.6 + 7.3 |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +2.5 ps (removal_rise at 2.5074, 0.0186 ns) | 5 of 98 | 4.1 + 2.1 |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +2.2 ps (removal_rise at 0.08773, 2.5074 ns) | 3 of 98 | 5.0 + 2.9 |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +2.0 ps (recovery_rise) | +6.8 ps (removal_rise at 0.08773, 2.5074 ns) | 45 of 371 | 30.9 + 8.9 |
| typ_1p20V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +3.5 ps (removal_rise at 2.5074, 0.0186 ns) | 1 of 113 | 4.8 + 2.1 |
| typ_1p20V_125C | sg13g2_dfrbp_2 | pass | 2 | -0.5 ps (removal_rise) | +3.2 ps (removal_rise at 2.5074, 0.0186 ns) | 0 of 113 | 5.3 + 2.3 |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | pass | 4 | -2.0 ps (removal_rise) | +3.8 ps (removal_rise_SET_B at 0.2951, 0.0186 ns) | 7 of 386 | 22.8 + 7.1 |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | pass | 2 | +2.0 ps (recovery_rise) | +8.0 ps (removal_rise at 2.5074, 0.0186 ns) | 19 of 98 | 4.7 + 2.2 |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +7.2 ps (removal_rise at 2.5074, 0.0186 ns) | 19 of 98 | 5.2 + 3.1 |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +3.0 ps (recovery_rise) | +16.0 ps (removal_rise_SET_B at 1.747, 0.0186 ns) | 102 of 371 | 29.8 + 9.1 |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +4.0 ps (recovery_rise) | +27.0 ps (removal_rise_SET_B at 2.5074, 0.0186 ns) | 263 of 371 | 40.6 + 8.1 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | pass | 2 | +1.0 ps (recovery_rise) | +12.5 ps (removal_rise at 2.5074, 0.0186 ns) | 27 of 98 | 5.9 + 2.9 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | pass | 2 | +1.0 ps (recovery_rise) | +11.5 ps (removal_rise at 2.5074, 0.0186 ns) | 22 of 98 | 6.9 + 3.3 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | pass | 4 | +3.0 ps (recovery_rise) | +15.3 ps (removal_rise_SET_B at 2.5074, 0.0186 ns) | 101 of 371 | 29.0 + 7.9 |
| fast_1p32V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +1.2 ps (removal_rise at 0.0186, 2.5074 ns) | 16 of 113 | 5.9 + 2.1 |
| fast_1p32V_125C | sg13g2_dfrbp_2 | pass | 2 | +0.5 ps (recovery_rise) | +1.2 ps (removal_rise at 0.08773, 2.5074 ns) | 15 of 113 | 5.7 + 2.6 |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise) | +1.0 ps (removal_rise_SET_B at 0.0186, 0.0186 ns) | 35 of 386 | 24.3 + 7.1 |
| fast_1p65V_125C | sg13g2_dfrbp_1 | pass | 2 | -1.0 ps (removal_rise) | +1.2 ps (removal_rise at 0.0186, 2.5074 ns) | 35 of 113 | 5.8 + 2.2 |
| fast_1p65V_125C | sg13g2_dfrbp_2 | pass | 2 | -1.0 ps (removal_rise) | +1.0 ps (removal_rise at 0.08773, 1.747 ns) | 32 of 113 | 5.8 + 2.3 |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | pass | 4 | -1.0 ps (removal_rise_SET_B) | +0.8 ps (removal_rise_SET_B at 0.08773, 0.0186 ns) | 38 of 386 | 22.8 + 6.8 |

Core-minutes of each table in the run folders:

| corner | cell | tables |
|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | recovery_rise 2.6, removal_rise 3.4 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | recovery_rise 1.9, removal_rise 2.7 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | recovery_rise 3.4, removal_rise 5.0, recovery_rise_SET_B 16.0, removal_rise_SET_B 5.0 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | recovery_rise 2.1, removal_rise 2.9 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | recovery_rise 2.1, removal_rise 2.9 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | recovery_rise 2.7, removal_rise 3.8, recovery_rise_SET_B 12.2, removal_rise_SET_B 3.8 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | recovery_rise 2.4, removal_rise 2.7 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | recovery_rise 2.6, removal_rise 2.9 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | recovery_rise 4.4, removal_rise 4.4, recovery_rise_SET_B 13.9, removal_rise_SET_B 4.4 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | recovery_rise 2.6, removal_rise 3.4 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | recovery_rise 3.3, removal_rise 4.2 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | recovery_rise 3.3, removal_rise 4.5, recovery_rise_SET_B 13.5, removal_rise_SET_B 4.6 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | recovery_rise 2.8, removal_rise 3.1 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | recovery_rise 3.4, removal_rise 3.8 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | recovery_rise 2.4, removal_rise 3.4 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | recovery_rise 2.4, removal_rise 3.2 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | recovery_rise 2.8, removal_rise 3.9, recovery_rise_SET_B 13.4, removal_rise_SET_B 3.9 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | recovery_rise 2.7, removal_rise 2.7 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | recovery_rise 2.8, removal_rise 2.9 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.7, removal_rise 4.1, recovery_rise_SET_B 12.6, removal_rise_SET_B 4.1 |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | recovery_rise 1.7, removal_rise 2.4 |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | recovery_rise 2.1, removal_rise 2.9 |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | recovery_rise 3.8, removal_rise 5.5, recovery_rise_SET_B 16.2, removal_rise_SET_B 5.5 |
| typ_1p20V_125C | sg13g2_dfrbp_1 | recovery_rise 2.3, removal_rise 2.6 |
| typ_1p20V_125C | sg13g2_dfrbp_2 | recovery_rise 2.5, removal_rise 2.7 |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.6, removal_rise 3.9, recovery_rise_SET_B 11.4, removal_rise_SET_B 3.9 |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | recovery_rise 2.0, removal_rise 2.7 |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | recovery_rise 2.2, removal_rise 3.0 |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | recovery_rise 5.3, removal_rise 5.0, recovery_rise_SET_B 14.6, removal_rise_SET_B 5.0 |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | recovery_rise 7.5, removal_rise 4.7, recovery_rise_SET_B 23.8, removal_rise_SET_B 4.5 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | recovery_rise 2.6, removal_rise 3.3 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | recovery_rise 3.0, removal_rise 3.9 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | recovery_rise 5.4, removal_rise 4.8, recovery_rise_SET_B 13.9, removal_rise_SET_B 4.8 |
| fast_1p32V_125C | sg13g2_dfrbp_1 | recovery_rise 2.9, removal_rise 3.0 |
| fast_1p32V_125C | sg13g2_dfrbp_2 | recovery_rise 2.8, removal_rise 2.9 |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.7, removal_rise 4.6, recovery_rise_SET_B 12.0, removal_rise_SET_B 4.0 |
| fast_1p65V_125C | sg13g2_dfrbp_1 | recovery_rise 2.9, removal_rise 2.9 |
| fast_1p65V_125C | sg13g2_dfrbp_2 | recovery_rise 2.9, removal_rise 2.9 |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | recovery_rise 3.3, removal_rise 4.2, recovery_rise_SET_B 11.5, removal_rise_SET_B 3.8 |

Core-minutes of each corner, tables and checks:

| corner | core-minutes |
|---|---|
| typ_1p50V_25C | 51.0 |
| typ_1p20V_25C | 44.2 |
| slow_1p35V_125C | 50.1 |
| fast_1p65V_m40C | 54.6 |
| slow_1p08V_125C | 18.9 |
| fast_1p32V_m40C | 48.8 |
| typ_1p50V_125C | 48.1 |
| typ_1p50V_m40C | 53.9 |
| typ_1p20V_125C | 44.4 |
| typ_1p20V_m40C | 54.0 |
| slow_1p08V_m40C | 48.7 |
| slow_1p35V_m40C | 55.9 |
| fast_1p32V_125C | 47.9 |
| fast_1p65V_125C | 45.8 |
