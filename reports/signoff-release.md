# Sign-off of the release libraries

`signoff run signoff/alcorn.toml`, run whole on the six shipped-corner libraries as committed with this report, ended with SIGNOFF OPEN: every check passed except `liberty`, whose only failures are the cells and corners that stand in `signoff/pending`. It is therefore not signed off. The run took about six minutes on eight cores. The library of typ_1p50V_25C was assembled again (`bin/alcorn release typ_1p50V_25C --cells ... --assemble 1`) from tables of the settled decks, every cell having passed the constraint check from rest (`reports/settled.md`); the other five are those of dfa0f11, assembled from the verdicts in `reports/release.md`.

| check | result |
|---|---|
| lock | 3 of 3 |
| liberty | 126 of 136; the 10 failures are the `present` items of sg13g2_sdfbbp_1 at fast_1p32V_m40C and fast_1p65V_m40C, where it was not built, and the eight corners the kit does not ship |
| reference | 6 of 6 |
| logic | 50 of 50 |
| arcs | 1345 of 1345 |

The kit median of our delays and slews against the kit's tables, the figure that `signoff` gates at 10 %, and of the constraints, which it reports only. The last column is the median of sg13g2_sdfbbp_1's own delays and slews, taken from `signoff`'s reference tables of the same run.

| corner | cells | delays and slews | constraints | sg13g2_sdfbbp_1 |
|---|---|---|---|---|
| typ_1p20V_25C | 6 | 7.01 % | 23.9 % | 6.30 % |
| typ_1p50V_25C | 6 | 7.91 % | 28.3 % | 7.12 % |
| slow_1p08V_125C | 6 | 6.59 % | 25.2 % | 5.87 % |
| slow_1p35V_125C | 6 | 7.07 % | 26.0 % | 6.23 % |
| fast_1p32V_m40C | 5 | 7.97 % | 25.6 % | not built |
| fast_1p65V_m40C | 5 | 7.85 % | 28.3 % | not built |

The six cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_lgcp_1. At the two fast corners sg13g2_sdfbbp_1 was not built in this release build. Where our own constraint check missed tables of sg13g2_sdfbbp_1, the cell is written without them and each stands in `signoff/pending` under `flow:cells` with its error: at typ_1p20V_25C the setup of SCE rising (+6.5 ps), at slow_1p08V_125C the setup (+12.5 ps) and hold (+5.2 ps) of SCE rising and the removal of RESET_B (+5.5 ps).

`signoff` noted the arcs that the libraries leave out (those above, and RESET_B rising to Q rising on sg13g2_dllrq_1), and that it compares constraints, pulse widths, capacitance, leakage and energy only roughly; our own checks of the constraints are in `reports/release.md`. The arcs check simulated the setup and hold of SCE storing either level, the recovery, removal and pulse width of SET_B, and the new pulse widths of sg13g2_dllrq_1, and passed each of them.
