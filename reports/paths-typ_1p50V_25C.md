# Timed paths at typ_1p50V_25C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p50V_25C --library liberty/sg13g2_alcorn_typ_1p50V_25C.lib --others liberty/sg13g2_alcorn_typ_1p50V_25C.lib --report reports/paths-typ_1p50V_25C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p50V_25C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.3712 | 0.3646 | +1.82 % | pass |
| CLK rise to lat/D fall | 0.3844 | 0.3825 | +0.50 % | pass |
| CLK rise to ff2/D fall | 0.3567 | 0.3520 | +1.32 % | pass |
| CLK rise to lat/D rise | 0.3800 | 0.3772 | +0.73 % | pass |
| RST fall to ff2/D fall | 0.2700 | 0.2463 | +9.65 % | pass |
| RST fall to lat/D rise | 0.2924 | 0.2785 | +4.99 % | pass |
| CLK rise to Q3 rise | 0.3216 | 0.3201 | +0.44 % | pass |
