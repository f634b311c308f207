# Corners: tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95 for hd and hdll

`jaggedpin corners` writes this file (2026-12-18) from the runs of `make everything` (each corner's thresholds, units, supplies and temperature from its own shipped header, models from the matching section of libs.tech/ngspice/sky130.lib.spice). Each corner's tables start from that corner's own shipped index (the kit's ss and ff grids differ from tt's: ss slews reach further) and are refined where probes show interpolation needs it, so the comparison is made on the shipped points, point by point, with no interpolation; OpenSTA reads the corners together all the same.

## Accuracy against the shipped tables, per corner

Median |error| over every cell_* and *_transition point of an edge (bounds: rc 10%, plain 25%; per-table figures in accuracy.csv).

### sky130_fd_sc_hd

| cell | netlist | edge | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | signed_tt | signed_ss | signed_ff |
|---|---|---|---|---|---|---|---|---|
| a2111oi_0 | plain | fall | 17.7 | 15.2 | 14.3 | -19.4 | -13.0 | -20.5 |
| a2111oi_0 | plain | rise | 16.8 | 13.3 | 7.4 | -15.5 | -11.4 | -0.5 |
| a2111oi_0 | rc | fall | 1.0 | 1.5 | 2.0 | -0.6 | -0.7 | 0.5 |
| a2111oi_0 | rc | rise | 5.3 | 8.6 | 20.7 | 5.5 | 8.3 | 19.7 |
| a21oi_1 | plain | fall | 17.2 | 14.8 | 15.6 | -19.0 | -14.1 | -21.7 |
| a21oi_1 | plain | rise | 8.8 | 9.7 | 15.2 | -7.1 | 3.0 | -6.5 |
| a21oi_1 | rc | fall | 1.7 | 3.6 | 2.1 | -2.3 | -3.6 | -2.0 |
| a21oi_1 | rc | rise | 11.4 | 21.4 | 9.1 | 11.6 | 19.0 | 9.5 |
| and2_1 | plain | fall | 21.3 | 22.9 | 19.7 | -18.2 | -20.5 | -17.5 |
| and2_1 | plain | rise | 18.1 | 13.3 | 20.1 | -20.2 | -9.9 | -23.3 |
| and2_1 | rc | fall | 2.8 | 4.3 | 2.2 | 1.1 | 2.4 | 0.4 |
| and2_1 | rc | rise | 8.7 | 20.2 | 6.3 | 4.4 | 9.3 | 3.0 |
| and2_2 | plain | fall | 17.9 | 16.7 | 17.3 | -14.9 | -15.6 | -14.7 |
| and2_2 | plain | rise | 16.4 | 8.2 | 20.0 | -18.5 | -10.1 | -20.8 |
| and2_2 | rc | fall | 1.7 | 2.6 | 1.1 | 0.8 | 1.9 | 0.3 |
| and2_2 | rc | rise | 4.4 | 10.5 | 2.9 | 1.6 | 3.6 | 1.5 |
| buf_1 | plain | fall | 16.8 | 18.2 | 14.8 | -13.9 | -12.6 | -12.4 |
| buf_1 | plain | rise | 11.6 | 16.1 | 14.0 | -18.7 | -3.3 | -21.6 |
| buf_1 | rc | fall | 5.7 | 9.8 | 4.7 | 9.5 | 11.7 | 7.8 |
| buf_1 | rc | rise | 13.5 | 28.8 | 9.8 | 9.2 | 18.8 | 6.7 |
| buf_2 | plain | fall | 14.9 | 12.8 | 14.6 | -10.6 | -8.9 | -11.2 |
| buf_2 | plain | rise | 13.5 | 11.7 | 15.2 | -16.3 | -6.1 | -18.7 |
| buf_2 | rc | fall | 6.6 | 8.1 | 4.6 | 8.3 | 9.2 | 7.8 |
| buf_2 | rc | rise | 8.2 | 19.3 | 6.5 | 4.9 | 9.0 | 3.9 |
| buf_6 | plain | fall | 17.8 | 12.8 | 19.1 | -12.7 | -8.6 | -14.4 |
| buf_6 | plain | rise | 20.4 | 13.1 | 24.2 | -19.0 | -11.3 | -23.5 |
| buf_6 | rc | fall | 4.4 | 6.3 | 3.6 | 4.3 | 6.2 | 3.7 |
| buf_6 | rc | rise | 1.8 | 2.2 | 3.2 | -0.4 | -0.2 | -2.0 |
| clkinv_4 | plain | fall | 15.8 | 13.0 | 15.8 | -15.6 | -12.4 | -17.9 |
| clkinv_4 | plain | rise | 17.3 | 8.0 | 20.6 | -14.8 | -7.1 | -19.6 |
| clkinv_4 | rc | fall | 2.0 | 1.6 | 2.1 | -1.3 | -0.6 | -1.7 |
| clkinv_4 | rc | rise | 1.0 | 2.2 | 1.7 | 0.7 | 2.3 | 0.1 |
| clkinvlp_4 | plain | fall | 14.4 | 11.7 | 14.5 | -14.2 | -11.2 | -16.1 |
| clkinvlp_4 | plain | rise | 6.2 | 8.2 | 8.7 | -5.5 | 0.5 | -5.9 |
| clkinvlp_4 | rc | fall | 2.4 | 3.2 | 2.5 | -2.9 | -3.4 | -3.0 |
| clkinvlp_4 | rc | rise | 5.3 | 12.9 | 4.1 | 5.2 | 10.8 | 4.4 |
| dfxtp_1 | plain | fall | 36.1 | 28.8 | 34.1 | -40.5 | -33.8 | -41.8 |
| dfxtp_1 | plain | rise | 24.2 | 20.1 | 24.9 | -33.4 | -25.5 | -36.7 |
| dfxtp_1 | rc | fall | 5.5 | 9.7 | 4.8 | 5.4 | 12.4 | 2.7 |
| dfxtp_1 | rc | rise | 11.3 | 26.2 | 6.8 | 1.6 | 3.3 | 0.9 |
| dfxtp_2 | plain | fall | 30.5 | 22.4 | 31.8 | -39.3 | -31.9 | -41.0 |
| dfxtp_2 | plain | rise | 27.4 | 18.7 | 29.0 | -34.6 | -26.2 | -37.3 |
| dfxtp_2 | rc | fall | 5.1 | 12.9 | 4.3 | 5.8 | 14.2 | 3.1 |
| dfxtp_2 | rc | rise | 6.5 | 14.2 | 4.3 | 0.0 | 0.7 | 0.2 |
| inv_1 | plain | fall | 17.2 | 20.5 | 15.6 | -19.5 | -18.9 | -23.6 |
| inv_1 | plain | rise | 12.6 | 24.3 | 7.8 | 12.6 | 20.5 | 8.1 |
| inv_1 | rc | fall | 6.9 | 9.6 | 6.4 | -7.6 | -9.5 | -6.9 |
| inv_1 | rc | rise | 24.2 | 49.7 | 18.2 | 24.2 | 39.8 | 18.8 |
| inv_4 | plain | fall | 19.5 | 15.8 | 20.3 | -19.4 | -14.0 | -27.9 |
| inv_4 | plain | rise | 11.8 | 3.9 | 15.3 | -9.4 | 0.3 | -12.5 |
| inv_4 | rc | fall | 1.7 | 2.3 | 1.9 | -1.5 | -1.6 | -2.1 |
| inv_4 | rc | rise | 6.2 | 12.8 | 4.1 | 6.7 | 10.4 | 4.7 |
| mux2i_1 | plain | fall | 23.9 | 21.0 | 23.0 | -23.5 | -17.0 | -19.8 |
| mux2i_1 | plain | rise | 10.0 | 9.2 | 12.7 | -11.8 | -6.1 | -7.1 |
| mux2i_1 | rc | fall | 3.9 | 6.0 | 2.9 | -3.3 | -4.8 | 1.4 |
| mux2i_1 | rc | rise | 9.7 | 7.6 | 6.6 | 6.2 | 7.1 | 8.3 |
| nand2_1 | plain | fall | 14.4 | 15.6 | 13.6 | -16.5 | -15.1 | -18.5 |
| nand2_1 | plain | rise | 5.8 | 14.9 | 5.1 | 4.4 | 9.9 | 1.4 |
| nand2_1 | rc | fall | 4.7 | 5.6 | 4.2 | -5.1 | -5.8 | -4.5 |
| nand2_1 | rc | rise | 15.3 | 30.9 | 11.8 | 15.8 | 25.9 | 12.5 |
| nand2_8 | plain | fall | 37.6 | 26.2 | 40.5 | -37.2 | -19.7 | -41.9 |
| nand2_8 | plain | rise | 24.9 | 19.5 | 27.9 | -23.1 | -17.7 | -25.1 |
| nand2_8 | rc | fall | 4.0 | 2.4 | 5.8 | -3.5 | 0.4 | -5.2 |
| nand2_8 | rc | rise | 7.8 | 6.1 | 8.4 | -7.6 | -7.3 | -8.6 |
| nand4_1 | plain | fall | 13.8 | 12.5 | 13.2 | -16.4 | -12.1 | -16.6 |
| nand4_1 | plain | rise | 10.7 | 8.6 | 12.8 | -8.9 | -3.3 | -10.7 |
| nand4_1 | rc | fall | 1.5 | 2.4 | 1.3 | -0.3 | -1.5 | -0.5 |
| nand4_1 | rc | rise | 5.5 | 8.3 | 4.0 | 5.5 | 8.0 | 5.5 |
| nor3_2 | plain | fall | 20.6 | 15.9 | 20.7 | -21.8 | -13.9 | -26.7 |
| nor3_2 | plain | rise | 14.1 | 8.9 | 17.3 | -11.2 | -0.8 | -13.7 |
| nor3_2 | rc | fall | 2.5 | 2.6 | 2.8 | -3.3 | -3.1 | -4.1 |
| nor3_2 | rc | rise | 9.9 | 21.1 | 6.4 | 10.6 | 19.8 | 7.7 |
| o21ai_2 | plain | fall | 19.3 | 13.9 | 17.6 | -20.0 | -12.2 | -16.3 |
| o21ai_2 | plain | rise | 12.6 | 6.7 | 15.1 | -11.1 | -6.1 | -12.2 |
| o21ai_2 | rc | fall | 1.2 | 1.2 | 2.2 | 0.3 | 0.1 | 1.4 |
| o21ai_2 | rc | rise | 3.3 | 4.2 | 3.2 | 3.2 | 4.0 | 2.1 |
| xnor2_1 | plain | fall | 22.0 | 21.4 | 21.5 | -21.6 | -18.7 | -22.1 |
| xnor2_1 | plain | rise | 19.7 | 13.8 | 21.6 | -20.3 | -14.1 | -21.9 |
| xnor2_1 | rc | fall | 3.0 | 4.6 | 2.8 | -2.5 | -3.0 | -2.8 |
| xnor2_1 | rc | rise | 2.2 | 3.2 | 2.2 | -0.3 | -0.4 | 0.5 |

- tt_025C_1v80: 71 of 80 (cell, netlist, edge) rows within the specification's bound; rc rows median of medians 4.9%.
- ss_n40C_1v44: 65 of 80 (cell, netlist, edge) rows within the specification's bound; rc rows median of medians 6.9%.
- ff_100C_1v95: 72 of 80 (cell, netlist, edge) rows within the specification's bound; rc rows median of medians 4.1%.

### sky130_fd_sc_hdll

| cell | netlist | edge | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | signed_tt | signed_ss | signed_ff |
|---|---|---|---|---|---|---|---|---|
| a211oi_1 | plain | fall | 21.8 | 17.8 | 21.7 | -22.7 | -14.7 | -27.3 |
| a211oi_1 | plain | rise | 17.5 | 12.9 | 16.6 | -16.3 | -11.4 | -14.4 |
| a211oi_1 | rc | fall | 1.0 | 1.2 | 1.0 | -1.2 | -0.9 | -1.5 |
| a211oi_1 | rc | rise | 4.7 | 8.1 | 3.5 | 4.6 | 7.3 | 3.5 |
| a21oi_1 | plain | fall | 18.3 | 15.5 | 18.2 | -20.6 | -14.5 | -24.9 |
| a21oi_1 | plain | rise | 10.0 | 8.0 | 11.7 | -7.7 | -0.2 | -8.8 |
| a21oi_1 | rc | fall | 1.6 | 2.6 | 1.6 | -1.9 | -2.7 | -2.0 |
| a21oi_1 | rc | rise | 10.4 | 17.9 | 8.0 | 10.7 | 16.3 | 8.9 |
| and2_1 | plain | fall | 22.6 | 23.4 | 20.6 | -18.8 | -21.1 | -18.3 |
| and2_1 | plain | rise | 18.5 | 12.4 | 20.3 | -20.7 | -11.6 | -22.7 |
| and2_1 | rc | fall | 2.1 | 3.5 | 1.9 | 1.7 | 3.1 | 1.0 |
| and2_1 | rc | rise | 9.9 | 18.8 | 7.5 | 5.6 | 9.5 | 5.1 |
| buf_1 | plain | fall | 19.1 | 19.8 | 16.8 | -15.9 | -17.0 | -13.8 |
| buf_1 | plain | rise | 13.5 | 16.9 | 16.2 | -19.1 | -4.7 | -23.7 |
| buf_1 | rc | fall | 5.0 | 8.7 | 3.9 | 7.9 | 10.5 | 6.2 |
| buf_1 | rc | rise | 12.2 | 26.4 | 8.9 | 7.6 | 17.5 | 5.5 |
| buf_2 | plain | fall | 15.9 | 14.6 | 15.1 | -13.6 | -11.9 | -12.5 |
| buf_2 | plain | rise | 17.0 | 8.9 | 18.7 | -19.0 | -10.7 | -21.0 |
| buf_2 | rc | fall | 5.4 | 7.9 | 3.9 | 6.4 | 10.2 | 5.4 |
| buf_2 | rc | rise | 5.8 | 11.5 | 4.4 | 2.2 | 4.6 | 1.7 |
| buf_8 | plain | fall | 27.4 | 23.5 | 27.8 | -21.0 | -19.7 | -21.1 |
| buf_8 | plain | rise | 27.1 | 21.9 | 30.9 | -25.4 | -18.0 | -30.3 |
| buf_8 | rc | fall | 1.9 | 3.1 | 2.5 | 0.6 | 2.0 | -0.3 |
| buf_8 | rc | rise | 2.9 | 3.5 | 3.7 | -2.8 | -0.9 | -3.2 |
| clkinv_1 | plain | fall | 18.7 | 19.6 | 17.1 | -20.2 | -18.4 | -20.7 |
| clkinv_1 | plain | rise | 4.8 | 13.3 | 8.4 | 0.3 | 7.2 | -2.9 |
| clkinv_1 | rc | fall | 7.5 | 9.9 | 6.4 | -7.7 | -9.1 | -6.6 |
| clkinv_1 | rc | rise | 12.1 | 25.6 | 9.8 | 12.0 | 20.8 | 10.1 |
| clkinv_2 | plain | fall | 16.4 | 15.4 | 15.8 | -16.6 | -14.8 | -18.8 |
| clkinv_2 | plain | rise | 10.2 | 4.9 | 14.1 | -7.4 | 1.8 | -11.0 |
| clkinv_2 | rc | fall | 3.8 | 4.0 | 3.6 | -3.9 | -4.3 | -3.8 |
| clkinv_2 | rc | rise | 7.9 | 15.5 | 5.7 | 8.4 | 12.9 | 6.3 |
| clkinv_4 | plain | fall | 17.5 | 13.3 | 17.2 | -17.5 | -12.4 | -21.2 |
| clkinv_4 | plain | rise | 17.6 | 9.9 | 20.7 | -15.3 | -8.3 | -17.9 |
| clkinv_4 | rc | fall | 1.8 | 1.5 | 1.9 | -1.1 | -0.4 | -1.8 |
| clkinv_4 | rc | rise | 0.9 | 2.0 | 1.5 | 0.5 | 2.1 | -0.4 |
| inv_1 | plain | fall | 18.1 | 20.1 | 16.9 | -20.6 | -19.3 | -23.8 |
| inv_1 | plain | rise | 12.4 | 24.9 | 9.0 | 10.7 | 16.1 | 9.0 |
| inv_1 | rc | fall | 7.2 | 9.9 | 6.2 | -7.6 | -9.8 | -6.6 |
| inv_1 | rc | rise | 24.3 | 46.0 | 20.0 | 23.2 | 37.4 | 20.8 |
| inv_4 | plain | fall | 20.8 | 16.1 | 21.5 | -21.9 | -14.1 | -25.3 |
| inv_4 | plain | rise | 14.6 | 6.8 | 17.4 | -12.7 | -4.6 | -14.6 |
| inv_4 | rc | fall | 1.3 | 1.1 | 1.7 | -1.6 | -0.6 | -2.8 |
| inv_4 | rc | rise | 2.9 | 6.1 | 1.6 | 3.1 | 5.2 | 2.0 |
| mux2i_1 | plain | fall | 25.4 | 21.9 | 25.7 | -24.1 | -18.0 | -26.3 |
| mux2i_1 | plain | rise | 12.8 | 8.7 | 13.7 | -10.5 | -5.8 | -10.8 |
| mux2i_1 | rc | fall | 3.1 | 5.3 | 2.6 | -3.6 | -4.8 | -3.1 |
| mux2i_1 | rc | rise | 4.9 | 5.8 | 4.2 | 5.4 | 6.4 | 6.0 |
| nand2_8 | plain | fall | 41.2 | 29.9 | 44.9 | -39.8 | -23.5 | -46.5 |
| nand2_8 | plain | rise | 26.3 | 21.7 | 28.9 | -24.2 | -20.1 | -26.7 |
| nand2_8 | rc | fall | 5.4 | 2.7 | 7.3 | -5.2 | -0.6 | -6.9 |
| nand2_8 | rc | rise | 9.5 | 8.9 | 10.5 | -9.7 | -9.0 | -10.6 |
| nand4_1 | plain | fall | 15.6 | 13.5 | 15.7 | -18.4 | -13.0 | -18.5 |
| nand4_1 | plain | rise | 12.3 | 9.0 | 13.5 | -10.3 | -5.2 | -11.5 |
| nand4_1 | rc | fall | 1.0 | 1.6 | 0.9 | -0.4 | -1.2 | -0.1 |
| nand4_1 | rc | rise | 4.8 | 6.4 | 3.4 | 4.3 | 5.9 | 4.3 |
| nor3_2 | plain | fall | 22.7 | 18.0 | 22.9 | -23.3 | -14.9 | -28.3 |
| nor3_2 | plain | rise | 16.9 | 7.8 | 18.8 | -14.6 | -4.8 | -15.3 |
| nor3_2 | rc | fall | 2.3 | 2.3 | 2.5 | -3.0 | -2.6 | -3.9 |
| nor3_2 | rc | rise | 9.9 | 18.9 | 7.1 | 10.4 | 18.1 | 8.0 |
| o21ai_2 | plain | fall | 22.1 | 15.2 | 23.1 | -22.1 | -13.3 | -25.7 |
| o21ai_2 | plain | rise | 15.5 | 11.2 | 17.3 | -13.9 | -8.4 | -14.6 |
| o21ai_2 | rc | fall | 1.0 | 1.1 | 0.8 | 0.8 | 0.7 | -0.0 |
| o21ai_2 | rc | rise | 1.9 | 2.8 | 1.0 | 1.8 | 2.7 | 0.8 |
| xnor2_1 | plain | fall | 23.7 | 22.2 | 23.1 | -23.6 | -19.0 | -23.5 |
| xnor2_1 | plain | rise | 21.9 | 16.0 | 21.9 | -22.2 | -16.1 | -22.7 |
| xnor2_1 | rc | fall | 3.0 | 4.2 | 3.0 | -2.7 | -2.8 | -3.1 |
| xnor2_1 | rc | rise | 2.2 | 3.2 | 2.4 | -0.3 | -0.4 | 0.6 |

- tt_025C_1v80: 59 of 68 (cell, netlist, edge) rows within the specification's bound; rc rows median of medians 4.3%.
- ss_n40C_1v44: 59 of 68 (cell, netlist, edge) rows within the specification's bound; rc rows median of medians 5.5%.
- ff_100C_1v95: 61 of 68 (cell, netlist, edge) rows within the specification's bound; rc rows median of medians 3.6%.

## Rows over the bound and what was measured about them

Each row over the specification's bound, with the same statistic recomputed three ways from our own runs: `with_kit_side_state_pct` takes, per arc, the side state whose cell_* error against the shipped table is nearest zero (ours holds the slowest state, as a Liberty must; `side_states_differ` names the arcs where the kit's state is not the slowest); `c_netlist_pct` uses the Magic C-only netlist (no R: what is left is not resistance); `plain_netlist_pct` the kit's plain netlist. The bound is not widened; these are the measured reasons.

