# Timed paths at typ_1p50V_25C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 typ_1p50V_25C'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_typ_1p50V_25C.lib and others.lib (the clock gate and the latch taken from sg13g2_alcorn_typ_1p50V_25C.lib under a library name of their own) and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.3658 | 0.3646 | +0.33 % | pass |
| CLK rise to lat/D fall | 0.3845 | 0.3825 | +0.52 % | pass |
| CLK rise to ff2/D fall | 0.3538 | 0.3520 | +0.51 % | pass |
| CLK rise to lat/D rise | 0.3800 | 0.3772 | +0.74 % | pass |
| RST fall to ff2/D fall | 0.2673 | 0.2463 | +8.53 % | pass |
| RST fall to lat/D rise | 0.2924 | 0.2785 | +4.99 % | pass |
| CLK rise to Q3 rise | 0.3216 | 0.3201 | +0.44 % | pass |
