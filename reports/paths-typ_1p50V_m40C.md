# Timed paths at typ_1p50V_m40C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p50V_m40C --library liberty/sg13g2_alcorn_typ_1p50V_m40C.lib --others liberty/sg13g2_alcorn_typ_1p50V_m40C.lib --report reports/paths-typ_1p50V_m40C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p50V_m40C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.3549 | 0.3491 | +1.64 % | pass |
| CLK rise to lat/D fall | 0.3675 | 0.3663 | +0.32 % | pass |
| CLK rise to ff2/D fall | 0.3405 | 0.3367 | +1.15 % | pass |
| CLK rise to lat/D rise | 0.3613 | 0.3592 | +0.60 % | pass |
| RST fall to ff2/D fall | 0.2575 | 0.2350 | +9.57 % | pass |
| RST fall to lat/D rise | 0.2774 | 0.2639 | +5.09 % | pass |
| CLK rise to Q3 rise | 0.3074 | 0.3063 | +0.35 % | pass |
