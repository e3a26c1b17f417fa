# Quiet time of the other cells

The reports that `bin/alcorn settle CELL CORNER --jobs 2` wrote for sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_lgcp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 at slow_1p35V_125C, slow_1p08V_m40C and slow_1p35V_m40C, one after another as each run wrote them (build/settle/CORNER/CELL.md). Those of slow_1p08V_125C were run in an earlier session and are summed up in doc/cells.rst; those of sg13g2_dfrbp_1 are in reports/settle-CORNER.md.

## Quiet time of sg13g2_dlhq_1 at slow_1p35V_125C

Written by 'bin/alcorn settle sg13g2_dlhq_1 slow_1p35V_125C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 2.2 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 122.1, 213.2, 369.5, 308.8 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 48.6, -258.0, 291.4, -51.5 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -115.0, 6.0, -364.8, -228.9 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -40.8, 275.1, -285.8, 56.9 | 0.000 ps | pass |

## Quiet time of sg13g2_dllrq_1 at slow_1p35V_125C

Written by 'bin/alcorn settle sg13g2_dllrq_1 slow_1p35V_125C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 3.5 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 0.0186 ns: 0.000 ps | 88.6, -82.1, 332.2, 133.7 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 107.5, 286.2, 350.9, 398.9 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -77.5, 94.4, -326.5, -129.0 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -99.7, -100.7, -344.6, -333.8 | 0.000 ps | pass |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | -44.8, -237.6, 66.4, -122.0 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | 67.2, 266.1, -50.3, 139.7 | 0.000 ps | pass |

## Quiet time of sg13g2_lgcp_1 at slow_1p35V_125C

Written by 'bin/alcorn settle sg13g2_lgcp_1 slow_1p35V_125C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 3.4 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 2.5074 ns: 0.000 ps | 128.1, 172.4, 433.7, 439.4 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | 70.2, -73.8, 311.7, 153.6 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -60.4, -65.4, -337.0, -300.0 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 2.5074 ns: 0.000 ps | -39.3, 132.4, -264.9, -70.2 | 0.000 ps | pass |

## Quiet time of sg13g2_dfrbp_2 at slow_1p35V_125C

Written by 'bin/alcorn settle sg13g2_dfrbp_2 slow_1p35V_125C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 7.5 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 177.5, 30.7, 608.2, 409.4 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.015 ps | 2.5074, 0.0186 ns: 0.017 ps | 167.9, -88.3, 703.0, 447.0 | 0.017 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.825 ps | 2.5074, 0.0186 ns: 0.516 ps | -34.5, 39.5, -252.2, -272.5 | 1.229 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.475 ps | 2.5074, 0.0186 ns: 0.196 ps | -40.3, 159.6, -401.4, -319.3 | 0.475 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 187.8, 40.8, 644.8, 469.4 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -139.2, -28.9, -564.2, -446.0 | 0.000 ps | pass |

## Quiet time of sg13g2_sdfbbp_1 at slow_1p35V_125C

