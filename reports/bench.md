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

## The whole library: sky130_fd_sc_hd tt_025C_1v80, rc

`make -j8 library` (`jaggedpin bench --library` reads what it left under build/): every non-sequential cell and the built flip-flops, extraction and verification included (the wall time runs from the first characterisation's start to the last file the run wrote). make library of 84ecebd from a clean build, 2026-12-20: rc characterised by make -j7 (10:17-12:07), then the rc verification by make on 7+1 cores and a few cells again by jaggedpin verify of b72c894 (13:40-14:33); the plain half ran 12:00-12:50 between them (152 cells) and was stopped

| measure | figure | goal | met |
|---|---|---|---|
| wall time of the run | 4.25 h (8 jobs) | <= 2 h on 8 cores | False |
| characterisations per hour | 85 (363 cell x netlist runs) | - | - |
| cells per hour (every netlist kind) | 85 (363 cells) | - | - |
| ngspice share of the cells' wall time | 97.3% | - | - |
| peak memory, a worker / an ngspice | 231 / 322 MB | - | - |
| slowest cell | a41oi_4 (rc) 1567 s | <= 600 s each | False |
| cells over 10 minutes | 16 | 0 | False |

The 15 slowest (cell, netlist) runs:

| cell | netlist | arcs | transients | ngspice_seconds | wall_seconds | transients_per_s | peak_rss_mb_python |
|---|---|---|---|---|---|---|---|
| a41oi_4 | rc | 5 | 11133 | 1547.0 | 1566.6 | 7.2 | 157.7 |
| dfxbp_2 | rc | 2 | 2887 | 1516.2 | 1519.3 | 1.9 | 141.1 |
| o41ai_4 | rc | 5 | 10564 | 1429.5 | 1449.6 | 7.4 | 158.8 |
| dfxtp_4 | rc | 1 | 2691 | 1228.8 | 1231.5 | 2.2 | 137.9 |
| dfxbp_1 | rc | 2 | 2887 | 1175.9 | 1178.6 | 2.5 | 138.8 |
| mux4_4 | rc | 8 | 11402 | 1136.2 | 1150.5 | 10.0 | 231.0 |
| a221oi_4 | rc | 5 | 8688 | 1097.6 | 1114.3 | 7.9 | 154.2 |
| dfxtp_2 | rc | 1 | 2697 | 1040.6 | 1043.5 | 2.6 | 138.9 |
| mux4_2 | rc | 8 | 11663 | 956.9 | 970.1 | 12.2 | 228.7 |
| mux4_1 | rc | 8 | 12659 | 929.3 | 943.9 | 13.6 | 223.2 |
| dfxtp_1 | rc | 1 | 2715 | 895.5 | 898.0 | 3.0 | 138.2 |
| a311oi_4 | rc | 5 | 7045 | 842.2 | 854.7 | 8.4 | 147.1 |
| o32ai_4 | rc | 5 | 6399 | 768.7 | 786.2 | 8.3 | 154.6 |
| a41oi_2 | rc | 5 | 11216 | 751.4 | 771.7 | 14.9 | 163.4 |
| a32oi_4 | rc | 5 | 6386 | 707.4 | 720.1 | 9.0 | 154.9 |

Transients in all: 659614; cell wall time summed 13.5 h, of which ngspice 13.1 h; peak memory of one ngspice process: median 30 MB, largest 322 MB.

Every (cell, netlist) characterisation over 5 minutes on one core, and what its time goes to (arcs, table-refinement records, transients, time points per transient):

| cell | netlist | wall_seconds | ngspice_seconds | arcs | refinement | transients | points_per_transient |
|---|---|---|---|---|---|---|---|
| a41oi_4 | rc | 1566.6 | 1547.0 | 5 | 10 | 11133 | 191.4 |
| dfxbp_2 | rc | 1519.3 | 1516.2 | 2 | 2 | 2887 | 845.1 |
| o41ai_4 | rc | 1449.6 | 1429.5 | 5 | 10 | 10564 | 179.3 |
| dfxtp_4 | rc | 1231.5 | 1228.8 | 1 | 1 | 2691 | 750.6 |
| dfxbp_1 | rc | 1178.6 | 1175.9 | 2 | 2 | 2887 | 757.8 |
| mux4_4 | rc | 1150.5 | 1136.2 | 8 | 12 | 11402 | 155.7 |
| a221oi_4 | rc | 1114.3 | 1097.6 | 5 | 10 | 8688 | 184.5 |
| dfxtp_2 | rc | 1043.5 | 1040.6 | 1 | 1 | 2697 | 756.0 |
| mux4_2 | rc | 970.1 | 956.9 | 8 | 12 | 11663 | 152.1 |
| mux4_1 | rc | 943.9 | 929.3 | 8 | 12 | 12659 | 142.6 |
| dfxtp_1 | rc | 898.0 | 895.5 | 1 | 1 | 2715 | 720.6 |
| a311oi_4 | rc | 854.7 | 842.2 | 5 | 10 | 7045 | 177.8 |
| o32ai_4 | rc | 786.2 | 768.7 | 5 | 10 | 6399 | 138.9 |
| a41oi_2 | rc | 771.7 | 751.4 | 5 | 10 | 11216 | 183.0 |
| a32oi_4 | rc | 720.1 | 707.4 | 5 | 10 | 6386 | 138.5 |
| o41ai_2 | rc | 661.8 | 640.8 | 5 | 10 | 10229 | 174.1 |
| a221oi_2 | rc | 569.5 | 552.7 | 5 | 10 | 8636 | 178.9 |
| o221ai_4 | rc | 567.2 | 556.6 | 5 | 10 | 5247 | 126.3 |
| o31ai_4 | rc | 543.6 | 532.3 | 4 | 8 | 5188 | 166.1 |
| fahcon_1 | rc | 533.9 | 523.8 | 9 | 12 | 4439 | 179.2 |
| a31oi_4 | rc | 527.7 | 517.7 | 4 | 8 | 5489 | 183.6 |
| o311ai_4 | rc | 493.2 | 485.1 | 5 | 10 | 4378 | 125.0 |
| a2111oi_4 | rc | 477.5 | 468.6 | 5 | 10 | 3622 | 172.4 |
| fah_1 | rc | 454.3 | 448.2 | 9 | 12 | 3438 | 190.1 |
| fa_4 | rc | 454.0 | 448.3 | 9 | 12 | 3268 | 167.5 |
| o32ai_2 | rc | 444.8 | 428.3 | 5 | 10 | 7004 | 140.0 |
| fahcin_1 | rc | 413.3 | 408.4 | 9 | 12 | 3267 | 181.3 |
| o32a_4 | rc | 408.1 | 401.3 | 5 | 10 | 4142 | 154.7 |
| o221a_4 | rc | 383.8 | 376.2 | 5 | 10 | 4105 | 151.9 |
| fa_2 | rc | 370.0 | 365.5 | 9 | 12 | 3284 | 174.9 |
| a311oi_2 | rc | 368.7 | 358.0 | 5 | 10 | 6682 | 167.4 |
| a221o_4 | rc | 359.7 | 352.2 | 5 | 10 | 4006 | 154.3 |
| o41ai_1 | rc | 352.8 | 335.3 | 5 | 10 | 10196 | 173.7 |
| a41o_4 | rc | 352.2 | 344.1 | 5 | 10 | 4073 | 151.9 |
| einvp_8 | rc | 347.2 | 343.1 | 3 | 6 | 1603 | 428.7 |
| a222oi_1 | rc | 346.0 | 327.5 | 6 | 12 | 11145 | 117.5 |
| a32o_4 | rc | 345.9 | 337.8 | 5 | 10 | 4295 | 152.8 |
| a211oi_4 | rc | 344.3 | 337.2 | 4 | 8 | 3251 | 181.1 |
| o41a_4 | rc | 331.1 | 323.9 | 5 | 10 | 3629 | 157.2 |
| o2bb2ai_4 | rc | 327.2 | 322.8 | 4 | 8 | 2538 | 149.1 |
| a32oi_2 | rc | 318.4 | 307.1 | 5 | 10 | 5916 | 131.0 |
| fa_1 | rc | 314.2 | 309.7 | 9 | 12 | 3240 | 163.7 |
