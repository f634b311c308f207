# hd against hdll, pin by pin

`jaggedpin twins` writes this file (2026-12-17) from our characterised models (Magic R+C netlists, ngspice; hdll extracted from the library GDS) and, for comparison, the shipped tables. The two libraries share index_1 but not index_2, so both are read by OpenSTA's bilinear interpolation at input transition 53.1 ps and at common points: fixed loads (2 fF, 10 fF) and a fanout point where each cell drives H = 4 times its own pin's measured capacitance (equal electrical effort). Ratio = hdll delay / hd delay: above 1, hd is faster.

Stand-in (a2111oi_0 -> a211oi_1): hdll has no a2111oi; a211oi_1 is the same AOI stack (A1-A2 NMOS series, (A1||A2)-B1-C1 PMOS series) with one series PMOS (D1) fewer. hdll has neither a2111oi nor o2111ai; a211oi_1 is the nearest cell of the same kind of stack. Its true hd twin (hd a211oi_1) is compared as well, so the stand-in's effect (one series PMOS fewer) is separated from the library's.

## tt_025C_1v80

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 2.30 | 2.34 | 108.31 | 113.61 | 1.05 | 1.04 |
| inv_1 | A | fall | 2.30 | 2.34 | 56.87 | 52.68 | 0.93 | 0.93 |
| inv_4 | A | rise | 9.13 | 9.22 | 112.73 | 117.57 | 1.04 | 1.07 |
| inv_4 | A | fall | 9.13 | 9.22 | 58.88 | 54.60 | 0.93 | 0.93 |
| nand2_8 | A | rise | 17.25 | 17.42 | 112.43 | 117.19 | 1.04 | 1.07 |
| nand2_8 | A | fall | 17.25 | 17.42 | 91.38 | 89.21 | 0.98 | 1.00 |
| nand2_8 | B | rise | 18.35 | 18.62 | 126.59 | 133.46 | 1.05 | 1.08 |
| nand2_8 | B | fall | 18.35 | 18.62 | 103.64 | 103.23 | 1.00 | 1.01 |
| nand4_1 | A | rise | 2.29 | 2.34 | 122.34 | 129.67 | 1.06 | 1.06 |
| nand4_1 | A | fall | 2.29 | 2.34 | 124.07 | 122.77 | 0.99 | 0.99 |
| nand4_1 | B | rise | 2.45 | 2.49 | 137.66 | 146.47 | 1.06 | 1.07 |
| nand4_1 | B | fall | 2.45 | 2.49 | 141.92 | 140.97 | 0.99 | 0.99 |
| nand4_1 | C | rise | 2.46 | 2.52 | 145.62 | 155.92 | 1.07 | 1.08 |
| nand4_1 | C | fall | 2.46 | 2.52 | 147.97 | 148.12 | 1.00 | 1.00 |
| nand4_1 | D | rise | 2.37 | 2.40 | 146.36 | 156.29 | 1.07 | 1.06 |
| nand4_1 | D | fall | 2.37 | 2.40 | 147.78 | 147.48 | 1.00 | 1.00 |
| nor3_2 | A | rise | 4.55 | 4.61 | 369.35 | 417.20 | 1.13 | 1.13 |
| nor3_2 | A | fall | 4.55 | 4.61 | 66.29 | 62.35 | 0.94 | 0.93 |
| nor3_2 | B | rise | 4.53 | 4.61 | 346.91 | 393.82 | 1.14 | 1.13 |
| nor3_2 | B | fall | 4.53 | 4.61 | 65.95 | 62.37 | 0.95 | 0.94 |
| nor3_2 | C | rise | 4.50 | 4.61 | 297.52 | 340.94 | 1.15 | 1.14 |
| nor3_2 | C | fall | 4.50 | 4.61 | 60.82 | 57.24 | 0.94 | 0.93 |
| a21oi_1 | A1 | rise | 2.40 | 2.41 | 237.40 | 260.21 | 1.10 | 1.11 |
| a21oi_1 | A1 | fall | 2.40 | 2.41 | 91.29 | 87.87 | 0.96 | 0.98 |
| a21oi_1 | A2 | rise | 2.37 | 2.39 | 262.61 | 288.66 | 1.10 | 1.10 |
| a21oi_1 | A2 | fall | 2.37 | 2.39 | 93.99 | 91.30 | 0.97 | 0.97 |
| a21oi_1 | B1 | rise | 2.38 | 2.41 | 236.47 | 262.15 | 1.11 | 1.11 |
| a21oi_1 | B1 | fall | 2.38 | 2.41 | 62.18 | 57.26 | 0.92 | 0.93 |
| o21ai_2 | A1 | rise | 5.05 | 5.14 | 261.11 | 291.43 | 1.12 | 1.12 |
| o21ai_2 | A1 | fall | 5.05 | 5.14 | 102.35 | 101.36 | 0.99 | 0.98 |
| o21ai_2 | A2 | rise | 4.54 | 4.62 | 223.20 | 250.00 | 1.12 | 1.13 |
| o21ai_2 | A2 | fall | 4.54 | 4.62 | 90.79 | 89.76 | 0.99 | 0.98 |
| o21ai_2 | B1 | rise | 4.55 | 4.61 | 115.49 | 121.25 | 1.05 | 1.10 |
| o21ai_2 | B1 | fall | 4.55 | 4.61 | 88.07 | 85.54 | 0.97 | 0.98 |
| mux2i_1 | A0 | rise | 2.22 | 2.25 | 231.73 | 256.04 | 1.10 | 1.11 |
| mux2i_1 | A0 | fall | 2.22 | 2.25 | 94.22 | 89.75 | 0.95 | 0.97 |
| mux2i_1 | A1 | rise | 2.35 | 2.36 | 232.55 | 257.21 | 1.11 | 1.12 |
| mux2i_1 | A1 | fall | 2.35 | 2.36 | 101.25 | 97.56 | 0.96 | 0.97 |
| mux2i_1 | S | rise | 5.03 | 5.01 | 426.40 | 469.73 | 1.10 | 1.11 |
| mux2i_1 | S | fall | 5.03 | 5.01 | 220.06 | 221.89 | 1.01 | 1.02 |
| xnor2_1 | A | rise | 4.69 | 4.80 | 382.53 | 431.73 | 1.13 | 1.13 |
| xnor2_1 | A | fall | 4.69 | 4.80 | 204.81 | 210.34 | 1.03 | 1.04 |
| xnor2_1 | B | rise | 4.88 | 4.95 | 376.77 | 423.42 | 1.12 | 1.13 |
| xnor2_1 | B | fall | 4.88 | 4.95 | 215.30 | 222.63 | 1.03 | 1.04 |
| a2111oi_0 / a211oi_1 | A1 | rise | 1.94 | 2.49 | 598.44 | 422.58 | 0.71 | 0.71 |
| a2111oi_0 / a211oi_1 | A1 | fall | 1.94 | 2.49 | 127.67 | 97.59 | 0.76 | 0.76 |
| a2111oi_0 / a211oi_1 | A2 | rise | 1.95 | 2.43 | 647.07 | 463.19 | 0.72 | 0.72 |
| a2111oi_0 / a211oi_1 | A2 | fall | 1.95 | 2.43 | 130.99 | 99.65 | 0.76 | 0.77 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.81 | 2.54 | 595.64 | 451.06 | 0.76 | 0.76 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.81 | 2.54 | 82.52 | 66.60 | 0.81 | 0.82 |
| a2111oi_0 / a211oi_1 | C1 | rise | 1.92 | 2.38 | 589.43 | 388.93 | 0.66 | 0.66 |
| a2111oi_0 / a211oi_1 | C1 | fall | 1.92 | 2.38 | 83.08 | 59.17 | 0.71 | 0.74 |
| a211oi_1 | A1 | rise | 2.46 | 2.49 | 370.38 | 422.58 | 1.14 | 1.17 |
| a211oi_1 | A1 | fall | 2.46 | 2.49 | 100.17 | 97.59 | 0.97 | 0.98 |
| a211oi_1 | A2 | rise | 2.41 | 2.43 | 409.42 | 463.19 | 1.13 | 1.15 |
| a211oi_1 | A2 | fall | 2.41 | 2.43 | 102.38 | 99.65 | 0.97 | 0.97 |
| a211oi_1 | B1 | rise | 2.54 | 2.54 | 397.84 | 451.06 | 1.13 | 1.19 |
| a211oi_1 | B1 | fall | 2.54 | 2.54 | 70.54 | 66.60 | 0.94 | 0.96 |
| a211oi_1 | C1 | rise | 2.39 | 2.38 | 343.37 | 388.93 | 1.13 | 1.18 |
| a211oi_1 | C1 | fall | 2.39 | 2.38 | 63.44 | 59.17 | 0.93 | 0.93 |

