# Timed paths at typ_1p20V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p20V_125C --library liberty/sg13g2_alcorn_typ_1p20V_125C.lib --others liberty/sg13g2_alcorn_typ_1p20V_125C.lib --report reports/paths-typ_1p20V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p20V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.5557 | 0.5466 | +1.67 % | pass |
| CLK rise to lat/D fall | 0.5771 | 0.5750 | +0.37 % | pass |
| CLK rise to ff2/D fall | 0.5418 | 0.5352 | +1.24 % | pass |
| CLK rise to lat/D rise | 0.5715 | 0.5683 | +0.56 % | pass |
| RST fall to ff2/D fall | 0.3999 | 0.3713 | +7.70 % | pass |
| RST fall to lat/D rise | 0.4278 | 0.4170 | +2.60 % | pass |
| CLK rise to Q3 rise | 0.4839 | 0.4835 | +0.07 % | pass |
