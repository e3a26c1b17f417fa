# The CI sample

The sample is sg13g2_dfrbp_1, extracted from the kit GDS with Magic 8.3.629, matched to the kit netlist by netgen, checked, and characterised in ngspice 45 at typ_1p50V_25C and typ_1p50V_125C. Its two libraries are committed in `liberty/sample/` and rebuilt by every CI run, which compares them with the committed ones. Both carry every table of the cell: delay, slew and energy of the clock and clear arcs, setup and hold of D on both edges, recovery and removal of RESET_B, the pulse widths, capacitance and leakage.

The figures below come from one run of `.ci/run` on a clean clone under `taskset -c 0,1` (commit 2fc7d0d, 2194 s in all, ending in SIGNOFF PASS and `10 passed, 0 failed`), unless a row names another run. The constraint reports were written by `bin/alcorn constraints` from the committed libraries of commit 7982cc4, which that CI run rebuilt equal.

## Accuracy

| figure | value | made by |
|---|---|---|
| kit median error of delays and slews, typ_1p50V_25C | 6.63 % (at most 10 %) | `signoff run signoff/sample.toml`, reference |
| arc items that `signoff` judged, both corners | 90 of 90 pass (delays, slews, constraints, pulse widths, capacitance, leakage, energy); the largest delay or slew error is -1.09 % (-0.33 ps), the slew of CLK to Q_N rising between grid points at typ_1p50V_25C | `signoff run signoff/sample.toml`, arcs |
| constraints at 12 unseen slew pairs a table, typ_1p50V_25C | every pair within 5 ps; bisected errors -0.5 ps to +2.0 ps | `reports/constraints-typ_1p50V_25C.md` |
| constraints at 12 unseen slew pairs a table, typ_1p50V_125C | every pair within 5 ps; bisected errors -0.5 ps to +1.5 ps | `reports/constraints-typ_1p50V_125C.md` |
| constraints at 36 unseen slew pairs a table, every pair bisected | largest error 3.0 ps at typ_1p50V_25C (hold of D falling), 3.5 ps at typ_1p50V_125C (hold of D rising) | `reports/margin-typ_1p50V_25C.md`, `reports/margin-typ_1p50V_125C.md` |
| worst unseen point, 12 tables of 12 points, typ_1p50V_125C | -1.65 % (slew of CLK to Q_N falling), each output loaded alone and the other open | `bin/alcorn verify` on the sample built for the repair of the other output's load, in `reports/unseen-typ_1p50V_125C.md` |
| timed paths, six paths of three cells with SPEF wires, typ_1p50V_125C | +0.63 % to +4.00 % | `bin/alcorn paths`, in `reports/paths-typ_1p50V_125C.md` |
| checks that OpenSTA times on a shift register of four sg13g2_dfrbp_1 | one setup, hold, recovery and removal check on each flip-flop, at both corners | `bin/alcorn mapping` |
| hot-corner fault at its item (slew of CLK to Q falling, 485.1 ps, 12.2 fF) | -13.6 % against a bound of 5 % | the `hot_corner` fault of `signoff run` |
| setup swap fault (rise and fall tables of setup_rising exchanged) | caught by `bin/alcorn constraints` at typ_1p50V_25C | the `setup_swap` fault of `signoff run` |

`signoff` compares constraints and pulse widths with the cell only roughly (it works 5 % past the value and is disturbed 30 % short of it), and notes them as the project's to prove. Our own bound is 5 ps at unseen slew pairs.

## Constraint tables

Each table has its own index vectors at each corner (constrained slew by clock slew). They start from seven points spaced as the square of a uniform step and were refined by `bin/alcorn refine` at each corner against 3.5 ps, the 5 ps bound less a margin of 1.5 ps. The margin covers the 0.5 ps resolution of each grid value and of each probe, and the bend between the probed midpoints. At 36 seeded pairs a table, every one bisected, the largest error is 3.0 ps at typ_1p50V_25C and 3.5 ps at typ_1p50V_125C, against 3.3 ps at the refinement's worst probe of the same two tables, so the bend between the probes adds no more than the resolution.

| table | typ_1p50V_25C | typ_1p50V_125C |
|---|---|---|
| setup_rise (D rising) | 8 by 8 | 8 by 8 |
| setup_fall (D falling) | 8 by 8 | 7 by 8 |
| hold_rise | 10 by 9 | 9 by 8 |
| hold_fall | 8 by 7 | 8 by 7 |
| recovery_rise (RESET_B) | 7 by 7 | 8 by 8 |
| removal_rise (RESET_B) | 7 by 7 | 7 by 7 |
| entries | 372 | 361 |

