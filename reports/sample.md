# The CI sample

The sample is sg13g2_dfrbp_1, extracted from the kit GDS with Magic 8.3.629, matched to the kit netlist by netgen, checked, and characterised in ngspice 45 at typ_1p50V_25C and typ_1p50V_125C. Its two libraries are committed in `liberty/sample/` and rebuilt by every CI run, which compares them with the committed ones.

The figures below come from one run of `.ci/run` on a clean clone under `taskset -c 0,1` (commit 96aa94f, 1747 s in all, ending in SIGNOFF PASS and `10 passed, 0 failed`), unless a row names another run.

## Accuracy

| figure | value | made by |
|---|---|---|
| kit median error of delays and slews, typ_1p50V_25C | 6.63 % (at most 10 %) | `signoff run signoff/sample.toml`, reference |
| worst delay or slew error that `signoff` printed | -1.09 % (-0.33 ps), slew of CLK to Q_N rising between grid points at typ_1p50V_25C; 78 of 78 arc items pass | `signoff run signoff/sample.toml`, arcs |
| worst unseen point, 12 tables of 12 points, typ_1p50V_125C | -1.34 % (slew of CLK to Q_N falling) | `bin/alcorn verify`, in `reports/unseen-typ_1p50V_125C.md` |
| timed paths, six paths of three cells with SPEF wires, typ_1p50V_125C | +0.63 % to +4.01 % | `bin/alcorn paths`, in `reports/paths-typ_1p50V_125C.md` |
| hot-corner fault at its item (slew of CLK to Q falling, 485.1 ps, 12.2 fF) | -13.6 % against a bound of 5 % | the `hot_corner` fault of `signoff run` |

The unseen points and timed paths in the two reports were run on the libraries of `make sample` on this machine before that CI run, with the same code and index vectors, and that CI run repeated both with the same figures (+4.01 % against +4.00 % on one path).

## Left out

The sample bisects its setup, hold, recovery and removal tables on the kit's 4 by 4 grid, because the refined constraint vectors (56 to 130 entries a table) cost more than CI's hour on two cores. On that grid the refinement's own bisections at typ_1p50V_25C miss by 10.5 ps (removal) to 21.5 ps (setup of D falling) between grid points, against a bound of 5 ps. So `setup_rising`, `hold_rising`, `recovery_rising` and `removal_rising` are left out of both sample libraries and stand in `signoff/pending` with these errors. The pulse widths are kept.

## Cost

| stage | time on two cores |
|---|---|
| setup, lock gates | 0 s |
| unit tests (tcltest, 482 cases) | 31 s |
| corners, extraction with LVS, netlist check | 2 s |
| characterisation, two corners | 1547 s |
| Liberty | 0 s |
| unseen points, timed paths, mapping | 25 s |
| `signoff run`, both faults included | 142 s |
| all | 1747 s |

The characterisation took 26.3 core-minutes at typ_1p50V_25C and 23.4 at typ_1p50V_125C in the run folders of that CI run. The bisected constraint tables are about 15 and 12 of them, and the pulse widths about 4 each. The pulse widths grow with slew (87 ps to 389 ps for CLK high at typ_1p50V_25C), because a pulse is timed 50 % to 50 % on ramps of the index slew, while the kit's are one figure for every slew. `signoff` lists this as a 266 % median difference of constraints from the kit's, which it does not judge.
