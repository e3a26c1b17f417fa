# Timed paths at slow_1p35V_m40C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 slow_1p35V_m40C --library liberty/sg13g2_alcorn_slow_1p35V_m40C.lib --others liberty/sg13g2_alcorn_slow_1p35V_m40C.lib --report reports/paths-slow_1p35V_m40C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_slow_1p35V_m40C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.5054 | 0.4984 | +1.40 % | pass |
| CLK rise to lat/D fall | 0.5215 | 0.5215 | +0.01 % | pass |
| CLK rise to ff2/D fall | 0.4859 | 0.4817 | +0.87 % | pass |
| CLK rise to lat/D rise | 0.5087 | 0.5072 | +0.30 % | pass |
| RST fall to ff2/D fall | 0.3602 | 0.3291 | +9.45 % | pass |
| RST fall to lat/D rise | 0.3815 | 0.3629 | +5.14 % | pass |
| CLK rise to Q3 rise | 0.4394 | 0.4391 | +0.07 % | pass |
