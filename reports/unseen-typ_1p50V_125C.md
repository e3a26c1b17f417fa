# Unseen points of sg13g2_dfrbp_1 at typ_1p50V_125C

Written by 'bin/alcorn verify sg13g2_dfrbp_1 typ_1p50V_125C' from 12 seeded off-grid points per table, each simulated directly in ngspice and read from sg13g2_alcorn_typ_1p50V_125C.lib by OpenSTA's report_dcalc. A table passes when its worst point is within 5 % or 2 ps.

| table | points | worst point | model (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|
| CLK-Q-fall delay | 12 | 1.59347 ns, 0.00412174 pF | 0.3003 | 0.3019 | -0.52 % | pass |
| CLK-Q-fall slew | 12 | 0.38276 ns, 0.0139742 pF | 0.0451 | 0.0450 | +0.19 % | pass |
| CLK-Q-rise delay | 12 | 1.59347 ns, 0.00412174 pF | 0.3183 | 0.3201 | -0.56 % | pass |
| CLK-Q-rise slew | 12 | 0.772318 ns, 0.00416662 pF | 0.0275 | 0.0273 | +0.81 % | pass |
| CLK-Q_N-fall delay | 12 | 1.59347 ns, 0.00412174 pF | 0.2864 | 0.2885 | -0.74 % | pass |
| CLK-Q_N-fall slew | 12 | 1.59347 ns, 0.00412174 pF | 0.0455 | 0.0462 | -1.65 % | pass |
| CLK-Q_N-rise delay | 12 | 0.772318 ns, 0.00416662 pF | 0.2295 | 0.2310 | -0.63 % | pass |
| CLK-Q_N-rise slew | 12 | 0.772318 ns, 0.00416662 pF | 0.0351 | 0.0356 | -1.44 % | pass |
| RESET_B-Q-fall delay | 12 | 0.772318 ns, 0.00416662 pF | 0.4060 | 0.4077 | -0.42 % | pass |
| RESET_B-Q-fall slew | 12 | 2.20116 ns, 0.00942461 pF | 0.0348 | 0.0347 | +0.32 % | pass |
| RESET_B-Q_N-rise delay | 12 | 0.772318 ns, 0.00416662 pF | 0.3790 | 0.3810 | -0.52 % | pass |
| RESET_B-Q_N-rise slew | 12 | 1.59347 ns, 0.00412174 pF | 0.0384 | 0.0389 | -1.28 % | pass |