- At 2 fF: hd faster on 40% of 60 (pin, edge) rows (ours); median ratio 0.963 ours, 0.978 shipped.
- At 10 fF: hd faster on 43% of 60 (pin, edge) rows (ours); median ratio 0.983 ours, 0.994 shipped.
- At H = 4: hd faster on 50% of 60 rows (ours); median ratio 0.999 ours, 1.003 shipped.
- True twins at H = 4, output fall: hdll/hd 0.92-1.03 (median 0.972) ours, median 0.978 shipped; hd faster on 4 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.04-1.15 (median 1.105) ours, median 1.113 shipped; hd faster on 26 of 26 pins.

Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:

| hd_cell | hdll_cell | table | hd_ours | hdll_ours | same_fastest_ours | same_order_ours | same_fastest_shipped |
|---|---|---|---|---|---|---|---|
| nand2_8 | nand2_8 | cell_rise | A < B | A < B | True | True | True |
| nand2_8 | nand2_8 | cell_fall | A < B | A < B | True | True | True |
| nand4_1 | nand4_1 | cell_rise | A < B < C < D | A < B < C < D | True | True | True |
| nand4_1 | nand4_1 | cell_fall | A < B < D < C | A < B < D < C | True | True | True |
| nor3_2 | nor3_2 | cell_rise | C < B < A | C < B < A | True | True | True |
| nor3_2 | nor3_2 | cell_fall | C < B < A | C < A < B | True | False | True |
| a21oi_1 | a21oi_1 | cell_rise | B1 < A1 < A2 | A1 < B1 < A2 | False | False | True |
| a21oi_1 | a21oi_1 | cell_fall | B1 < A1 < A2 | B1 < A1 < A2 | True | True | True |
| o21ai_2 | o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| mux2i_1 | mux2i_1 | cell_rise | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | True | True | True |
| xnor2_1 | xnor2_1 | cell_rise | B < A | B < A | True | True | True |
| xnor2_1 | xnor2_1 | cell_fall | A < B | A < B | True | True | True |
| a2111oi_0 | a211oi_1 | cell_rise | C1 < B1 < A1 < A2 | C1 < A1 < B1 < A2 | True | False | False |
| a2111oi_0 | a211oi_1 | cell_fall | B1 < C1 < A1 < A2 | C1 < B1 < A1 < A2 | False | False | False |
| a211oi_1 | a211oi_1 | cell_rise | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | True | True | True |
| a211oi_1 | a211oi_1 | cell_fall | C1 < B1 < A1 < A2 | C1 < B1 < A1 < A2 | True | True | True |

