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
