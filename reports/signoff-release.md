# Sign-off of the release libraries

`signoff run signoff/alcorn.toml` was run whole on the fourteen libraries committed with this report, in the session of issue 42, once `make rebuild` had written again the flip-flops' recovery and removal with the asserted history (`reports/rebuild-asserted.md`), on libraries whose latch constraint tables were written again in the session of issue 36 (`reports/rebuild.md`) and whose output pins of the three flip-flops were written again with the other output open in the session of issue 37: the six shipped corners, the four typical corners that the kit does not ship, and its four slow and fast corners. It ended with SIGNOFF OPEN. Every check passed except `liberty`, whose only failures are cells that stand in `signoff/pending`, so the release is not signed off. The run took about 6.5 minutes on six cores, beside a CI run on the other two (liberty 3 s, reference 6 s, logic 124 s, arcs 258 s). The kit medians below did not change from the run of issue 36 but for the constraints at typ_1p20V_25C (24.5 to 24.3 %), slow_1p08V_125C (25.4 to 25.2 %) and fast_1p32V_m40C (26.5 to 26.6 %).

The input pins and leakage of the libraries come from three builds, all in `reports/release.md`, and the output pins of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 from `make outputs` (`reports/outputs.md`):
- Both clock histories: the four typical corners (typ_1p50V_125C, typ_1p50V_m40C, typ_1p20V_125C, typ_1p20V_m40C), the four slow and fast ones (slow_1p08V_m40C, slow_1p35V_m40C, fast_1p32V_125C, fast_1p65V_125C; `make release-new`), and slow_1p08V_125C.
- The single-history decks: the other five shipped corners. typ_1p50V_25C, typ_1p20V_25C and slow_1p35V_125C come from the build of 94aa660, and fast_1p32V_m40C and fast_1p65V_m40C from a later session. Each stands pending as `flow:cells:CORNER/histories`.
- The constraint tables of the two latches, at every corner and in both histories, with a clocked cycle that writes the stored value: `make rebuild` (`reports/rebuild.md`).
- The recovery and removal tables of the flip-flops' clear and preset, at every corner, in the clocked, rest and asserted histories: `make rebuild` with the three flip-flops (`reports/rebuild-asserted.md`).

The kit ships no cell at the eight corners it lacks, so `reference` has nothing to compare them with. Our own checks against direct SPICE are their proof.

| check | result |
|---|---|
| lock | 3 of 3 |
| liberty | 299 of 302. The 3 failures are `present` items, all pending: sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at slow_1p08V_m40C, left out on their hold tables, and sg13g2_sdfbbp_1 at slow_1p08V_125C |
| reference | 6 of 6 |
| logic | 120 of 120 |
| arcs | 3378 of 3378 |

A first whole run in the same session, before the leakage hold was lengthened from 2 us to 2 ms, failed `arcs` on four leakage states at the cold slow corners. Our leakage there read 36 % to 119 % above `signoff`'s operating point:
- sg13g2_dfrbp_1 at slow_1p35V_m40C, 123.8 pW against 91.06 pW;
- sg13g2_sdfbbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1 at slow_1p08V_m40C.

The leakage of the four new corners was measured again with the 2 ms hold, and these libraries carry it. The other ten libraries keep their leakage from 2 us; `arcs` passes on it.

The kit median of our delays and slews against the kit's tables, the figure that `signoff` gates at 10 %, and of the constraints, which it reports only. The column before gives the median of the libraries whose output tables were taken with Q_N loaded like Q (issue 15's run). In this run sg13g2_dfrbp_2 is furthest from the kit, at 11.0 % to 12.0 % of its own entries.

| corner | cells | delays and slews, before | delays and slews | constraints |
|---|---|---|---|---|
| typ_1p20V_25C | 6 | 6.82 % | 7.12 % | 24.3 % |
| typ_1p50V_25C | 6 | 7.71 % | 7.96 % | 28.2 % |
| slow_1p08V_125C | 5 | 6.61 % | 6.92 % | 25.2 % |
| slow_1p35V_125C | 6 | 6.95 % | 7.22 % | 26.1 % |
| fast_1p32V_m40C | 6 | 7.67 % | 7.94 % | 26.6 % |
| fast_1p65V_m40C | 6 | 7.59 % | 7.89 % | 27.8 % |

The six cells are sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_lgcp_1. The four slow and fast corners leave out these (errors in both histories in `signoff/pending`):
- slow_1p08V_m40C: both flip-flops whole, on their hold tables (+6.0 and +8.0 ps). Of sg13g2_sdfbbp_1, it leaves out the setups of D and SCD falling (+5.0 ps), the setup of SCE rising (+20.0 ps) and the two non-sequential tables (+7.0 and +6.0 ps).
- slow_1p35V_m40C: the setup of SCE rising (+9.0 ps) and the hold of SCE falling (+8.0 ps) of sg13g2_sdfbbp_1.
- fast_1p32V_125C and fast_1p65V_125C: the setup of SCE rising of sg13g2_sdfbbp_1 (+5.0 ps).

At slow_1p08V_125C sg13g2_sdfbbp_1 is left out whole, because its removal of RESET_B misses.

`signoff` also noted:
- the arcs that the libraries leave out;
- that it simulates no non-sequential entry;
- that no allowed input sequence shows it the high CLK pulse of sg13g2_lgcp_1;
- that it compares constraints, pulse widths, capacitance, leakage and energy only roughly.

Our own check of those tables is in `reports/release.md`. It is a second simulation in both histories at the nine corners of both histories, and from rest with 10 ns of quiet time at the other five. The timed paths of each corner are in `reports/paths-CORNER.md`; slow_1p08V_m40C has none, since neither flip-flop of the block is in its library.
