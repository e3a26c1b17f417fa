# Timed paths at typ_1p20V_25C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p20V_25C --library liberty/sg13g2_alcorn_typ_1p20V_25C.lib --others liberty/sg13g2_alcorn_typ_1p20V_25C.lib --report reports/paths-typ_1p20V_25C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p20V_25C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.5501 | 0.5419 | +1.51 % | pass |
| CLK rise to lat/D fall | 0.5650 | 0.5645 | +0.10 % | pass |
| CLK rise to ff2/D fall | 0.5289 | 0.5237 | +1.00 % | pass |
| CLK rise to lat/D rise | 0.5584 | 0.5565 | +0.35 % | pass |
| RST fall to ff2/D fall | 0.3885 | 0.3572 | +8.76 % | pass |
| RST fall to lat/D rise | 0.4163 | 0.4005 | +3.95 % | pass |
| CLK rise to Q3 rise | 0.4779 | 0.4775 | +0.09 % | pass |