| library | corner | cell | netlist | edge | median_abs_err_pct | with_kit_side_state_pct | side_states_differ | c_netlist_pct | plain_netlist_pct |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_1v80 | a21oi_1 | rc | rise | 11.4 | 9.4 | B1 | 1.8 | 8.8 |
| sky130_fd_sc_hd | tt_025C_1v80 | buf_1 | rc | rise | 13.5 | nan | nan | 4.5 | 11.6 |
| sky130_fd_sc_hd | tt_025C_1v80 | dfxtp_1 | plain | fall | 36.1 | nan | nan | 6.9 | 36.1 |
| sky130_fd_sc_hd | tt_025C_1v80 | dfxtp_1 | rc | rise | 11.3 | nan | nan | 2.3 | 24.2 |
| sky130_fd_sc_hd | tt_025C_1v80 | dfxtp_2 | plain | fall | 30.5 | nan | nan | 4.6 | 30.5 |
| sky130_fd_sc_hd | tt_025C_1v80 | dfxtp_2 | plain | rise | 27.4 | nan | nan | 6.2 | 27.4 |
| sky130_fd_sc_hd | tt_025C_1v80 | inv_1 | rc | rise | 24.2 | nan | nan | 14.9 | 12.6 |
| sky130_fd_sc_hd | tt_025C_1v80 | nand2_1 | rc | rise | 15.3 | nan | nan | 7.6 | 5.8 |
| sky130_fd_sc_hd | tt_025C_1v80 | nand2_8 | plain | fall | 37.6 | nan | nan | 27.1 | 37.6 |
| sky130_fd_sc_hd | ss_n40C_1v44 | a21oi_1 | rc | rise | 21.4 | 18.6 | B1 | 15.4 | 9.7 |
| sky130_fd_sc_hd | ss_n40C_1v44 | and2_1 | rc | rise | 20.2 | nan | nan | 13.0 | 13.3 |
| sky130_fd_sc_hd | ss_n40C_1v44 | and2_2 | rc | rise | 10.5 | nan | nan | 3.5 | 8.2 |
| sky130_fd_sc_hd | ss_n40C_1v44 | buf_1 | rc | rise | 28.8 | nan | nan | 24.0 | 16.1 |
| sky130_fd_sc_hd | ss_n40C_1v44 | buf_2 | rc | rise | 19.3 | nan | nan | 13.8 | 11.7 |
| sky130_fd_sc_hd | ss_n40C_1v44 | clkinvlp_4 | rc | rise | 12.9 | nan | nan | 8.7 | 8.2 |
| sky130_fd_sc_hd | ss_n40C_1v44 | dfxtp_1 | plain | fall | 28.8 | nan | nan | 8.8 | 28.8 |
| sky130_fd_sc_hd | ss_n40C_1v44 | dfxtp_1 | rc | rise | 26.2 | nan | nan | 18.1 | 20.1 |
| sky130_fd_sc_hd | ss_n40C_1v44 | dfxtp_2 | rc | fall | 12.9 | nan | nan | 8.7 | 22.4 |
| sky130_fd_sc_hd | ss_n40C_1v44 | dfxtp_2 | rc | rise | 14.2 | nan | nan | 6.4 | 18.7 |
| sky130_fd_sc_hd | ss_n40C_1v44 | inv_1 | rc | rise | 49.7 | nan | nan | 44.0 | 24.3 |
| sky130_fd_sc_hd | ss_n40C_1v44 | inv_4 | rc | rise | 12.8 | nan | nan | 3.9 | 3.9 |
| sky130_fd_sc_hd | ss_n40C_1v44 | nand2_1 | rc | rise | 30.9 | nan | nan | 26.0 | 14.9 |
| sky130_fd_sc_hd | ss_n40C_1v44 | nand2_8 | plain | fall | 26.2 | nan | nan | 18.7 | 26.2 |
| sky130_fd_sc_hd | ss_n40C_1v44 | nor3_2 | rc | rise | 21.1 | nan | nan | 13.8 | 8.9 |
| sky130_fd_sc_hd | ff_100C_1v95 | a2111oi_0 | rc | rise | 20.7 | 3.4 | B1, C1, D1 | 12.2 | 7.4 |
| sky130_fd_sc_hd | ff_100C_1v95 | dfxtp_1 | plain | fall | 34.1 | nan | nan | 10.4 | 34.1 |
| sky130_fd_sc_hd | ff_100C_1v95 | dfxtp_2 | plain | fall | 31.8 | nan | nan | 9.3 | 31.8 |
| sky130_fd_sc_hd | ff_100C_1v95 | dfxtp_2 | plain | rise | 29.0 | nan | nan | 10.5 | 29.0 |
| sky130_fd_sc_hd | ff_100C_1v95 | inv_1 | rc | rise | 18.2 | nan | nan | 7.2 | 7.8 |
| sky130_fd_sc_hd | ff_100C_1v95 | nand2_1 | rc | rise | 11.8 | nan | nan | 2.8 | 5.1 |
| sky130_fd_sc_hd | ff_100C_1v95 | nand2_8 | plain | fall | 40.5 | nan | nan | 33.9 | 40.5 |
| sky130_fd_sc_hd | ff_100C_1v95 | nand2_8 | plain | rise | 27.9 | nan | nan | 19.4 | 27.9 |
| sky130_fd_sc_hdll | tt_025C_1v80 | a21oi_1 | rc | rise | 10.4 | nan | nan | 1.9 | 10.0 |
| sky130_fd_sc_hdll | tt_025C_1v80 | buf_1 | rc | rise | 12.2 | nan | nan | 3.7 | 13.5 |
| sky130_fd_sc_hdll | tt_025C_1v80 | buf_8 | plain | fall | 27.4 | nan | nan | 14.4 | 27.4 |
| sky130_fd_sc_hdll | tt_025C_1v80 | buf_8 | plain | rise | 27.1 | nan | nan | 20.8 | 27.1 |
| sky130_fd_sc_hdll | tt_025C_1v80 | clkinv_1 | rc | rise | 12.1 | nan | nan | 2.1 | 4.8 |
| sky130_fd_sc_hdll | tt_025C_1v80 | inv_1 | rc | rise | 24.3 | nan | nan | 15.7 | 12.4 |
| sky130_fd_sc_hdll | tt_025C_1v80 | mux2i_1 | plain | fall | 25.4 | nan | nan | 17.8 | 25.4 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand2_8 | plain | fall | 41.2 | nan | nan | 31.2 | 41.2 |
| sky130_fd_sc_hdll | tt_025C_1v80 | nand2_8 | plain | rise | 26.3 | nan | nan | 21.0 | 26.3 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | a21oi_1 | rc | rise | 17.9 | nan | nan | 11.7 | 8.0 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | and2_1 | rc | rise | 18.8 | nan | nan | 11.3 | 12.4 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | buf_1 | rc | rise | 26.4 | nan | nan | 22.2 | 16.9 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | buf_2 | rc | rise | 11.5 | nan | nan | 4.6 | 8.9 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | clkinv_1 | rc | rise | 25.6 | nan | nan | 19.7 | 13.3 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | clkinv_2 | rc | rise | 15.5 | nan | nan | 6.1 | 4.9 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | inv_1 | rc | rise | 46.0 | nan | nan | 39.4 | 24.9 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | nand2_8 | plain | fall | 29.9 | nan | nan | 23.3 | 29.9 |
| sky130_fd_sc_hdll | ss_n40C_1v44 | nor3_2 | rc | rise | 18.9 | nan | nan | 11.3 | 7.8 |
| sky130_fd_sc_hdll | ff_100C_1v95 | buf_8 | plain | fall | 27.8 | nan | nan | 16.9 | 27.8 |
| sky130_fd_sc_hdll | ff_100C_1v95 | buf_8 | plain | rise | 30.9 | nan | nan | 23.6 | 30.9 |
| sky130_fd_sc_hdll | ff_100C_1v95 | inv_1 | rc | rise | 20.0 | nan | nan | 9.8 | 9.0 |
| sky130_fd_sc_hdll | ff_100C_1v95 | mux2i_1 | plain | fall | 25.7 | nan | nan | 19.1 | 25.7 |
| sky130_fd_sc_hdll | ff_100C_1v95 | nand2_8 | plain | fall | 44.9 | nan | nan | 36.4 | 44.9 |
| sky130_fd_sc_hdll | ff_100C_1v95 | nand2_8 | plain | rise | 28.9 | nan | nan | 21.8 | 28.9 |
| sky130_fd_sc_hdll | ff_100C_1v95 | nand2_8 | rc | rise | 10.5 | nan | nan | 21.8 | 28.9 |

