# hd against hdll, pin by pin

`jaggedpin twins` writes this file (2026-12-18) from our characterised models (Magic R+C netlists, ngspice; hdll extracted from the library GDS) and, for comparison, the shipped tables. The two libraries share index_1 but not index_2, so both are read by OpenSTA's bilinear interpolation at input transition 53.1 ps and at common points: fixed loads (2 fF, 10 fF) and a fanout point where each cell drives H = 4 times its own pin's measured capacitance (equal electrical effort). Ratio = hdll delay / hd delay: above 1, hd is faster.

Stand-in (a2111oi_0 -> a211oi_1): hdll has no a2111oi; a211oi_1 is the same AOI stack (A1-A2 NMOS series, (A1||A2)-B1-C1 PMOS series) with one series PMOS (D1) fewer. hdll has neither a2111oi nor o2111ai; a211oi_1 is the nearest cell of the same kind of stack. Its true hd twin (hd a211oi_1) is compared as well, so the stand-in's effect (one series PMOS fewer) is separated from the library's.

## tt_025C_1v80

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 2.30 | 2.34 | 108.23 | 113.65 | 1.05 | 1.04 |
| inv_1 | A | fall | 2.30 | 2.34 | 56.84 | 52.72 | 0.93 | 0.93 |
| inv_4 | A | rise | 9.11 | 9.17 | 112.53 | 117.07 | 1.04 | 1.07 |
| inv_4 | A | fall | 9.11 | 9.17 | 58.80 | 54.41 | 0.93 | 0.93 |
| nand2_8 | A | rise | 17.04 | 17.41 | 111.62 | 117.18 | 1.05 | 1.07 |
| nand2_8 | A | fall | 17.04 | 17.41 | 90.72 | 89.20 | 0.98 | 1.00 |
| nand2_8 | B | rise | 18.31 | 18.57 | 126.43 | 133.22 | 1.05 | 1.08 |
| nand2_8 | B | fall | 18.31 | 18.57 | 103.50 | 103.04 | 1.00 | 1.01 |
| nand4_1 | A | rise | 2.28 | 2.33 | 122.17 | 129.47 | 1.06 | 1.06 |
| nand4_1 | A | fall | 2.28 | 2.33 | 123.94 | 122.67 | 0.99 | 0.99 |
| nand4_1 | B | rise | 2.44 | 2.49 | 137.43 | 146.26 | 1.06 | 1.07 |
| nand4_1 | B | fall | 2.44 | 2.49 | 141.75 | 140.90 | 0.99 | 0.99 |
| nand4_1 | C | rise | 2.46 | 2.52 | 145.48 | 155.71 | 1.07 | 1.08 |
| nand4_1 | C | fall | 2.46 | 2.52 | 147.91 | 148.00 | 1.00 | 1.00 |
| nand4_1 | D | rise | 2.37 | 2.40 | 146.23 | 156.11 | 1.07 | 1.06 |
| nand4_1 | D | fall | 2.37 | 2.40 | 147.71 | 147.42 | 1.00 | 1.00 |
| nor3_2 | A | rise | 4.54 | 4.61 | 369.11 | 416.91 | 1.13 | 1.13 |
| nor3_2 | A | fall | 4.54 | 4.61 | 66.27 | 62.21 | 0.94 | 0.93 |
| nor3_2 | B | rise | 4.52 | 4.60 | 346.03 | 393.29 | 1.14 | 1.13 |
| nor3_2 | B | fall | 4.52 | 4.60 | 65.84 | 62.24 | 0.95 | 0.94 |
| nor3_2 | C | rise | 4.48 | 4.58 | 296.35 | 338.82 | 1.14 | 1.14 |
| nor3_2 | C | fall | 4.48 | 4.58 | 60.68 | 57.04 | 0.94 | 0.93 |
| a21oi_1 | A1 | rise | 2.40 | 2.41 | 237.03 | 260.06 | 1.10 | 1.11 |
| a21oi_1 | A1 | fall | 2.40 | 2.41 | 91.25 | 87.80 | 0.96 | 0.98 |
| a21oi_1 | A2 | rise | 2.36 | 2.39 | 262.39 | 288.56 | 1.10 | 1.10 |
| a21oi_1 | A2 | fall | 2.36 | 2.39 | 93.80 | 91.24 | 0.97 | 0.97 |
| a21oi_1 | B1 | rise | 2.37 | 2.39 | 235.85 | 260.96 | 1.11 | 1.11 |
| a21oi_1 | B1 | fall | 2.37 | 2.39 | 62.10 | 57.06 | 0.92 | 0.93 |
| o21ai_2 | A1 | rise | 5.04 | 5.14 | 260.81 | 291.24 | 1.12 | 1.12 |
| o21ai_2 | A1 | fall | 5.04 | 5.14 | 102.23 | 101.36 | 0.99 | 0.98 |
| o21ai_2 | A2 | rise | 4.54 | 4.61 | 223.15 | 249.37 | 1.12 | 1.13 |
| o21ai_2 | A2 | fall | 4.54 | 4.61 | 90.82 | 89.58 | 0.99 | 0.98 |
| o21ai_2 | B1 | rise | 4.57 | 4.60 | 115.76 | 120.96 | 1.04 | 1.10 |
| o21ai_2 | B1 | fall | 4.57 | 4.60 | 88.30 | 85.39 | 0.97 | 0.98 |
| mux2i_1 | A0 | rise | 2.22 | 2.25 | 231.40 | 255.81 | 1.11 | 1.11 |
| mux2i_1 | A0 | fall | 2.22 | 2.25 | 94.21 | 89.71 | 0.95 | 0.97 |
| mux2i_1 | A1 | rise | 2.35 | 2.36 | 232.10 | 256.73 | 1.11 | 1.12 |
| mux2i_1 | A1 | fall | 2.35 | 2.36 | 101.18 | 97.42 | 0.96 | 0.97 |
| mux2i_1 | S | rise | 5.03 | 5.01 | 429.42 | 469.71 | 1.09 | 1.11 |
| mux2i_1 | S | fall | 5.03 | 5.01 | 220.06 | 221.87 | 1.01 | 1.02 |
| xnor2_1 | A | rise | 4.69 | 4.80 | 382.37 | 431.66 | 1.13 | 1.13 |
| xnor2_1 | A | fall | 4.69 | 4.80 | 204.81 | 210.26 | 1.03 | 1.04 |
| xnor2_1 | B | rise | 4.87 | 4.96 | 376.44 | 423.83 | 1.13 | 1.13 |
| xnor2_1 | B | fall | 4.87 | 4.96 | 215.27 | 222.78 | 1.03 | 1.04 |
| a2111oi_0 / a211oi_1 | A1 | rise | 1.94 | 2.49 | 597.51 | 422.23 | 0.71 | 0.71 |
| a2111oi_0 / a211oi_1 | A1 | fall | 1.94 | 2.49 | 127.33 | 97.39 | 0.76 | 0.76 |
| a2111oi_0 / a211oi_1 | A2 | rise | 1.95 | 2.43 | 646.95 | 463.10 | 0.72 | 0.72 |
| a2111oi_0 / a211oi_1 | A2 | fall | 1.95 | 2.43 | 130.78 | 99.51 | 0.76 | 0.77 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.80 | 2.54 | 595.19 | 450.89 | 0.76 | 0.76 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.80 | 2.54 | 82.43 | 66.55 | 0.81 | 0.82 |
| a2111oi_0 / a211oi_1 | C1 | rise | 1.91 | 2.38 | 587.12 | 388.79 | 0.66 | 0.66 |
| a2111oi_0 / a211oi_1 | C1 | fall | 1.91 | 2.38 | 82.81 | 59.15 | 0.71 | 0.74 |
| a211oi_1 | A1 | rise | 2.46 | 2.49 | 370.46 | 422.23 | 1.14 | 1.17 |
| a211oi_1 | A1 | fall | 2.46 | 2.49 | 100.17 | 97.39 | 0.97 | 0.98 |
| a211oi_1 | A2 | rise | 2.41 | 2.43 | 409.29 | 463.10 | 1.13 | 1.15 |
| a211oi_1 | A2 | fall | 2.41 | 2.43 | 102.31 | 99.51 | 0.97 | 0.97 |
| a211oi_1 | B1 | rise | 2.54 | 2.54 | 397.78 | 450.89 | 1.13 | 1.19 |
| a211oi_1 | B1 | fall | 2.54 | 2.54 | 70.53 | 66.55 | 0.94 | 0.96 |
| a211oi_1 | C1 | rise | 2.37 | 2.38 | 341.96 | 388.79 | 1.14 | 1.18 |
| a211oi_1 | C1 | fall | 2.37 | 2.38 | 63.25 | 59.15 | 0.94 | 0.93 |

