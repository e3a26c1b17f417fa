# Timed paths at typ_1p50V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p50V_125C'. Three sg13g2_dfrbp_1 with star wires from one SPEF are timed by OpenSTA on sg13g2_alcorn_typ_1p50V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.2236 | 0.2218 | +0.78 % | pass |
| CLK rise to ff3/D fall | 0.2442 | 0.2423 | +0.80 % | pass |
| CLK rise to ff2/D fall | 0.2152 | 0.2138 | +0.63 % | pass |
| CLK rise to ff3/D rise | 0.2396 | 0.2374 | +0.91 % | pass |
| RST fall to ff2/D fall | 0.2891 | 0.2781 | +3.95 % | pass |
| RST fall to ff3/D rise | 0.3124 | 0.3004 | +4.00 % | pass |
