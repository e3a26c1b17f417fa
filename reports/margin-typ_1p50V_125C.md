# Constraints of sg13g2_dfrbp_1 at typ_1p50V_125C at unseen slew pairs

Written by 'bin/alcorn constraints sg13g2_dfrbp_1 typ_1p50V_125C --jobs 6 --pairs 36 --bisect all --report reports/margin-typ_1p50V_125C.md' from sg13g2_alcorn_typ_1p50V_125C.lib. At each seeded off-grid pair (constrained slew, clock slew) the value that OpenSTA reads is checked by two ngspice trials 5 ps to either side of it, after the pair's own relaxed trial. A table passes when every pair passes. Every pair is bisected to 0.5 ps, and the largest of these errors is given.

| table | pairs | within 5 ps | bisected pair | model (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| setup_rise | 36 | 36 | 1.41381, 0.283603 ns | 0.3075 | 0.3095 | -2.0 ps | pass |
| setup_fall | 36 | 36 | 0.446474, 0.0445845 ns | 0.2285 | 0.2310 | -2.5 ps | pass |
| hold_rise | 36 | 36 | 0.890921, 0.883888 ns | -0.1391 | -0.1426 | +3.5 ps | pass |
| hold_fall | 36 | 36 | 0.489548, 0.118834 ns | -0.1214 | -0.1239 | +2.5 ps | pass |
| recovery_rise | 36 | 36 | 0.0811518, 0.059086 ns | 0.1416 | 0.1396 | +2.0 ps | pass |
| removal_rise | 36 | 36 | 0.0479572, 0.249368 ns | -0.0834 | -0.0819 | -1.5 ps | pass |
