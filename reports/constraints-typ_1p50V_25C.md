# Constraints of sg13g2_dfrbp_1 at typ_1p50V_25C at unseen slew pairs

Written by 'bin/alcorn constraints sg13g2_dfrbp_1 typ_1p50V_25C' from sg13g2_alcorn_typ_1p50V_25C.lib. At each seeded off-grid pair (constrained slew, clock slew) the value that OpenSTA reads is checked by two ngspice trials 5 ps to either side of it, after the pair's own relaxed trial. A table passes when every pair passes. The first pair of each table, and every pair that misses, is bisected to 0.5 ps, and the largest of these errors is given.

| table | pairs | within 5 ps | bisected pair | model (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| setup_rise | 12 | 12 | 0.0338753, 0.0434123 ns | 0.1163 | 0.1143 | +2.0 ps | pass |
| setup_fall | 12 | 12 | 0.0631699, 2.4282 ns | -0.0422 | -0.0427 | +0.5 ps | pass |
| hold_rise | 12 | 12 | 0.0620038, 0.397872 ns | -0.0294 | -0.0294 | +0.0 ps | pass |
| hold_fall | 12 | 12 | 0.03884, 0.0315733 ns | -0.0353 | -0.0343 | -1.0 ps | pass |
| recovery_rise | 12 | 12 | 0.040752, 0.374761 ns | 0.0819 | 0.0809 | +1.0 ps | pass |
| removal_rise | 12 | 12 | 0.042664, 1.29493 ns | -0.0415 | -0.0410 | -0.5 ps | pass |
