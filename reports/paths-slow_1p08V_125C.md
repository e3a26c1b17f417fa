# Timed paths at slow_1p08V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_2 slow_1p08V_125C --library liberty/sg13g2_alcorn_slow_1p08V_125C.lib --others liberty/sg13g2_alcorn_slow_1p08V_125C.lib --report reports/paths-slow_1p08V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_2 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_slow_1p08V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.8754 | 0.8767 | -0.15 % | pass |
| CLK rise to lat/D fall | 0.8315 | 0.8344 | -0.35 % | pass |
| CLK rise to ff2/D fall | 0.8440 | 0.8454 | -0.16 % | pass |
| CLK rise to lat/D rise | 0.8053 | 0.8065 | -0.15 % | pass |
| RST fall to ff2/D fall | 0.6218 | 0.6105 | +1.85 % | pass |
| RST fall to lat/D rise | 0.5888 | 0.5792 | +1.66 % | pass |
| CLK rise to Q3 rise | 0.7503 | 0.7513 | -0.13 % | pass |
