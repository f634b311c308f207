# Benchmark: 11 cells, sky130_fd_sc_hd tt_025C_1v80, rc netlists

`make bench`: `make -j2 libs` from an empty build folder (extraction included) on 8 cores available, 2 jobs. Tables are 13x13 (the shipped 7x7 grid plus midpoints).

| measure | figure | goal | met |
|---|---|---|---|
| wall time, all cells | 446 s | <= 600 s | True |
| non-ngspice overhead | 7.0% | <= 10% | True |
| peak memory per process | 214 MB | < 500 MB | True |

| cell | arcs | transients | sessions | ngspice_seconds | wall_seconds | overhead_pct | peak_rss_mb_python | peak_rss_mb_ngspice |
|---|---|---|---|---|---|---|---|---|
| a2111oi_0 | 5 | 3806 | 3 | 153.0 | 185.6 | 17.6 | 213.6 | 125.8 |
| a21oi_1 | 3 | 1730 | 3 | 38.7 | 41.6 | 6.9 | 147.7 | 104.4 |
| buf_1 | 1 | 361 | 4 | 15.1 | 15.7 | 3.7 | 103.9 | 103.9 |
| inv_1 | 1 | 346 | 3 | 8.0 | 8.4 | 5.6 | 104.4 | 94.8 |
| inv_4 | 1 | 346 | 3 | 15.9 | 16.4 | 3.3 | 102.8 | 94.6 |
| mux2i_1 | 4 | 2076 | 3 | 86.1 | 90.3 | 4.7 | 160.2 | 108.7 |
| nand2_8 | 2 | 692 | 3 | 136.5 | 138.0 | 1.1 | 121.8 | 95.4 |
| nand4_1 | 4 | 1386 | 4 | 43.9 | 46.0 | 4.6 | 136.7 | 136.7 |
| nor3_2 | 3 | 1038 | 3 | 53.6 | 55.4 | 3.1 | 127.5 | 99.4 |
| o21ai_2 | 3 | 1730 | 3 | 88.4 | 92.2 | 4.1 | 150.6 | 104.4 |
| xnor2_1 | 4 | 1392 | 4 | 67.9 | 70.5 | 3.7 | 140.9 | 140.9 |

Transients in all: 14903; sum of per-cell wall times 760 s, of which ngspice 707 s.

## Transients before and after: sky130_fd_sc_hd tt_025C_1v80, rc and plain

the two .ci/run builds of clean clones, before at 63a2b47 and after at 8b9a555 (issue 51), run side by side in the same hour on 2 pinned cores each (taskset 0,1 and 2,3), empty HOME, 2026-12-18: .ci/run 2703 s before, 2552 s after

| per (cell, netlist) | median before | median after | total before | total after | after / before |
|---|---|---|---|---|---|
| transients | 766.0 | 804.0 | 51489 | 49184 | 0.96 |
| ngspice seconds | 13.8 | 11.2 | 2505 | 2426 | 0.97 |

The ten largest after (transients):

| cell | netlist | transients_before | transients_after | transients_ratio | ngspice_seconds_before | ngspice_seconds_after | ngspice_ratio |
|---|---|---|---|---|---|---|---|
| dfxtp_2 | plain | 2709 | 2802 | 1.03 | 343.74 | 350.35 | 1.02 |
| dfxtp_1 | rc | 2499 | 2712 | 1.09 | 491.79 | 540.73 | 1.10 |
| a2111oi_0 | plain | 3973 | 2709 | 0.68 | 61.39 | 33.60 | 0.55 |
| dfxtp_1 | plain | 2709 | 2695 | 0.99 | 315.26 | 306.14 | 0.97 |
| dfxtp_2 | rc | 2501 | 2694 | 1.08 | 567.38 | 614.98 | 1.08 |
| o21ai_2 | plain | 1889 | 2638 | 1.40 | 33.75 | 42.18 | 1.25 |
| mux2i_1 | plain | 2120 | 2504 | 1.18 | 35.93 | 35.68 | 0.99 |
| a21oi_1 | plain | 1852 | 2185 | 1.18 | 16.98 | 20.09 | 1.18 |
| a2111oi_0 | rc | 3900 | 2168 | 0.56 | 73.00 | 30.72 | 0.42 |
| o21ai_2 | rc | 1818 | 2145 | 1.18 | 51.00 | 46.37 | 0.91 |

Every (cell, netlist):

