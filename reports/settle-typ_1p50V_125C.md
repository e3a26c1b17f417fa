# Quiet time of sg13g2_dfrbp_1 at typ_1p50V_125C

Written by 'bin/alcorn settle sg13g2_dfrbp_1 typ_1p50V_125C --jobs 3 --report reports/settle-typ_1p50V_125C.md'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 6.9 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.007 ps | 2.5074, 0.0186 ns: 0.004 ps | 133.4, 51.6, 437.2, 333.8 | 0.007 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.080 ps | 2.5074, 0.0186 ns: 0.012 ps | 115.5, -40.5, 517.1, 358.8 | 0.080 ps | FAIL |
| hold_rise | 2.5074, 2.5074 ns: 0.281 ps | 2.5074, 0.0186 ns: 0.291 ps | -40.3, 0.0, -177.0, -242.4 | 1.103 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.100 ps | 2.5074, 0.0186 ns: 0.092 ps | -33.5, 100.7, -289.5, -253.8 | 0.180 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 139.7, 57.9, 512.1, 439.1 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -100.4, -44.3, -447.9, -413.5 | 0.000 ps | pass |
