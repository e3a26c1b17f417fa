# Constraints of sg13g2_dfrbp_1 at typ_1p50V_25C at unseen slew pairs

Written by 'bin/alcorn constraints sg13g2_dfrbp_1 typ_1p50V_25C --jobs 6 --pairs 36 --bisect all --report reports/margin-typ_1p50V_25C.md' from sg13g2_alcorn_typ_1p50V_25C.lib. At each seeded off-grid pair (constrained slew, clock slew) the value that OpenSTA reads is checked by two ngspice trials 5 ps to either side of it, after the pair's own relaxed trial. A table passes when every pair passes. Every pair is bisected to 0.5 ps, and the largest of these errors is given.

| table | pairs | within 5 ps | bisected pair | model (ns) | ngspice (ns) | error | verdict |
|---|---|---|---|---|---|---|---|
| setup_rise | 36 | 36 | 0.232058, 0.205563 ns | 0.1435 | 0.1460 | -2.5 ps | pass |
| setup_fall | 36 | 36 | 0.0784103, 0.493038 ns | 0.0536 | 0.0514 | +2.3 ps | pass |
| hold_rise | 36 | 36 | 1.36246, 1.53755 ns | -0.1649 | -0.1669 | +2.0 ps | pass |
| hold_fall | 36 | 36 | 2.18887, 0.170065 ns | -0.2906 | -0.2936 | +3.0 ps | pass |
| recovery_rise | 36 | 36 | 1.2733, 0.137285 ns | 0.3172 | 0.3152 | +2.0 ps | pass |
| removal_rise | 36 | 36 | 0.446599, 0.60034 ns | -0.1393 | -0.1408 | +1.5 ps | pass |
