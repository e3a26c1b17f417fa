# Quiet time of sg13g2_dfrbp_1 at slow_1p35V_125C

Written by 'bin/alcorn settle sg13g2_dfrbp_1 slow_1p35V_125C --jobs 1 --report reports/settle-slow_1p35V_125C.md'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 6.7 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 189.8, 43.3, 624.3, 430.5 | 0.000 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.011 ps | 2.5074, 0.0186 ns: 0.013 ps | 171.7, -81.6, 707.8, 454.9 | 0.013 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 0.758 ps | 2.5074, 0.0186 ns: 0.439 ps | -41.5, 28.9, -265.2, -291.1 | 1.218 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.307 ps | 2.5074, 0.0186 ns: 0.158 ps | -41.5, 157.8, -390.4, -316.1 | 0.307 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 198.9, 52.1, 656.5, 485.8 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -140.5, -34.0, -564.9, -452.3 | 0.000 ps | pass |
