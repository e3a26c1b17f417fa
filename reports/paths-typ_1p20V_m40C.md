# Timed paths at typ_1p20V_m40C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p20V_m40C --library liberty/sg13g2_alcorn_typ_1p20V_m40C.lib --others liberty/sg13g2_alcorn_typ_1p20V_m40C.lib --report reports/paths-typ_1p20V_m40C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p20V_m40C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.5420 | 0.5357 | +1.18 % | pass |
| CLK rise to lat/D fall | 0.5574 | 0.5587 | -0.23 % | pass |
| CLK rise to ff2/D fall | 0.5226 | 0.5189 | +0.71 % | pass |
| CLK rise to lat/D rise | 0.5475 | 0.5474 | +0.03 % | pass |
| RST fall to ff2/D fall | 0.3833 | 0.3539 | +8.31 % | pass |
| RST fall to lat/D rise | 0.4065 | 0.3921 | +3.65 % | pass |
| CLK rise to Q3 rise | 0.4711 | 0.4720 | -0.18 % | pass |
