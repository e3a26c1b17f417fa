# Timed paths at typ_1p50V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p50V_125C --block flops'. Three sg13g2_dfrbp_1 with star wires from one SPEF are timed by OpenSTA on sg13g2_alcorn_typ_1p50V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.2235 | 0.2218 | +0.75 % | pass |
| CLK rise to ff3/D fall | 0.2442 | 0.2423 | +0.76 % | pass |
| CLK rise to ff2/D fall | 0.2151 | 0.2138 | +0.59 % | pass |
| CLK rise to ff3/D rise | 0.2394 | 0.2374 | +0.84 % | pass |
| RST fall to ff2/D fall | 0.2893 | 0.2781 | +4.00 % | pass |
| RST fall to ff3/D rise | 0.3125 | 0.3004 | +4.05 % | pass |