Same fastest pin in hd and hdll (ours): 52 of 54 (cell, edge, point) rows; same full order: 50; shipped tables agree on the fastest pin in 51 of 54.

## ss_n40C_1v44

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 1.95 | 1.99 | 304.41 | 301.96 | 0.99 | 1.01 |
| inv_1 | A | fall | 1.95 | 1.99 | 87.85 | 81.71 | 0.93 | 0.93 |
| inv_4 | A | rise | 7.51 | 7.60 | 300.92 | 297.28 | 0.99 | 1.04 |
| inv_4 | A | fall | 7.51 | 7.60 | 89.17 | 82.73 | 0.93 | 0.92 |
| nand2_8 | A | rise | 14.28 | 14.42 | 304.24 | 299.99 | 0.99 | 1.01 |
| nand2_8 | A | fall | 14.28 | 14.42 | 152.95 | 149.05 | 0.97 | 1.00 |
| nand2_8 | B | rise | 15.22 | 15.27 | 348.58 | 344.25 | 0.99 | 1.02 |
| nand2_8 | B | fall | 15.22 | 15.27 | 185.98 | 183.08 | 0.98 | 1.01 |
| nand4_1 | A | rise | 1.99 | 2.03 | 358.07 | 356.84 | 1.00 | 1.02 |
| nand4_1 | A | fall | 1.99 | 2.03 | 271.24 | 270.55 | 1.00 | 1.00 |
| nand4_1 | B | rise | 2.12 | 2.14 | 405.22 | 402.61 | 0.99 | 1.01 |
| nand4_1 | B | fall | 2.12 | 2.14 | 309.75 | 308.32 | 1.00 | 0.99 |
| nand4_1 | C | rise | 2.13 | 2.16 | 427.27 | 426.45 | 1.00 | 1.02 |
| nand4_1 | C | fall | 2.13 | 2.16 | 321.86 | 321.98 | 1.00 | 1.00 |
| nand4_1 | D | rise | 2.01 | 2.02 | 428.81 | 425.06 | 0.99 | 1.01 |
| nand4_1 | D | fall | 2.01 | 2.02 | 317.67 | 315.65 | 0.99 | 1.00 |
| nor3_2 | A | rise | 3.79 | 3.86 | 1267.12 | 1288.06 | 1.02 | 1.03 |
| nor3_2 | A | fall | 3.79 | 3.86 | 97.25 | 92.46 | 0.95 | 0.94 |
| nor3_2 | B | rise | 3.84 | 3.91 | 1227.98 | 1249.61 | 1.02 | 1.03 |
| nor3_2 | B | fall | 3.84 | 3.91 | 99.08 | 94.17 | 0.95 | 0.95 |
| nor3_2 | C | rise | 3.76 | 3.85 | 1076.81 | 1108.75 | 1.03 | 1.04 |
| nor3_2 | C | fall | 3.76 | 3.85 | 93.35 | 88.30 | 0.95 | 0.94 |
| a21oi_1 | A1 | rise | 2.07 | 2.08 | 799.12 | 795.90 | 1.00 | 1.03 |
| a21oi_1 | A1 | fall | 2.07 | 2.08 | 161.80 | 157.57 | 0.97 | 0.99 |
| a21oi_1 | A2 | rise | 2.01 | 2.02 | 859.74 | 856.63 | 1.00 | 1.03 |
| a21oi_1 | A2 | fall | 2.01 | 2.02 | 166.82 | 162.45 | 0.97 | 0.97 |
| a21oi_1 | B1 | rise | 2.02 | 2.04 | 800.14 | 805.04 | 1.01 | 1.03 |
| a21oi_1 | B1 | fall | 2.02 | 2.04 | 95.39 | 88.01 | 0.92 | 0.93 |
| o21ai_2 | A1 | rise | 4.24 | 4.29 | 870.97 | 879.22 | 1.01 | 1.03 |
| o21ai_2 | A1 | fall | 4.24 | 4.29 | 180.30 | 178.60 | 0.99 | 0.98 |
| o21ai_2 | A2 | rise | 3.87 | 3.91 | 766.47 | 775.48 | 1.01 | 1.03 |
| o21ai_2 | A2 | fall | 3.87 | 3.91 | 163.76 | 161.01 | 0.98 | 0.97 |
| o21ai_2 | B1 | rise | 3.82 | 3.86 | 314.52 | 312.07 | 0.99 | 1.07 |
| o21ai_2 | B1 | fall | 3.82 | 3.86 | 151.82 | 148.33 | 0.98 | 0.98 |
| mux2i_1 | A0 | rise | 1.95 | 1.98 | 804.02 | 805.55 | 1.00 | 1.02 |
| mux2i_1 | A0 | fall | 1.95 | 1.98 | 164.26 | 158.71 | 0.97 | 0.97 |
| mux2i_1 | A1 | rise | 2.07 | 2.08 | 829.14 | 825.65 | 1.00 | 1.00 |
| mux2i_1 | A1 | fall | 2.07 | 2.08 | 176.77 | 171.41 | 0.97 | 0.98 |
| mux2i_1 | S | rise | 4.01 | 4.03 | 1386.11 | 1383.65 | 1.00 | 1.00 |
| mux2i_1 | S | fall | 4.01 | 4.03 | 493.43 | 490.53 | 0.99 | 1.01 |
| xnor2_1 | A | rise | 3.94 | 4.02 | 1313.38 | 1326.80 | 1.01 | 1.01 |
| xnor2_1 | A | fall | 3.94 | 4.02 | 503.35 | 502.57 | 1.00 | 1.01 |
| xnor2_1 | B | rise | 4.13 | 4.22 | 1320.37 | 1335.79 | 1.01 | 1.01 |
| xnor2_1 | B | fall | 4.13 | 4.22 | 518.77 | 525.49 | 1.01 | 1.03 |
| a2111oi_0 / a211oi_1 | A1 | rise | 1.69 | 2.16 | 2157.77 | 1396.50 | 0.65 | 0.65 |
| a2111oi_0 / a211oi_1 | A1 | fall | 1.69 | 2.16 | 229.26 | 175.46 | 0.77 | 0.77 |
| a2111oi_0 / a211oi_1 | A2 | rise | 1.68 | 2.05 | 2292.10 | 1483.73 | 0.65 | 0.64 |
| a2111oi_0 / a211oi_1 | A2 | fall | 1.68 | 2.05 | 236.14 | 177.82 | 0.75 | 0.75 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.56 | 2.18 | 2145.50 | 1486.96 | 0.69 | 0.69 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.56 | 2.18 | 127.34 | 101.84 | 0.80 | 0.82 |
| a2111oi_0 / a211oi_1 | C1 | rise | 1.65 | 2.02 | 2170.45 | 1313.30 | 0.61 | 0.60 |
| a2111oi_0 / a211oi_1 | C1 | fall | 1.65 | 2.02 | 130.61 | 92.67 | 0.71 | 0.74 |
| a211oi_1 | A1 | rise | 2.13 | 2.16 | 1370.21 | 1396.50 | 1.02 | 1.07 |
| a211oi_1 | A1 | fall | 2.13 | 2.16 | 176.47 | 175.46 | 0.99 | 1.00 |
| a211oi_1 | A2 | rise | 2.06 | 2.05 | 1473.11 | 1483.73 | 1.01 | 1.04 |
| a211oi_1 | A2 | fall | 2.06 | 2.05 | 181.05 | 177.82 | 0.98 | 0.97 |
| a211oi_1 | B1 | rise | 2.17 | 2.18 | 1469.95 | 1486.96 | 1.01 | 1.08 |
| a211oi_1 | B1 | fall | 2.17 | 2.18 | 107.15 | 101.84 | 0.95 | 0.96 |
| a211oi_1 | C1 | rise | 2.03 | 2.02 | 1298.07 | 1313.30 | 1.01 | 1.08 |
| a211oi_1 | C1 | fall | 2.03 | 2.02 | 98.64 | 92.67 | 0.94 | 0.93 |

