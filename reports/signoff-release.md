# Sign-off of the release libraries

`signoff run signoff/alcorn.toml`, run whole on the six shipped-corner libraries as committed with this report (assembled by `bin/alcorn release CORNER --cells ... --from typ_1p50V_25C --assemble 1` from the verdicts in `reports/release.md`), ended with SIGNOFF OPEN: every check passed except `liberty`, whose only failures are the cells and corners that stand in `signoff/pending`. It is therefore not signed off.

| check | result |
|---|---|
| lock | 3 of 3 |
| liberty | 108 of 124; the 16 failures are the `present` items of sg13g2_sdfbbp_1 at the six corners, sg13g2_dfrbp_2 and sg13g2_lgcp_1 at slow_1p08V_125C, and the eight corners the kit does not ship |
| reference | 6 of 6 |
| logic | 39 of 39 |
| arcs | 993 of 993 |

The kit median of our delays and slews against the kit's tables, the figure that `signoff` gates at 10 %, and of the constraints, which it reports only:

| corner | cells | delays and slews | constraints |
|---|---|---|---|
| typ_1p20V_25C | 5 | 7.22 % | 23.9 % |
| typ_1p50V_25C | 5 | 8.14 % | 28.7 % |
| slow_1p08V_125C | 3 | 6.20 % | 17.4 % |
| slow_1p35V_125C | 5 | 7.30 % | 24.6 % |
| fast_1p32V_m40C | 5 | 7.97 % | 25.6 % |
| fast_1p65V_m40C | 5 | 7.85 % | 28.1 % |

The five cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_lgcp_1. At slow_1p08V_125C sg13g2_lgcp_1 is left out, because the hold of GATE falling misses our own constraint check by 5.0 ps at one of 12 unseen slew pairs, and sg13g2_dfrbp_2 was not built there in this release build.

`signoff` noted that sg13g2_dllrq_1 leaves out RESET_B rising to Q rising (RESET_B released in the open latch with D high), and that it compares constraints, pulse widths, capacitance, leakage and energy only roughly; our own checks of the constraints are in `reports/release.md`. A first whole run on the same verdicts failed three leakage items at typ_1p20V_25C (sg13g2_dfrbp_1 1003 pW against 610.6 pW in ngspice), because the leakage deck read the supply current after a 200 ns hold; after a 2 us hold every leakage item passed, and the libraries and `liberty/sample/` were rewritten with it.
