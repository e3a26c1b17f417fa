# Timed paths at fast_1p65V_m40C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 fast_1p65V_m40C --library liberty/sg13g2_alcorn_fast_1p65V_m40C.lib --others liberty/sg13g2_alcorn_fast_1p65V_m40C.lib --report reports/paths-fast_1p65V_m40C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_fast_1p65V_m40C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.2527 | 0.2534 | -0.26 % | pass |
| CLK rise to lat/D fall | 0.2679 | 0.2678 | +0.03 % | pass |
| CLK rise to ff2/D fall | 0.2477 | 0.2481 | -0.14 % | pass |
| CLK rise to lat/D rise | 0.2662 | 0.2660 | +0.09 % | pass |
| RST fall to ff2/D fall | 0.1918 | 0.1800 | +6.59 % | pass |
| RST fall to lat/D rise | 0.2095 | 0.2031 | +3.13 % | pass |
| CLK rise to Q3 rise | 0.2217 | 0.2220 | -0.16 % | pass |
