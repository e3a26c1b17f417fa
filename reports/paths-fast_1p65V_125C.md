# Timed paths at fast_1p65V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 fast_1p65V_125C --library liberty/sg13g2_alcorn_fast_1p65V_125C.lib --others liberty/sg13g2_alcorn_fast_1p65V_125C.lib --report reports/paths-fast_1p65V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_fast_1p65V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.2885 | 0.2873 | +0.42 % | pass |
| CLK rise to lat/D fall | 0.3084 | 0.3067 | +0.55 % | pass |
| CLK rise to ff2/D fall | 0.2875 | 0.2862 | +0.44 % | pass |
| CLK rise to lat/D rise | 0.3069 | 0.3050 | +0.64 % | pass |
| RST fall to ff2/D fall | 0.2201 | 0.2104 | +4.63 % | pass |
| RST fall to lat/D rise | 0.2402 | 0.2359 | +1.82 % | pass |
| CLK rise to Q3 rise | 0.2530 | 0.2526 | +0.17 % | pass |
