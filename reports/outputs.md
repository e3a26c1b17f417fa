# Output pins with the other output open

Written by 'bin/alcorn outputsummary --corners "typ_1p50V_25C typ_1p20V_25C slow_1p35V_125C fast_1p65V_m40C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_125C typ_1p50V_m40C typ_1p20V_125C typ_1p20V_m40C slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C"' from the verdicts of 'bin/alcorn outputs CORNER' under build/outputs, 813.9 core-minutes in all. The delay, transition and internal power tables of the output pins of each two-output flip-flop were taken again with the timed output carrying the table's load and the other output open, and written into the committed library of the corner in place of the tables taken with both outputs loaded alike. The input pins and leakage were kept. CLK to Q is given at the entry with index n/2 in each vector, counting from 0, before and after. Each cell was then checked at 12 unseen points per table against OpenSTA's reading of a library of that cell alone (within 5 % or 2 ps), and a cell that missed is left out of the library. Core-minutes are those of the tables plus the check. A cell that the corner's library does not hold has no row.

| corner | cell | unseen points | CLK to Q rise | CLK to Q fall | worst delay | worst slew | core-minutes |
|---|---|---|---|---|---|---|---|
| typ_1p50V_25C | sg13g2_dfrbp_1 | pass | 300.8 to 306.5 ps (+1.89 %) | 283.0 to 285.9 ps (+1.03 %) | -0.77 % (CLK-Q_N-fall) | -1.69 % (CLK-Q_N-fall) | 6.0 + 0.7 |
| typ_1p50V_25C | sg13g2_dfrbp_2 | pass | 300.8 to 313.2 ps (+4.11 %) | 281.5 to 289.0 ps (+2.68 %) | -0.77 % (CLK-Q_N-fall) | -0.75 % (CLK-Q_N-rise) | 16.0 + 1.9 |
| typ_1p50V_25C | sg13g2_sdfbbp_1 | pass | 401.4 to 406.8 ps (+1.35 %) | 356.9 to 359.5 ps (+0.74 %) | -1.01 % (SET_B-Q_N-fall) | -2.08 % (SET_B-Q_N-fall) | 29.6 + 4.1 |
| typ_1p20V_25C | sg13g2_dfrbp_1 | pass | 451.6 to 460.7 ps (+2.00 %) | 427.2 to 432.3 ps (+1.18 %) | -0.74 % (CLK-Q_N-fall) | -1.91 % (CLK-Q_N-fall) | 6.2 + 0.6 |
| typ_1p20V_25C | sg13g2_dfrbp_2 | pass | 456.4 to 475.5 ps (+4.18 %) | 428.8 to 440.7 ps (+2.77 %) | -0.59 % (CLK-Q_N-rise) | -0.92 % (RESET_B-Q_N-rise) | 16.8 + 1.7 |
| typ_1p20V_25C | sg13g2_sdfbbp_1 | pass | 605.2 to 614.1 ps (+1.48 %) | 533.8 to 538.6 ps (+0.90 %) | -1.16 % (SET_B-Q_N-fall) | -2.60 % (SET_B-Q_N-fall) | 31.9 + 3.7 |
| slow_1p35V_125C | sg13g2_dfrbp_1 | pass | 433.4 to 441.4 ps (+1.85 %) | 417.0 to 421.5 ps (+1.08 %) | -0.75 % (CLK-Q_N-fall) | -1.62 % (CLK-Q_N-fall) | 6.2 + 0.7 |
| slow_1p35V_125C | sg13g2_dfrbp_2 | pass | 433.0 to 451.3 ps (+4.21 %) | 410.3 to 422.0 ps (+2.85 %) | -0.57 % (CLK-Q_N-fall) | -0.88 % (RESET_B-Q_N-rise) | 14.0 + 1.8 |
| slow_1p35V_125C | sg13g2_sdfbbp_1 | pass | 589.5 to 597.2 ps (+1.31 %) | 524.5 to 528.7 ps (+0.78 %) | -1.06 % (SET_B-Q_N-fall) | -1.92 % (SET_B-Q_N-fall) | 32.1 + 4.2 |
| fast_1p65V_m40C | sg13g2_dfrbp_1 | pass | 214.5 to 218.5 ps (+1.87 %) | 204.9 to 207.2 ps (+1.12 %) | -1.05 % (CLK-Q_N-fall) | -1.85 % (CLK-Q_N-fall) | 6.6 + 0.8 |
| fast_1p65V_m40C | sg13g2_dfrbp_2 | pass | 216.1 to 224.2 ps (+3.77 %) | 204.5 to 210.2 ps (+2.79 %) | -1.24 % (CLK-Q_N-rise) | -0.66 % (CLK-Q_N-fall) | 15.8 + 1.9 |
| fast_1p65V_m40C | sg13g2_sdfbbp_1 | pass | 283.0 to 286.7 ps (+1.29 %) | 257.5 to 259.6 ps (+0.81 %) | -0.87 % (SET_B-Q_N-fall) | -2.39 % (SET_B-Q_N-fall) | 33.8 + 4.4 |
| slow_1p08V_125C | sg13g2_dfrbp_1 | pass | 660.0 to 673.5 ps (+2.05 %) | 637.3 to 645.5 ps (+1.29 %) | -0.76 % (CLK-Q_N-fall) | -1.94 % (CLK-Q_N-fall) | 6.8 + 0.7 |
| slow_1p08V_125C | sg13g2_dfrbp_2 | pass | 665.4 to 694.3 ps (+4.34 %) | 633.3 to 652.6 ps (+3.05 %) | -0.61 % (CLK-Q_N-rise) | -1.01 % (RESET_B-Q_N-rise) | 13.9 + 1.8 |
| fast_1p32V_m40C | sg13g2_dfrbp_1 | pass | 311.5 to 317.3 ps (+1.87 %) | 298.5 to 302.1 ps (+1.20 %) | -0.74 % (CLK-Q_N-fall) | -1.76 % (CLK-Q_N-fall) | 6.5 + 0.9 |
| fast_1p32V_m40C | sg13g2_dfrbp_2 | pass | 316.4 to 328.5 ps (+3.80 %) | 300.6 to 309.0 ps (+2.78 %) | -0.70 % (CLK-Q_N-fall) | -0.90 % (RESET_B-Q_N-rise) | 15.8 + 1.8 |
| fast_1p32V_m40C | sg13g2_sdfbbp_1 | pass | 410.9 to 416.4 ps (+1.35 %) | 371.4 to 374.8 ps (+0.92 %) | -1.10 % (SET_B-Q_N-fall) | -2.36 % (SET_B-Q_N-fall) | 36.3 + 4.1 |
| typ_1p50V_125C | sg13g2_dfrbp_1 | pass | 310.3 to 316.0 ps (+1.84 %) | 297.0 to 300.3 ps (+1.09 %) | -0.74 % (CLK-Q_N-fall) | -1.65 % (CLK-Q_N-fall) | 5.8 + 0.7 |
| typ_1p50V_125C | sg13g2_dfrbp_2 | pass | 309.1 to 321.5 ps (+4.01 %) | 292.9 to 301.3 ps (+2.86 %) | -0.65 % (CLK-Q_N-fall) | -0.70 % (CLK-Q_N-rise) | 14.2 + 2.1 |
| typ_1p50V_125C | sg13g2_sdfbbp_1 | pass | 420.2 to 425.7 ps (+1.31 %) | 375.9 to 378.8 ps (+0.77 %) | -0.94 % (SET_B-Q_N-fall) | -2.22 % (SET_B-Q_N-fall) | 32.2 + 3.9 |
| typ_1p50V_m40C | sg13g2_dfrbp_1 | pass | 298.3 to 303.8 ps (+1.87 %) | 280.8 to 283.7 ps (+1.03 %) | -0.75 % (CLK-Q_N-fall) | -1.67 % (CLK-Q_N-fall) | 6.6 + 0.8 |
| typ_1p50V_m40C | sg13g2_dfrbp_2 | pass | 300.1 to 312.1 ps (+4.00 %) | 280.4 to 287.7 ps (+2.58 %) | -0.79 % (CLK-Q_N-fall) | -0.88 % (CLK-Q_N-rise) | 14.8 + 2.0 |
| typ_1p50V_m40C | sg13g2_sdfbbp_1 | pass | 393.1 to 398.3 ps (+1.34 %) | 351.9 to 354.5 ps (+0.75 %) | -1.05 % (SET_B-Q_N-fall) | -2.09 % (SET_B-Q_N-fall) | 34.7 + 4.1 |
| typ_1p20V_125C | sg13g2_dfrbp_1 | pass | 439.0 to 447.4 ps (+1.91 %) | 422.1 to 427.2 ps (+1.21 %) | -0.74 % (CLK-Q_N-fall) | -1.70 % (CLK-Q_N-fall) | 5.3 + 0.7 |
| typ_1p20V_125C | sg13g2_dfrbp_2 | pass | 441.4 to 459.8 ps (+4.15 %) | 420.0 to 432.6 ps (+2.99 %) | -0.55 % (CLK-Q_N-fall) | -0.90 % (RESET_B-Q_N-rise) | 14.8 + 2.0 |
| typ_1p20V_125C | sg13g2_sdfbbp_1 | pass | 597.4 to 605.6 ps (+1.37 %) | 531.1 to 535.8 ps (+0.90 %) | -1.12 % (SET_B-Q_N-fall) | -2.16 % (SET_B-Q_N-fall) | 34.7 + 3.9 |
| typ_1p20V_m40C | sg13g2_dfrbp_1 | pass | 461.9 to 471.0 ps (+1.98 %) | 440.1 to 445.4 ps (+1.20 %) | -0.74 % (CLK-Q_N-fall) | -2.00 % (CLK-Q_N-fall) | 6.5 + 0.7 |
| typ_1p20V_m40C | sg13g2_dfrbp_2 | pass | 469.6 to 488.3 ps (+3.98 %) | 442.8 to 454.7 ps (+2.69 %) | -0.61 % (CLK-Q_N-rise) | -0.88 % (CLK-Q_N-fall) | 14.7 + 1.9 |
| typ_1p20V_m40C | sg13g2_sdfbbp_1 | pass | 612.8 to 621.9 ps (+1.48 %) | 545.2 to 550.3 ps (+0.94 %) | -1.21 % (SET_B-Q_N-fall) | -3.20 % (SET_B-Q_N-fall) | 32.9 + 4.6 |
| slow_1p08V_m40C | sg13g2_sdfbbp_1 | pass | 961.3 to 977.5 ps (+1.69 %) | 846.2 to 855.2 ps (+1.07 %) | -0.92 % (SET_B-Q_N-fall) | -2.02 % (SET_B-Q_N-fall) | 37.1 + 4.4 |
| slow_1p35V_m40C | sg13g2_dfrbp_1 | pass | 429.6 to 437.8 ps (+1.91 %) | 408.5 to 412.8 ps (+1.05 %) | -0.74 % (CLK-Q_N-fall) | -1.92 % (CLK-Q_N-fall) | 7.6 + 0.8 |
| slow_1p35V_m40C | sg13g2_dfrbp_2 | pass | 434.0 to 451.5 ps (+4.02 %) | 406.6 to 416.9 ps (+2.53 %) | -0.61 % (CLK-Q_N-fall) | -1.04 % (RESET_B-Q_N-rise) | 17.9 + 2.1 |
| slow_1p35V_m40C | sg13g2_sdfbbp_1 | pass | 568.8 to 576.8 ps (+1.42 %) | 506.8 to 510.8 ps (+0.80 %) | -1.16 % (SET_B-Q_N-fall) | -2.89 % (SET_B-Q_N-fall) | 36.5 + 4.8 |
| fast_1p32V_125C | sg13g2_dfrbp_1 | pass | 311.0 to 316.7 ps (+1.83 %) | 304.9 to 308.7 ps (+1.26 %) | -0.71 % (CLK-Q_N-fall) | -1.67 % (CLK-Q_N-fall) | 9.0 + 1.1 |
| fast_1p32V_125C | sg13g2_dfrbp_2 | pass | 313.5 to 325.5 ps (+3.80 %) | 302.7 to 312.0 ps (+3.07 %) | -0.61 % (CLK-Q_N-fall) | -0.93 % (CLK-Q_N-fall) | 13.8 + 2.0 |
| fast_1p32V_125C | sg13g2_sdfbbp_1 | pass | 421.6 to 427.0 ps (+1.29 %) | 383.0 to 386.7 ps (+0.95 %) | -0.95 % (SET_B-Q_N-fall) | -2.23 % (SET_B-Q_N-fall) | 32.1 + 3.8 |
| fast_1p65V_125C | sg13g2_dfrbp_1 | pass | 232.1 to 236.3 ps (+1.80 %) | 227.9 to 230.7 ps (+1.24 %) | -0.81 % (CLK-Q_N-fall) | -1.50 % (CLK-Q_N-fall) | 8.9 + 1.1 |
| fast_1p65V_125C | sg13g2_dfrbp_2 | pass | 232.5 to 241.0 ps (+3.63 %) | 224.3 to 231.1 ps (+3.02 %) | -0.95 % (CLK-Q_N-rise) | -0.78 % (CLK-Q_N-fall) | 15.3 + 1.9 |
| fast_1p65V_125C | sg13g2_sdfbbp_1 | pass | 314.6 to 318.6 ps (+1.26 %) | 287.7 to 290.3 ps (+0.92 %) | -0.96 % (SET_B-Q_N-fall) | -2.05 % (SET_B-Q_N-fall) | 34.1 + 4.7 |
