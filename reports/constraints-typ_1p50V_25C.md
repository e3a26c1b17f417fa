# Constraints of sg13g2_dfrbp_1 at typ_1p50V_25C at unseen slew pairs

Written by 'bin/alcorn constraints sg13g2_dfrbp_1 typ_1p50V_25C --jobs 6 --report reports/constraints-typ_1p50V_25C.md' from sg13g2_alcorn_typ_1p50V_25C.lib. At each seeded off-grid pair (constrained slew, clock slew) the value that OpenSTA reads is checked by two ngspice trials 5 ps to either side of it, after the pair's own relaxed trial. A table passes when every pair passes. The first pair of each table, and every pair that misses, is bisected to 0.5 ps, and the largest of these errors is given.

| table | pairs | within 5 ps | bisected pair | model (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| setup_rise | 12 | 12 | 0.0338753, 0.0434123 ns | 0.1162 | 0.1142 | +2.0 ps | pass |
| setup_fall | 12 | 12 | 0.0631699, 2.4282 ns | -0.0423 | -0.0428 | +0.5 ps | pass |
| hold_rise | 12 | 12 | 0.0620038, 0.397872 ns | -0.0294 | -0.0296 | +0.3 ps | pass |
| hold_fall | 12 | 12 | 0.03884, 0.0315733 ns | -0.0352 | -0.0347 | -0.5 ps | pass |
| recovery_rise | 12 | 12 | 0.040752, 0.374761 ns | 0.0820 | 0.0810 | +1.0 ps | pass |
| removal_rise | 12 | 12 | 0.042664, 1.29493 ns | -0.0415 | -0.0410 | -0.5 ps | pass |
