# hd against hdll, pin by pin

`jaggedpin twins` writes this file from our characterised models (Magic R+C netlists, ngspice; hdll extracted from the library GDS) and, for comparison, the shipped tables. The two libraries share index_1 but not index_2, so both are read by OpenSTA's bilinear interpolation at input transition 53.1 ps and at common points: fixed loads (2 fF, 10 fF) and a fanout point where each cell drives H = 4 times its own pin's measured capacitance (equal electrical effort). Ratio = hdll delay / hd delay: above 1, hd is faster.

Stand-in (a2111oi_0 -> a211oi_1): hdll has no a2111oi; a211oi_1 is the same AOI stack (A1-A2 NMOS series, (A1||A2)-B1-C1 PMOS series) with one series PMOS (D1) fewer. hdll has neither a2111oi nor o2111ai; a211oi_1 is the nearest cell of the same kind of stack. Its true hd twin (hd a211oi_1) is compared as well, so the stand-in's effect (one series PMOS fewer) is separated from the library's.

## tt_025C_1v80

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 2.54 | 2.61 | 115.16 | 122.32 | 1.06 | 1.04 |
| inv_1 | A | fall | 2.54 | 2.61 | 59.76 | 56.03 | 0.94 | 0.93 |
| inv_4 | A | rise | 10.06 | 10.37 | 120.13 | 127.61 | 1.06 | 1.07 |
| inv_4 | A | fall | 10.06 | 10.37 | 62.05 | 58.53 | 0.94 | 0.93 |
| nand2_8 | A | rise | 19.74 | 20.40 | 122.60 | 130.51 | 1.06 | 1.07 |
| nand2_8 | A | fall | 19.74 | 20.40 | 99.65 | 99.24 | 1.00 | 1.00 |
| nand2_8 | B | rise | 19.53 | 20.21 | 131.45 | 140.58 | 1.07 | 1.08 |
| nand2_8 | B | fall | 19.53 | 20.21 | 107.83 | 108.94 | 1.01 | 1.01 |
| nand4_1 | A | rise | 2.68 | 2.76 | 133.96 | 143.65 | 1.07 | 1.06 |
| nand4_1 | A | fall | 2.68 | 2.76 | 137.19 | 137.10 | 1.00 | 0.99 |
| nand4_1 | B | rise | 2.76 | 2.83 | 146.87 | 157.88 | 1.07 | 1.07 |
| nand4_1 | B | fall | 2.76 | 2.83 | 152.29 | 152.62 | 1.00 | 0.99 |
| nand4_1 | C | rise | 2.66 | 2.76 | 151.46 | 163.89 | 1.08 | 1.08 |
| nand4_1 | C | fall | 2.66 | 2.76 | 154.49 | 156.19 | 1.01 | 1.00 |
| nand4_1 | D | rise | 2.47 | 2.54 | 149.52 | 161.01 | 1.08 | 1.06 |
| nand4_1 | D | fall | 2.47 | 2.54 | 151.35 | 152.37 | 1.01 | 1.00 |
| nor3_2 | A | rise | 4.93 | 5.08 | 388.13 | 443.04 | 1.14 | 1.13 |
| nor3_2 | A | fall | 4.93 | 5.08 | 68.89 | 65.54 | 0.95 | 0.93 |
| nor3_2 | B | rise | 5.00 | 5.14 | 369.95 | 423.01 | 1.14 | 1.13 |
| nor3_2 | B | fall | 5.00 | 5.14 | 69.08 | 65.90 | 0.95 | 0.94 |
| nor3_2 | C | rise | 5.05 | 5.26 | 324.36 | 376.97 | 1.16 | 1.14 |
| nor3_2 | C | fall | 5.05 | 5.26 | 64.36 | 61.48 | 0.96 | 0.93 |
| a21oi_1 | A1 | rise | 2.72 | 2.76 | 257.06 | 284.69 | 1.11 | 1.11 |
| a21oi_1 | A1 | fall | 2.72 | 2.76 | 97.70 | 95.08 | 0.97 | 0.98 |
| a21oi_1 | A2 | rise | 2.48 | 2.53 | 269.63 | 298.43 | 1.11 | 1.10 |
| a21oi_1 | A2 | fall | 2.48 | 2.53 | 96.15 | 94.08 | 0.98 | 0.97 |
| a21oi_1 | B1 | rise | 2.68 | 2.75 | 255.73 | 286.54 | 1.12 | 1.11 |
| a21oi_1 | B1 | fall | 2.68 | 2.75 | 66.14 | 61.66 | 0.93 | 0.93 |
| o21ai_2 | A1 | rise | 5.38 | 5.54 | 271.13 | 304.99 | 1.12 | 1.12 |
| o21ai_2 | A1 | fall | 5.38 | 5.54 | 105.83 | 105.63 | 1.00 | 0.98 |
| o21ai_2 | A2 | rise | 4.89 | 5.04 | 233.94 | 264.23 | 1.13 | 1.13 |
| o21ai_2 | A2 | fall | 4.89 | 5.04 | 94.67 | 94.41 | 1.00 | 0.98 |
| o21ai_2 | B1 | rise | 5.04 | 5.20 | 123.18 | 131.35 | 1.07 | 1.10 |
| o21ai_2 | B1 | fall | 5.04 | 5.20 | 93.25 | 91.81 | 0.98 | 0.98 |
| mux2i_1 | A0 | rise | 2.55 | 2.63 | 252.87 | 282.47 | 1.12 | 1.11 |
| mux2i_1 | A0 | fall | 2.55 | 2.63 | 101.54 | 98.01 | 0.97 | 0.97 |
| mux2i_1 | A1 | rise | 2.79 | 2.84 | 258.89 | 288.89 | 1.12 | 1.12 |
| mux2i_1 | A1 | fall | 2.79 | 2.84 | 111.16 | 108.26 | 0.97 | 0.97 |
| mux2i_1 | S | rise | 5.17 | 5.29 | 435.47 | 488.36 | 1.12 | 1.11 |
| mux2i_1 | S | fall | 5.17 | 5.29 | 224.10 | 228.45 | 1.02 | 1.02 |
| xnor2_1 | A | rise | 4.72 | 4.88 | 384.79 | 436.99 | 1.14 | 1.13 |
| xnor2_1 | A | fall | 4.72 | 4.88 | 205.78 | 212.10 | 1.03 | 1.04 |
| xnor2_1 | B | rise | 4.81 | 4.95 | 372.86 | 423.21 | 1.14 | 1.13 |
| xnor2_1 | B | fall | 4.81 | 4.95 | 214.18 | 222.76 | 1.04 | 1.04 |
| a2111oi_0 / a211oi_1 | A1 | rise | 2.13 | 2.83 | 633.52 | 455.96 | 0.72 | 0.71 |
| a2111oi_0 / a211oi_1 | A1 | fall | 2.13 | 2.83 | 134.53 | 104.59 | 0.78 | 0.76 |
| a2111oi_0 / a211oi_1 | A2 | rise | 2.02 | 2.56 | 659.50 | 477.01 | 0.72 | 0.72 |
| a2111oi_0 / a211oi_1 | A2 | fall | 2.02 | 2.56 | 133.34 | 102.44 | 0.77 | 0.77 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.97 | 2.83 | 626.82 | 481.77 | 0.77 | 0.76 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.97 | 2.83 | 86.20 | 70.45 | 0.82 | 0.82 |
| a2111oi_0 / a211oi_1 | C1 | rise | 2.20 | 2.75 | 642.37 | 427.97 | 0.67 | 0.66 |
| a2111oi_0 / a211oi_1 | C1 | fall | 2.20 | 2.75 | 89.02 | 63.90 | 0.72 | 0.74 |
| a211oi_1 | A1 | rise | 2.74 | 2.83 | 395.55 | 455.96 | 1.15 | 1.17 |
| a211oi_1 | A1 | fall | 2.74 | 2.83 | 106.12 | 104.59 | 0.99 | 0.98 |
| a211oi_1 | A2 | rise | 2.51 | 2.56 | 418.78 | 477.01 | 1.14 | 1.15 |
| a211oi_1 | A2 | fall | 2.51 | 2.56 | 104.49 | 102.44 | 0.98 | 0.97 |
| a211oi_1 | B1 | rise | 2.80 | 2.83 | 422.17 | 481.77 | 1.14 | 1.19 |
| a211oi_1 | B1 | fall | 2.80 | 2.83 | 73.97 | 70.45 | 0.95 | 0.96 |
| a211oi_1 | C1 | rise | 2.71 | 2.75 | 373.82 | 427.97 | 1.14 | 1.18 |
| a211oi_1 | C1 | fall | 2.71 | 2.75 | 67.61 | 63.90 | 0.95 | 0.93 |

