# Quiet time of sg13g2_dfrbp_1 at slow_1p35V_m40C

Written by 'bin/alcorn settle sg13g2_dfrbp_1 slow_1p35V_m40C --jobs 1 --report reports/settle-slow_1p35V_m40C.md'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 6.2 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 166.6, -37.3, 716.6, 442.9 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.005 ps | 2.5074, 0.0186 ns: 0.011 ps | 164.1, -181.2, 796.6, 453.3 | 0.011 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.045 ps | 2.5074, 0.0186 ns: 0.019 ps | -18.6, 97.9, -324.3, -319.6 | 0.064 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.127 ps | 2.5074, 0.0186 ns: 0.042 ps | -31.2, 239.4, -415.0, -324.6 | 0.127 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 174.7, -30.2, 722.9, 471.3 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -123.3, 41.3, -631.9, -447.3 | 0.000 ps | pass |
