# Sign-off of the release libraries

`signoff run signoff/alcorn.toml`, run whole on the ten libraries committed with this report (the six shipped corners and the four typical corners that the kit does not ship), ended with SIGNOFF OPEN: every check passed except `liberty`, whose only failures are the cells and corners that stand in `signoff/pending`. It is therefore not signed off. The run took about 3 minutes 44 seconds (liberty 2 s, reference 6 s, logic 70 s, arcs 146 s) on eight cores, in the session of issue 14. The four typical corners, typ_1p50V_125C, typ_1p50V_m40C, typ_1p20V_125C and typ_1p20V_m40C, are built from tables of both clock histories (`make release-typical`, `reports/release.md`); the kit ships no cell there, so `reference` has nothing to compare them with, and our own checks against direct SPICE are their proof. slow_1p08V_125C is assembled from tables of both clock histories in the session of the two-history repair. The other five shipped corners keep their libraries from the single-history decks, typ_1p50V_25C, typ_1p20V_25C and slow_1p35V_125C from the build of 94aa660, fast_1p32V_m40C and fast_1p65V_m40C from a build of a later session, and each stands pending as `flow:cells:CORNER/histories`.

| check | result |
|---|---|
| lock | 3 of 3 |
| liberty | 217 of 222; the 5 failures are the `present` items of sg13g2_sdfbbp_1 at slow_1p08V_125C, left out by our own checks, and of the four slow and fast corners the kit does not ship |
| reference | 6 of 6 |
| logic | 88 of 88 |
| arcs | 2463 of 2463 |

The kit median of our delays and slews against the kit's tables, the figure that `signoff` gates at 10 %, and of the constraints, which it reports only:

| corner | cells | delays and slews | constraints |
|---|---|---|---|
| typ_1p20V_25C | 6 | 6.82 % | 24.6 % |
| typ_1p50V_25C | 6 | 7.71 % | 28.4 % |
| slow_1p08V_125C | 5 | 6.61 % | 25.2 % |
| slow_1p35V_125C | 6 | 6.95 % | 26.3 % |
| fast_1p32V_m40C | 6 | 7.67 % | 26.7 % |
| fast_1p65V_m40C | 6 | 7.59 % | 28.0 % |

The six cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_lgcp_1. At slow_1p08V_125C, sg13g2_dfrbp_1 is written for the first time, with every table of both histories, and so is the hold of D rising on sg13g2_dfrbp_2, which the single-history build had left out. sg13g2_sdfbbp_1 is left out whole there, because its removal of RESET_B misses (with the setup and hold of SCE rising and the non-sequential setup), and leaving out those tables would take every table of a removal check. Its errors in both histories are in `signoff/pending`.

`signoff` noted the arc that the libraries leave out (the setup of SCE rising on sg13g2_sdfbbp_1 at typ_1p20V_25C and typ_1p20V_m40C), that it simulates no non-sequential hold entry, that no allowed input sequence shows it the high CLK pulse of sg13g2_lgcp_1, and that it compares constraints, pulse widths, capacitance, leakage and energy only roughly. Our own check of those tables, a second simulation in both histories at slow_1p08V_125C and the four typical corners and from rest with 10 ns of quiet time at the other corners, is in `reports/release.md`; the timed paths of each corner are in `reports/paths-CORNER.md`.