- At 2 fF: hd faster on 40% of 60 (pin, edge) rows (ours); median ratio 0.963 ours, 0.978 shipped.
- At 10 fF: hd faster on 43% of 60 (pin, edge) rows (ours); median ratio 0.983 ours, 0.994 shipped.
- At H = 4: hd faster on 55% of 60 rows (ours); median ratio 1.011 ours, 1.003 shipped.
- True twins at H = 4, output fall: hdll/hd 0.93-1.04 (median 0.982) ours, median 0.978 shipped; hd faster on 7 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.06-1.16 (median 1.119) ours, median 1.113 shipped; hd faster on 26 of 26 pins.

Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:

| hd_cell | hdll_cell | table | hd_ours | hdll_ours | same_fastest_ours | same_order_ours | same_fastest_shipped |
|---|---|---|---|---|---|---|---|
| nand2_8 | nand2_8 | cell_rise | A < B | A < B | True | True | True |
| nand2_8 | nand2_8 | cell_fall | A < B | A < B | True | True | True |
| nand4_1 | nand4_1 | cell_rise | A < B < D < C | A < B < D < C | True | True | True |
| nand4_1 | nand4_1 | cell_fall | A < D < B < C | A < D < B < C | True | True | True |
| nor3_2 | nor3_2 | cell_rise | C < B < A | C < B < A | True | True | True |
| nor3_2 | nor3_2 | cell_fall | C < A < B | C < A < B | True | True | True |
| a21oi_1 | a21oi_1 | cell_rise | B1 < A1 < A2 | A1 < B1 < A2 | False | False | True |
| a21oi_1 | a21oi_1 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| mux2i_1 | mux2i_1 | cell_rise | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | True | True | True |
| xnor2_1 | xnor2_1 | cell_rise | B < A | B < A | True | True | True |
| xnor2_1 | xnor2_1 | cell_fall | A < B | A < B | True | True | True |
| a2111oi_0 | a211oi_1 | cell_rise | B1 < A1 < C1 < A2 | C1 < A1 < A2 < B1 | False | False | False |
| a2111oi_0 | a211oi_1 | cell_fall | B1 < C1 < A2 < A1 | C1 < B1 < A2 < A1 | False | False | False |
| a211oi_1 | a211oi_1 | cell_rise | C1 < A1 < A2 < B1 | C1 < A1 < A2 < B1 | True | True | True |
| a211oi_1 | a211oi_1 | cell_fall | C1 < B1 < A2 < A1 | C1 < B1 < A2 < A1 | True | True | True |

