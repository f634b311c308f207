# The verification stage: every entry type against direct ngspice

Run: `make` (`jaggedpin verify` per cell, then `jaggedpin compare`), sky130_fd_sc_hd tt_025C_1v80, 2026-12-19. Each figure is the worst over the cell's groups and points: timing tables |error| in % off the grid (25 midpoints per table, each side state) and on it (four corners and the middle); setup and hold |file - ngspice boundary| in ps; entries the share that disagrees in %; max_transition_ngspice the output's max_transition against ngspice's worst transition at its max_capacitance; pin cap the delay-equivalence figure (rc, reported only; the library's inv_1 drives the pin, and a twin of it a capacitor of the file's value), beside it the same check with the kit's shipped value. The gates: 5% (timing, max_transition_ngspice), 5 ps (setup and hold), 0% (entries); a model that misses one is left out of the written libraries (GAPS.md).

## rc

| cell | cell_rise offgrid % | cell_rise ongrid % | cell_fall offgrid % | cell_fall ongrid % | rise_transition offgrid % | rise_transition ongrid % | fall_transition offgrid % | fall_transition ongrid % | three_state_enable % | three_state_disable % | states per point (most) | setup/hold ps | function % | three_state % | timing_sense % | timing_type % | max_capacitance % | max_transition % | max_transition_ngspice % | pin cap (delay eq.) % | kit's pin cap, same check % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 2.49 | 0.06 | 7.20 | 0.09 | 2.87 | 0.45 | 1.29 | 0.19 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 1.67 | 4.69 | 4.48 |
| inv_4 | 1.48 | 0.07 | 4.53 | 0.11 | 1.46 | 0.10 | 3.46 | 0.49 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.34 | 8.41 | 7.68 |
| nand2_8 | 3.16 | 0.18 | 3.51 | 2.61 | 3.43 | 0.22 | 2.00 | 0.07 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 12.67 | 8.33 |
| nand4_1 | 3.40 | 0.07 | 4.05 | 0.23 | 3.42 | 0.38 | 2.23 | 0.28 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.10 | 9.41 | 8.31 |
| nor3_2 | 2.49 | 0.07 | 3.09 | 0.23 | 2.52 | 0.27 | 3.90 | 0.15 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.56 | 13.72 | 9.63 |
| a21oi_1 | 3.10 | 0.08 | 8.59 | 0.40 | 3.09 | 0.19 | 3.37 | 0.36 | - | - | 3 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.75 | 9.07 | 7.30 |
| o21ai_2 | 3.73 | 0.06 | 10.39 | 0.35 | 3.62 | 0.30 | 3.82 | 0.20 | - | - | 3 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.13 | 13.25 | 10.01 |
| mux2i_1 | 2.82 | 0.07 | 3.60 | 1.48 | 2.63 | 0.30 | 3.18 | 0.41 | - | - | 2 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.24 | 15.10 | 11.69 |
| xnor2_1 | 3.50 | 0.06 | 3.65 | 0.34 | 2.44 | 0.34 | 2.46 | 0.42 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.04 | 13.41 | 7.27 |
| a2111oi_0 | 2.21 | 0.17 | 3.89 | 0.44 | 2.13 | 0.32 | 3.03 | 0.49 | - | - | 3 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.14 | 7.48 | 7.28 |
| buf_1 | 4.25 | 0.07 | 2.12 | 0.10 | 1.72 | 0.30 | 2.53 | 0.40 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.06 | 18.96 | 11.03 |
| dfxtp_1 | 1.63 | 0.20 | 1.64 | 0.05 | 0.37 | 0.17 | 0.44 | 0.33 | - | - | - | 2.03 | - | - | - | - | 0.00 | 0.00 | - | - | - |
| nand2_1 | 3.59 | 0.06 | 3.45 | 0.05 | 3.53 | 0.49 | 2.67 | 0.19 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 1.12 | 7.82 | 7.74 |
| clkinvlp_4 | 1.18 | 0.03 | 1.52 | 0.05 | 3.51 | 0.17 | 1.87 | 0.20 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.07 | 18.31 | 13.09 |
| buf_2 | 3.43 | 0.07 | 2.43 | 0.08 | 1.86 | 0.29 | 2.73 | 0.27 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.04 | 8.25 | 5.76 |
| and2_1 | 3.35 | 0.11 | 2.25 | 0.11 | 1.50 | 0.44 | 2.25 | 0.43 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.02 | 10.66 | 9.24 |
| dfxtp_2 | 1.62 | 0.19 | 1.65 | 0.10 | 0.48 | 0.10 | 0.79 | 0.42 | - | - | - | 2.00 | - | - | - | - | 0.00 | 0.00 | - | - | - |
| clkinv_4 | 1.65 | 0.10 | 2.05 | 0.11 | 1.59 | 0.20 | 1.73 | 0.15 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.04 | 13.47 | 9.16 |
| buf_6 | 4.01 | 0.13 | 2.32 | 0.05 | 2.25 | 0.24 | 3.01 | 0.24 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.04 | 9.93 | 8.41 |
| and2_2 | 3.28 | 0.06 | 2.34 | 0.09 | 1.73 | 0.47 | 2.56 | 0.36 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 | 8.52 | 7.89 |

## plain