## The kit's own consistency per corner: one PMOS, several shipped slopes

Arcs whose output is pulled up by a single W=1 um, L=0.15 um hvt PMOS (found in the kit's netlists; reports/causes.md, section 1, at tt). The large-load slope of cell_rise (ns/pF, last three loads, smallest slew) measures that one device; the kit's tables should agree with each other. Ours: our runs on each corner's shipped grid, for the arcs we characterised. `kit_share_points`: the part of inv_1's error that its shipped table alone carries, against the median ours/shipped of our other same-PMOS arcs (causes.kit_share).

| corner | arcs | shipped_spread_pct | inv_1_shipped_rank | ours_spread_pct | inv_1_ours_over_shipped | peers_ours_over_shipped | peers | kit_share_points |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 18 | 31.905 | 1 | 2.918 | 1.268 | 1.105 | nand2_1 A, nand2_1 B, nand4_1 A, nand4_1 B, nand4_1 C, nand4_1 D | 14.767 |
| ss_n40C_1v44 | 18 | 58.927 | 1 | 1.638 | 1.539 | 1.198 | nand2_1 A, nand2_1 B, nand4_1 A, nand4_1 B, nand4_1 C, nand4_1 D | 28.452 |
| ff_100C_1v95 | 18 | 24.127 | 1 | 3.336 | 1.184 | 1.070 | nand2_1 A, nand2_1 B, nand4_1 A, nand4_1 B, nand4_1 C, nand4_1 D | 10.572 |

| corner | cell | pin | shipped_ns_per_pF | ours_ns_per_pF | ours_over_shipped |
|---|---|---|---|---|---|
| tt_025C_1v80 | inv_1 | A | 5.617 | 7.121 | 1.268 |
| tt_025C_1v80 | nand2_1 | A | 6.156 | 7.111 | 1.155 |
| tt_025C_1v80 | nand2_1 | B | 6.111 | 7.107 | 1.163 |
| tt_025C_1v80 | nand4_1 | A | 6.663 | 7.282 | 1.093 |
| tt_025C_1v80 | nand4_1 | B | 7.227 | 7.299 | 1.010 |
| tt_025C_1v80 | nand4_1 | C | 7.207 | 7.315 | 1.015 |
| tt_025C_1v80 | nand4_1 | D | 6.400 | 7.147 | 1.117 |
| ss_n40C_1v44 | inv_1 | A | 17.193 | 26.457 | 1.539 |
| ss_n40C_1v44 | nand2_1 | A | 20.155 | 26.426 | 1.311 |
| ss_n40C_1v44 | nand2_1 | B | 20.125 | 26.428 | 1.313 |
| ss_n40C_1v44 | nand4_1 | A | 22.755 | 26.776 | 1.177 |
| ss_n40C_1v44 | nand4_1 | B | 26.181 | 26.818 | 1.024 |
| ss_n40C_1v44 | nand4_1 | C | 25.951 | 26.858 | 1.035 |
| ss_n40C_1v44 | nand4_1 | D | 21.747 | 26.515 | 1.219 |
| ff_100C_1v95 | inv_1 | A | 3.880 | 4.592 | 1.184 |
| ff_100C_1v95 | nand2_1 | A | 4.140 | 4.588 | 1.108 |
| ff_100C_1v95 | nand2_1 | B | 4.090 | 4.585 | 1.121 |
| ff_100C_1v95 | nand4_1 | A | 4.471 | 4.713 | 1.054 |
| ff_100C_1v95 | nand4_1 | B | 4.730 | 4.726 | 0.999 |
| ff_100C_1v95 | nand4_1 | C | 4.714 | 4.738 | 1.005 |
| ff_100C_1v95 | nand4_1 | D | 4.245 | 4.613 | 1.087 |

## Which side state the kit's tables used, per corner

Per arc with several sensitising side states: the state whose cell_* table matches the shipped one best (median signed error nearest zero) at each corner. Where it changes from corner to corner, the kit characterised the arc under different side inputs at different corners, so the shipped corner-to-corner ratio of that arc is not a process/voltage/temperature ratio alone. Only arcs whose states differ by more than 5% at every corner are listed (below that the nearest state is not a finding).

| library | cell | related_pin | table | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | min_state_spread_pct | same_state_at_every_corner |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | a2111oi_0 | B1 | cell_rise | {"A1": 1, "A2": 0, "C1": 0, "D1": 0} | {"A1": 0, "A2": 1, "C1": 0, "D1": 0} | {"A1": 0, "A2": 0, "C1": 0, "D1": 0} | 20.5 | False |
| sky130_fd_sc_hd | a2111oi_0 | C1 | cell_rise | {"A1": 1, "A2": 0, "B1": 0, "D1": 0} | {"A1": 0, "A2": 1, "B1": 0, "D1": 0} | {"A1": 0, "A2": 0, "B1": 0, "D1": 0} | 19.6 | False |
| sky130_fd_sc_hd | a2111oi_0 | D1 | cell_rise | {"A1": 0, "A2": 1, "B1": 0, "C1": 0} | {"A1": 0, "A2": 1, "B1": 0, "C1": 0} | {"A1": 0, "A2": 0, "B1": 0, "C1": 0} | 19.1 | False |
| sky130_fd_sc_hd | a211oi_1 | B1 | cell_rise | {"A1": 0, "A2": 1, "C1": 0} | {"A1": 0, "A2": 1, "C1": 0} | {"A1": 0, "A2": 0, "C1": 0} | 25.0 | False |
| sky130_fd_sc_hd | a211oi_1 | C1 | cell_rise | {"A1": 0, "A2": 1, "B1": 0} | {"A1": 0, "A2": 1, "B1": 0} | {"A1": 0, "A2": 0, "B1": 0} | 24.0 | False |
| sky130_fd_sc_hd | a21oi_1 | B1 | cell_rise | {"A1": 0, "A2": 1} | {"A1": 0, "A2": 1} | {"A1": 0, "A2": 0} | 30.5 | False |
| sky130_fd_sc_hd | mux2i_1 | A0 | cell_fall | {"A1": 0, "S": 0} | {"A1": 0, "S": 0} | {"A1": 1, "S": 0} | 6.6 | False |
| sky130_fd_sc_hd | mux2i_1 | A0 | cell_rise | {"A1": 0, "S": 0} | {"A1": 0, "S": 0} | {"A1": 0, "S": 0} | 11.5 | True |
| sky130_fd_sc_hd | mux2i_1 | A1 | cell_fall | {"A0": 0, "S": 1} | {"A0": 0, "S": 1} | {"A0": 1, "S": 1} | 7.9 | False |
| sky130_fd_sc_hd | mux2i_1 | A1 | cell_rise | {"A0": 1, "S": 1} | {"A0": 1, "S": 1} | {"A0": 0, "S": 1} | 9.2 | False |
| sky130_fd_sc_hd | mux2i_1 | S | cell_fall | {"A0": 1, "A1": 0} | {"A0": 1, "A1": 0} | {"A0": 1, "A1": 0} | 44.8 | True |
| sky130_fd_sc_hd | o21ai_2 | B1 | cell_fall | {"A1": 1, "A2": 0} | {"A1": 1, "A2": 0} | {"A1": 1, "A2": 1} | 14.4 | False |

- 10 of 12 such (cell, pin, edge) arcs change state across the corners; median |error| of the best-matching state: 2.8% (our Liberty holds the slowest state at every corner).

## Corner scaling, sky130_fd_sc_hd: delay at the corner / delay at tt

At each corner's own mid grid point (3, 3); ours from our runs on that grid, shipped from the kit. Where ours/shipped moves away from 1 at one corner only, our models and the kit's disagree about that corner, not about the cell.

| corner | table | ours_median | shipped_median | ours_over_shipped_median | ours_over_shipped_min | ours_over_shipped_max |
|---|---|---|---|---|---|---|
| ff_100C_1v95 | cell_fall | 0.745 | 0.740 | 0.995 | 0.970 | 1.313 |
| ff_100C_1v95 | cell_rise | 0.703 | 0.705 | 0.992 | 0.967 | 1.266 |
| ss_n40C_1v44 | cell_fall | 2.532 | 2.527 | 0.999 | 0.980 | 1.088 |
| ss_n40C_1v44 | cell_rise | 3.463 | 3.283 | 1.044 | 0.992 | 1.149 |

## Corner scaling, sky130_fd_sc_hdll: delay at the corner / delay at tt

At each corner's own mid grid point (3, 3); ours from our runs on that grid, shipped from the kit. Where ours/shipped moves away from 1 at one corner only, our models and the kit's disagree about that corner, not about the cell.

| corner | table | ours_median | shipped_median | ours_over_shipped_median | ours_over_shipped_min | ours_over_shipped_max |
|---|---|---|---|---|---|---|
| ff_100C_1v95 | cell_fall | 0.757 | 0.762 | 0.996 | 0.966 | 1.005 |
| ff_100C_1v95 | cell_rise | 0.719 | 0.733 | 0.990 | 0.966 | 0.996 |
| ss_n40C_1v44 | cell_fall | 2.427 | 2.392 | 1.005 | 0.979 | 1.088 |
| ss_n40C_1v44 | cell_rise | 3.260 | 3.129 | 1.038 | 0.993 | 1.119 |

## Logical effort across corners, sky130_fd_sc_hd

From each corner's `jaggedpin effort` (reports/<lib>__<corner>/effort.md; hd tt: reports/effort.md).

tau (ps, from inv_1's capacitive-load fit, per output edge):

| edge | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 |
|---|---|---|---|
| fall | 17.55 | 61.45 | 11.48 |
| rise | 25.60 | 81.89 | 16.79 |

g per pin and output edge (tau scales out the corner's speed; g and p are what is left):

| cell | pin | edge | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | g_ss/g_tt | p_ss-p_tt | g_ff/g_tt | p_ff-p_tt |
|---|---|---|---|---|---|---|---|---|---|
| a2111oi_0 | A1 | fall | 1.751 | 1.465 | 1.918 | 0.837 | -0.942 | 1.095 | 0.625 |
| a2111oi_0 | A1 | rise | 4.066 | 4.856 | 3.821 | 1.194 | 1.233 | 0.940 | -0.409 |
| a2111oi_0 | A2 | fall | 1.556 | 1.362 | 1.714 | 0.875 | -1.028 | 1.101 | 0.676 |
| a2111oi_0 | A2 | rise | 3.945 | 4.627 | 3.734 | 1.173 | 1.258 | 0.947 | -0.504 |
| a2111oi_0 | B1 | fall | 1.245 | 1.139 | 1.338 | 0.915 | -0.647 | 1.075 | 0.488 |
| a2111oi_0 | B1 | rise | 3.824 | 4.521 | 3.612 | 1.182 | 1.547 | 0.944 | -0.571 |
| a2111oi_0 | C1 | fall | 1.301 | 1.178 | 1.406 | 0.906 | -0.603 | 1.081 | 0.410 |
| a2111oi_0 | C1 | rise | 4.225 | 5.040 | 3.991 | 1.193 | 1.965 | 0.945 | -0.702 |
| a2111oi_0 | D1 | fall | 1.256 | 1.156 | 1.354 | 0.920 | -0.369 | 1.077 | 0.266 |
| a2111oi_0 | D1 | rise | 4.056 | 4.838 | 3.860 | 1.193 | 2.233 | 0.952 | -0.765 |
| a21oi_1 | A1 | fall | 1.373 | 1.246 | 1.419 | 0.908 | -0.576 | 1.034 | 0.322 |
| a21oi_1 | A1 | rise | 1.866 | 2.139 | 1.738 | 1.146 | 0.346 | 0.931 | -0.148 |
| a21oi_1 | A2 | fall | 1.196 | 1.146 | 1.234 | 0.958 | -0.689 | 1.032 | 0.361 |
| a21oi_1 | A2 | rise | 1.787 | 1.979 | 1.682 | 1.108 | 0.341 | 0.941 | -0.205 |
| a21oi_1 | B1 | fall | 1.071 | 1.036 | 1.099 | 0.967 | -0.215 | 1.026 | 0.176 |
| a21oi_1 | B1 | rise | 1.905 | 2.151 | 1.820 | 1.129 | 0.558 | 0.955 | -0.283 |
| inv_1 | A | fall | 1.000 | 1.000 | 1.000 | 1.000 | -0.135 | 1.000 | 0.064 |
| inv_1 | A | rise | 1.000 | 1.000 | 1.000 | 1.000 | 0.095 | 1.000 | -0.041 |
| inv_4 | A | fall | 1.047 | 1.018 | 1.062 | 0.972 | -0.128 | 1.014 | 0.068 |
| inv_4 | A | rise | 1.057 | 1.031 | 1.069 | 0.975 | 0.056 | 1.010 | -0.025 |
| mux2i_1 | A0 | fall | 1.395 | 1.250 | 1.448 | 0.896 | -0.695 | 1.038 | 0.378 |
| mux2i_1 | A0 | rise | 1.800 | 2.035 | 1.714 | 1.130 | 0.574 | 0.952 | -0.289 |
| mux2i_1 | A1 | fall | 1.500 | 1.308 | 1.577 | 0.872 | -0.765 | 1.051 | 0.432 |
| mux2i_1 | A1 | rise | 1.844 | 2.146 | 1.733 | 1.164 | 0.649 | 0.940 | -0.317 |
| mux2i_1 | S | fall | 1.916 | 1.182 | 2.246 | 0.617 | -0.592 | 1.172 | 0.238 |
| mux2i_1 | S | rise | 3.060 | 3.945 | 2.755 | 1.289 | 0.236 | 0.900 | -0.189 |
| nand2_8 | A | fall | 1.549 | 1.317 | 1.657 | 0.851 | -0.300 | 1.070 | 0.234 |
| nand2_8 | A | rise | 1.052 | 1.021 | 1.058 | 0.970 | 0.091 | 1.006 | 0.013 |
| nand2_8 | B | fall | 1.355 | 1.210 | 1.429 | 0.893 | -0.419 | 1.054 | 0.162 |
| nand2_8 | B | rise | 1.052 | 1.008 | 1.068 | 0.958 | 0.105 | 1.015 | -0.037 |
| nand4_1 | A | fall | 1.843 | 1.611 | 1.926 | 0.874 | -0.351 | 1.045 | 0.153 |
| nand4_1 | A | rise | 1.058 | 1.056 | 1.058 | 0.998 | 0.167 | 1.000 | -0.042 |
| nand4_1 | B | fall | 1.818 | 1.613 | 1.906 | 0.887 | -0.617 | 1.048 | 0.235 |
| nand4_1 | B | rise | 1.083 | 1.078 | 1.085 | 0.995 | 0.150 | 1.002 | -0.062 |
| nand4_1 | C | fall | 1.668 | 1.515 | 1.728 | 0.908 | -0.791 | 1.036 | 0.298 |
| nand4_1 | C | rise | 1.062 | 1.051 | 1.064 | 0.990 | 0.128 | 1.002 | -0.067 |
| nand4_1 | D | fall | 1.508 | 1.411 | 1.535 | 0.936 | -0.936 | 1.018 | 0.353 |
| nand4_1 | D | rise | 1.003 | 0.988 | 1.004 | 0.985 | 0.154 | 1.001 | -0.085 |
| nor3_2 | A | fall | 1.056 | 1.015 | 1.071 | 0.961 | -0.448 | 1.014 | 0.290 |
| nor3_2 | A | rise | 2.577 | 3.014 | 2.381 | 1.169 | 0.733 | 0.924 | -0.294 |
| nor3_2 | B | fall | 1.040 | 1.014 | 1.048 | 0.974 | -0.470 | 1.007 | 0.266 |
| nor3_2 | B | rise | 2.602 | 3.052 | 2.408 | 1.173 | 0.924 | 0.925 | -0.356 |
| nor3_2 | C | fall | 1.029 | 1.012 | 1.032 | 0.983 | -0.259 | 1.003 | 0.147 |
| nor3_2 | C | rise | 2.623 | 3.085 | 2.465 | 1.176 | 1.127 | 0.940 | -0.375 |
| o21ai_2 | A1 | fall | 1.283 | 1.194 | 1.337 | 0.931 | -0.748 | 1.042 | 0.351 |
| o21ai_2 | A1 | rise | 1.830 | 2.094 | 1.714 | 1.144 | 0.428 | 0.936 | -0.229 |
| o21ai_2 | A2 | fall | 1.203 | 1.148 | 1.242 | 0.954 | -0.512 | 1.032 | 0.200 |
| o21ai_2 | A2 | rise | 1.692 | 1.907 | 1.616 | 1.127 | 0.557 | 0.955 | -0.284 |
| o21ai_2 | B1 | fall | 1.346 | 1.224 | 1.393 | 0.910 | -0.529 | 1.035 | 0.294 |
| o21ai_2 | B1 | rise | 1.044 | 1.021 | 1.058 | 0.977 | 0.039 | 1.013 | 0.016 |
| xnor2_1 | A | fall | 1.739 | 1.082 | 2.036 | 0.622 | -0.163 | 1.171 | -0.058 |
| xnor2_1 | A | rise | 2.930 | 3.458 | 2.726 | 1.180 | 0.492 | 0.930 | -0.270 |
| xnor2_1 | B | fall | 1.770 | 1.121 | 2.052 | 0.634 | -0.393 | 1.159 | 0.046 |
| xnor2_1 | B | rise | 2.975 | 3.615 | 2.757 | 1.215 | 0.629 | 0.927 | -0.315 |

- ss_n40C_1v44: g moves from tt by a median 10.7% (max 38.3%, ('mux2i_1', 'S', 'fall')); p by a median 0.521.
- ff_100C_1v95: g moves from tt by a median 4.8% (max 17.2%, ('mux2i_1', 'S', 'fall')); p by a median 0.268.

## Logical effort across corners, sky130_fd_sc_hdll

From each corner's `jaggedpin effort` (reports/<lib>__<corner>/effort.md; hd tt: reports/effort.md).

tau (ps, from inv_1's capacitive-load fit, per output edge):

| edge | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 |
|---|---|---|---|
| fall | 18.64 | 61.50 | 12.22 |
| rise | 28.84 | 83.91 | 19.89 |

g per pin and output edge (tau scales out the corner's speed; g and p are what is left):

| cell | pin | edge | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | g_ss/g_tt | p_ss-p_tt | g_ff/g_tt | p_ff-p_tt |
|---|---|---|---|---|---|---|---|---|---|
| a211oi_1 | A1 | fall | 1.423 | 1.275 | 1.493 | 0.896 | -0.662 | 1.049 | 0.410 |
| a211oi_1 | A1 | rise | 2.692 | 3.205 | 2.467 | 1.190 | 1.016 | 0.917 | -0.395 |
| a211oi_1 | A2 | fall | 1.238 | 1.170 | 1.294 | 0.945 | -0.731 | 1.046 | 0.433 |
| a211oi_1 | A2 | rise | 2.562 | 2.951 | 2.375 | 1.151 | 1.044 | 0.927 | -0.520 |
| a211oi_1 | B1 | fall | 1.094 | 1.046 | 1.125 | 0.957 | -0.459 | 1.029 | 0.356 |
| a211oi_1 | B1 | rise | 2.785 | 3.278 | 2.572 | 1.177 | 1.281 | 0.924 | -0.613 |
| a211oi_1 | C1 | fall | 1.057 | 1.031 | 1.080 | 0.975 | -0.253 | 1.022 | 0.185 |
| a211oi_1 | C1 | rise | 2.712 | 3.187 | 2.531 | 1.175 | 1.533 | 0.933 | -0.693 |
| a21oi_1 | A1 | fall | 1.361 | 1.244 | 1.416 | 0.914 | -0.528 | 1.041 | 0.319 |
| a21oi_1 | A1 | rise | 1.879 | 2.108 | 1.769 | 1.122 | 0.305 | 0.941 | -0.115 |
| a21oi_1 | A2 | fall | 1.188 | 1.146 | 1.233 | 0.964 | -0.623 | 1.037 | 0.344 |
| a21oi_1 | A2 | rise | 1.804 | 1.961 | 1.713 | 1.087 | 0.283 | 0.950 | -0.175 |
| a21oi_1 | B1 | fall | 1.058 | 1.030 | 1.085 | 0.973 | -0.196 | 1.025 | 0.176 |
| a21oi_1 | B1 | rise | 1.937 | 2.143 | 1.858 | 1.107 | 0.528 | 0.960 | -0.295 |
| inv_1 | A | fall | 1.000 | 1.000 | 1.000 | 1.000 | -0.128 | 1.000 | 0.068 |
| inv_1 | A | rise | 1.000 | 1.000 | 1.000 | 1.000 | 0.099 | 1.000 | -0.047 |
| inv_4 | A | fall | 1.046 | 1.018 | 1.064 | 0.973 | -0.122 | 1.017 | 0.069 |
| inv_4 | A | rise | 1.053 | 1.031 | 1.061 | 0.979 | 0.070 | 1.008 | -0.036 |
| mux2i_1 | A0 | fall | 1.392 | 1.253 | 1.455 | 0.900 | -0.600 | 1.046 | 0.361 |
| mux2i_1 | A0 | rise | 1.827 | 2.027 | 1.748 | 1.109 | 0.504 | 0.957 | -0.288 |
| mux2i_1 | A1 | fall | 1.488 | 1.307 | 1.577 | 0.878 | -0.701 | 1.060 | 0.431 |
| mux2i_1 | A1 | rise | 1.864 | 2.118 | 1.769 | 1.136 | 0.572 | 0.949 | -0.305 |
| mux2i_1 | S | fall | 1.884 | 1.208 | 2.264 | 0.641 | -0.623 | 1.202 | 0.329 |
| mux2i_1 | S | rise | 3.111 | 3.897 | 3.198 | 1.253 | 0.217 | 1.028 | -1.396 |
| nand2_8 | A | fall | 1.560 | 1.332 | 1.686 | 0.854 | -0.300 | 1.081 | 0.244 |
| nand2_8 | A | rise | 1.055 | 1.028 | 1.059 | 0.974 | 0.114 | 1.004 | -0.004 |
| nand2_8 | B | fall | 1.357 | 1.226 | 1.431 | 0.904 | -0.378 | 1.055 | 0.158 |
| nand2_8 | B | rise | 1.053 | 1.014 | 1.067 | 0.963 | 0.114 | 1.013 | -0.045 |
| nand4_1 | A | fall | 1.835 | 1.626 | 1.932 | 0.886 | -0.285 | 1.053 | 0.163 |
| nand4_1 | A | rise | 1.059 | 1.058 | 1.059 | 1.000 | 0.175 | 1.000 | -0.052 |
| nand4_1 | B | fall | 1.801 | 1.625 | 1.899 | 0.902 | -0.509 | 1.054 | 0.229 |
| nand4_1 | B | rise | 1.081 | 1.077 | 1.083 | 0.996 | 0.157 | 1.002 | -0.071 |
| nand4_1 | C | fall | 1.660 | 1.538 | 1.724 | 0.927 | -0.661 | 1.039 | 0.284 |
| nand4_1 | C | rise | 1.067 | 1.059 | 1.069 | 0.992 | 0.130 | 1.001 | -0.070 |
| nand4_1 | D | fall | 1.484 | 1.425 | 1.505 | 0.960 | -0.804 | 1.015 | 0.336 |
| nand4_1 | D | rise | 1.001 | 0.988 | 1.002 | 0.987 | 0.139 | 1.000 | -0.076 |
| nor3_2 | A | fall | 1.060 | 1.017 | 1.081 | 0.959 | -0.426 | 1.020 | 0.282 |
| nor3_2 | A | rise | 2.650 | 3.005 | 2.477 | 1.134 | 0.637 | 0.935 | -0.246 |
| nor3_2 | B | fall | 1.042 | 1.014 | 1.052 | 0.973 | -0.462 | 1.011 | 0.280 |
| nor3_2 | B | rise | 2.667 | 3.032 | 2.496 | 1.137 | 0.833 | 0.936 | -0.327 |
| nor3_2 | C | fall | 1.041 | 1.019 | 1.048 | 0.979 | -0.225 | 1.007 | 0.151 |
| nor3_2 | C | rise | 2.728 | 3.114 | 2.580 | 1.141 | 1.130 | 0.946 | -0.423 |
| o21ai_2 | A1 | fall | 1.282 | 1.201 | 1.341 | 0.937 | -0.693 | 1.046 | 0.346 |
| o21ai_2 | A1 | rise | 1.863 | 2.088 | 1.760 | 1.121 | 0.375 | 0.945 | -0.211 |
| o21ai_2 | A2 | fall | 1.203 | 1.155 | 1.243 | 0.961 | -0.483 | 1.033 | 0.203 |
| o21ai_2 | A2 | rise | 1.728 | 1.907 | 1.661 | 1.104 | 0.516 | 0.961 | -0.286 |
| o21ai_2 | B1 | fall | 1.351 | 1.232 | 1.409 | 0.912 | -0.506 | 1.043 | 0.316 |
| o21ai_2 | B1 | rise | 1.040 | 1.022 | 1.050 | 0.983 | 0.059 | 1.009 | -0.001 |
| xnor2_1 | A | fall | 1.708 | 1.104 | 2.018 | 0.647 | -0.290 | 1.181 | 0.113 |
| xnor2_1 | A | rise | 3.010 | 3.456 | 2.834 | 1.148 | 0.408 | 0.942 | -0.239 |
| xnor2_1 | B | fall | 1.763 | 1.157 | 2.063 | 0.656 | -0.450 | 1.170 | 0.179 |
| xnor2_1 | B | rise | 3.058 | 3.614 | 2.866 | 1.182 | 0.564 | 0.937 | -0.310 |

- ss_n40C_1v44: g moves from tt by a median 9.2% (max 35.9%, ('mux2i_1', 'S', 'fall')); p by a median 0.460.
- ff_100C_1v95: g moves from tt by a median 4.3% (max 20.2%, ('mux2i_1', 'S', 'fall')); p by a median 0.263.

## Pin ranking across corners, sky130_fd_sc_hd

Related pins fastest first at the mid grid point, per output edge (ours: our table's index 6 of 13, the same point at every corner; shipped: index 3 of 7 of that corner's grid).

| cell | table | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | holds_ours | holds_shipped | fastest_holds |
|---|---|---|---|---|---|---|---|
| a2111oi_0 | cell_fall | D1 < C1 < B1 < A2 < A1 | D1 < C1 < B1 < A1 < A2 | D1 < C1 < B1 < A2 < A1 | False | False | True |
| a2111oi_0 | cell_rise | D1 < C1 < A1 < B1 < A2 | D1 < A1 < C1 < B1 < A2 | D1 < C1 < A1 < B1 < A2 | False | False | True |
| a211oi_1 | cell_fall | C1 < B1 < A2 < A1 | C1 < B1 < A1 < A2 | C1 < B1 < A2 < A1 | False | True | True |
| a211oi_1 | cell_rise | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | True | False | True |
| a21oi_1 | cell_fall | B1 < A1 < A2 | B1 < A1 < A2 | B1 < A2 < A1 | False | True | True |
| a21oi_1 | cell_rise | B1 < A1 < A2 | A1 < B1 < A2 | A1 < B1 < A2 | False | True | False |
| and2_1 | cell_fall | A < B | A < B | A < B | True | True | True |
| and2_1 | cell_rise | A < B | A < B | A < B | True | False | True |
| and2_2 | cell_fall | A < B | A < B | A < B | True | True | True |
| and2_2 | cell_rise | A < B | A < B | B < A | False | False | False |
| mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | cell_rise | A1 < A0 < S | A1 < A0 < S | A1 < A0 < S | True | True | True |
| nand2_1 | cell_fall | A < B | A < B | B < A | False | False | False |
| nand2_1 | cell_rise | A < B | A < B | A < B | True | True | True |
| nand2_8 | cell_fall | A < B | A < B | B < A | False | False | False |
| nand2_8 | cell_rise | A < B | A < B | A < B | True | True | True |
| nand3_2 | cell_fall | A < C < B | A < B < C | C < A < B | False | False | False |
| nand3_2 | cell_rise | A < B < C | A < B < C | A < B < C | True | False | True |
| nand4_1 | cell_fall | A < B < C < D | A < B < C < D | A < D < C < B | False | False | True |
| nand4_1 | cell_rise | A < B < C < D | A < B < C < D | A < B < C < D | True | False | True |
| nor2_2 | cell_fall | B < A | B < A | B < A | True | True | True |
| nor2_2 | cell_rise | B < A | B < A | B < A | True | True | True |
| nor3_2 | cell_fall | C < B < A | C < A < B | C < B < A | False | True | True |
| nor3_2 | cell_rise | C < B < A | C < B < A | C < B < A | True | True | True |
| o21ai_2 | cell_fall | A2 < B1 < A1 | B1 < A2 < A1 | A2 < B1 < A1 | False | False | False |
| o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| xnor2_1 | cell_fall | A < B | A < B | A < B | True | True | True |
| xnor2_1 | cell_rise | B < A | B < A | B < A | True | True | True |

- Full order holds across corners (ours) for 16 of 28 (cell, edge) rows; the fastest pin holds for 22; the shipped tables' order holds for 16.

## Pin ranking across corners, sky130_fd_sc_hdll

Related pins fastest first at the mid grid point, per output edge (ours: our table's index 6 of 13, the same point at every corner; shipped: index 3 of 7 of that corner's grid).

| cell | table | tt_025C_1v80 | ss_n40C_1v44 | ff_100C_1v95 | holds_ours | holds_shipped | fastest_holds |
|---|---|---|---|---|---|---|---|
| a211oi_1 | cell_fall | C1 < B1 < A1 < A2 | C1 < B1 < A1 < A2 | C1 < B1 < A2 < A1 | False | True | True |
| a211oi_1 | cell_rise | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | C1 < A1 < B1 < A2 | True | True | True |
| a21oi_1 | cell_fall | B1 < A1 < A2 | B1 < A1 < A2 | B1 < A1 < A2 | True | True | True |
| a21oi_1 | cell_rise | B1 < A1 < A2 | A1 < B1 < A2 | B1 < A1 < A2 | False | True | False |
| and2_1 | cell_fall | A < B | A < B | A < B | True | True | True |
| and2_1 | cell_rise | A < B | A < B | A < B | True | True | True |
| mux2i_1 | cell_fall | A0 < A1 < S | A0 < A1 < S | A0 < A1 < S | True | True | True |
| mux2i_1 | cell_rise | A1 < A0 < S | A0 < A1 < S | A1 < A0 < S | False | True | False |
| nand2_8 | cell_fall | A < B | A < B | B < A | False | False | False |
| nand2_8 | cell_rise | A < B | A < B | A < B | True | True | True |
| nand4_1 | cell_fall | A < B < C < D | A < B < C < D | A < B < C < D | True | True | True |
| nand4_1 | cell_rise | A < B < C < D | A < B < C < D | A < B < C < D | True | False | True |
| nor3_2 | cell_fall | C < B < A | C < A < B | C < B < A | False | False | True |
| nor3_2 | cell_rise | C < B < A | C < B < A | C < B < A | True | True | True |
| o21ai_2 | cell_fall | A2 < B1 < A1 | B1 < A2 < A1 | A2 < B1 < A1 | False | False | False |
| o21ai_2 | cell_rise | B1 < A2 < A1 | B1 < A2 < A1 | B1 < A2 < A1 | True | True | True |
| xnor2_1 | cell_fall | A < B | A < B | A < B | True | True | True |
| xnor2_1 | cell_rise | B < A | B < A | B < A | True | True | True |

- Full order holds across corners (ours) for 12 of 18 (cell, edge) rows; the fastest pin holds for 14; the shipped tables' order holds for 14.