An entry is found by a secant on the logarithm of the clock-to-Q push-out and confirmed by a passing trial and a failing one 0.5 ps apart. Removal, whose passing trial has no output edge, is bisected. At typ_1p50V_25C the entries are predicted from their finished neighbours, and those along the fast edges of a table often fall back to the bisection; at typ_1p50V_125C the nominal corner's tables steer the prediction and every secant entry took four trials. The kit's 4 by 4 grid of the previous sample took 12 to 16 trials an entry, about 11 s of CPU each.

| table | trials an entry, typ_1p50V_25C | core-minutes | trials an entry, typ_1p50V_125C | core-minutes |
|---|---|---|---|---|
| setup_rise | 4.48 (58 of 64 by the secant) | 2.9 | 4.00 (all 64) | 3.0 |
| setup_fall | 4.55 (58 of 64) | 2.8 | 4.00 (all 56) | 2.5 |
| hold_rise | 4.43 (83 of 90) | 3.7 | 4.00 (all 72) | 2.9 |
| hold_fall | 4.45 (52 of 56) | 2.2 | 4.00 (all 56) | 2.4 |
| recovery_rise | 4.63 (44 of 49) | 2.3 | 4.00 (all 64) | 2.9 |
| removal_rise | 9.31 (bisection) | 4.0 | 9.20 (bisection) | 4.3 |
| six constraint tables | | 17.9 | | 17.9 |

The trial counts leave out the shared relaxed trial of each clock slew and the preparing run of each table, whose core-minutes are in the figures. The other tables of a corner (clock and clear arcs with their side-state probes, pulse widths, passive energy, leakage) took 9.1 and 9.8 core-minutes.

## Cost

| stage | time on two cores |
|---|---|
| setup, lock gates | 0 s |
| unit tests (tcltest, 529 cases) | 39 s |
| corners, extraction with LVS, netlist check | 3 s |
| characterisation, two corners | 1739 s |
| Liberty | 0 s |
| constraints at unseen pairs (both corners), unseen points, timed paths, mapping | 191 s |
| `signoff run`, three faults included | 222 s |
| all | 2194 s |

The characterisation took 27.0 core-minutes at typ_1p50V_25C and 27.7 at typ_1p50V_125C in the run folders of that CI run. The pulse widths grow with slew (on the kit's four constraint slews), because a pulse is timed 50 % to 50 % on ramps of the index slew, while the kit's are one figure for every slew. `signoff` lists this with the constraints as a difference from the kit's tables that it does not judge.

## Two clock histories

Since the repair of the clock histories every constraint and pulse-width entry of the sample is the larger of the clocked history (a CLK cycle whose fall ends exactly 5 ns before the trial) and the rest history (the operating point, the closed latch held at the stored value while it is found). The figures in this section come from the run of `.ci/run` on a clean clone of commit 136bc25 under `taskset -c 0,1` with an empty HOME, while the other six cores built slow_1p08V_125C: 3440 s in all, `12 passed, 0 failed`, SIGNOFF PASS for the sample with its three faults, and the kit median 6.64 % at typ_1p50V_25C. The libraries that a later build made with the rest state held by `.ic` on both nets of each latch loop were equal to these, and are the ones committed.

| stage | time on two cores |
|---|---|
| setup, lock gates | 17 s |
| unit tests (tcltest, 880 cases) | 129 s |
| corners, extraction with LVS, netlist check | 11 s |
| characterisation, two corners sharing the two cores | 2189 s |
| constraints at unseen pairs in both histories, unseen points, timed paths, mapping | 804 s |
| inversion check | 107 s |
| `signoff run`, three faults included | 171 s |
| release libraries (`--only liberty,reference`, mapping) | 11 s |
| all | 3440 s |

The characterisation took 36.5 core-minutes at typ_1p50V_25C and 34.9 at typ_1p50V_125C in that run, against 27.0 and 27.7 with one history. Of the increase, removal takes most (6.3 core-minutes a corner against 4.0 to 4.3), because every removal entry was larger from rest, by up to 8.5 ps, and each such entry steps out from the clocked boundary. The tables where rest was the larger, from the build of this commit:

| table | typ_1p50V_25C | typ_1p50V_125C |
|---|---|---|
| setup_rise | 16 of 64 entries, up to 2.0 ps | 21 of 64, up to 3.0 ps |
| recovery_rise | 7 of 49, up to 1.0 ps | 12 of 64, up to 1.5 ps |
| removal_rise | 49 of 49, up to 8.5 ps | 47 of 49, up to 7.5 ps |
| min_pulse_width CLK high | 5 of 7, up to 1.0 ps | 4 of 7, up to 0.5 ps |
| min_pulse_width CLK low | 4 of 7, up to 0.5 ps | none |
| min_pulse_width RESET_B low | 13 of 13, up to 4.0 ps | 13 of 13, up to 2.0 ps |

The setup of D falling and both holds were never larger from rest at these two corners. The check in both histories found every table of both corners within 5 ps at every pair (`reports/constraints-typ_1p50V_25C.md`, `reports/constraints-typ_1p50V_125C.md`).