Written by 'bin/alcorn settle sg13g2_sdfbbp_1 slow_1p35V_125C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 36.1 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 185.8, 38.5, 627.8, 464.4 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.005 ps | 0.0186, 2.5074 ns: 0.004 ps | 238.1, -40.0, 686.9, 410.6 | 0.014 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 1.426 ps | 2.5074, 0.0186 ns: 0.393 ps | -136.4, -20.9, -543.4, -439.7 | 1.426 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.896 ps | 2.5074, 0.0186 ns: 0.828 ps | -142.2, 112.0, -569.3, -335.4 | 1.315 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 87.3, -180.0, 434.3, 144.5 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -44.0, 209.7, -364.8, -103.0 | 0.000 ps | pass |
| setup_rise_SCD | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 215.7, 68.2, 673.9, 516.2 | 0.000 ps | pass |
| setup_fall_SCD | 2.5074, 2.5074 ns: 0.007 ps | 0.0186, 2.5074 ns: 0.005 ps | 272.6, -4.5, 671.4, 395.4 | 0.014 ps | pass |
| hold_rise_SCD | 2.5074, 2.5074 ns: 1.746 ps | 2.5074, 0.0186 ns: 0.409 ps | -164.9, -49.8, -599.3, -493.1 | 1.746 ps | FAIL |
| hold_fall_SCD | 2.5074, 2.5074 ns: 3.098 ps | 2.5074, 0.0186 ns: 1.506 ps | -172.2, 77.8, -552.9, -322.7 | 3.955 ps | FAIL |
| setup_rise_SCE_D0 | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 193.1, 55.4, 675.8, 513.7 | 0.000 ps | pass |
| setup_fall_SCE_D0 | 2.5074, 2.5074 ns: 0.005 ps | 0.0186, 2.5074 ns: 0.005 ps | 229.6, -45.1, 584.2, 307.6 | 0.013 ps | pass |
| hold_rise_SCE_D0 | 2.5074, 2.5074 ns: 2.222 ps | 2.5074, 0.0186 ns: 0.426 ps | -127.9, -24.9, -534.8, -439.4 | 2.222 ps | FAIL |
| hold_fall_SCE_D0 | 2.5074, 2.5074 ns: 0.817 ps | 2.5074, 0.0186 ns: 0.851 ps | -133.2, 132.7, -468.8, -227.6 | 1.794 ps | FAIL |
| setup_rise_SCE_D1 | 2.5074, 2.5074 ns: 0.004 ps | 2.5074, 2.5074 ns: 0.004 ps | 286.2, 6.5, 545.9, 263.6 | 0.014 ps | pass |
| setup_fall_SCE_D1 | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 227.8, 72.2, 477.6, 326.5 | 0.000 ps | pass |
| hold_rise_SCE_D1 | 2.5074, 2.5074 ns: 0.354 ps | 2.5074, 0.0186 ns: 0.993 ps | -185.3, 56.9, -449.2, -199.5 | 1.314 ps | FAIL |
| hold_fall_SCE_D1 | 2.5074, 2.5074 ns: 42.421 ps | 2.5074, 0.0186 ns: 1.416 ps | -177.7, -52.4, -425.2, -305.7 | 42.421 ps | FAIL |
| recovery_rise_SET_B | 2.5074, 2.5074 ns: 0.012 ps | 2.5074, 0.0186 ns: 0.000 ps | 30.7, -291.5, 894.6, 227.6 | 0.185 ps | FAIL |
| removal_rise_SET_B | 2.5074, 2.5074 ns: 0.057 ps | no delay at the boundary | 53.4, 344.1, -142.6, 133.4 | 1.785 ps | FAIL |
| non_seq_setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 0.0186 ns: 0.000 ps | 127.4, 574.7, 479.2, 352.8 | 0.000 ps | pass |
| non_seq_hold_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -88.3, -106.2, -391.0, -285.8 | 0.000 ps | pass |

## Quiet time of sg13g2_dlhq_1 at slow_1p08V_m40C

Written by 'bin/alcorn settle sg13g2_dlhq_1 slow_1p08V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 2.1 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 195.6, 461.6, 902.2, 734.9 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 74.5, -595.8, 740.9, 20.2 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -174.9, 126.9, -889.2, -582.3 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -56.6, 649.7, -728.3, -4.7 | 0.000 ps | pass |

## Quiet time of sg13g2_dllrq_1 at slow_1p08V_m40C

Written by 'bin/alcorn settle sg13g2_dllrq_1 slow_1p08V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 3.4 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 148.8, -456.9, 850.9, 202.6 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 179.0, 138.7, 852.2, 634.7 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -118.3, 522.5, -837.4, -185.6 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -160.3, 141.0, -839.9, -536.7 | 0.000 ps | pass |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | -63.2, -738.5, 425.2, -263.9 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | 111.0, 813.3, -388.2, 304.4 | 0.000 ps | pass |

