# Timed paths at fast_1p65V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 fast_1p65V_125C --library liberty/sg13g2_alcorn_fast_1p65V_125C.lib --others liberty/sg13g2_alcorn_fast_1p65V_125C.lib --report reports/paths-fast_1p65V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_fast_1p65V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.2921 | 0.2873 | +1.68 % | pass |
| CLK rise to lat/D fall | 0.3083 | 0.3067 | +0.51 % | pass |
| CLK rise to ff2/D fall | 0.2903 | 0.2862 | +1.41 % | pass |
| CLK rise to lat/D rise | 0.3068 | 0.3050 | +0.60 % | pass |
| RST fall to ff2/D fall | 0.2228 | 0.2104 | +5.89 % | pass |
| RST fall to lat/D rise | 0.2400 | 0.2358 | +1.77 % | pass |
| CLK rise to Q3 rise | 0.2530 | 0.2526 | +0.17 % | pass |