| cell | cell_rise offgrid % | cell_rise ongrid % | cell_fall offgrid % | cell_fall ongrid % | rise_transition offgrid % | rise_transition ongrid % | fall_transition offgrid % | fall_transition ongrid % | three_state_enable % | three_state_disable % | states per point (most) | setup/hold ps | function % | three_state % | timing_sense % | timing_type % | max_capacitance % | max_transition % | max_transition_ngspice % | pin cap (delay eq.) % | kit's pin cap, same check % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | 2.80 | 0.09 | 7.72 | 0.12 | 3.04 | 0.35 | 1.60 | 0.54 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 1.15 | - | - |
| inv_4 | 1.51 | 0.07 | 2.48 | 0.14 | 1.90 | 0.32 | 1.65 | 0.42 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.12 | - | - |
| nand2_8 | 3.04 | 0.08 | 2.48 | 0.22 | 3.61 | 0.37 | 4.07 | 0.55 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.09 | - | - |
| nand4_1 | 3.67 | 0.09 | 3.92 | 0.08 | 3.97 | 0.40 | 2.45 | 0.13 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.06 | - | - |
| nor3_2 | 2.98 | 0.08 | 3.83 | 0.23 | 2.76 | 0.49 | 3.70 | 0.46 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.05 | - | - |
| a21oi_1 | 3.59 | 0.11 | 3.54 | 0.28 | 3.58 | 0.43 | 2.16 | 0.40 | - | - | 3 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | - | - |
| o21ai_2 | 3.47 | 0.12 | 3.64 | 0.33 | 3.23 | 0.21 | 2.18 | 0.43 | - | - | 3 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.06 | - | - |
| mux2i_1 | 3.20 | 0.07 | 3.25 | 0.50 | 3.16 | 0.23 | 2.13 | 0.36 | - | - | 2 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.04 | - | - |
| xnor2_1 | 3.18 | 0.09 | 6.90 | 0.21 | 3.15 | 0.27 | 3.24 | 0.45 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.07 | - | - |
| a2111oi_0 | 2.40 | 0.15 | 15.17 | 0.89 | 2.29 | 0.29 | 4.07 | 0.37 | - | - | 3 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | - | - |
| buf_1 | 3.76 | 0.07 | 2.19 | 0.15 | 2.20 | 0.24 | 3.45 | 0.42 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.09 | - | - |
| dfxtp_1 | 1.98 | 0.06 | 2.33 | 0.10 | 0.58 | 0.21 | 0.58 | 0.28 | - | - | - | 2.60 | - | - | - | - | 0.00 | 0.00 | - | - | - |
| nand2_1 | 2.61 | 0.09 | 3.16 | 0.10 | 2.93 | 0.38 | 4.81 | 0.26 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.56 | - | - |
| clkinvlp_4 | 1.22 | 0.06 | 2.26 | 0.07 | 2.74 | 0.14 | 2.62 | 0.15 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.14 | - | - |
| buf_2 | 3.96 | 0.09 | 2.58 | 0.18 | 3.13 | 0.41 | 3.47 | 0.31 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | - | - |
| and2_1 | 3.15 | 0.09 | 2.33 | 0.25 | 1.72 | 0.39 | 3.24 | 0.37 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | - | - |
| dfxtp_2 | 1.92 | 0.06 | 2.27 | 0.08 | 0.75 | 0.19 | 0.98 | 0.22 | - | - | - | 2.67 | - | - | - | - | 0.00 | 0.00 | - | - | - |
| clkinv_4 | 1.68 | 0.06 | 4.70 | 0.07 | 2.81 | 0.20 | 2.71 | 0.18 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.08 | - | - |
| buf_6 | 3.49 | 0.07 | 2.39 | 0.14 | 2.41 | 0.38 | 3.89 | 0.22 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.06 | - | - |
| and2_2 | 3.83 | 0.12 | 2.43 | 0.25 | 2.61 | 0.50 | 3.31 | 0.31 | - | - | 1 | - | 0.00 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.07 | - | - |

## rc, beside the sample (in no written library; tests/test_three_state.py and tests/test_verify.py judge them)

| cell | cell_rise offgrid % | cell_rise ongrid % | cell_fall offgrid % | cell_fall ongrid % | rise_transition offgrid % | rise_transition ongrid % | fall_transition offgrid % | fall_transition ongrid % | three_state_enable % | three_state_disable % | states per point (most) | setup/hold ps | function % | three_state % | timing_sense % | timing_type % | max_capacitance % | max_transition % | max_transition_ngspice % | pin cap (delay eq.) % | kit's pin cap, same check % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| einvp_1 | 2.92 | 0.07 | 2.67 | 0.13 | 3.24 | 0.41 | 1.98 | 0.18 | 3.37 | 3.05 | 1 | - | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.78 | 24.20 | 13.10 |

## Planted faults (tests/, each must fail on its group and on no other)

| fault | issue | test | caught by |
|---|---|---|---|
| a clock-to-output arc's rising_edge flipped to falling_edge | 21 | test_fault_verify_rising_edge_to_falling_edge | check.verify (the test fails if not) |
| one table x2 | 22 | test_fault_verify_table_x2 | check.verify (the test fails if not) |
| cell_rise and cell_fall swapped | 22 | test_fault_verify_cell_rise_fall_swapped | check.verify (the test fails if not) |
| timing_sense flipped | 22 | test_fault_verify_timing_sense_flipped | check.verify (the test fails if not) |
| the default group replaced by the fastest state | 22 | test_fault_verify_default_group_fastest_state | check.verify (the test fails if not) |
| three_state_enable and three_state_disable swapped | 22 | test_fault_verify_three_state_enable_disable_swapped | check.verify (the test fails if not) |
| one pin's capacitance x2 | 22 | not built (GAPS.md) | - |
| rise_constraint and fall_constraint swapped on one table | 26 | test_fault_verify_rise_fall_constraint_swapped | check.verify (the test fails if not) |