Same fastest pin in hd and hdll (ours): 51 of 54 (cell, edge, point) rows; same full order: 51; shipped tables agree on the fastest pin in 51 of 54.

## ss_n40C_1v44

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 2.35 | 2.41 | 348.06 | 347.30 | 1.00 | 1.01 |
| inv_1 | A | fall | 2.35 | 2.41 | 96.94 | 91.22 | 0.94 | 0.93 |
| inv_4 | A | rise | 9.32 | 9.57 | 351.76 | 352.30 | 1.00 | 1.04 |
| inv_4 | A | fall | 9.32 | 9.57 | 100.22 | 94.73 | 0.95 | 0.92 |
| nand2_8 | A | rise | 18.27 | 18.81 | 360.99 | 362.02 | 1.00 | 1.01 |
| nand2_8 | A | fall | 18.27 | 18.81 | 179.69 | 178.93 | 1.00 | 1.00 |
| nand2_8 | B | rise | 17.80 | 18.35 | 385.71 | 387.92 | 1.01 | 1.02 |
| nand2_8 | B | fall | 17.80 | 18.35 | 204.60 | 205.24 | 1.00 | 1.01 |
| nand4_1 | A | rise | 2.49 | 2.56 | 412.95 | 414.21 | 1.00 | 1.02 |
| nand4_1 | A | fall | 2.49 | 2.56 | 313.56 | 315.07 | 1.00 | 1.00 |
| nand4_1 | B | rise | 2.55 | 2.61 | 451.64 | 452.97 | 1.00 | 1.01 |
| nand4_1 | B | fall | 2.55 | 2.61 | 345.38 | 347.09 | 1.00 | 0.99 |
| nand4_1 | C | rise | 2.45 | 2.53 | 462.59 | 467.00 | 1.01 | 1.02 |
| nand4_1 | C | fall | 2.45 | 2.53 | 348.71 | 352.87 | 1.01 | 1.00 |
| nand4_1 | D | rise | 2.27 | 2.32 | 457.00 | 457.90 | 1.00 | 1.01 |
| nand4_1 | D | fall | 2.27 | 2.32 | 339.24 | 340.89 | 1.00 | 1.00 |
| nor3_2 | A | rise | 4.49 | 4.61 | 1409.47 | 1437.73 | 1.02 | 1.03 |
| nor3_2 | A | fall | 4.49 | 4.61 | 105.84 | 101.63 | 0.96 | 0.94 |
| nor3_2 | B | rise | 4.59 | 4.69 | 1379.94 | 1407.31 | 1.02 | 1.03 |
| nor3_2 | B | fall | 4.59 | 4.69 | 108.10 | 103.63 | 0.96 | 0.95 |
| nor3_2 | C | rise | 4.68 | 4.85 | 1263.74 | 1312.09 | 1.04 | 1.04 |
| nor3_2 | C | fall | 4.68 | 4.85 | 104.15 | 100.17 | 0.96 | 0.94 |
| a21oi_1 | A1 | rise | 2.50 | 2.53 | 906.93 | 908.02 | 1.00 | 1.03 |
| a21oi_1 | A1 | fall | 2.50 | 2.53 | 180.87 | 177.53 | 0.98 | 0.99 |
| a21oi_1 | A2 | rise | 2.24 | 2.27 | 917.85 | 921.06 | 1.00 | 1.03 |
| a21oi_1 | A2 | fall | 2.24 | 2.27 | 176.99 | 173.72 | 0.98 | 0.97 |
| a21oi_1 | B1 | rise | 2.50 | 2.55 | 923.07 | 935.18 | 1.01 | 1.03 |
| a21oi_1 | B1 | fall | 2.50 | 2.55 | 106.60 | 99.70 | 0.94 | 0.93 |
| o21ai_2 | A1 | rise | 4.89 | 5.02 | 953.16 | 969.42 | 1.02 | 1.03 |
| o21ai_2 | A1 | fall | 4.89 | 5.02 | 195.25 | 195.22 | 1.00 | 0.98 |
| o21ai_2 | A2 | rise | 4.46 | 4.58 | 840.90 | 858.40 | 1.02 | 1.03 |
| o21ai_2 | A2 | fall | 4.46 | 4.58 | 177.49 | 176.58 | 0.99 | 0.97 |
| o21ai_2 | B1 | rise | 4.66 | 4.79 | 361.62 | 363.61 | 1.01 | 1.07 |
| o21ai_2 | B1 | fall | 4.66 | 4.79 | 171.01 | 169.60 | 0.99 | 0.98 |
| mux2i_1 | A0 | rise | 2.37 | 2.43 | 912.02 | 918.64 | 1.01 | 1.02 |
| mux2i_1 | A0 | fall | 2.37 | 2.43 | 183.97 | 179.49 | 0.98 | 0.97 |
| mux2i_1 | A1 | rise | 2.59 | 2.62 | 958.26 | 959.93 | 1.00 | 1.00 |
| mux2i_1 | A1 | fall | 2.59 | 2.62 | 201.43 | 197.31 | 0.98 | 0.98 |
| mux2i_1 | S | rise | 4.75 | 4.83 | 1568.01 | 1579.09 | 1.01 | 1.00 |
| mux2i_1 | S | fall | 4.75 | 4.83 | 528.65 | 528.59 | 1.00 | 1.01 |
| xnor2_1 | A | rise | 4.33 | 4.45 | 1408.86 | 1431.12 | 1.02 | 1.01 |
| xnor2_1 | A | fall | 4.33 | 4.45 | 520.80 | 521.44 | 1.00 | 1.01 |
| xnor2_1 | B | rise | 4.64 | 4.77 | 1447.74 | 1470.38 | 1.02 | 1.01 |
| xnor2_1 | B | fall | 4.64 | 4.77 | 541.98 | 550.24 | 1.02 | 1.03 |
| a2111oi_0 / a211oi_1 | A1 | rise | 1.95 | 2.59 | 2352.92 | 1561.26 | 0.66 | 0.65 |
| a2111oi_0 / a211oi_1 | A1 | fall | 1.95 | 2.59 | 249.09 | 194.98 | 0.78 | 0.77 |
| a2111oi_0 / a211oi_1 | A2 | rise | 1.82 | 2.31 | 2399.93 | 1581.67 | 0.66 | 0.64 |
| a2111oi_0 / a211oi_1 | A2 | fall | 1.82 | 2.31 | 246.96 | 189.20 | 0.77 | 0.75 |
| a2111oi_0 / a211oi_1 | B1 | rise | 1.80 | 2.61 | 2335.21 | 1658.36 | 0.71 | 0.69 |
| a2111oi_0 / a211oi_1 | B1 | fall | 1.80 | 2.61 | 137.15 | 112.00 | 0.82 | 0.82 |
| a2111oi_0 / a211oi_1 | C1 | rise | 2.02 | 2.55 | 2463.39 | 1524.06 | 0.62 | 0.60 |
| a2111oi_0 / a211oi_1 | C1 | fall | 2.02 | 2.55 | 145.29 | 104.86 | 0.72 | 0.74 |
| a211oi_1 | A1 | rise | 2.53 | 2.59 | 1524.69 | 1561.26 | 1.02 | 1.07 |
| a211oi_1 | A1 | fall | 2.53 | 2.59 | 194.69 | 194.98 | 1.00 | 1.00 |
| a211oi_1 | A2 | rise | 2.28 | 2.31 | 1559.99 | 1581.67 | 1.01 | 1.04 |
| a211oi_1 | A2 | fall | 2.28 | 2.31 | 191.10 | 189.20 | 0.99 | 0.97 |
| a211oi_1 | B1 | rise | 2.59 | 2.61 | 1636.06 | 1658.36 | 1.01 | 1.08 |
| a211oi_1 | B1 | fall | 2.59 | 2.61 | 116.96 | 112.00 | 0.96 | 0.96 |
| a211oi_1 | C1 | rise | 2.53 | 2.55 | 1499.58 | 1524.06 | 1.02 | 1.08 |
| a211oi_1 | C1 | fall | 2.53 | 2.55 | 110.22 | 104.86 | 0.95 | 0.93 |