- At 2 fF: hd faster on 18% of 60 (pin, edge) rows (ours); median ratio 0.971 ours, 0.990 shipped.
- At 10 fF: hd faster on 17% of 60 (pin, edge) rows (ours); median ratio 0.984 ours, 0.994 shipped.
- At H = 4: hd faster on 25% of 60 rows (ours); median ratio 0.992 ours, 1.003 shipped.
- True twins at H = 4, output fall: hdll/hd 0.92-1.01 (median 0.976) ours, median 0.979 shipped; hd faster on 2 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 0.99-1.03 (median 1.000) ours, median 1.026 shipped; hd faster on 13 of 26 pins.

Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:

| hd_cell | hdll_cell | table | hd_ours | hdll_ours | same_fastest_ours | same_order_ours | same_fastest_shipped |
|---|---|---|---|---|---|---|---|
| nand2_8 | nand2_8 | cell_rise | A < B | A < B | True | True | True |
| nand2_8 | nand2_8 | cell_fall | A < B | A < B | True | True | True |
| nand4_1 | nand4_1 | cell_rise | A < B < C < D | A < B < D < C | True | False | True |
| nand4_1 | nand4_1 | cell_fall | A < B < D < C | A < B < D < C | True | True | True |
| nor3_2 | nor3_2 | cell_rise | C < B < A | C < B < A | True | True | True |
| nor3_2 | nor3_2 | cell_fall | C < A < B | C < A < B | True | True | True |
| a21oi_1 | a21oi_1 | cell_rise | A1 < B1 < A2 | A1 < B1 < A2 | True | True | True |
| a21oi_1 | a21oi_1 | cell_fall | B1 < A1 < A2 | B1 < A1 < A2 | True | True | True |
| o21ai_2 | o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| mux2i_1 | mux2i_1 | cell_rise | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | True | True | True |
| xnor2_1 | xnor2_1 | cell_rise | A < B | A < B | True | True | True |
| xnor2_1 | xnor2_1 | cell_fall | A < B | A < B | True | True | True |
| a2111oi_0 | a211oi_1 | cell_rise | B1 < A1 < C1 < A2 | C1 < A1 < A2 < B1 | False | False | False |
| a2111oi_0 | a211oi_1 | cell_fall | B1 < C1 < A1 < A2 | C1 < B1 < A1 < A2 | False | False | False |
| a211oi_1 | a211oi_1 | cell_rise | C1 < A1 < B1 < A2 | C1 < A1 < A2 < B1 | True | False | True |
| a211oi_1 | a211oi_1 | cell_fall | C1 < B1 < A1 < A2 | C1 < B1 < A1 < A2 | True | True | True |

