# Quiet time of sg13g2_dfrbp_1 at slow_1p08V_125C

Written by 'bin/alcorn settle sg13g2_dfrbp_1 slow_1p08V_125C --jobs 2 --sweep 20e-9 40e-9 80e-9 --report reports/settle-slow_1p08V_125C.md'. At the four corner entries of each constraint table the boundary is bisected to 0.5 ps with 5 ns of quiet time, and trials at the boundary and 5 ps to either side are run again with 10 ns. A table passes when no delay moves by more than 0.05 ps. Where a trial has no output edge, the swing of the output over its window is compared instead. 7.3 core-minutes.

| table | largest-slew entry | flattest entry | boundaries at 5 ns (ps) | largest delay move | verdict |
|---|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns: 0.003 ps | 2.5074, 0.0186 ns: 0.002 ps | 322.7, 41.3, 1036.5, 681.2 | 0.003 ps | pass |
| setup_fall | 2.5074, 2.5074 ns: 0.015 ps | 2.5074, 0.0186 ns: 0.012 ps | 288.5, -184.0, 1079.2, 606.3 | 0.015 ps | pass |
| hold_rise | 2.5074, 2.5074 ns: 2.255 ps | 2.5074, 0.0186 ns: 0.878 ps | -29.2, 104.2, -444.8, -407.5 | 2.543 ps | FAIL |
| hold_fall | 2.5074, 2.5074 ns: 0.696 ps | 2.5074, 0.0186 ns: 0.326 ps | -48.8, 310.4, -527.6, -382.2 | 0.696 ps | FAIL |
| recovery_rise | 2.5074, 2.5074 ns: 0.000 ps | 2.5074, 0.0186 ns: 0.000 ps | 336.0, 54.1, 1043.8, 713.1 | 0.000 ps | pass |
| removal_rise | 2.5074, 2.5074 ns: 0.000 ps | no delay at the boundary | -233.6, -16.1, -899.6, -655.6 | 0.000 ps | pass |

At the largest-slew entry the trials at the same offsets were also run after longer quiet times.

| table | entry | quiet time (ns) | relaxed delay (ps) | delays at -5, 0, +5 ps (ps) |
|---|---|---|---|---|
| setup_rise | 2.5074, 2.5074 ns | 5 | 851.084 | 941.129, 935.955, 931.179 |
| setup_rise | 2.5074, 2.5074 ns | 10 | 851.084 | 941.129, 935.955, 931.175 |
| setup_rise | 2.5074, 2.5074 ns | 20 | 851.084 | 941.129, 935.955, 931.175 |
| setup_rise | 2.5074, 2.5074 ns | 40 | 851.084 | 941.129, 935.955, 931.175 |
| setup_rise | 2.5074, 2.5074 ns | 80 | 851.084 | 941.129, 935.955, 931.177 |
| setup_fall | 2.5074, 2.5074 ns | 5 | 818.215 | 911.987, 899.960, 889.365 |
| setup_fall | 2.5074, 2.5074 ns | 10 | 818.242 | 911.972, 899.944, 889.350 |
| setup_fall | 2.5074, 2.5074 ns | 20 | 818.201 | 911.932, 899.918, 889.315 |
| setup_fall | 2.5074, 2.5074 ns | 40 | 818.212 | 911.840, 899.836, 889.240 |
| setup_fall | 2.5074, 2.5074 ns | 80 | 818.201 | 911.648, 899.659, 889.088 |
| hold_rise | 2.5074, 2.5074 ns | 5 | 818.278 | 901.555, 900.090, 898.800 |
| hold_rise | 2.5074, 2.5074 ns | 10 | 818.172 | 899.300, 897.835, 896.577 |
| hold_rise | 2.5074, 2.5074 ns | 20 | 818.017 | 896.304, 894.899, 893.631 |
| hold_rise | 2.5074, 2.5074 ns | 40 | 817.843 | 892.768, 891.398, 890.160 |
| hold_rise | 2.5074, 2.5074 ns | 80 | 817.629 | 888.945, 887.627, 886.412 |
| hold_fall | 2.5074, 2.5074 ns | 5 | 851.151 | 940.566, 936.217, 932.218 |
| hold_fall | 2.5074, 2.5074 ns | 10 | 851.227 | 939.870, 935.572, 931.615 |
| hold_fall | 2.5074, 2.5074 ns | 20 | 851.323 | 939.106, 934.861, 930.950 |
| hold_fall | 2.5074, 2.5074 ns | 40 | 851.387 | 938.344, 934.152, 930.290 |
| hold_fall | 2.5074, 2.5074 ns | 80 | 851.411 | 937.653, 933.497, 929.679 |
| recovery_rise | 2.5074, 2.5074 ns | 5 | 851.114 | 942.314, 936.173, 930.541 |
| recovery_rise | 2.5074, 2.5074 ns | 10 | 851.114 | 942.314, 936.173, 930.541 |
| recovery_rise | 2.5074, 2.5074 ns | 20 | 851.114 | 942.314, 936.173, 930.541 |
| recovery_rise | 2.5074, 2.5074 ns | 40 | 851.114 | 942.314, 936.173, 930.541 |
| recovery_rise | 2.5074, 2.5074 ns | 80 | 851.114 | 942.314, 936.173, 930.541 |
| removal_rise | 2.5074, 2.5074 ns | 5 | no edge | 1200.998, no edge, no edge |
| removal_rise | 2.5074, 2.5074 ns | 10 | no edge | 1200.998, no edge, no edge |
| removal_rise | 2.5074, 2.5074 ns | 20 | no edge | 1200.998, no edge, no edge |
| removal_rise | 2.5074, 2.5074 ns | 40 | no edge | 1200.998, no edge, no edge |
| removal_rise | 2.5074, 2.5074 ns | 80 | no edge | 1200.998, no edge, no edge |
