# Sign-off of the release libraries

`signoff run signoff/alcorn.toml`, run whole on the six shipped-corner libraries as committed with this report, ended with SIGNOFF OPEN: every check passed except `liberty`, whose only failures are the cells and corners that stand in `signoff/pending`. It is therefore not signed off. The run took 3 minutes 41 seconds on eight cores. Every library is now assembled from tables of the settled decks (`bin/alcorn release CORNER --cells ... --assemble 1`, `reports/settled.md`): typ_1p50V_25C, typ_1p20V_25C, slow_1p08V_125C and slow_1p35V_125C from the build of 94aa660, fast_1p32V_m40C and fast_1p65V_m40C from a build of the following session.

| check | result |
|---|---|
| lock | 3 of 3 |
| liberty | 126 of 136; the 10 failures are the `present` items of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 at slow_1p08V_125C, left out by our own checks, and of the eight corners the kit does not ship |
| reference | 6 of 6 |
| logic | 50 of 50 |
| arcs | 1402 of 1402 |

The kit median of our delays and slews against the kit's tables, the figure that `signoff` gates at 10 %, and of the constraints, which it reports only:

| corner | cells | delays and slews | constraints |
|---|---|---|---|
| typ_1p20V_25C | 6 | 6.82 % | 24.6 % |
| typ_1p50V_25C | 6 | 7.71 % | 28.4 % |
| slow_1p08V_125C | 4 | 7.13 % | 23.3 % |
| slow_1p35V_125C | 6 | 6.95 % | 26.3 % |
| fast_1p32V_m40C | 6 | 7.67 % | 26.7 % |
| fast_1p65V_m40C | 6 | 7.59 % | 27.9 % |

The six cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_lgcp_1. At slow_1p08V_125C sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 are left out whole, because leaving out their missed tables would take every table of a hold or removal check, and Yosys maps to sg13g2_dfrbp_2 there. The tables left out of cells that stay are named in `signoff/pending` under `flow:cells` with their errors.

`signoff` noted the arcs that the libraries leave out (the hold of D rising on sg13g2_dfrbp_2 at slow_1p08V_125C and the setup of SCE rising on sg13g2_sdfbbp_1 at typ_1p20V_25C), that it simulates no non-sequential hold entry, that no allowed input sequence shows it the high CLK pulse of sg13g2_lgcp_1, and that it compares constraints, pulse widths, capacitance, leakage and energy only roughly. Our own check of those tables, a second simulation from rest, is in `reports/release.md` and `reports/settled.md`. The arcs check simulated the release arc of sg13g2_dllrq_1 (RESET_B to Q rising with D high and GATE_N low, on and between grid points) and the low CLK pulse width of sg13g2_lgcp_1 at all six corners, and passed each of them. It simulated no non-sequential check: the hold of SET_B against RESET_B is written at slow_1p35V_125C and the two fast corners, and its setup is left out at all three.
