# Timed paths at slow_1p08V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 slow_1p08V_125C --library liberty/sg13g2_alcorn_slow_1p08V_125C.lib --others liberty/sg13g2_alcorn_slow_1p08V_125C.lib --report reports/paths-slow_1p08V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_slow_1p08V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.8537 | 0.8434 | +1.22 % | pass |
| CLK rise to lat/D fall | 0.8794 | 0.8807 | -0.15 % | pass |
| CLK rise to ff2/D fall | 0.8325 | 0.8261 | +0.77 % | pass |
| CLK rise to lat/D rise | 0.8704 | 0.8699 | +0.06 % | pass |
| RST fall to ff2/D fall | 0.6048 | 0.5627 | +7.48 % | pass |
| RST fall to lat/D rise | 0.6398 | 0.6241 | +2.50 % | pass |
| CLK rise to Q3 rise | 0.7467 | 0.7482 | -0.20 % | pass |