## Quiet time of sg13g2_lgcp_1 at slow_1p08V_m40C

Written by 'bin/alcorn settle sg13g2_lgcp_1 slow_1p08V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 3.2 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 200.4, -117.3, 1013.4, 605.0 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | 111.3, -484.0, 830.4, 246.9 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -96.2, 195.3, -867.4, -484.6 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 2.5074 ns: 0.000 ps | -58.6, 574.9, -754.8, -101.5 | 0.000 ps | pass |

## Quiet time of sg13g2_dfrbp_2 at slow_1p08V_m40C

Written by 'bin/alcorn settle sg13g2_dfrbp_2 slow_1p08V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 7.8 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 309.4, -147.2, 1283.4, 749.5 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.036 ps | 2.5074, 0.0186 ns: 0.028 ps | 308.3, -447.5, 1360.2, 599.3 | 0.047 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.099 ps | 2.5074, 2.5074 ns: 0.099 ps | 7.3, 319.2, -639.5, -433.4 | 0.127 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.113 ps | 2.5074, 0.0186 ns: 0.064 ps | -38.8, 585.0, -751.7, -362.6 | 0.113 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 324.2, -135.2, 1298.5, 791.8 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -235.1, 165.4, -1176.2, -751.7 | 0.000 ps | pass |

## Quiet time of sg13g2_sdfbbp_1 at slow_1p08V_m40C

Written by 'bin/alcorn settle sg13g2_sdfbbp_1 slow_1p08V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 40.0 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 330.2, -146.2, 1301.7, 785.8 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.026 ps | 2.5074, 0.0186 ns: 0.029 ps | 425.6, -414.3, 1360.8, 520.3 | 0.038 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.077 ps | 2.5074, 0.0186 ns: 0.008 ps | -219.0, 205.6, -1145.6, -714.7 | 0.086 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.638 ps | 2.5074, 0.0186 ns: 0.195 ps | -233.3, 486.1, -1135.8, -410.6 | 0.638 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 155.6, -577.7, 1040.9, 295.6 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -70.2, 679.1, -932.5, -205.1 | 0.000 ps | pass |
| setup_rise_SCD | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 366.0, -110.5, 1386.7, 889.5 | 0.000 ps | pass |
| setup_fall_SCD | 2.5074, 2.5074 ns: 0.030 ps | 2.5074, 0.0186 ns: 0.039 ps | 478.2, -361.2, 1437.9, 594.6 | 0.039 ps | pass |
| hold_rise_SCD | 2.5074, 2.5074 ns: 4.364 ps | 2.5074, 0.0186 ns: 0.868 ps | -251.7, 172.2, -1242.3, -817.4 | 4.364 ps | FAIL |
| hold_fall_SCD | 2.5074, 2.5074 ns: 15.127 ps | 2.5074, 0.0186 ns: 3.749 ps | -268.8, 449.0, -1191.1, -468.1 | 15.127 ps | FAIL |
| setup_rise_SCE_D0 | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 333.8, -117.5, 1325.7, 821.2 | 0.000 ps | pass |
| setup_fall_SCE_D0 | 2.5074, 2.5074 ns: 0.028 ps | 2.5074, 0.0186 ns: 0.028 ps | 410.3, -436.2, 1314.0, 466.2 | 0.037 ps | pass |
| hold_rise_SCE_D0 | 2.5074, 2.5074 ns: 0.086 ps | 2.5074, 0.0186 ns: 0.011 ps | -206.7, 192.6, -1132.9, -717.9 | 0.093 ps | FAIL |
| hold_fall_SCE_D0 | 2.5074, 2.5074 ns: 5.182 ps | 2.5074, 0.0186 ns: 1.511 ps | -215.5, 518.3, -1087.4, -348.7 | 5.182 ps | FAIL |
| setup_rise_SCE_D1 | 2.5074, 2.5074 ns: 0.028 ps | 2.5074, 0.0186 ns: 0.031 ps | 494.6, -337.3, 1207.2, 369.2 | 0.043 ps | pass |
| setup_fall_SCE_D1 | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 396.9, -102.2, 1087.4, 595.5 | 0.000 ps | pass |
| hold_rise_SCE_D1 | 2.5074, 2.5074 ns: 0.586 ps | 2.5074, 0.0186 ns: 0.250 ps | -294.5, 410.5, -1011.5, -300.0 | 0.586 ps | FAIL |
| hold_fall_SCE_D1 | 2.5074, 2.5074 ns: 4.659 ps | 2.5074, 0.0186 ns: 1.661 ps | -283.2, 164.1, -967.9, -527.3 | 4.659 ps | FAIL |
| recovery_rise_SET_B | 2.5074, 2.5074 ns: 0.001 ps | 2.5074, 0.0186 ns: 0.000 ps | 71.5, -818.3, 1164.2, 104.3 | 0.003 ps | pass |
| removal_rise_SET_B | 2.5074, 2.5074 ns: 0.475 ps | no delay at the boundary | 88.9, 900.6, -528.2, 265.5 | 0.475 ps | FAIL |
| non_seq_setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 213.2, 1179.8, 1098.8, 833.2 | 0.000 ps | pass |
| non_seq_hold_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -153.0, -60.4, -995.7, -671.7 | 0.000 ps | pass |