Same fastest pin in hd and hdll (ours): 49 of 54 (cell, edge, point) rows; same full order: 47; shipped tables agree on the fastest pin in 51 of 54.

## ff_100C_1v95

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 2.45 | 2.51 | 75.63 | 82.37 | 1.09 | 1.07 |
| inv_1 | A | fall | 2.45 | 2.51 | 47.11 | 44.42 | 0.94 | 0.95 |
| inv_4 | A | rise | 9.90 | 10.06 | 80.51 | 87.19 | 1.08 | 1.11 |
| inv_4 | A | fall | 9.90 | 10.06 | 49.49 | 46.83 | 0.95 | 0.96 |
| nand2_8 | A | rise | 18.70 | 18.80 | 80.39 | 86.54 | 1.08 | 1.11 |
| nand2_8 | A | fall | 18.70 | 18.80 | 76.41 | 75.00 | 0.98 | 1.01 |
| nand2_8 | B | rise | 19.70 | 20.11 | 88.94 | 97.64 | 1.10 | 1.12 |
| nand2_8 | B | fall | 19.70 | 20.11 | 81.96 | 83.14 | 1.01 | 1.04 |
| nand4_1 | A | rise | 2.40 | 2.45 | 83.93 | 92.37 | 1.10 | 1.09 |
| nand4_1 | A | fall | 2.40 | 2.45 | 93.91 | 93.48 | 1.00 | 0.99 |
| nand4_1 | B | rise | 2.57 | 2.62 | 93.81 | 103.88 | 1.11 | 1.11 |
| nand4_1 | B | fall | 2.57 | 2.62 | 107.10 | 107.20 | 1.00 | 1.00 |
| nand4_1 | C | rise | 2.58 | 2.65 | 98.82 | 110.39 | 1.12 | 1.12 |
| nand4_1 | C | fall | 2.58 | 2.65 | 110.59 | 112.12 | 1.01 | 1.01 |
| nand4_1 | D | rise | 2.49 | 2.54 | 99.13 | 110.71 | 1.12 | 1.11 |
| nand4_1 | D | fall | 2.49 | 2.54 | 110.23 | 111.73 | 1.01 | 1.01 |
| nor3_2 | A | rise | 4.87 | 4.98 | 234.05 | 281.91 | 1.20 | 1.19 |
| nor3_2 | A | fall | 4.87 | 4.98 | 56.59 | 54.15 | 0.96 | 0.95 |
| nor3_2 | B | rise | 4.81 | 4.90 | 217.31 | 261.53 | 1.20 | 1.19 |
| nor3_2 | B | fall | 4.81 | 4.90 | 55.41 | 53.26 | 0.96 | 0.96 |
| nor3_2 | C | rise | 4.82 | 4.92 | 188.19 | 224.67 | 1.19 | 1.19 |
| nor3_2 | C | fall | 4.82 | 4.92 | 50.93 | 48.54 | 0.95 | 0.96 |
| a21oi_1 | A1 | rise | 2.54 | 2.58 | 151.82 | 177.19 | 1.17 | 1.18 |
| a21oi_1 | A1 | fall | 2.54 | 2.58 | 74.00 | 72.22 | 0.98 | 0.99 |
| a21oi_1 | A2 | rise | 2.49 | 2.54 | 167.67 | 195.84 | 1.17 | 1.16 |
| a21oi_1 | A2 | fall | 2.49 | 2.54 | 75.54 | 74.59 | 0.99 | 0.98 |
| a21oi_1 | B1 | rise | 2.55 | 2.58 | 152.32 | 176.72 | 1.16 | 1.59 |
| a21oi_1 | B1 | fall | 2.55 | 2.58 | 52.91 | 49.55 | 0.94 | 0.96 |
| o21ai_2 | A1 | rise | 5.35 | 5.49 | 165.83 | 196.60 | 1.19 | 1.19 |
| o21ai_2 | A1 | fall | 5.35 | 5.49 | 81.94 | 82.34 | 1.00 | 1.00 |
| o21ai_2 | A2 | rise | 4.77 | 4.88 | 141.41 | 166.34 | 1.18 | 1.18 |
| o21ai_2 | A2 | fall | 4.77 | 4.88 | 71.40 | 71.71 | 1.00 | 1.00 |
| o21ai_2 | B1 | rise | 4.90 | 5.00 | 82.62 | 90.07 | 1.09 | 1.13 |
| o21ai_2 | B1 | fall | 4.90 | 5.00 | 72.31 | 71.23 | 0.99 | 1.23 |
| mux2i_1 | A0 | rise | 2.32 | 2.36 | 146.47 | 169.95 | 1.16 | 1.29 |
| mux2i_1 | A0 | fall | 2.32 | 2.36 | 76.18 | 73.39 | 0.96 | 1.08 |
| mux2i_1 | A1 | rise | 2.48 | 2.49 | 145.87 | 169.83 | 1.16 | 1.30 |
| mux2i_1 | A1 | fall | 2.48 | 2.49 | 82.53 | 80.35 | 0.97 | 1.12 |
| mux2i_1 | S | rise | 5.43 | 5.49 | 276.83 | 324.26 | 1.17 | 1.18 |
| mux2i_1 | S | fall | 5.43 | 5.49 | 172.10 | 175.48 | 1.02 | 1.03 |
| xnor2_1 | A | rise | 5.00 | 5.10 | 242.41 | 289.26 | 1.19 | 1.20 |
| xnor2_1 | A | fall | 5.00 | 5.10 | 154.33 | 159.53 | 1.03 | 1.05 |
| xnor2_1 | B | rise | 5.21 | 5.28 | 239.87 | 284.12 | 1.18 | 1.19 |
| xnor2_1 | B | fall | 5.21 | 5.28 | 164.00 | 170.29 | 1.04 | 1.04 |
| a2111oi_0 / a211oi_1 | A1 | rise | 2.07 | 2.66 | 378.62 | 277.32 | 0.73 | 0.73 |
| a2111oi_0 / a211oi_1 | A1 | fall | 2.07 | 2.66 | 106.41 | 80.52 | 0.76 | 0.75 |
| a2111oi_0 / a211oi_1 | A2 | rise | 2.07 | 2.58 | 409.57 | 303.48 | 0.74 | 0.74 |
| a2111oi_0 / a211oi_1 | A2 | fall | 2.07 | 2.58 | 108.77 | 81.81 | 0.75 | 0.76 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.93 | 2.71 | 375.55 | 293.28 | 0.78 | 0.96 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.93 | 2.71 | 71.92 | 57.98 | 0.81 | 0.83 |
| a2111oi_0 / a211oi_1 | C1 | rise | 2.06 | 2.54 | 370.48 | 250.59 | 0.68 | 0.83 |
| a2111oi_0 / a211oi_1 | C1 | fall | 2.06 | 2.54 | 71.76 | 50.57 | 0.70 | 0.73 |
| a211oi_1 | A1 | rise | 2.60 | 2.66 | 226.66 | 277.32 | 1.22 | 1.25 |
| a211oi_1 | A1 | fall | 2.60 | 2.66 | 81.75 | 80.52 | 0.98 | 0.99 |
| a211oi_1 | A2 | rise | 2.54 | 2.58 | 251.09 | 303.48 | 1.21 | 1.22 |
| a211oi_1 | A2 | fall | 2.54 | 2.58 | 83.09 | 81.81 | 0.98 | 0.99 |
| a211oi_1 | B1 | rise | 2.69 | 2.71 | 243.29 | 293.28 | 1.21 | 1.64 |
| a211oi_1 | B1 | fall | 2.69 | 2.71 | 60.36 | 57.98 | 0.96 | 1.00 |
| a211oi_1 | C1 | rise | 2.55 | 2.54 | 210.19 | 250.59 | 1.19 | 1.60 |
| a211oi_1 | C1 | fall | 2.55 | 2.54 | 53.45 | 50.57 | 0.95 | 0.96 |

