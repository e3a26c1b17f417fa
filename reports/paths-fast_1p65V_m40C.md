# Timed paths at fast_1p65V_m40C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 fast_1p65V_m40C --library liberty/sg13g2_alcorn_fast_1p65V_m40C.lib --others liberty/sg13g2_alcorn_fast_1p65V_m40C.lib --report reports/paths-fast_1p65V_m40C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_fast_1p65V_m40C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.2563 | 0.2534 | +1.16 % | pass |
| CLK rise to lat/D fall | 0.2678 | 0.2678 | -0.00 % | pass |
| CLK rise to ff2/D fall | 0.2499 | 0.2481 | +0.76 % | pass |
| CLK rise to lat/D rise | 0.2661 | 0.2660 | +0.07 % | pass |
| RST fall to ff2/D fall | 0.1940 | 0.1800 | +7.79 % | pass |
| RST fall to lat/D rise | 0.2094 | 0.2031 | +3.10 % | pass |
| CLK rise to Q3 rise | 0.2217 | 0.2220 | -0.16 % | pass |
