# Extraction of the cells

Written by 'bin/alcorn extraction sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 --corner typ_1p50V_25C' from the netlists of 'bin/alcorn extract CELL --tau "0.01p 0.1p 1p"' (Magic 8.3.629, thresholds as in config/extract.tcl), each of which passed 'bin/alcorn check CELL' (device classes and totals, ports, port reach, stray nodes and, for the RC and reduced netlists, each net's capacitance against the C-only netlist). Nets are those of the LVS netlist; nodes are every node the netlist's elements name. Total capacitance sums every capacitor once. The largest net leaves out VDD and VSS, which carry the grounded capacitors.

| cell | netlist | devices | nets | nodes | resistors | capacitors | total (fF) | largest net (fF) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | c | 34 | 22 | 22 | 0 | 65 | 16.847 | a_324_432# 4.423 |
| sg13g2_dfrbp_1 | rc | 34 | 22 | 130 | 128 | 65 | 16.847 | a_324_432# 4.423 |
| sg13g2_dfrbp_1 | ticer 0.01p | 34 | 22 | 86 | 127 | 138 | 16.847 | a_324_432# 4.423 |
| sg13g2_dfrbp_1 | ticer 0.1p | 34 | 22 | 84 | 130 | 263 | 16.847 | a_324_432# 4.423 |
| sg13g2_dfrbp_1 | ticer 1p | 34 | 22 | 84 | 130 | 263 | 16.847 | a_324_432# 4.423 |
| sg13g2_dfrbp_2 | c | 38 | 22 | 22 | 0 | 64 | 17.952 | a_324_432# 4.564 |
| sg13g2_dfrbp_2 | rc | 38 | 22 | 144 | 145 | 64 | 17.952 | a_324_432# 4.564 |
| sg13g2_dfrbp_2 | ticer 0.01p | 38 | 22 | 91 | 159 | 137 | 17.952 | a_324_432# 4.564 |
| sg13g2_dfrbp_2 | ticer 0.1p | 38 | 22 | 89 | 162 | 262 | 17.952 | a_324_432# 4.564 |
| sg13g2_dfrbp_2 | ticer 1p | 38 | 22 | 89 | 162 | 262 | 17.952 | a_324_432# 4.564 |
| sg13g2_sdfbbp_1 | c | 48 | 34 | 34 | 0 | 101 | 22.026 | a_698_136# 3.622 |
| sg13g2_sdfbbp_1 | rc | 48 | 34 | 233 | 268 | 101 | 22.026 | a_698_136# 3.622 |
| sg13g2_sdfbbp_1 | ticer 0.01p | 48 | 34 | 117 | 195 | 270 | 22.026 | a_698_136# 3.622 |
| sg13g2_sdfbbp_1 | ticer 0.1p | 48 | 34 | 115 | 196 | 342 | 22.026 | a_698_136# 3.622 |
| sg13g2_sdfbbp_1 | ticer 1p | 48 | 34 | 115 | 196 | 342 | 22.026 | a_698_136# 3.622 |
| sg13g2_dlhq_1 | c | 18 | 14 | 14 | 0 | 41 | 9.482 | a_423_370# 2.696 |
| sg13g2_dlhq_1 | rc | 18 | 14 | 100 | 114 | 41 | 9.482 | a_423_370# 2.696 |
| sg13g2_dlhq_1 | ticer 0.01p | 18 | 14 | 48 | 66 | 168 | 9.482 | a_423_370# 2.696 |
| sg13g2_dlhq_1 | ticer 0.1p | 18 | 14 | 48 | 66 | 168 | 9.482 | a_423_370# 2.696 |
| sg13g2_dlhq_1 | ticer 1p | 18 | 14 | 48 | 66 | 168 | 9.482 | a_423_370# 2.696 |
| sg13g2_dllrq_1 | c | 20 | 16 | 16 | 0 | 35 | 7.654 | a_957_428# 2.004 |
| sg13g2_dllrq_1 | rc | 20 | 16 | 87 | 92 | 35 | 7.654 | a_957_428# 2.004 |
| sg13g2_dllrq_1 | ticer 0.01p | 20 | 16 | 52 | 68 | 184 | 7.654 | a_957_428# 2.004 |
| sg13g2_dllrq_1 | ticer 0.1p | 20 | 16 | 52 | 68 | 184 | 7.654 | a_957_428# 2.004 |
| sg13g2_dllrq_1 | ticer 1p | 20 | 16 | 52 | 68 | 184 | 7.654 | a_957_428# 2.004 |
| sg13g2_lgcp_1 | c | 20 | 15 | 15 | 0 | 34 | 7.350 | a_66_116# 2.290 |
| sg13g2_lgcp_1 | rc | 20 | 15 | 83 | 83 | 34 | 7.350 | a_66_116# 2.290 |
| sg13g2_lgcp_1 | ticer 0.01p | 20 | 15 | 50 | 146 | 132 | 7.350 | a_66_116# 2.290 |
| sg13g2_lgcp_1 | ticer 0.1p | 20 | 15 | 50 | 146 | 132 | 7.350 | a_66_116# 2.290 |
| sg13g2_lgcp_1 | ticer 1p | 20 | 15 | 50 | 146 | 132 | 7.350 | a_66_116# 2.290 |

## Playback of sg13g2_dfrbp_1 at typ_1p50V_25C

From 'bin/alcorn playback sg13g2_dfrbp_1 typ_1p50V_25C': 30 ngspice decks, 2.1 core-minutes. Each reduced netlist's delay and transition at the four corner entries of every table, the clear arcs in every side state, against the RC netlist's; the bound is 2 % or 1 ps.

| tau | figures | worst figure | reduced (ns) | RC (ns) | difference | misses |
|---|---|---|---|---|---|---|
| 0.01p | 96 | t_Q_N_rise CLK1_D0 2.5074 0.001 | 0.0256145 | 0.0257061 | -0.09 ps (-0.36 %) | 0 |
| 0.1p | 96 | t_Q_fall - 0.0186 0.3 | 0.656324 | 0.655716 | +0.61 ps (+0.09 %) | 0 |
| 1p | 96 | t_Q_fall - 0.0186 0.3 | 0.656324 | 0.655716 | +0.61 ps (+0.09 %) | 0 |
