# Chains: the stage that errs

`jaggedpin chains-report`, run 2026-12-18 on /work/b55 (make merge (rc) of issue55 9789eaf, 2026-12-18): OpenSTA on the written rc library jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.lib against whole-path ngspice on the rc netlists, every committed chain list (chains: tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json (seed 7, 4 chains); chains_seed54: tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json (seed 54, 24 chains); chains_seed55: tests/cases/chains_seed55_sky130_fd_sc_hd__tt_025C_1v80.json (seed 55, 16 chains)), both launched edges. A score and a diagnosis, not a gate (the gate is in tests/test_release.py).

Groups: **written**, chains whose every cell the written library holds, timed on it; **put back**, chains with a model GAPS.md leaves out of the written library (chains chains 1, 2, 3 need a2111oi_0, dfxtp_2; chains_seed54 chains 0, 1, 4, 6, 7, 8, 9, 10, 11, 12, 13, 14, 16, 17, 18, 19, 20, 22, 23 need a2111oi_0), timed on a trial library of the written models with those put back beside them (as `jaggedpin check` times a left-out flop); their figures are not the written library's.

Path error, OpenSTA over ngspice: written 44 (chain, edge) pairs, worst -7.06%, median |error| 3.59%, mean -2.56%; with put back, 88 pairs, worst -10.33%, median |error| 3.04%.

