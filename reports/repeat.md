# Run to run

`jaggedpin repeat` wrote this file from pairs of builds of the same cells, each made from nothing by `make`: every timing-table value both hold, compared. The findings take the worst |difference| as a term of their tie margin. Each row names its two builds.

| library | corner | kind | tables | cells | values | identical | worst_abs_ps | worst_rel_pct | runs |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | ff_100C_1v95 | plain | delay | 2 | 6808 | 6808 | 0 | 0 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hd | ff_100C_1v95 | rc | delay | 2 | 5540 | 1 | 1.57e-07 | 1.46e-07 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hd | ss_n40C_1v44 | plain | delay | 2 | 1892 | 1892 | 0 | 0 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hd | ss_n40C_1v44 | rc | delay | 2 | 1662 | 3 | 0.000177 | 2.89e-06 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hd | tt_025C_1v80 | plain | constraint | 2 | 459 | 160 | 0.775 | 7.25 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: .ci/run in a clean clone at 8b9a555 with an empty HOME (2026-12-18); the characterisation code of the two commits is the same |
| sky130_fd_sc_hd | tt_025C_1v80 | plain | delay | 20 | 28006 | 28006 | 0 | 0 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: .ci/run in a clean clone at 8b9a555 with an empty HOME (2026-12-18); the characterisation code of the two commits is the same |
| sky130_fd_sc_hd | tt_025C_1v80 | rc | constraint | 2 | 474 | 74 | 0.682 | 8.49 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: .ci/run in a clean clone at 8b9a555 with an empty HOME (2026-12-18); the characterisation code of the two commits is the same |
| sky130_fd_sc_hd | tt_025C_1v80 | rc | delay | 23 | 23122 | 1337 | 0.415 | 0.126 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: .ci/run in a clean clone at 8b9a555 with an empty HOME (2026-12-18); the characterisation code of the two commits is the same |
| sky130_fd_sc_hdll | ff_100C_1v95 | plain | delay | 2 | 6116 | 6116 | 0 | 0 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hdll | ff_100C_1v95 | rc | delay | 2 | 4320 | 292 | 7.68e-07 | 1.42e-07 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hdll | ss_n40C_1v44 | plain | delay | 2 | 2334 | 2334 | 0 | 0 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hdll | ss_n40C_1v44 | rc | delay | 2 | 2142 | 88 | 9.25e-07 | 2.03e-07 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hdll | tt_025C_1v80 | plain | delay | 2 | 3502 | 3502 | 0 | 0 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
| sky130_fd_sc_hdll | tt_025C_1v80 | rc | delay | 2 | 2414 | 101 | 3.85e-06 | 5.5e-06 | build A: make -k everything in a worktree at 0cb1e92 (2026-12-18); build B: a clean clone at 8b9a555 (its characterisation code the same), make libs for nand4_1 and a21oi_1 at each (library, corner) but hd tt (2026-12-18) |