- At 2 fF: hd faster on 40% of 60 (pin, edge) rows (ours); median ratio 0.963 ours, 0.978 shipped.
- At 10 fF: hd faster on 43% of 60 (pin, edge) rows (ours); median ratio 0.983 ours, 0.994 shipped.
- At H = 4: hd faster on 50% of 60 rows (ours); median ratio 0.999 ours, 1.003 shipped.
- True twins at H = 4, output fall: hdll/hd 0.92-1.03 (median 0.972) ours, median 0.978 shipped; hd faster on 4 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.04-1.14 (median 1.106) ours, median 1.113 shipped; hd faster on 26 of 26 pins.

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
| inv_1 | A | rise | 1.96 | 1.99 | 305.53 | 302.69 | 0.99 | 1.01 |
| inv_1 | A | fall | 1.96 | 1.99 | 88.09 | 81.86 | 0.93 | 0.93 |
| inv_4 | A | rise | 7.58 | 7.71 | 302.96 | 300.33 | 0.99 | 1.04 |
| inv_4 | A | fall | 7.58 | 7.71 | 89.57 | 83.37 | 0.93 | 0.92 |
| nand2_8 | A | rise | 14.43 | 14.61 | 305.93 | 302.07 | 0.99 | 1.01 |
| nand2_8 | A | fall | 14.43 | 14.61 | 153.96 | 150.45 | 0.98 | 1.00 |
| nand2_8 | B | rise | 15.41 | 15.60 | 350.99 | 348.96 | 0.99 | 1.02 |
| nand2_8 | B | fall | 15.41 | 15.60 | 186.55 | 185.13 | 0.99 | 1.01 |
| nand4_1 | A | rise | 1.99 | 2.04 | 358.57 | 357.45 | 1.00 | 1.02 |
| nand4_1 | A | fall | 1.99 | 2.04 | 271.62 | 271.12 | 1.00 | 1.00 |
| nand4_1 | B | rise | 2.14 | 2.17 | 407.20 | 404.78 | 0.99 | 1.01 |
| nand4_1 | B | fall | 2.14 | 2.17 | 311.17 | 310.07 | 1.00 | 0.99 |
| nand4_1 | C | rise | 2.14 | 2.19 | 429.31 | 428.78 | 1.00 | 1.02 |
| nand4_1 | C | fall | 2.14 | 2.19 | 323.08 | 323.65 | 1.00 | 1.00 |
| nand4_1 | D | rise | 2.02 | 2.04 | 430.07 | 427.07 | 0.99 | 1.01 |
| nand4_1 | D | fall | 2.02 | 2.04 | 318.18 | 316.88 | 1.00 | 1.00 |
| nor3_2 | A | rise | 3.81 | 3.88 | 1271.96 | 1290.98 | 1.01 | 1.03 |
| nor3_2 | A | fall | 3.81 | 3.88 | 97.52 | 92.54 | 0.95 | 0.94 |
| nor3_2 | B | rise | 3.86 | 3.93 | 1232.38 | 1253.34 | 1.02 | 1.03 |
| nor3_2 | B | fall | 3.86 | 3.93 | 99.27 | 94.28 | 0.95 | 0.95 |
| nor3_2 | C | rise | 3.80 | 3.90 | 1085.64 | 1117.58 | 1.03 | 1.04 |
| nor3_2 | C | fall | 3.80 | 3.90 | 93.78 | 88.68 | 0.95 | 0.94 |
| a21oi_1 | A1 | rise | 2.08 | 2.09 | 800.93 | 798.31 | 1.00 | 1.03 |
| a21oi_1 | A1 | fall | 2.08 | 2.09 | 162.02 | 157.91 | 0.97 | 0.99 |
| a21oi_1 | A2 | rise | 2.01 | 2.03 | 861.11 | 859.72 | 1.00 | 1.03 |
| a21oi_1 | A2 | fall | 2.01 | 2.03 | 166.65 | 162.62 | 0.98 | 0.97 |
| a21oi_1 | B1 | rise | 2.03 | 2.05 | 804.40 | 808.33 | 1.00 | 1.03 |
| a21oi_1 | B1 | fall | 2.03 | 2.05 | 95.74 | 88.26 | 0.92 | 0.93 |
| o21ai_2 | A1 | rise | 4.29 | 4.34 | 877.81 | 885.30 | 1.01 | 1.03 |
| o21ai_2 | A1 | fall | 4.29 | 4.34 | 181.20 | 179.54 | 0.99 | 0.98 |
| o21ai_2 | A2 | rise | 3.91 | 3.96 | 771.91 | 781.39 | 1.01 | 1.03 |
| o21ai_2 | A2 | fall | 3.91 | 3.96 | 164.30 | 161.82 | 0.98 | 0.97 |
| o21ai_2 | B1 | rise | 3.85 | 3.89 | 316.15 | 313.54 | 0.99 | 1.07 |
| o21ai_2 | B1 | fall | 3.85 | 3.89 | 152.33 | 148.90 | 0.98 | 0.98 |
| mux2i_1 | A0 | rise | 1.95 | 1.99 | 804.97 | 806.81 | 1.00 | 1.02 |
| mux2i_1 | A0 | fall | 1.95 | 1.99 | 164.33 | 158.85 | 0.97 | 0.97 |
| mux2i_1 | A1 | rise | 2.08 | 2.09 | 830.65 | 827.34 | 1.00 | 1.00 |
| mux2i_1 | A1 | fall | 2.08 | 2.09 | 176.84 | 171.59 | 0.97 | 0.98 |
| mux2i_1 | S | rise | 4.07 | 4.08 | 1401.61 | 1396.37 | 1.00 | 1.00 |
| mux2i_1 | S | fall | 4.07 | 4.08 | 496.63 | 493.17 | 0.99 | 1.01 |
| xnor2_1 | A | rise | 3.96 | 4.04 | 1318.00 | 1331.26 | 1.01 | 1.01 |
| xnor2_1 | A | fall | 3.96 | 4.04 | 504.17 | 503.20 | 1.00 | 1.01 |
| xnor2_1 | B | rise | 4.14 | 4.23 | 1323.01 | 1338.90 | 1.01 | 1.01 |
| xnor2_1 | B | fall | 4.14 | 4.23 | 519.55 | 526.18 | 1.01 | 1.03 |
| a2111oi_0 / a211oi_1 | A1 | rise | 1.70 | 2.17 | 2159.11 | 1398.57 | 0.65 | 0.65 |
| a2111oi_0 / a211oi_1 | A1 | fall | 1.70 | 2.17 | 229.22 | 175.63 | 0.77 | 0.77 |
| a2111oi_0 / a211oi_1 | A2 | rise | 1.69 | 2.07 | 2295.33 | 1489.55 | 0.65 | 0.64 |
| a2111oi_0 / a211oi_1 | A2 | fall | 1.69 | 2.07 | 235.95 | 178.17 | 0.76 | 0.75 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.56 | 2.19 | 2148.93 | 1490.76 | 0.69 | 0.69 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.56 | 2.19 | 127.44 | 102.00 | 0.80 | 0.82 |
| a2111oi_0 / a211oi_1 | C1 | rise | 1.66 | 2.03 | 2177.26 | 1318.70 | 0.61 | 0.60 |
| a2111oi_0 / a211oi_1 | C1 | fall | 1.66 | 2.03 | 130.89 | 92.92 | 0.71 | 0.74 |
| a211oi_1 | A1 | rise | 2.13 | 2.17 | 1373.07 | 1398.57 | 1.02 | 1.07 |
| a211oi_1 | A1 | fall | 2.13 | 2.17 | 176.73 | 175.63 | 0.99 | 1.00 |
| a211oi_1 | A2 | rise | 2.06 | 2.07 | 1475.55 | 1489.55 | 1.01 | 1.04 |
| a211oi_1 | A2 | fall | 2.06 | 2.07 | 180.90 | 178.17 | 0.98 | 0.97 |
| a211oi_1 | B1 | rise | 2.18 | 2.19 | 1473.65 | 1490.76 | 1.01 | 1.08 |
| a211oi_1 | B1 | fall | 2.18 | 2.19 | 107.30 | 102.00 | 0.95 | 0.96 |
| a211oi_1 | C1 | rise | 2.04 | 2.03 | 1304.54 | 1318.70 | 1.01 | 1.08 |
| a211oi_1 | C1 | fall | 2.04 | 2.03 | 98.94 | 92.92 | 0.94 | 0.93 |

