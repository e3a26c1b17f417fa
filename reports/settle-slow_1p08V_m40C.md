# Quiet time of sg13g2_dfrbp_1 at slow_1p08V_m40C

Written by 'bin/alcorn settle sg13g2_dfrbp_1 slow_1p08V_m40C --jobs 1 --report reports/settle-slow_1p08V_m40C.md'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 6.3 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 329.0, -131.1, 1306.8, 770.7 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.032 ps | 2.5074, 0.0186 ns: 0.013 ps | 314.9, -435.2, 1370.0, 613.9 | 0.251 ps | FAIL |
| hold_rise | 2.5074, 2.5074 ns: 0.089 ps | 2.5074, 0.0186 ns: 0.019 ps | 3.8, 302.8, -649.0, -478.6 | 0.115 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.071 ps | 2.5074, 0.0186 ns: 0.041 ps | -36.2, 573.4, -722.3, -376.2 | 0.071 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 341.8, -120.8, 1318.5, 810.2 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -237.1, 155.8, -1179.7, -764.3 | 0.000 ps | pass |
