# Timed paths at slow_1p35V_125C

Written by 'bin/alcorn paths sg13g2_dfrbp_1 slow_1p35V_125C --library liberty/sg13g2_alcorn_slow_1p35V_125C.lib --others liberty/sg13g2_alcorn_slow_1p35V_125C.lib --report reports/paths-slow_1p35V_125C.md'. A clock gate (sg13g2_lgcp_1) whose gated clock drives two sg13g2_dfrbp_1 and a latch (sg13g2_dlhq_1), with star wires from one SPEF, is timed by OpenSTA on sg13g2_alcorn_slow_1p35V_125C.lib and simulated whole in ngspice on the extracted cells. A path passes within 10 %. OpenSTA read the SPEF with no error or warning, wrote block.sdf, and read it back on its own with none.

| path | OpenSTA (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|
| CLK rise to ff2/D rise | 0.5522 | 0.5425 | +1.78 % | pass |
| CLK rise to lat/D fall | 0.5752 | 0.5722 | +0.52 % | pass |
| CLK rise to ff2/D fall | 0.5376 | 0.5305 | +1.34 % | pass |
| CLK rise to lat/D rise | 0.5654 | 0.5612 | +0.75 % | pass |
| RST fall to ff2/D fall | 0.3997 | 0.3671 | +8.89 % | pass |
| RST fall to lat/D rise | 0.4260 | 0.4092 | +4.10 % | pass |
| CLK rise to Q3 rise | 0.4819 | 0.4800 | +0.40 % | pass |