| cell | netlist | transients_before | transients_after | transients_ratio | ngspice_seconds_before | ngspice_seconds_after | ngspice_ratio |
|---|---|---|---|---|---|---|---|
| a2111oi_0 | plain | 3973 | 2709 | 0.68 | 61.39 | 33.60 | 0.55 |
| a21oi_1 | plain | 1852 | 2185 | 1.18 | 16.98 | 20.09 | 1.18 |
| and2_1 | plain | 745 | 428 | 0.57 | 10.09 | 4.99 | 0.49 |
| and2_2 | plain | 709 | 364 | 0.51 | 8.54 | 3.85 | 0.45 |
| buf_1 | plain | 367 | 206 | 0.56 | 6.03 | 3.19 | 0.53 |
| buf_2 | plain | 359 | 205 | 0.57 | 4.02 | 2.60 | 0.65 |
| buf_6 | plain | 351 | 203 | 0.58 | 7.87 | 4.40 | 0.56 |
| clkinv_4 | plain | 381 | 742 | 1.95 | 4.78 | 8.87 | 1.86 |
| clkinvlp_4 | plain | 437 | 534 | 1.22 | 5.67 | 7.16 | 1.26 |
| dfxtp_1 | plain | 2709 | 2695 | 0.99 | 315.26 | 306.14 | 0.97 |
| dfxtp_2 | plain | 2709 | 2802 | 1.03 | 343.74 | 350.35 | 1.02 |
| inv_1 | plain | 391 | 695 | 1.78 | 2.05 | 4.63 | 2.26 |
| inv_4 | plain | 382 | 727 | 1.90 | 4.53 | 11.22 | 2.48 |
| mux2i_1 | plain | 2120 | 2504 | 1.18 | 35.93 | 35.68 | 0.99 |
| nand2_1 | plain | 787 | 1325 | 1.68 | 7.74 | 11.16 | 1.44 |
| nand2_8 | plain | 775 | 1289 | 1.66 | 37.17 | 49.13 | 1.32 |
| nand4_1 | plain | 1547 | 1095 | 0.71 | 20.76 | 13.65 | 0.66 |
| nor3_2 | plain | 1085 | 1232 | 1.14 | 21.56 | 21.46 | 1.00 |
| o21ai_2 | plain | 1889 | 2638 | 1.40 | 33.75 | 42.18 | 1.25 |
| xnor2_1 | plain | 1498 | 1526 | 1.02 | 30.82 | 24.16 | 0.78 |
| a2111oi_0 | rc | 3900 | 2168 | 0.56 | 73.00 | 30.72 | 0.42 |
| a21oi_1 | rc | 1793 | 2012 | 1.12 | 23.82 | 25.32 | 1.06 |
| and2_1 | rc | 705 | 363 | 0.51 | 9.69 | 4.14 | 0.43 |
| and2_2 | rc | 709 | 376 | 0.53 | 13.26 | 6.43 | 0.49 |
| buf_1 | rc | 361 | 186 | 0.52 | 3.70 | 2.28 | 0.62 |
| buf_2 | rc | 360 | 187 | 0.52 | 5.50 | 2.74 | 0.50 |
| buf_6 | rc | 351 | 192 | 0.55 | 13.77 | 6.57 | 0.48 |
| clkinv_4 | rc | 385 | 430 | 1.12 | 9.73 | 7.84 | 0.81 |
| clkinvlp_4 | rc | 420 | 453 | 1.08 | 7.06 | 5.94 | 0.84 |
| dfxtp_1 | rc | 2499 | 2712 | 1.09 | 491.79 | 540.73 | 1.10 |
| dfxtp_2 | rc | 2501 | 2694 | 1.08 | 567.38 | 614.98 | 1.08 |
| inv_1 | rc | 375 | 574 | 1.53 | 2.30 | 4.32 | 1.88 |
| inv_2 | rc | 384 | 703 | 1.83 | 4.19 | 6.24 | 1.49 |
| inv_4 | rc | 379 | 686 | 1.81 | 6.06 | 10.00 | 1.65 |
| mux2i_1 | rc | 2122 | 1438 | 0.68 | 48.57 | 23.93 | 0.49 |
| nand2_1 | rc | 766 | 624 | 0.81 | 6.58 | 5.07 | 0.77 |
| nand2_8 | rc | 718 | 732 | 1.02 | 58.22 | 44.34 | 0.76 |
| nand3_2 | rc | 1130 | 808 | 0.72 | 26.91 | 14.42 | 0.54 |
| nand4_1 | rc | 1508 | 902 | 0.60 | 28.89 | 11.99 | 0.42 |
| nor2_2 | rc | 717 | 804 | 1.12 | 12.46 | 11.12 | 0.89 |
| nor3_2 | rc | 1064 | 975 | 0.92 | 30.69 | 24.38 | 0.79 |
| o21ai_2 | rc | 1818 | 2145 | 1.18 | 51.00 | 46.37 | 0.91 |
| xnor2_1 | rc | 1458 | 916 | 0.63 | 31.41 | 17.26 | 0.55 |