Stage error: OpenSTA's increment at the stage's output less ngspice's delay between the 50% crossings of the stage's input and output nets in the same whole-path run. Every stage of every chain and edge: chains.csv (worst_of_path marks each path's stage of largest |error|). Our table read at OpenSTA's input slew and the net's Liberty load gives OpenSTA's increment within 0.001 ps on every stage (chains.csv, table_at_sta_ps): the loads and arcs below are the ones OpenSTA used.

## Per chain

- chains chain 0 (written, 7 stages): rise -1.68%, fall -0.78%; worst stage rise u2 mux2i_1.A1 -22.1 ps of ngspice's 304.7 ps
- chains chain 1 (put back, 8 stages): rise -2.20%, fall -1.23%; worst stage rise u1 clkinvlp_4.A -21.3 ps of ngspice's 176.7 ps
- chains chain 2 (put back, 8 stages): rise -2.19%, fall +0.50%; worst stage fall u4 a2111oi_0.B1 +17.9 ps of ngspice's 55.0 ps
- chains chain 3 (put back, 8 stages): rise -1.82%, fall -0.47%; worst stage rise u5 xnor2_1.B -12.8 ps of ngspice's 239.3 ps
- chains_seed54 chain 2 (written, 7 stages): rise -5.55%, fall -6.36%; worst stage fall u5 mux2i_1.A1 -126.2 ps of ngspice's 791.4 ps
- chains_seed54 chain 3 (written, 5 stages): rise -5.57%, fall -2.70%; worst stage fall u2 nand2_8.B -30.6 ps of ngspice's 202.9 ps
- chains_seed54 chain 5 (written, 5 stages): rise -2.27%, fall -2.81%; worst stage fall u3 and2_2.B -14.2 ps of ngspice's 193.6 ps
- chains_seed54 chain 15 (written, 7 stages): rise -0.85%, fall -2.54%; worst stage rise u6 mux2i_1.A1 +15.4 ps of ngspice's 53.7 ps
- chains_seed54 chain 21 (written, 6 stages): rise +1.95%, fall -4.57%; worst stage fall u1 and2_2.B -33.2 ps of ngspice's 232.8 ps
- chains_seed54 chain 0 (put back, 6 stages): rise +0.66%, fall -2.78%; worst stage rise u5 and2_2.A -13.1 ps of ngspice's 226.7 ps
- chains_seed54 chain 1 (put back, 7 stages): rise -4.38%, fall -2.80%; worst stage rise u1 clkinv_4.A -15.5 ps of ngspice's 117.5 ps
- chains_seed54 chain 4 (put back, 7 stages): rise -0.60%, fall -7.47%; worst stage fall u3 a2111oi_0.D1 -137.0 ps of ngspice's 1186.3 ps
- chains_seed54 chain 6 (put back, 7 stages): rise +0.85%, fall -2.08%; worst stage fall u0 a2111oi_0.A1 -23.8 ps of ngspice's 1071.7 ps
- chains_seed54 chain 7 (put back, 7 stages): rise -2.21%, fall +2.67%; worst stage fall u5 nor3_2.C +24.1 ps of ngspice's 75.1 ps
- chains_seed54 chain 8 (put back, 6 stages): rise -2.47%, fall -1.66%; worst stage rise u2 buf_6.A -26.3 ps of ngspice's 165.5 ps
- chains_seed54 chain 9 (put back, 5 stages): rise +3.10%, fall -4.47%; worst stage fall u0 a2111oi_0.B1 -60.9 ps of ngspice's 855.3 ps
- chains_seed54 chain 10 (put back, 5 stages): rise +0.15%, fall -4.19%; worst stage fall u2 mux2i_1.S -31.5 ps of ngspice's 344.4 ps
- chains_seed54 chain 11 (put back, 5 stages): rise -4.18%, fall -5.38%; worst stage fall u0 xnor2_1.B -60.1 ps of ngspice's 546.7 ps
- chains_seed54 chain 12 (put back, 7 stages): rise -0.49%, fall -10.33%; worst stage fall u0 a2111oi_0.D1 -237.1 ps of ngspice's 1368.8 ps
- chains_seed54 chain 13 (put back, 8 stages): rise -6.48%, fall -7.49%; worst stage rise u6 mux2i_1.S -74.3 ps of ngspice's 496.3 ps
- chains_seed54 chain 14 (put back, 6 stages): rise -6.41%, fall -7.94%; worst stage rise u1 a2111oi_0.C1 -195.2 ps of ngspice's 1295.7 ps
- chains_seed54 chain 16 (put back, 8 stages): rise -3.94%, fall -3.62%; worst stage fall u6 and2_2.A -15.0 ps of ngspice's 246.6 ps
- chains_seed54 chain 17 (put back, 7 stages): rise -1.70%, fall -4.97%; worst stage fall u2 a2111oi_0.D1 -121.0 ps of ngspice's 744.5 ps
- chains_seed54 chain 18 (put back, 7 stages): rise -4.69%, fall -0.71%; worst stage rise u5 clkinvlp_4.A -23.7 ps of ngspice's 187.0 ps
- chains_seed54 chain 19 (put back, 5 stages): rise -2.91%, fall -0.43%; worst stage rise u3 mux2i_1.S -34.1 ps of ngspice's 579.7 ps
- chains_seed54 chain 20 (put back, 8 stages): rise +0.71%, fall +0.31%; worst stage rise u4 a2111oi_0.C1 +35.3 ps of ngspice's 385.0 ps
- chains_seed54 chain 22 (put back, 7 stages): rise -2.99%, fall -4.03%; worst stage fall u4 a2111oi_0.A1 -65.3 ps of ngspice's 740.1 ps
- chains_seed54 chain 23 (put back, 6 stages): rise -1.87%, fall -8.98%; worst stage fall u2 mux2i_1.A0 -94.2 ps of ngspice's 683.1 ps
- chains_seed55 chain 0 (written, 5 stages): rise +4.66%, fall -3.45%; worst stage rise u2 clkinvlp_4.A +57.3 ps of ngspice's 231.2 ps
- chains_seed55 chain 1 (written, 8 stages): rise -4.21%, fall -0.87%; worst stage rise u1 and2_2.B -63.1 ps of ngspice's 386.0 ps
- chains_seed55 chain 2 (written, 6 stages): rise -2.94%, fall -4.24%; worst stage fall u4 and2_1.A -50.5 ps of ngspice's 411.2 ps
- chains_seed55 chain 3 (written, 5 stages): rise +3.38%, fall -5.52%; worst stage fall u2 mux2i_1.A0 -64.9 ps of ngspice's 752.8 ps
- chains_seed55 chain 4 (written, 5 stages): rise -1.21%, fall -5.07%; worst stage fall u4 nor3_2.A -38.3 ps of ngspice's 499.1 ps
- chains_seed55 chain 5 (written, 5 stages): rise +0.30%, fall -5.42%; worst stage fall u0 xnor2_1.B -57.4 ps of ngspice's 517.6 ps
- chains_seed55 chain 6 (written, 6 stages): rise -3.90%, fall -5.98%; worst stage fall u4 nor3_2.C -50.3 ps of ngspice's 514.5 ps
- chains_seed55 chain 7 (written, 8 stages): rise +0.03%, fall -3.73%; worst stage fall u1 and2_1.A -23.0 ps of ngspice's 310.6 ps
- chains_seed55 chain 8 (written, 5 stages): rise -4.07%, fall +3.19%; worst stage fall u0 xnor2_1.A +34.1 ps of ngspice's 250.9 ps
- chains_seed55 chain 9 (written, 8 stages): rise -3.28%, fall -6.91%; worst stage fall u3 nor3_2.B -63.4 ps of ngspice's 664.3 ps
- chains_seed55 chain 10 (written, 6 stages): rise +0.94%, fall -5.80%; worst stage rise u3 buf_6.A +20.2 ps of ngspice's 128.7 ps
- chains_seed55 chain 11 (written, 7 stages): rise -4.83%, fall -4.02%; worst stage fall u5 buf_6.A -44.6 ps of ngspice's 237.6 ps
- chains_seed55 chain 12 (written, 5 stages): rise -3.86%, fall +4.01%; worst stage fall u1 mux2i_1.A0 +31.4 ps of ngspice's 211.6 ps
- chains_seed55 chain 13 (written, 8 stages): rise -2.48%, fall -2.05%; worst stage rise u2 and2_2.A -13.5 ps of ngspice's 146.2 ps
- chains_seed55 chain 14 (written, 5 stages): rise -0.32%, fall -0.27%; worst stage rise u3 buf_6.A -20.5 ps of ngspice's 191.8 ps
- chains_seed55 chain 15 (written, 5 stages): rise -7.06%, fall -4.03%; worst stage rise u4 nor3_2.A -37.2 ps of ngspice's 471.8 ps

## The worst stage of each chain and edge

Input slew: the Liberty transition at the stage's path pin, OpenSTA's (its path report) and ngspice's (measured in the chain run). Load: the Liberty pin capacitances on the stage's output net for its edge (rise_capacitance for a rising net). Receivers: the next stage's path pin (path), then the side loads.

| list | group | chain | edge | path err % | stage | driver | out | slew OpenSTA ps | slew ngspice ps | load fF | receivers | ngspice ps | OpenSTA ps | error ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chains | written | 0 | rise | -1.68 | 2 | mux2i_1.A1 | rise | 44.6 | 49.2 | 14.9 | clkinvlp_4.A (path); mux2i_1.S | 304.7 | 282.6 | -22.1 |
| chains | written | 0 | fall | -0.78 | 3 | clkinvlp_4.A | rise | 129.9 | 141.3 | 4.8 | xnor2_1.A (path) | 114.6 | 103.3 | -11.3 |
| chains | put back | 1 | rise | -2.20 | 1 | clkinvlp_4.A | rise | 182.6 | 190.0 | 12.3 | mux2i_1.S (path); dfxtp_2.D; mux2i_1.S | 176.7 | 155.5 | -21.3 |
| chains | put back | 1 | fall | -1.23 | 2 | mux2i_1.S | rise | 79.2 | 91.5 | 10.2 | xnor2_1.B (path); and2_1.A; buf_2.A; buf_2.A | 292.9 | 282.0 | -10.9 |
| chains | put back | 2 | rise | -2.19 | 3 | xnor2_1.B | fall | 177.0 | 196.1 | 1.7 | a2111oi_0.B1 (path) | 186.7 | 173.5 | -13.2 |
| chains | put back | 2 | fall | +0.50 | 4 | a2111oi_0.B1 | fall | 109.2 | 47.1 | 2.0 | a2111oi_0.A1 (path) | 55.0 | 72.9 | 17.9 |
| chains | put back | 3 | rise | -1.82 | 5 | xnor2_1.B | rise | 111.6 | 114.6 | 7.7 | and2_1.A (path); a2111oi_0.B1; buf_2.A; mux2i_1.A1 | 239.3 | 226.4 | -12.8 |
| chains | put back | 3 | fall | -0.47 | 6 | and2_1.A | fall | 75.4 | 68.2 | 1.4 | and2_1.B (path) | 153.8 | 143.7 | -10.1 |
| chains_seed54 | written | 2 | rise | -5.55 | 6 | clkinvlp_4.A | rise | 297.3 | 369.9 | 9.5 | clkinvlp_4.A | 258.4 | 194.5 | -63.9 |
| chains_seed54 | written | 2 | fall | -6.36 | 5 | mux2i_1.A1 | rise | 64.0 | 62.1 | 38.4 | clkinvlp_4.A (path); inv_4.A; nand4_1.B; nand2_8.A | 791.4 | 665.2 | -126.2 |
| chains_seed54 | written | 3 | rise | -5.57 | 1 | nand4_1.B | rise | 29.0 | 29.5 | 40.0 | nand2_8.B (path); inv_4.A; and2_2.A; clkinvlp_4.A | 375.8 | 348.3 | -27.5 |
| chains_seed54 | written | 3 | fall | -2.70 | 2 | nand2_8.B | rise | 436.2 | 545.8 | 3.2 | and2_2.B (path); and2_1.B | 202.9 | 172.3 | -30.6 |
| chains_seed54 | written | 5 | rise | -2.27 | 4 | buf_2.A | rise | 34.9 | 34.6 | 28.6 | clkinvlp_4.A; nor3_2.A; clkinvlp_4.A; nor3_2.B | 194.0 | 188.7 | -5.4 |
| chains_seed54 | written | 5 | fall | -2.81 | 3 | and2_2.B | fall | 47.3 | 51.6 | 1.7 | buf_2.A (path) | 193.6 | 179.4 | -14.2 |
| chains_seed54 | written | 15 | rise | -0.85 | 6 | mux2i_1.A1 | fall | 143.3 | 66.9 | 2.4 | nand4_1.C | 53.7 | 69.1 | 15.4 |
| chains_seed54 | written | 15 | fall | -2.54 | 1 | and2_1.A | rise | 313.3 | 344.4 | 11.1 | inv_4.A (path); and2_1.A | 253.1 | 242.5 | -10.6 |
| chains_seed54 | written | 21 | rise | +1.95 | 1 | and2_2.B | rise | 286.0 | 175.2 | 1.5 | and2_2.A (path) | 165.0 | 185.9 | 20.9 |
| chains_seed54 | written | 21 | fall | -4.57 | 1 | and2_2.B | fall | 93.4 | 99.9 | 1.5 | and2_2.A (path) | 232.8 | 199.5 | -33.2 |
| chains_seed54 | put back | 0 | rise | +0.66 | 5 | and2_2.A | rise | 33.9 | 40.7 | 25.8 | a2111oi_0.D1; clkinv_4.A; clkinv_4.A; buf_2.A | 226.7 | 213.7 | -13.1 |
| chains_seed54 | put back | 0 | fall | -2.78 | 3 | inv_4.A | rise | 85.4 | 87.1 | 16.0 | clkinv_4.A (path); buf_6.A | 95.2 | 86.5 | -8.7 |
| chains_seed54 | put back | 1 | rise | -4.38 | 1 | clkinv_4.A | rise | 113.5 | 125.3 | 27.8 | buf_2.A (path); and2_1.B; xnor2_1.B; nand2_8.B | 117.5 | 102.0 | -15.5 |
| chains_seed54 | put back | 1 | fall | -2.80 | 2 | buf_2.A | fall | 63.2 | 74.3 | 10.2 | clkinvlp_4.A (path); a2111oi_0.B1 | 167.8 | 154.0 | -13.8 |
| chains_seed54 | put back | 4 | rise | -0.60 | 3 | a2111oi_0.D1 | fall | 130.3 | 131.8 | 18.3 | a2111oi_0.A2 (path); buf_2.A; clkinv_4.A; mux2i_1.S | 176.5 | 161.6 | -14.9 |
| chains_seed54 | put back | 4 | fall | -7.47 | 3 | a2111oi_0.D1 | rise | 40.6 | 39.9 | 20.2 | a2111oi_0.A2 (path); buf_2.A; clkinv_4.A; mux2i_1.S | 1186.3 | 1049.3 | -137.0 |
| chains_seed54 | put back | 6 | rise | +0.85 | 0 | a2111oi_0.A1 | fall | 97.5 | 97.5 | 15.7 | inv_4.A (path); nand4_1.A; mux2i_1.S | 198.7 | 213.0 | 14.2 |
| chains_seed54 | put back | 6 | fall | -2.08 | 0 | a2111oi_0.A1 | rise | 97.5 | 97.5 | 17.2 | inv_4.A (path); nand4_1.A; mux2i_1.S | 1071.7 | 1047.9 | -23.8 |
| chains_seed54 | put back | 7 | rise | -2.21 | 5 | nor3_2.C | rise | 74.8 | 55.8 | 17.8 | nor3_2.B (path); buf_2.A; inv_4.A; and2_2.A | 312.9 | 301.8 | -11.0 |
| chains_seed54 | put back | 7 | fall | +2.67 | 5 | nor3_2.C | fall | 202.6 | 97.9 | 16.0 | nor3_2.B (path); buf_2.A; inv_4.A; and2_2.A | 75.1 | 99.2 | 24.1 |
| chains_seed54 | put back | 8 | rise | -2.47 | 2 | buf_6.A | fall | 102.3 | 111.1 | 3.4 | buf_2.A (path); a2111oi_0.D1 | 165.5 | 139.2 | -26.3 |
| chains_seed54 | put back | 8 | fall | -1.66 | 1 | clkinvlp_4.A | rise | 37.2 | 38.2 | 21.8 | buf_6.A (path); nand4_1.A; clkinvlp_4.A; buf_6.A | 117.0 | 110.7 | -6.3 |
| chains_seed54 | put back | 9 | rise | +3.10 | 1 | clkinv_4.A | rise | 177.0 | 106.7 | 14.2 | inv_4.A (path); and2_1.B; and2_1.B; and2_2.A | 82.2 | 103.9 | 21.7 |
| chains_seed54 | put back | 9 | fall | -4.47 | 0 | a2111oi_0.B1 | rise | 88.6 | 88.6 | 12.5 | clkinv_4.A (path); and2_2.B | 855.3 | 794.4 | -60.9 |
| chains_seed54 | put back | 10 | rise | +0.15 | 2 | mux2i_1.S | fall | 107.2 | 91.0 | 10.0 | clkinv_4.A (path) | 114.3 | 120.9 | 6.5 |
| chains_seed54 | put back | 10 | fall | -4.19 | 2 | mux2i_1.S | rise | 122.7 | 136.8 | 10.9 | clkinv_4.A (path) | 344.4 | 313.0 | -31.5 |
| chains_seed54 | put back | 11 | rise | -4.18 | 1 | and2_1.A | fall | 184.6 | 209.2 | 10.0 | nor3_2.C (path); and2_1.A; buf_6.A | 272.6 | 233.8 | -38.8 |
| chains_seed54 | put back | 11 | fall | -5.38 | 0 | xnor2_1.B | rise | 103.4 | 103.4 | 25.6 | and2_1.A (path); buf_6.A; inv_4.A; inv_4.A | 546.7 | 486.6 | -60.1 |
| chains_seed54 | put back | 12 | rise | -0.49 | 4 | buf_6.A | fall | 67.7 | 74.6 | 21.4 | nand2_8.B (path); nor3_2.B | 160.1 | 143.0 | -17.1 |
| chains_seed54 | put back | 12 | fall | -10.33 | 0 | a2111oi_0.D1 | rise | 26.9 | 26.9 | 20.6 | and2_1.A (path); inv_4.A; inv_4.A | 1368.8 | 1131.7 | -237.1 |
| chains_seed54 | put back | 13 | rise | -6.48 | 6 | mux2i_1.S | rise | 335.7 | 392.8 | 12.7 | and2_1.B (path); inv_4.A; and2_1.A | 496.3 | 421.9 | -74.3 |
| chains_seed54 | put back | 13 | fall | -7.49 | 2 | mux2i_1.A0 | rise | 24.3 | 26.1 | 22.5 | and2_1.A (path); and2_2.B; nand4_1.B; nand2_8.A | 459.4 | 402.4 | -57.0 |
| chains_seed54 | put back | 14 | rise | -6.41 | 1 | a2111oi_0.C1 | rise | 181.3 | 125.7 | 19.1 | inv_4.A (path); inv_4.A | 1295.7 | 1100.5 | -195.2 |
| chains_seed54 | put back | 14 | fall | -7.94 | 0 | a2111oi_0.B1 | rise | 38.2 | 38.2 | 13.0 | a2111oi_0.C1 (path); clkinv_4.A | 901.4 | 798.4 | -103.0 |
| chains_seed54 | put back | 16 | rise | -3.94 | 6 | and2_2.A | rise | 52.1 | 60.3 | 25.7 | buf_6.A (path); nor3_2.A; buf_6.A; clkinv_4.A | 231.4 | 219.6 | -11.7 |
| chains_seed54 | put back | 16 | fall | -3.62 | 6 | and2_2.A | fall | 54.8 | 65.6 | 23.4 | buf_6.A (path); nor3_2.A; buf_6.A; clkinv_4.A | 246.6 | 231.7 | -15.0 |
| chains_seed54 | put back | 17 | rise | -1.70 | 3 | mux2i_1.A0 | rise | 221.5 | 276.8 | 26.0 | buf_6.A (path); and2_2.B; nand2_8.B | 580.7 | 567.4 | -13.3 |
| chains_seed54 | put back | 17 | fall | -4.97 | 2 | a2111oi_0.D1 | rise | 142.2 | 155.3 | 11.8 | mux2i_1.A0 (path); inv_4.A | 744.5 | 623.5 | -121.0 |
| chains_seed54 | put back | 18 | rise | -4.69 | 5 | clkinvlp_4.A | rise | 154.7 | 158.2 | 19.4 | clkinv_4.A (path); and2_1.B; and2_2.A; mux2i_1.S | 187.0 | 163.3 | -23.7 |
| chains_seed54 | put back | 18 | fall | -0.71 | 5 | clkinvlp_4.A | fall | 489.9 | 472.2 | 17.6 | clkinv_4.A (path); and2_1.B; and2_2.A; mux2i_1.S | 247.0 | 260.9 | 14.0 |
| chains_seed54 | put back | 19 | rise | -2.91 | 3 | mux2i_1.S | rise | 127.7 | 129.2 | 25.8 | nand2_8.B (path); and2_2.A; xnor2_1.A | 579.7 | 545.6 | -34.1 |
| chains_seed54 | put back | 19 | fall | -0.43 | 4 | nand2_8.B | rise | 197.5 | 226.2 | 1.5 | and2_2.A | 115.1 | 104.6 | -10.6 |
| chains_seed54 | put back | 20 | rise | +0.71 | 4 | a2111oi_0.C1 | rise | 13.4 | 13.3 | 4.3 | a2111oi_0.B1 (path); mux2i_1.A1 | 385.0 | 420.3 | 35.3 |
| chains_seed54 | put back | 20 | fall | +0.31 | 5 | a2111oi_0.B1 | rise | 92.5 | 51.0 | 2.0 | a2111oi_0.D1 (path) | 344.6 | 358.8 | 14.2 |
| chains_seed54 | put back | 22 | rise | -2.99 | 3 | mux2i_1.S | rise | 74.2 | 88.9 | 1.9 | a2111oi_0.A1 (path) | 170.1 | 150.2 | -19.9 |
| chains_seed54 | put back | 22 | fall | -4.03 | 4 | a2111oi_0.A1 | rise | 41.2 | 44.0 | 9.5 | clkinvlp_4.A (path) | 740.1 | 674.8 | -65.3 |
| chains_seed54 | put back | 23 | rise | -1.87 | 3 | clkinvlp_4.A | rise | 382.5 | 475.4 | 16.7 | inv_4.A (path); xnor2_1.A; mux2i_1.A0 | 314.5 | 261.8 | -52.7 |
| chains_seed54 | put back | 23 | fall | -8.98 | 2 | mux2i_1.A0 | rise | 184.0 | 197.8 | 28.4 | clkinvlp_4.A (path); a2111oi_0.D1; nand2_8.A | 683.1 | 588.9 | -94.2 |
| chains_seed55 | written | 0 | rise | +4.66 | 2 | clkinvlp_4.A | fall | 417.9 | 232.1 | 27.4 | and2_1.A (path); nor3_2.A; nand2_8.B; nor3_2.A | 231.2 | 288.5 | 57.3 |
| chains_seed55 | written | 0 | fall | -3.45 | 2 | clkinvlp_4.A | rise | 133.2 | 123.9 | 30.4 | and2_1.A (path); nor3_2.A; nand2_8.B; nor3_2.A | 208.3 | 185.7 | -22.6 |
| chains_seed55 | written | 1 | rise | -4.21 | 1 | and2_2.B | fall | 269.8 | 319.4 | 13.2 | mux2i_1.S (path); mux2i_1.S; mux2i_1.A0; buf_2.A | 386.0 | 322.9 | -63.1 |
| chains_seed55 | written | 1 | fall | -0.87 | 7 | mux2i_1.S | rise | 28.0 | 29.3 | 10.9 | clkinv_4.A | 303.5 | 282.3 | -21.2 |
| chains_seed55 | written | 2 | rise | -2.94 | 1 | inv_4.A | rise | 106.0 | 105.5 | 36.3 | mux2i_1.S (path); inv_4.A; buf_2.A; nand2_8.B | 153.8 | 136.4 | -17.4 |
| chains_seed55 | written | 2 | fall | -4.24 | 4 | and2_1.A | rise | 48.1 | 67.0 | 36.0 | nand2_8.A (path); inv_4.A; clkinvlp_4.A | 411.2 | 360.7 | -50.5 |
| chains_seed55 | written | 3 | rise | +3.38 | 2 | mux2i_1.A0 | fall | 33.7 | 43.4 | 38.9 | nand2_8.A (path); nand2_8.A; buf_6.A | 207.8 | 239.0 | 31.2 |
| chains_seed55 | written | 3 | fall | -5.52 | 2 | mux2i_1.A0 | rise | 29.4 | 33.0 | 38.8 | nand2_8.A (path); nand2_8.A; buf_6.A | 752.8 | 687.9 | -64.9 |
| chains_seed55 | written | 4 | rise | -1.21 | 1 | clkinvlp_4.A | rise | 29.5 | 30.4 | 19.3 | and2_1.A (path); mux2i_1.S; clkinv_4.A; and2_2.A | 106.3 | 99.3 | -7.0 |
| chains_seed55 | written | 4 | fall | -5.07 | 4 | nor3_2.A | rise | 102.9 | 101.8 | 24.1 | inv_4.A; clkinvlp_4.A; buf_6.A | 499.1 | 460.8 | -38.3 |
| chains_seed55 | written | 5 | rise | +0.30 | 4 | clkinvlp_4.A | rise | 89.4 | 93.7 | 9.6 | mux2i_1.A1; mux2i_1.A0; xnor2_1.B | 112.6 | 98.9 | -13.6 |
| chains_seed55 | written | 5 | fall | -5.42 | 0 | xnor2_1.B | rise | 54.7 | 54.7 | 25.2 | nor3_2.A (path); inv_4.A; clkinv_4.A | 517.6 | 460.3 | -57.4 |
| chains_seed55 | written | 6 | rise | -3.90 | 5 | nand2_8.A | rise | 85.6 | 84.2 | 37.8 | clkinvlp_4.A; clkinvlp_4.A; nand2_8.A; buf_2.A | 109.5 | 96.1 | -13.4 |
| chains_seed55 | written | 6 | fall | -5.98 | 4 | nor3_2.C | rise | 27.0 | 31.1 | 32.2 | nand2_8.A (path); nand4_1.C; clkinv_4.A; buf_2.A | 514.5 | 464.2 | -50.3 |
| chains_seed55 | written | 7 | rise | +0.03 | 7 | mux2i_1.A0 | rise | 22.2 | 24.8 | 19.5 | nor3_2.C; nand4_1.C; nand4_1.B; clkinvlp_4.A | 340.8 | 355.4 | 14.6 |
| chains_seed55 | written | 7 | fall | -3.73 | 1 | and2_1.A | rise | 38.3 | 37.6 | 26.4 | nand2_8.A (path); clkinvlp_4.A | 310.6 | 287.6 | -23.0 |
| chains_seed55 | written | 8 | rise | -4.07 | 4 | and2_1.A | rise | 42.3 | 42.2 | 23.8 | nand2_8.A; buf_2.A; buf_6.A | 287.1 | 269.7 | -17.4 |
| chains_seed55 | written | 8 | fall | +3.19 | 0 | xnor2_1.A | rise | 62.7 | 62.7 | 11.8 | buf_6.A (path); nor3_2.C; buf_2.A | 250.9 | 284.9 | 34.1 |
| chains_seed55 | written | 9 | rise | -3.28 | 5 | xnor2_1.A | rise | 60.6 | 63.7 | 18.3 | clkinv_4.A (path); nand4_1.B; xnor2_1.A | 407.0 | 378.3 | -28.7 |
| chains_seed55 | written | 9 | fall | -6.91 | 3 | nor3_2.B | rise | 23.8 | 24.3 | 39.8 | and2_2.B (path); buf_2.A; nand2_8.A; nand2_8.B | 664.3 | 600.9 | -63.4 |
| chains_seed55 | written | 10 | rise | +0.94 | 3 | buf_6.A | rise | 258.4 | 139.4 | 12.1 | clkinvlp_4.A (path); nand4_1.C | 128.7 | 148.9 | 20.2 |
| chains_seed55 | written | 10 | fall | -5.80 | 2 | xnor2_1.B | fall | 67.8 | 78.4 | 8.8 | buf_6.A (path); and2_1.A; and2_1.B; and2_2.B | 183.4 | 166.6 | -16.9 |
| chains_seed55 | written | 11 | rise | -4.83 | 1 | inv_4.A | rise | 134.4 | 138.8 | 18.4 | nand2_8.A (path); and2_1.A | 130.1 | 113.9 | -16.1 |
| chains_seed55 | written | 11 | fall | -4.02 | 5 | buf_6.A | fall | 214.9 | 256.3 | 4.5 | buf_6.A (path) | 237.6 | 193.1 | -44.6 |
| chains_seed55 | written | 12 | rise | -3.86 | 2 | buf_6.A | fall | 91.0 | 91.0 | 8.5 | clkinvlp_4.A (path) | 156.8 | 140.4 | -16.3 |
| chains_seed55 | written | 12 | fall | +4.01 | 1 | mux2i_1.A0 | rise | 41.7 | 42.6 | 9.9 | buf_6.A (path); nor3_2.B | 211.6 | 243.0 | 31.4 |
| chains_seed55 | written | 13 | rise | -2.48 | 2 | and2_2.A | rise | 74.4 | 85.3 | 2.4 | mux2i_1.A1 (path) | 146.2 | 132.7 | -13.5 |
| chains_seed55 | written | 13 | fall | -2.05 | 1 | buf_2.A | fall | 110.8 | 113.5 | 10.1 | and2_2.A (path); inv_4.A | 189.2 | 175.9 | -13.3 |
| chains_seed55 | written | 14 | rise | -0.32 | 3 | buf_6.A | fall | 150.5 | 153.9 | 11.1 | and2_1.A (path); nor3_2.C; and2_1.B; nor3_2.B | 191.8 | 171.3 | -20.5 |
| chains_seed55 | written | 14 | fall | -0.27 | 4 | and2_1.A | rise | 46.0 | 43.4 | 31.2 | nand2_8.B; mux2i_1.S; and2_2.B; xnor2_1.B | 314.7 | 325.5 | 10.8 |
| chains_seed55 | written | 15 | rise | -7.06 | 4 | nor3_2.A | rise | 41.9 | 43.3 | 23.9 | and2_1.A; buf_2.A; inv_4.A; clkinv_4.A | 471.8 | 434.5 | -37.2 |
| chains_seed55 | written | 15 | fall | -4.03 | 2 | mux2i_1.S | rise | 43.9 | 49.2 | 11.0 | and2_2.A (path); inv_4.A | 307.9 | 289.3 | -18.6 |

## Receiver pins against a capacitor: the 5 stages of largest |error|

The driver alone on its rc netlist, its side inputs as in the chain, its input an ideal ramp of the Liberty transition ngspice measured at that net in the chain run (slew below): (a) into capacitors of its receivers' Liberty pin capacitances for the net's edge (their sum is the load below), (b) into the real receiver pins (rc netlists, side inputs held as in the chain; a side load's outputs open as in the chain, the next path stage's output into a capacitor of its own net's Liberty load). Table: our Liberty's cell_rise or cell_fall of the arc at the same slew and load (model.lookup.interpolate). In chain: the stage's ngspice delay in the whole-path run; OpenSTA: its increment there (at OpenSTA's own input slew).

| list | chain | edge | stage | driver | in/out | slew ps | load fF | out slew (a)/(b) ps | receivers | table ps | (a) capacitor ps | (b) pins ps | (b)/(a) | in chain ps | OpenSTA ps | error ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chains_seed54 | 12 | fall | 0 | a2111oi_0.D1 | fall/rise | 26.9 | 20.6 | 1472/1670 | and2_1.A (path); inv_4.A; inv_4.A | 1131.7 | 1131.5 | 1368.8 | 1.210 | 1368.8 | 1131.7 | -237.1 |
| chains_seed54 | 14 | rise | 1 | a2111oi_0.C1 | fall/rise | 125.7 | 19.1 | 1312/1489 | inv_4.A (path); inv_4.A | 1082.1 | 1082.1 | 1282.4 | 1.185 | 1295.7 | 1100.5 | -195.2 |
| chains_seed54 | 4 | fall | 3 | a2111oi_0.D1 | fall/rise | 39.9 | 20.2 | 1382/1517 | a2111oi_0.A2 (path); buf_2.A; clkinv_4.A; mux2i_1.S | 1049.2 | 1049.0 | 1180.3 | 1.125 | 1186.3 | 1049.3 | -137.0 |
| chains_seed54 | 2 | fall | 5 | mux2i_1.A1 | fall/rise | 62.1 | 38.4 | 830/976 | clkinvlp_4.A (path); inv_4.A; nand4_1.B; nand2_8.A | 664.5 | 664.7 | 787.7 | 1.185 | 791.4 | 665.2 | -126.2 |
| chains_seed54 | 17 | fall | 2 | a2111oi_0.D1 | fall/rise | 155.3 | 11.8 | 765/853 | mux2i_1.A0 (path); inv_4.A | 628.2 | 627.8 | 726.1 | 1.157 | 744.5 | 623.5 | -121.0 |

(b)/(a) over these stages: 1.125 to 1.210. Each receiver alone real, the others capacitors: the sum of the receivers' extra delays, added to (a), gives 1364.2, 1262.8, 1160.2, 768.2, 723.7 ps against (b) 1368.8, 1282.4, 1180.3, 787.7, 726.1 ps.

Per receiver kind and edge at its pin: the capacitance it shows the driver (its Liberty one plus its extra delay alone real over the driver's slope, from one more run of (a) with 10% more load) over its Liberty capacitance, and its delay alone real over (a); slew at pin: the transition of the driver's output with that receiver alone real. Every receiver: chains_receivers.csv.

| receiver | edge at pin | n | slew at pin ps | shown/Liberty | least | greatest | alone/(a) |
|---|---|---|---|---|---|---|---|
| a2111oi_0.A2 | rise | 1 | 1389-1389 | 1.026 | 1.026 | 1.026 | 1.002 |
| and2_1.A | rise | 1 | 1491-1491 | 1.025 | 1.025 | 1.025 | 1.002 |
| buf_2.A | rise | 1 | 1402-1402 | 1.003 | 1.003 | 1.003 | 1.000 |
| clkinv_4.A | rise | 1 | 1491-1491 | 1.228 | 1.228 | 1.228 | 1.109 |
| clkinvlp_4.A | rise | 1 | 862-862 | 1.134 | 1.134 | 1.134 | 1.028 |
| inv_4.A | rise | 6 | 843-1563 | 1.227 | 1.157 | 1.258 | 1.093 |
| mux2i_1.A0 | rise | 1 | 775-775 | 1.060 | 1.060 | 1.060 | 1.009 |
| mux2i_1.S | rise | 1 | 1380-1380 | 0.977 | 0.977 | 0.977 | 0.995 |
| nand2_8.A | rise | 1 | 924-924 | 1.230 | 1.230 | 1.230 | 1.086 |
| nand4_1.B | rise | 1 | 823-823 | 1.004 | 1.004 | 1.004 | 1.000 |