- At 2 fF: hd faster on 18% of 60 (pin, edge) rows (ours); median ratio 0.972 ours, 0.990 shipped.
- At 10 fF: hd faster on 17% of 60 (pin, edge) rows (ours); median ratio 0.984 ours, 0.994 shipped.
- At H = 4: hd faster on 55% of 60 rows (ours); median ratio 1.002 ours, 1.003 shipped.
- True twins at H = 4, output fall: hdll/hd 0.94-1.02 (median 0.991) ours, median 0.979 shipped; hd faster on 8 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.00-1.04 (median 1.008) ours, median 1.026 shipped; hd faster on 25 of 26 pins.

Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:

| hd_cell | hdll_cell | table | hd_ours | hdll_ours | same_fastest_ours | same_order_ours | same_fastest_shipped |
|---|---|---|---|---|---|---|---|
| nand2_8 | nand2_8 | cell_rise | A < B | A < B | True | True | True |
| nand2_8 | nand2_8 | cell_fall | A < B | A < B | True | True | True |
| nand4_1 | nand4_1 | cell_rise | A < B < D < C | A < B < D < C | True | True | True |
| nand4_1 | nand4_1 | cell_fall | A < D < B < C | A < D < B < C | True | True | True |
| nor3_2 | nor3_2 | cell_rise | C < B < A | C < B < A | True | True | True |
| nor3_2 | nor3_2 | cell_fall | C < A < B | C < A < B | True | True | True |
| a21oi_1 | a21oi_1 | cell_rise | A1 < A2 < B1 | A1 < A2 < B1 | True | True | True |
| a21oi_1 | a21oi_1 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| mux2i_1 | mux2i_1 | cell_rise | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | True | True | True |
| xnor2_1 | xnor2_1 | cell_rise | A < B | A < B | True | True | True |
| xnor2_1 | xnor2_1 | cell_fall | A < B | A < B | True | True | True |
| a2111oi_0 | a211oi_1 | cell_rise | B1 < A1 < A2 < C1 | C1 < A1 < A2 < B1 | False | False | False |
| a2111oi_0 | a211oi_1 | cell_fall | B1 < C1 < A2 < A1 | C1 < B1 < A2 < A1 | False | False | False |
| a211oi_1 | a211oi_1 | cell_rise | C1 < A1 < A2 < B1 | C1 < A1 < A2 < B1 | True | True | True |
| a211oi_1 | a211oi_1 | cell_fall | C1 < B1 < A2 < A1 | C1 < B1 < A2 < A1 | True | True | True |

