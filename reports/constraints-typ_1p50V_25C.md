# Constraints of sg13g2_dfrbp_1 at typ_1p50V_25C at unseen slew pairs

Written by 'bin/alcorn constraints sg13g2_dfrbp_1 typ_1p50V_25C' from sg13g2_alcorn_typ_1p50V_25C.lib. Every trial is a transient of its own from time zero with no saved state, in every history of the library: clocked, where a cycle of the cell's own clock or enable stores the value and its last edge ends exactly 5 ns before the first trial ramp, and rest, from the operating point with every input at its level before the trial and the closed latches held at the stored value (.ic) while it is found. The recovery and removal tables of a flip-flop's clear and preset also run the asserted history, from the operating point with the clock low and D at the other value and stored, where the clear or preset is asserted and its edge ends exactly 5 ns before the first trial ramp, with no clock edge between. At each seeded off-grid pair (constrained slew, clock slew) of a constraint table, and at seeded slews of a pulse-width table (four at least, one in every interval), the value that OpenSTA reads is checked by two trials 5 ps to either side of it, after the point's own relaxed trial. The passing trial must pass in every history and in every view or side state of the table, and the failing trial must fail in at least one, each with its own relaxed trial. The bisected boundary is the largest over them, and the largest of each history is given beside it. OpenSTA checks pulse widths on clock pins only, so each pulsed pin, an asynchronous one too, is given a clock of its own for that reading. A table passes when every point passes. The first pair of each table is bisected to 1 ps for its figure, and so is the first missed pair on each side of the model (the passing side where the passing trial failed, the failing side where the failing trial passed). Other misses are listed with the outcomes of their passing and failing trials. The largest error of the bisections is given.

| table | points | within 5 ps | missed, not bisected | bisected point | model (ns) | ngspice (ns) | clocked, rest, asserted (ns) | error | verdict |
|---|---|---|---|---|---|---|---|---|---|
| setup_rise | 12 | 12 | none | 0.0338753, 0.0434123 ns | 0.1177 | 0.1157 | 0.1157, 0.1142 | +2.0 ps | pass |
| setup_fall | 12 | 12 | none | 0.0631699, 2.4282 ns | -0.0422 | -0.0427 | -0.0427, -0.0432 | +0.5 ps | pass |
| hold_rise | 12 | 12 | none | 0.0620038, 0.397872 ns | -0.0299 | -0.0299 | -0.0299, -0.0359 | +0.0 ps | pass |
| hold_fall | 12 | 12 | none | 0.03884, 0.0315733 ns | -0.0354 | -0.0344 | -0.0344, -0.0354 | -1.0 ps | pass |
| recovery_rise | 12 | 12 | none | 0.040752, 0.374761 ns | 0.0821 | 0.0811 | 0.0811, 0.0811, 0.0801 | +1.0 ps | pass |
| removal_rise | 12 | 12 | none | 0.042664, 1.29493 ns | -0.0400 | -0.0395 | -0.0425, -0.0410, -0.0395 | -0.5 ps | pass |
| min_pulse_width CLK_high | 6 | 6 | none | 0.0505046 ns | 0.0952 | 0.0922 | 0.0922, 0.0922 | +3.0 ps | pass |
| min_pulse_width CLK_low | 6 | 6 | none | 0.0327445 ns | 0.1253 | 0.1243 | 0.1243, 0.1243 | +1.0 ps | pass |
| min_pulse_width RESET_B_low | 6 | 6 | none | 0.0702885 ns | 0.1285 | 0.1285 | 0.1275, 0.1285 | +0.0 ps | pass |