- At 2 fF: hd faster on 55% of 60 (pin, edge) rows (ours); median ratio 1.007 ours, 1.049 shipped.
- At 10 fF: hd faster on 50% of 60 (pin, edge) rows (ours); median ratio 1.000 ours, 1.042 shipped.
- At H = 4: hd faster on 58% of 60 rows (ours); median ratio 1.014 ours, 1.044 shipped.
- True twins at H = 4, output fall: hdll/hd 0.94-1.04 (median 0.985) ours, median 0.998 shipped; hd faster on 9 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.08-1.22 (median 1.168) ours, median 1.185 shipped; hd faster on 26 of 26 pins.

Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:

| hd_cell | hdll_cell | table | hd_ours | hdll_ours | same_fastest_ours | same_order_ours | same_fastest_shipped |
|---|---|---|---|---|---|---|---|
| nand2_8 | nand2_8 | cell_rise | A < B | A < B | True | True | True |
| nand2_8 | nand2_8 | cell_fall | A < B | A < B | True | True | True |
| nand4_1 | nand4_1 | cell_rise | A < B < C < D | A < B < C < D | True | True | True |
| nand4_1 | nand4_1 | cell_fall | A < B < D < C | A < B < D < C | True | True | True |
| nor3_2 | nor3_2 | cell_rise | C < B < A | C < B < A | True | True | True |
| nor3_2 | nor3_2 | cell_fall | C < B < A | C < B < A | True | True | True |
| a21oi_1 | a21oi_1 | cell_rise | A1 < B1 < A2 | B1 < A1 < A2 | False | False | True |
| a21oi_1 | a21oi_1 | cell_fall | B1 < A1 < A2 | B1 < A1 < A2 | True | True | True |
| o21ai_2 | o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_fall | A2 < B1 < A1 | B1 < A2 < A1 | False | False | False |
| mux2i_1 | mux2i_1 | cell_rise | A1 < A0 < S | A1 < A0 < S | True | True | True |
| mux2i_1 | mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | True | True | True |
| xnor2_1 | xnor2_1 | cell_rise | B < A | B < A | True | True | True |
| xnor2_1 | xnor2_1 | cell_fall | A < B | A < B | True | True | True |
| a2111oi_0 | a211oi_1 | cell_rise | C1 < B1 < A1 < A2 | C1 < A1 < B1 < A2 | True | False | False |
| a2111oi_0 | a211oi_1 | cell_fall | C1 < B1 < A1 < A2 | C1 < B1 < A1 < A2 | True | True | False |
| a211oi_1 | a211oi_1 | cell_rise | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | True | True | True |
| a211oi_1 | a211oi_1 | cell_fall | C1 < B1 < A1 < A2 | C1 < B1 < A1 < A2 | True | True | True |

Same fastest pin in hd and hdll (ours): 50 of 54 (cell, edge, point) rows; same full order: 47; shipped tables agree on the fastest pin in 49 of 54.