## Quiet time of sg13g2_dlhq_1 at slow_1p35V_m40C

Written by 'bin/alcorn settle sg13g2_dlhq_1 slow_1p35V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 2.2 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 110.5, 226.0, 437.5, 380.6 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 41.3, -294.0, 342.0, -31.6 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -102.9, 17.9, -433.1, -302.5 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -33.7, 315.1, -336.3, 37.6 | 0.000 ps | pass |

## Quiet time of sg13g2_dllrq_1 at slow_1p35V_m40C

Written by 'bin/alcorn settle sg13g2_dllrq_1 slow_1p35V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 3.2 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 82.6, -178.5, 406.2, 117.0 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | 96.7, 184.5, 399.6, 367.9 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -70.0, 195.1, -401.1, -111.9 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -89.1, -11.1, -394.5, -309.5 | 0.000 ps | pass |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 2.5074 ns: 0.000 ps | -38.8, -330.7, 129.6, -161.5 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | 60.2, 362.7, -118.5, 173.9 | 0.000 ps | pass |

## Quiet time of sg13g2_lgcp_1 at slow_1p35V_m40C

Written by 'bin/alcorn settle sg13g2_lgcp_1 slow_1p35V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 3.1 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 113.5, 90.1, 510.8, 440.6 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | 65.2, -156.8, 383.4, 169.7 | 0.000 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -52.4, 20.4, -412.5, -269.3 | 0.000 ps | pass |
| hold_fall | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 2.5074 ns: 0.000 ps | -35.7, 228.0, -334.8, -58.8 | 0.000 ps | pass |

## Quiet time of sg13g2_dfrbp_2 at slow_1p35V_m40C

Written by 'bin/alcorn settle sg13g2_dfrbp_2 slow_1p35V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 6.5 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 154.8, -46.3, 699.5, 427.1 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.004 ps | 2.5074, 0.0186 ns: 0.022 ps | 160.6, -188.5, 791.2, 444.1 | 0.022 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.049 ps | 2.5074, 0.0186 ns: 0.024 ps | -14.6, 107.7, -314.8, -300.3 | 0.098 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.279 ps | 2.5074, 0.0186 ns: 0.058 ps | -32.0, 243.9, -439.1, -319.6 | 0.279 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 163.9, -38.5, 710.0, 457.1 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -122.1, 46.8, -630.6, -439.1 | 0.000 ps | pass |

## Quiet time of sg13g2_sdfbbp_1 at slow_1p35V_m40C