Same fastest pin in hd and hdll (ours): 49 of 54 (cell, edge, point) rows; same full order: 49; shipped tables agree on the fastest pin in 51 of 54.

## ff_100C_1v95

At H = 4 (load = 4 x the pin's own capacitance), ours and shipped:

| pair | related_pin | edge | hd_cin_fF | hdll_cin_fF | hd_ours_ps | hdll_ours_ps | hdll_over_hd_ours | hdll_over_hd_shipped |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise | 2.59 | 2.68 | 78.25 | 86.25 | 1.10 | 1.07 |
| inv_1 | A | fall | 2.59 | 2.68 | 48.57 | 46.27 | 0.95 | 0.95 |
| inv_4 | A | rise | 10.28 | 10.65 | 82.50 | 90.79 | 1.10 | 1.11 |
| inv_4 | A | fall | 10.28 | 10.65 | 50.60 | 48.57 | 0.96 | 0.96 |
| nand2_8 | A | rise | 20.19 | 20.96 | 84.41 | 93.26 | 1.10 | 1.11 |
| nand2_8 | A | fall | 20.19 | 20.96 | 80.42 | 80.93 | 1.01 | 1.01 |
| nand2_8 | B | rise | 20.10 | 20.89 | 90.07 | 100.14 | 1.11 | 1.12 |
| nand2_8 | B | fall | 20.10 | 20.89 | 83.13 | 85.43 | 1.03 | 1.04 |
| nand4_1 | A | rise | 2.73 | 2.83 | 90.43 | 100.90 | 1.12 | 1.09 |
| nand4_1 | A | fall | 2.73 | 2.83 | 102.42 | 103.08 | 1.01 | 0.99 |
| nand4_1 | B | rise | 2.82 | 2.92 | 98.72 | 110.55 | 1.12 | 1.11 |
| nand4_1 | B | fall | 2.82 | 2.92 | 113.51 | 114.68 | 1.01 | 1.00 |
| nand4_1 | C | rise | 2.72 | 2.84 | 101.67 | 114.68 | 1.13 | 1.12 |
| nand4_1 | C | fall | 2.72 | 2.84 | 114.26 | 116.87 | 1.02 | 1.01 |
| nand4_1 | D | rise | 2.54 | 2.63 | 100.12 | 112.62 | 1.12 | 1.11 |
| nand4_1 | D | fall | 2.54 | 2.63 | 111.51 | 113.92 | 1.02 | 1.01 |
| nor3_2 | A | rise | 5.07 | 5.25 | 240.30 | 291.56 | 1.21 | 1.19 |
| nor3_2 | A | fall | 5.07 | 5.25 | 57.77 | 55.72 | 0.96 | 0.95 |
| nor3_2 | B | rise | 5.14 | 5.30 | 227.03 | 275.63 | 1.21 | 1.19 |
| nor3_2 | B | fall | 5.14 | 5.30 | 57.24 | 55.51 | 0.97 | 0.96 |
| nor3_2 | C | rise | 5.16 | 5.40 | 198.20 | 241.70 | 1.22 | 1.19 |
| nor3_2 | C | fall | 5.16 | 5.40 | 52.77 | 51.19 | 0.97 | 0.96 |
| a21oi_1 | A1 | rise | 2.79 | 2.85 | 161.01 | 189.38 | 1.18 | 1.18 |
| a21oi_1 | A1 | fall | 2.79 | 2.85 | 77.90 | 76.64 | 0.98 | 0.99 |
| a21oi_1 | A2 | rise | 2.56 | 2.62 | 170.18 | 199.71 | 1.17 | 1.16 |
| a21oi_1 | A2 | fall | 2.56 | 2.62 | 76.51 | 75.89 | 0.99 | 0.98 |
| a21oi_1 | B1 | rise | 2.73 | 2.82 | 159.84 | 187.65 | 1.17 | 1.59 |
| a21oi_1 | B1 | fall | 2.73 | 2.82 | 55.05 | 52.18 | 0.95 | 0.96 |
| o21ai_2 | A1 | rise | 5.54 | 5.73 | 169.47 | 202.17 | 1.19 | 1.19 |
| o21ai_2 | A1 | fall | 5.54 | 5.73 | 83.53 | 84.48 | 1.01 | 1.00 |
| o21ai_2 | A2 | rise | 5.03 | 5.21 | 146.35 | 173.79 | 1.19 | 1.18 |
| o21ai_2 | A2 | fall | 5.03 | 5.21 | 73.73 | 74.70 | 1.01 | 1.00 |
| o21ai_2 | B1 | rise | 5.15 | 5.34 | 85.30 | 94.20 | 1.10 | 1.13 |
| o21ai_2 | B1 | fall | 5.15 | 5.34 | 74.42 | 74.14 | 1.00 | 1.23 |
| mux2i_1 | A0 | rise | 2.61 | 2.70 | 157.75 | 185.08 | 1.17 | 1.29 |
| mux2i_1 | A0 | fall | 2.61 | 2.70 | 81.26 | 79.19 | 0.97 | 1.08 |
| mux2i_1 | A1 | rise | 2.86 | 2.92 | 159.65 | 188.00 | 1.18 | 1.30 |
| mux2i_1 | A1 | fall | 2.86 | 2.92 | 89.36 | 87.97 | 0.98 | 1.12 |
| mux2i_1 | S | rise | 5.31 | 5.45 | 272.58 | 323.00 | 1.18 | 1.18 |
| mux2i_1 | S | fall | 5.31 | 5.45 | 170.89 | 175.83 | 1.03 | 1.03 |
| xnor2_1 | A | rise | 4.84 | 5.02 | 237.13 | 286.44 | 1.21 | 1.20 |
| xnor2_1 | A | fall | 4.84 | 5.02 | 152.39 | 158.83 | 1.04 | 1.05 |
| xnor2_1 | B | rise | 4.82 | 4.98 | 226.19 | 271.65 | 1.20 | 1.19 |
| xnor2_1 | B | fall | 4.82 | 4.98 | 158.16 | 165.91 | 1.05 | 1.04 |
| a2111oi_0 / a211oi_1 | A1 | rise | 2.23 | 2.91 | 396.26 | 293.23 | 0.74 | 0.73 |
| a2111oi_0 / a211oi_1 | A1 | fall | 2.23 | 2.91 | 110.91 | 84.72 | 0.76 | 0.75 |
| a2111oi_0 / a211oi_1 | A2 | rise | 2.11 | 2.65 | 414.37 | 308.57 | 0.74 | 0.74 |
| a2111oi_0 / a211oi_1 | A2 | fall | 2.11 | 2.65 | 109.86 | 83.05 | 0.76 | 0.76 |
| a2111oi_0 / a211oi_1 | B1 | rise | 2.06 | 2.92 | 390.44 | 306.83 | 0.79 | 0.96 |
| a2111oi_0 / a211oi_1 | B1 | fall | 2.06 | 2.92 | 74.36 | 60.24 | 0.81 | 0.83 |
| a2111oi_0 / a211oi_1 | C1 | rise | 2.28 | 2.82 | 396.23 | 268.89 | 0.68 | 0.83 |
| a2111oi_0 / a211oi_1 | C1 | fall | 2.28 | 2.82 | 75.83 | 53.61 | 0.71 | 0.73 |
| a211oi_1 | A1 | rise | 2.82 | 2.91 | 237.99 | 293.23 | 1.23 | 1.25 |
| a211oi_1 | A1 | fall | 2.82 | 2.91 | 85.29 | 84.72 | 0.99 | 0.99 |
| a211oi_1 | A2 | rise | 2.59 | 2.65 | 254.21 | 308.57 | 1.21 | 1.22 |
| a211oi_1 | A2 | fall | 2.59 | 2.65 | 83.96 | 83.05 | 0.99 | 0.99 |
| a211oi_1 | B1 | rise | 2.86 | 2.92 | 252.86 | 306.83 | 1.21 | 1.64 |
| a211oi_1 | B1 | fall | 2.86 | 2.92 | 62.25 | 60.24 | 0.97 | 1.00 |
| a211oi_1 | C1 | rise | 2.77 | 2.82 | 222.47 | 268.89 | 1.21 | 1.60 |
| a211oi_1 | C1 | fall | 2.77 | 2.82 | 55.89 | 53.61 | 0.96 | 0.96 |

- At 2 fF: hd faster on 55% of 60 (pin, edge) rows (ours); median ratio 1.007 ours, 1.049 shipped.
- At 10 fF: hd faster on 50% of 60 (pin, edge) rows (ours); median ratio 1.000 ours, 1.042 shipped.
- At H = 4: hd faster on 62% of 60 rows (ours); median ratio 1.025 ours, 1.044 shipped.
- True twins at H = 4, output fall: hdll/hd 0.95-1.05 (median 0.993) ours, median 0.998 shipped; hd faster on 11 of 26 pins.
- True twins at H = 4, output rise: hdll/hd 1.10-1.23 (median 1.177) ours, median 1.185 shipped; hd faster on 26 of 26 pins.

Does the fast pin stay the fast pin? Related pins fastest first at H = 4, per output edge:

| hd_cell | hdll_cell | table | hd_ours | hdll_ours | same_fastest_ours | same_order_ours | same_fastest_shipped |
|---|---|---|---|---|---|---|---|
| nand2_8 | nand2_8 | cell_rise | A < B | A < B | True | True | True |
| nand2_8 | nand2_8 | cell_fall | A < B | A < B | True | True | True |
| nand4_1 | nand4_1 | cell_rise | A < B < D < C | A < B < D < C | True | True | True |
| nand4_1 | nand4_1 | cell_fall | A < D < B < C | A < D < B < C | True | True | True |
| nor3_2 | nor3_2 | cell_rise | C < B < A | C < B < A | True | True | True |
| nor3_2 | nor3_2 | cell_fall | C < B < A | C < B < A | True | True | True |
| a21oi_1 | a21oi_1 | cell_rise | B1 < A1 < A2 | B1 < A1 < A2 | True | True | True |
| a21oi_1 | a21oi_1 | cell_fall | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| o21ai_2 | o21ai_2 | cell_fall | A2 < B1 < A1 | B1 < A2 < A1 | False | False | False |
| mux2i_1 | mux2i_1 | cell_rise | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | True | True | True |
| xnor2_1 | xnor2_1 | cell_rise | B < A | B < A | True | True | True |
| xnor2_1 | xnor2_1 | cell_fall | A < B | A < B | True | True | True |
| a2111oi_0 | a211oi_1 | cell_rise | B1 < C1 < A1 < A2 | C1 < A1 < B1 < A2 | False | False | False |
| a2111oi_0 | a211oi_1 | cell_fall | B1 < C1 < A2 < A1 | C1 < B1 < A2 < A1 | False | False | False |
| a211oi_1 | a211oi_1 | cell_rise | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | True | True | True |
| a211oi_1 | a211oi_1 | cell_fall | C1 < B1 < A2 < A1 | C1 < B1 < A2 < A1 | True | True | True |

Same fastest pin in hd and hdll (ours): 49 of 54 (cell, edge, point) rows; same full order: 47; shipped tables agree on the fastest pin in 49 of 54.
