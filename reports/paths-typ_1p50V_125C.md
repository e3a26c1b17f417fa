# Timed paths at typ_1p50V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p50V_125C --library liberty/sg13g2_alcorn_typ_1p50V_125C.lib --others liberty/sg13g2_alcorn_typ_1p50V_125C.lib --report reports/paths-typ_1p50V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p50V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.3944 | 0.3871 | +1.87 % | pass |
| CLK rise to lat/D fall | 0.4119 | 0.4094 | +0.62 % | pass |
| CLK rise to ff2/D fall | 0.3839 | 0.3785 | +1.42 % | pass |
| CLK rise to lat/D rise | 0.4075 | 0.4044 | +0.76 % | pass |
| RST fall to ff2/D fall | 0.2905 | 0.2681 | +8.38 % | pass |
| RST fall to lat/D rise | 0.3131 | 0.3024 | +3.54 % | pass |
| CLK rise to Q3 rise | 0.3421 | 0.3410 | +0.31 % | pass |