Written by 'bin/alcorn settle sg13g2_sdfbbp_1 slow_1p35V_m40C --jobs 2'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 37.8 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 167.6, -40.8, 712.8, 475.1 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.011 ps | 0.0186, 2.5074 ns: 0.015 ps | 224.5, -170.9, 759.6, 370.8 | 0.017 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.175 ps | 2.5074, 0.0186 ns: 0.028 ps | -116.3, 59.2, -619.2, -451.1 | 0.175 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.533 ps | 2.5074, 0.0186 ns: 0.153 ps | -130.4, 208.2, -632.2, -311.0 | 0.533 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 82.6, -267.1, 532.3, 161.5 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -40.5, 301.3, -466.2, -121.7 | 0.000 ps | pass |
| setup_rise_SCD | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 190.8, -18.1, 776.7, 548.8 | 0.000 ps | pass |
| setup_fall_SCD | 2.5074, 2.5074 ns: 0.015 ps | 0.0186, 2.5074 ns: 0.014 ps | 256.0, -137.9, 783.3, 394.5 | 0.017 ps | pass |
| hold_rise_SCD | 2.5074, 2.5074 ns: 2.093 ps | 2.5074, 0.0186 ns: 0.116 ps | -137.9, 37.3, -695.1, -525.4 | 129.453 ps | FAIL |
| hold_fall_SCD | 2.5074, 2.5074 ns: 4.253 ps | 2.5074, 0.0186 ns: 1.063 ps | -154.5, 181.5, -651.2, -330.6 | 5.331 ps | FAIL |
| setup_rise_SCE_D0 | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 171.4, -24.7, 744.4, 509.2 | 0.000 ps | pass |
| setup_fall_SCE_D0 | 2.5074, 2.5074 ns: 0.010 ps | 0.0186, 2.5074 ns: 0.011 ps | 216.7, -178.5, 691.9, 300.9 | 0.018 ps | pass |
| hold_rise_SCE_D0 | 2.5074, 2.5074 ns: 0.197 ps | 2.5074, 0.0186 ns: 0.023 ps | -109.7, 51.6, -605.0, -444.8 | 0.197 ps | FAIL |
| hold_fall_SCE_D0 | 2.5074, 2.5074 ns: 0.729 ps | 2.5074, 0.0186 ns: 0.220 ps | -121.6, 228.6, -569.9, -238.3 | 1.200 ps | FAIL |
| setup_rise_SCE_D1 | 2.5074, 2.5074 ns: 0.011 ps | 2.5074, 2.5074 ns: 0.011 ps | 267.3, -125.1, 597.1, 200.7 | 0.017 ps | pass |
| setup_fall_SCE_D1 | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 206.1, -13.6, 520.3, 306.6 | 0.000 ps | pass |
| hold_rise_SCE_D1 | 2.5074, 2.5074 ns: 0.387 ps | 2.5074, 0.0186 ns: 0.207 ps | -168.9, 158.1, -502.3, -168.5 | 0.387 ps | FAIL |
| hold_fall_SCE_D1 | 2.5074, 2.5074 ns: 23.541 ps | 2.5074, 0.0186 ns: 0.849 ps | -153.8, 34.0, -464.4, -283.5 | 23.541 ps | FAIL |
| recovery_rise_SET_B | 2.5074, 2.5074 ns: 0.003 ps | 2.5074, 0.0186 ns: 0.005 ps | 29.4, -404.2, 1057.7, 225.1 | 0.017 ps | pass |
| removal_rise_SET_B | 2.5074, 2.5074 ns: 0.134 ps | no delay at the boundary | 49.8, 435.5, -205.1, 164.7 | 0.172 ps | FAIL |
| non_seq_setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 0.0186, 0.0186 ns: 0.000 ps | 113.8, 750.6, 572.8, 384.4 | 0.000 ps | pass |
| non_seq_hold_rise | 2.5074, 2.5074 ns: no edge, 0.00 mV | no delay at the boundary | -80.8, -59.7, -489.0, -309.1 | 0.000 ps | pass |