- At 2 fF: hd faster on 18% of 60 (pin, edge) rows (ours); median ratio 0.972 ours, 0.990 shipped.
- At 10 fF: hd faster on 17% of 60 (pin, edge) rows (ours); median ratio 0.983 ours, 0.994 shipped.
- At H = 4: hd faster on 25% of 60 rows (ours); median ratio 0.993 ours, 1.003 shipped.
- True twins at H = 4, output fall: hdll/hd 0.92-1.01 (median 0.977) ours, median 0.979 shipped; hd faster on 2 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 0.99-1.03 (median 1.001) ours, median 1.026 shipped; hd faster on 13 of 26 pins.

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
| inv_1 | A | rise | 2.43 | 2.50 | 75.27 | 82.17 | 1.09 | 1.07 |
| inv_1 | A | fall | 2.43 | 2.50 | 46.88 | 44.33 | 0.95 | 0.95 |
| inv_4 | A | rise | 9.83 | 9.98 | 80.12 | 86.63 | 1.08 | 1.11 |
| inv_4 | A | fall | 9.83 | 9.98 | 49.34 | 46.59 | 0.94 | 0.96 |
| nand2_8 | A | rise | 18.09 | 18.44 | 78.80 | 85.50 | 1.08 | 1.11 |
| nand2_8 | A | fall | 18.09 | 18.44 | 74.84 | 74.04 | 0.99 | 1.01 |
| nand2_8 | B | rise | 19.41 | 19.90 | 88.13 | 96.99 | 1.10 | 1.12 |
| nand2_8 | B | fall | 19.41 | 19.90 | 81.15 | 82.58 | 1.02 | 1.04 |
| nand4_1 | A | rise | 2.40 | 2.45 | 83.90 | 92.20 | 1.10 | 1.09 |
| nand4_1 | A | fall | 2.40 | 2.45 | 93.88 | 93.35 | 0.99 | 0.99 |
| nand4_1 | B | rise | 2.56 | 2.61 | 93.59 | 103.50 | 1.11 | 1.11 |
| nand4_1 | B | fall | 2.56 | 2.61 | 106.85 | 106.86 | 1.00 | 1.00 |
| nand4_1 | C | rise | 2.57 | 2.64 | 98.63 | 110.07 | 1.12 | 1.12 |
| nand4_1 | C | fall | 2.57 | 2.64 | 110.38 | 111.88 | 1.01 | 1.01 |
| nand4_1 | D | rise | 2.48 | 2.53 | 98.96 | 110.41 | 1.12 | 1.11 |
| nand4_1 | D | fall | 2.48 | 2.53 | 110.04 | 111.54 | 1.01 | 1.01 |
| nor3_2 | A | rise | 4.83 | 4.96 | 232.93 | 281.00 | 1.21 | 1.19 |
| nor3_2 | A | fall | 4.83 | 4.96 | 56.39 | 54.01 | 0.96 | 0.95 |
| nor3_2 | B | rise | 4.75 | 4.87 | 215.59 | 260.07 | 1.21 | 1.19 |
| nor3_2 | B | fall | 4.75 | 4.87 | 55.09 | 53.06 | 0.96 | 0.96 |
| nor3_2 | C | rise | 4.73 | 4.82 | 185.25 | 220.93 | 1.19 | 1.19 |
| nor3_2 | C | fall | 4.73 | 4.82 | 50.38 | 47.99 | 0.95 | 0.96 |
| a21oi_1 | A1 | rise | 2.52 | 2.57 | 150.79 | 176.55 | 1.17 | 1.18 |
| a21oi_1 | A1 | fall | 2.52 | 2.57 | 73.61 | 72.02 | 0.98 | 0.99 |
| a21oi_1 | A2 | rise | 2.49 | 2.54 | 167.26 | 195.59 | 1.17 | 1.16 |
| a21oi_1 | A2 | fall | 2.49 | 2.54 | 75.38 | 74.51 | 0.99 | 0.98 |
| a21oi_1 | B1 | rise | 2.52 | 2.54 | 151.26 | 174.66 | 1.15 | 1.59 |
| a21oi_1 | B1 | fall | 2.52 | 2.54 | 52.63 | 49.09 | 0.93 | 0.96 |
| o21ai_2 | A1 | rise | 5.31 | 5.46 | 164.80 | 196.01 | 1.19 | 1.19 |
| o21ai_2 | A1 | fall | 5.31 | 5.46 | 81.51 | 82.13 | 1.01 | 1.00 |
| o21ai_2 | A2 | rise | 4.75 | 4.84 | 140.94 | 165.55 | 1.17 | 1.18 |
| o21ai_2 | A2 | fall | 4.75 | 4.84 | 71.27 | 71.41 | 1.00 | 1.00 |
| o21ai_2 | B1 | rise | 4.87 | 4.94 | 82.29 | 89.35 | 1.09 | 1.13 |
| o21ai_2 | B1 | fall | 4.87 | 4.94 | 72.07 | 70.72 | 0.98 | 1.23 |
| mux2i_1 | A0 | rise | 2.29 | 2.34 | 145.39 | 168.80 | 1.16 | 1.29 |
| mux2i_1 | A0 | fall | 2.29 | 2.34 | 75.73 | 73.01 | 0.96 | 1.08 |
| mux2i_1 | A1 | rise | 2.46 | 2.46 | 144.95 | 168.28 | 1.16 | 1.30 |
| mux2i_1 | A1 | fall | 2.46 | 2.46 | 82.12 | 79.74 | 0.97 | 1.12 |
| mux2i_1 | S | rise | 5.43 | 5.49 | 277.20 | 326.18 | 1.18 | 1.18 |
| mux2i_1 | S | fall | 5.43 | 5.49 | 172.07 | 175.42 | 1.02 | 1.03 |
| xnor2_1 | A | rise | 5.00 | 5.09 | 242.39 | 289.07 | 1.19 | 1.20 |
| xnor2_1 | A | fall | 5.00 | 5.09 | 154.32 | 159.53 | 1.03 | 1.05 |
| xnor2_1 | B | rise | 5.23 | 5.27 | 240.71 | 283.45 | 1.18 | 1.19 |
| xnor2_1 | B | fall | 5.23 | 5.27 | 164.42 | 170.11 | 1.03 | 1.04 |
| a2111oi_0 / a211oi_1 | A1 | rise | 2.06 | 2.65 | 377.24 | 276.35 | 0.73 | 0.73 |
| a2111oi_0 / a211oi_1 | A1 | fall | 2.06 | 2.65 | 106.04 | 80.21 | 0.76 | 0.75 |
| a2111oi_0 / a211oi_1 | A2 | rise | 2.07 | 2.58 | 409.24 | 303.19 | 0.74 | 0.74 |
| a2111oi_0 / a211oi_1 | A2 | fall | 2.07 | 2.58 | 108.68 | 81.72 | 0.75 | 0.76 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.92 | 2.70 | 374.35 | 292.29 | 0.78 | 0.96 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.92 | 2.70 | 71.73 | 57.81 | 0.81 | 0.83 |
| a2111oi_0 / a211oi_1 | C1 | rise | 2.04 | 2.51 | 367.93 | 248.65 | 0.68 | 0.83 |
| a2111oi_0 / a211oi_1 | C1 | fall | 2.04 | 2.51 | 71.36 | 50.25 | 0.70 | 0.73 |
| a211oi_1 | A1 | rise | 2.59 | 2.65 | 225.97 | 276.35 | 1.22 | 1.25 |
| a211oi_1 | A1 | fall | 2.59 | 2.65 | 81.39 | 80.21 | 0.99 | 0.99 |
| a211oi_1 | A2 | rise | 2.53 | 2.58 | 250.60 | 303.19 | 1.21 | 1.22 |
| a211oi_1 | A2 | fall | 2.53 | 2.58 | 82.94 | 81.72 | 0.99 | 0.99 |
| a211oi_1 | B1 | rise | 2.65 | 2.70 | 240.74 | 292.29 | 1.21 | 1.64 |
| a211oi_1 | B1 | fall | 2.65 | 2.70 | 59.87 | 57.81 | 0.97 | 1.00 |
| a211oi_1 | C1 | rise | 2.50 | 2.51 | 207.51 | 248.65 | 1.20 | 1.60 |
| a211oi_1 | C1 | fall | 2.50 | 2.51 | 52.93 | 50.25 | 0.95 | 0.96 |

- At 2 fF: hd faster on 57% of 60 (pin, edge) rows (ours); median ratio 1.009 ours, 1.049 shipped.
- At 10 fF: hd faster on 52% of 60 (pin, edge) rows (ours); median ratio 1.005 ours, 1.042 shipped.
- At H = 4: hd faster on 58% of 60 rows (ours); median ratio 1.016 ours, 1.044 shipped.
- True twins at H = 4, output fall: hdll/hd 0.93-1.03 (median 0.985) ours, median 0.998 shipped; hd faster on 9 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.08-1.22 (median 1.170) ours, median 1.185 shipped; hd faster on 26 of 26 pins.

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
