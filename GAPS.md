# Figures not yet met

The one list of figures jaggedpin does not yet meet. A check that measures a figure over its
bound passes only if the figure has a row here, with its measured value and the measured reason;
a check whose figure is met again fails until its row is removed. CI prints this list at the end
of every run (`make test`), `make gaps` prints it, and `make release` refuses while it holds a row.
Nothing else may be skipped, xfailed or loosened.

Ids: `accuracy/<corner>/<cell>/<netlist>/<edge>` (median |error| against the shipped tables, per
cell and output edge, report.accuracy.edge_summary); `offgrid/<corner>/<cell>/<netlist>/<arc>/<timing_sense>/<table>`
(worst off-grid point of our Liberty against direct ngspice, check.playback);
`chains/<corner>/<lib>/rc/{worst,median}` (OpenSTA on the CI sample's rc Liberty against whole-path
ngspice on random chains, check.chains), `pincap-chains/...` (the same on the eleven cells,
`jaggedpin pincap`); `characterise/<corner>/<cell>/<netlist>` (a cell `make library` cannot
characterise yet, with the error its run records, report.library.gap_id). Measured values are
those of the last full run (`make`, `make test`) on this machine; the reasons point at the report
where they were measured.

| id | figure | bound | measured | reason | owner |
|---|---|---|---|---|---|
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__inv_1/rc/rise | median abs error vs shipped, inv_1 rc rise | 10% | 24.2% | the shipped inv_1 pull-up slope is the kit's odd one out: 5.62 ns/pF against 6.1-7.4 for the same W=1 um hvt PMOS in 17 other arcs; ours/shipped 1.268 vs a median 1.060 (19.6 points), plus p-diffusion contact resistance 9.4 points (reports/causes.md) | issue 12; tests/test_release.py::test_accuracy_against_shipped_tables |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__buf_1/rc/rise | median abs error vs shipped, buf_1 rc rise | 10% | 13.5% | p-diffusion contact resistance of the kit's Magic tech (585 ohm/cut against 185 for n): 9.1 points; C-only extraction 4.5% (reports/causes.md) | issue 12; tests/test_release.py::test_accuracy_against_shipped_tables |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__a21oi_1/rc/rise | median abs error vs shipped, a21oi_1 rc rise | 10% | 11.4% | p-diffusion contact resistance (585 ohm/cut): 9.6 points; C-only 1.8% (reports/causes.md) | issue 12; make (reports/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__nand2_8/plain/fall | median abs error vs shipped, nand2_8 plain fall | 25% | 37.6% | the plain netlist has no R: this 8-finger cell's fall needs it (C alone 27.1%, with R 4.0%) (reports/causes.md) | issue 12; make (reports/release1.md) |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__inv_1/rc/A->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, inv_1 rc A->Y cell_fall (tt_025C_1v80) | 5% | 7.2% = 0.87 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.639 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice -12.09 ps) and its curvature between 13x13 points costs 0.87 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__inv_1/plain/A->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, inv_1 plain A->Y cell_fall (tt_025C_1v80) | 5% | 9.4% = 1.89 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (2.789 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 20.15 ps) and its curvature between 13x13 points costs 1.89 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/plain/B->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand2_1 plain B->Y cell_fall (tt_025C_1v80) | 5% | 21.8% = 0.83 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.637 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice -3.79 ps) and its curvature between 13x13 points costs 0.83 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1/plain/B->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, xnor2_1 plain B->Y cell_fall (tt_025C_1v80) | 5% | 40.9% = 0.97 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.614 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice -2.37 ps) and its curvature between 13x13 points costs 0.97 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__a2111oi_0/plain/D1->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, a2111oi_0 plain D1->Y cell_fall (tt_025C_1v80) | 5% | 9.9% = 1.06 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.584 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 10.77 ps) and its curvature between 13x13 points costs 1.06 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/ff_100C_1v95/sky130_fd_sc_hd__nand4_1/rc/C->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand4_1 rc C->Y cell_fall (ff_100C_1v95) | 5% | 10.8% = 0.61 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.629 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 5.61 ps) and its curvature between 13x13 points costs 0.61 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/ff_100C_1v95/sky130_fd_sc_hd__nand4_1/rc/D->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand4_1 rc D->Y cell_fall (ff_100C_1v95) | 5% | 7.4% = 0.81 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (2.500 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 10.82 ps) and its curvature between 13x13 points costs 0.81 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/ff_100C_1v95/sky130_fd_sc_hd__nand4_1/plain/C->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand4_1 plain C->Y cell_fall (ff_100C_1v95) | 5% | 11.0% = 0.90 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (2.500 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 8.24 ps) and its curvature between 13x13 points costs 0.90 ps of bilinear interpolation | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/rc/rise | median abs error vs shipped, nand2_1 rc rise | 10% | 15.3% | the shipped nand2_1 pull-up slope (6.1 ns/pF) is below its same-PMOS peers: ours/shipped 1.16 vs a median 1.06 (about 10 points); C-only 7.7%, the rest p-diffusion contact resistance (reports/causes.md) | issue 12; tests/test_release.py::test_accuracy_against_shipped_tables |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__a21oi_1/rc/rise | median abs error vs shipped, hd a21oi_1 rc rise (ss_n40C_1v44) | 10% | 21.4% | measured: with the side state the kit's table matches (B1 differ from our slowest) 18.7%; C-only netlist (no R) 15.6%; plain netlist 9.7% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__buf_1/rc/rise | median abs error vs shipped, hd buf_1 rc rise (ss_n40C_1v44) | 10% | 28.8% | measured: C-only netlist (no R) 24.1%; plain netlist 16.1% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__inv_1/rc/rise | median abs error vs shipped, hd inv_1 rc rise (ss_n40C_1v44) | 10% | 49.7% | measured: C-only netlist (no R) 44.0%; plain netlist 24.3% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__inv_4/rc/rise | median abs error vs shipped, hd inv_4 rc rise (ss_n40C_1v44) | 10% | 12.8% | measured: C-only netlist (no R) 3.9%; plain netlist 4.0% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__nand2_8/plain/fall | median abs error vs shipped, hd nand2_8 plain fall (ss_n40C_1v44) | 25% | 26.2% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 18.7% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__nor3_2/rc/rise | median abs error vs shipped, hd nor3_2 rc rise (ss_n40C_1v44) | 10% | 21.1% | measured: C-only netlist (no R) 13.8%; plain netlist 9.0% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hd__a2111oi_0/rc/rise | median abs error vs shipped, hd a2111oi_0 rc rise (ff_100C_1v95) | 10% | 20.7% | measured: with the side state the kit's table matches (B1, C1, D1 differ from our slowest) 3.4%; C-only netlist (no R) 12.3%; plain netlist 7.4% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hd__inv_1/rc/rise | median abs error vs shipped, hd inv_1 rc rise (ff_100C_1v95) | 10% | 18.2% | measured: C-only netlist (no R) 7.3%; plain netlist 7.8% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hd__nand2_8/plain/fall | median abs error vs shipped, hd nand2_8 plain fall (ff_100C_1v95) | 25% | 40.5% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 33.9% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hd__nand2_8/plain/rise | median abs error vs shipped, hd nand2_8 plain rise (ff_100C_1v95) | 25% | 27.9% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 19.3% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hd__ff_100C_1v95/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hdll__a21oi_1/rc/rise | median abs error vs shipped, hdll a21oi_1 rc rise (tt_025C_1v80) | 10% | 10.4% | measured: C-only netlist (no R) 1.8%; plain netlist 10.0% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__tt_025C_1v80/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hdll__buf_1/rc/rise | median abs error vs shipped, hdll buf_1 rc rise (tt_025C_1v80) | 10% | 12.2% | measured: C-only netlist (no R) 3.8%; plain netlist 13.4% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__tt_025C_1v80/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hdll__inv_1/rc/rise | median abs error vs shipped, hdll inv_1 rc rise (tt_025C_1v80) | 10% | 24.3% | measured: C-only netlist (no R) 15.7%; plain netlist 12.4% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__tt_025C_1v80/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hdll__mux2i_1/plain/fall | median abs error vs shipped, hdll mux2i_1 plain fall (tt_025C_1v80) | 25% | 25.4% | measured: with C (Magic C-only) 17.8% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__tt_025C_1v80/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hdll__nand2_8/plain/fall | median abs error vs shipped, hdll nand2_8 plain fall (tt_025C_1v80) | 25% | 41.2% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 31.2% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__tt_025C_1v80/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hdll__nand2_8/plain/rise | median abs error vs shipped, hdll nand2_8 plain rise (tt_025C_1v80) | 25% | 26.3% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 21.0% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__tt_025C_1v80/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hdll__a21oi_1/rc/rise | median abs error vs shipped, hdll a21oi_1 rc rise (ss_n40C_1v44) | 10% | 17.9% | measured: C-only netlist (no R) 11.8%; plain netlist 8.0% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hdll__buf_1/rc/rise | median abs error vs shipped, hdll buf_1 rc rise (ss_n40C_1v44) | 10% | 26.4% | measured: C-only netlist (no R) 22.1%; plain netlist 16.9% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hdll__inv_1/rc/rise | median abs error vs shipped, hdll inv_1 rc rise (ss_n40C_1v44) | 10% | 46.0% | measured: C-only netlist (no R) 39.3%; plain netlist 24.8% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hdll__nand2_8/plain/fall | median abs error vs shipped, hdll nand2_8 plain fall (ss_n40C_1v44) | 25% | 29.9% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 23.3% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hdll__nor3_2/rc/rise | median abs error vs shipped, hdll nor3_2 rc rise (ss_n40C_1v44) | 10% | 18.9% | measured: C-only netlist (no R) 11.3%; plain netlist 7.8% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ss_n40C_1v44/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hdll__inv_1/rc/rise | median abs error vs shipped, hdll inv_1 rc rise (ff_100C_1v95) | 10% | 20.0% | measured: C-only netlist (no R) 9.9%; plain netlist 9.0% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hdll__mux2i_1/plain/fall | median abs error vs shipped, hdll mux2i_1 plain fall (ff_100C_1v95) | 25% | 25.7% | measured: with C (Magic C-only) 19.1% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hdll__nand2_8/plain/fall | median abs error vs shipped, hdll nand2_8 plain fall (ff_100C_1v95) | 25% | 44.9% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 36.4% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hdll__nand2_8/plain/rise | median abs error vs shipped, hdll nand2_8 plain rise (ff_100C_1v95) | 25% | 28.9% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 21.9% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ff_100C_1v95/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hdll__nand2_8/rc/rise | median abs error vs shipped, hdll nand2_8 rc rise (ff_100C_1v95) | 10% | 10.5% | measured: C-only netlist (no R) 21.9%; plain netlist 28.8% (reports/corners.md, Rows over the bound) | issue 12; make (reports/sky130_fd_sc_hdll__ff_100C_1v95/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__einvp_1/rc/rise | median abs error vs shipped, einvp_1 rc rise (data and three-state groups) | 10% | 25.3% | measured signed medians, rc / C-only / plain: data A->Z cell_rise +25.8 / +19.9 / +9.0%, rise_transition +23.4 / +17.9 / +6.2%; enable TE->Z rise_transition +37.5 / +25.6 / +12.0%; disable TE->Z cell_rise (held output, driver current to 10%) +38.3 / -1.0 / +17.5%: the rise excess of the single-output cells, larger with the parasitics (tests/test_three_state.py) | issue 12; tests/test_three_state.py::test_against_shipped_tables |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__einvp_1/rc/fall | median abs error vs shipped, einvp_1 rc fall (data and three-state groups) | 10% | 13.8% | measured signed medians, rc / C-only / plain: data A->Z cell_fall +8.9 / +2.5 / -7.2%; enable TE->Z cell_fall +12.8 / +1.5 / -6.4%, fall_transition +13.8 / +5.2 / -1.4%; disable TE->Z cell_fall +17.1 / +8.8 / -23.8%: the extracted resistance adds 6-10 points (tests/test_three_state.py) | issue 12; tests/test_three_state.py::test_against_shipped_tables |
| chains/tt_025C_1v80/sky130_fd_sc_hd/rc/worst | worst abs error of OpenSTA on our rc Liberty against whole-path ngspice, random chains of the release sample (4 chains x rise/fall, seed 7, check.chains) | 5% | 5.6% (chain 3 fall, +5.6%) | one stage: xnor2_1 A (B=1) rising output, OpenSTA's transition 249.7 ps against ngspice's 130.5 ps at that node, so the next stage (xnor2_1 A, B=0) is +24.3% (144.9 against 116.6 ps); with every side load a linear capacitor of its Liberty value the path is still +5.6%: the tables' response to a linear ramp against the real waveform, not the pin capacitance | issue 12; tests/test_release.py::test_random_chains_against_spice |
| chains/tt_025C_1v80/sky130_fd_sc_hd/rc/median | median abs error of the same random chains of the release sample (4 chains x rise/fall, seed 7) | 2% | 2.2% (mean +0.3%) | with every side load a linear capacitor of its own Liberty value, median 1.0%: the rest is the side-load pins' charge against one constant capacitance per pin (up to 2.1% of a path here; reports/pincap.md measures it on the eleven cells) | issue 12; tests/test_release.py::test_random_chains_against_spice |
| pincap-chains/tt_025C_1v80/sky130_fd_sc_hd/rc/worst | worst abs error of OpenSTA on our rc Liberty against whole-path ngspice, 40 random chains x rise/fall of the eleven cells (seed 12), pin capacitance window slew | 5% | 8.3% (chain 29 rise, -8.3%) | no charge window gives one capacitance that fits (reports/pincap.md): with every side load a linear capacitor of its own Liberty value OpenSTA is within 5.2% worst, 1.7% median; the real side-load pins against those capacitors move paths by up to -7.8% (chain error correlates 0.78 with it); the largest stage errors are slow rising outputs driving 3 side loads (a2111oi_0 D1 -16.9%, -1.9% with linear side loads): the loads draw more charge before the delay threshold than a constant capacitance; a window holding more charge (settle) is pessimistic elsewhere (+11.3% worst) | issue 12; jaggedpin pincap (reports/pincap.md) |
| pincap-chains/tt_025C_1v80/sky130_fd_sc_hd/rc/median | median abs error of the same 40 random chains x rise/fall of the eleven cells | 2% | 2.64% (mean -1.1%) | as the row above: with linear side loads of the same values 1.70%; the best other window (out50) 2.72%, the shipped pin capacitances 3.46% (reports/pincap.md) | issue 12; jaggedpin pincap (reports/pincap.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_bleeder_1/rc | lpflow_bleeder_1 characterised from the rc netlist | characterised | failed | its five transistors are sky130_fd_pr__special_nfet_01v8, which neither the binned model library (libs.tech/ngspice/sky130.lib.spice, section tt) nor libs.tech/combined defines (grep: only special_nfet_pass_flash and the sonos devices); the run stops before simulation with the model named | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_bleeder_1/plain | lpflow_bleeder_1 characterised from the plain netlist | characterised | failed | as rc: the kit's own netlist uses sky130_fd_pr__special_nfet_01v8 too, which no ngspice model file of the kit defines | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/rc | macro_sparecell characterised from the rc netlist | characterised | failed | Magic 8.3.629 extresist is killed by SIGSEGV on the flattened layout (7 standard-cell instances: 2 inv_2, 2 nand2_2, 2 nor2_2, conb_1), after its 'Adding a_1499_47#' line, in 1.8 s; the C-only run succeeds; the shipped cell is a tie-low (LO = 0, no timing) | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/plain | macro_sparecell characterised from the plain netlist | characterised | failed | the kit's netlist is hierarchical (Xsky130_fd_sc_hd__nand2_2_1 ... instances of other cells), refused by name by characterize.ports: flattening the kit's subckts is not done yet | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/plain | lpflow_lsbuf_lh_isowell_4 characterised from the plain netlist | characterised | failed | the kit's SPICE netlist gives the output pull-down nfets (X0, X3, X13, X15) and the input nfets (X8, X10, X17, X18, X21) the source a_424_82#, a net that reaches no supply, where the cell's layout (Magic C-only and R+C) and its CDL have VGND: in DC with A=1 the output X sits at 1.800 V pulled up and 1.008 V pulled down through 1 Mohm, neither a logic level nor Z; the rc kind (from the layout) is not affected | issue 12; make library (reports/library.md); tests/test_supplies.py |
