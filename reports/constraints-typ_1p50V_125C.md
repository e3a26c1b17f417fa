# Constraints of sg13g2_dfrbp_1 at typ_1p50V_125C at unseen slew pairs

Written by 'bin/alcorn constraints sg13g2_dfrbp_1 typ_1p50V_125C --jobs 6 --report reports/constraints-typ_1p50V_125C.md' from sg13g2_alcorn_typ_1p50V_125C.lib. At each seeded off-grid pair (constrained slew, clock slew) the value that OpenSTA reads is checked by two ngspice trials 5 ps to either side of it, after the pair's own relaxed trial. A table passes when every pair passes. The first pair of each table, and every pair that misses, is bisected to 0.5 ps, and the largest of these errors is given.

| table | pairs | within 5 ps | bisected pair | model (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| setup_rise | 12 | 12 | 0.0262377, 0.0434123 ns | 0.1280 | 0.1265 | +1.5 ps | pass |
| setup_fall | 12 | 12 | 0.0631699, 2.4282 ns | -0.0233 | -0.0241 | +0.7 ps | pass |
| hold_rise | 12 | 12 | 0.0371604, 0.404473 ns | -0.0297 | -0.0297 | +0.0 ps | pass |
| hold_fall | 12 | 12 | 0.03884, 0.0315733 ns | -0.0369 | -0.0364 | -0.5 ps | pass |
| recovery_rise | 12 | 12 | 0.0295227, 0.202468 ns | 0.1060 | 0.1057 | +0.3 ps | pass |
| removal_rise | 12 | 12 | 0.042664, 1.29493 ns | -0.0588 | -0.0583 | -0.5 ps | pass |
