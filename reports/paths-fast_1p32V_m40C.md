# Timed paths at fast_1p32V_m40C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 fast_1p32V_m40C --library liberty/sg13g2_alcorn_fast_1p32V_m40C.lib --others liberty/sg13g2_alcorn_fast_1p32V_m40C.lib --report reports/paths-fast_1p32V_m40C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_fast_1p32V_m40C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.3641 | 0.3587 | +1.50 % | pass |
| CLK rise to lat/D fall | 0.3775 | 0.3768 | +0.20 % | pass |
| CLK rise to ff2/D fall | 0.3549 | 0.3507 | +1.20 % | pass |
| CLK rise to lat/D rise | 0.3744 | 0.3726 | +0.49 % | pass |
| RST fall to ff2/D fall | 0.2651 | 0.2465 | +7.57 % | pass |
| RST fall to lat/D rise | 0.2834 | 0.2761 | +2.67 % | pass |
| CLK rise to Q3 rise | 0.3163 | 0.3157 | +0.18 % | pass |
