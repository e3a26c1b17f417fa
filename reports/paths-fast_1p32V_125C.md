# Timed paths at fast_1p32V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 fast_1p32V_125C --library liberty/sg13g2_alcorn_fast_1p32V_125C.lib --others liberty/sg13g2_alcorn_fast_1p32V_125C.lib --report reports/paths-fast_1p32V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_fast_1p32V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.3877 | 0.3811 | +1.74 % | pass |
| CLK rise to lat/D fall | 0.4069 | 0.4049 | +0.51 % | pass |
| CLK rise to ff2/D fall | 0.3843 | 0.3789 | +1.45 % | pass |
| CLK rise to lat/D rise | 0.4049 | 0.4023 | +0.66 % | pass |
| RST fall to ff2/D fall | 0.2877 | 0.2719 | +5.83 % | pass |
| RST fall to lat/D rise | 0.3102 | 0.3050 | +1.71 % | pass |
| CLK rise to Q3 rise | 0.3370 | 0.3367 | +0.11 % | pass |
