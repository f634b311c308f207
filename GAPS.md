# Figures not yet met

The one list of figures jaggedpin does not yet meet, and of what open issues ask for that is not built
yet. CI prints it at the end of every run (`make test`), `make gaps` prints it, and `make release`
refuses while it holds a row. Nothing else may be skipped, xfailed or loosened.

**A row is a ceiling, not a pass.** A check that measures a figure over its bound passes only if the
figure has a row here, and only while the figure is no worse than the row's `measured` value (the
number that opens the column, with its unit) by more than the margin below; worse fails, printing both
numbers. A figure better than its row by more than the margin passes and says the row can be
tightened; a figure met again fails until its row is removed. One function judges every gate
(report.bounds.judge); a measured value that cannot be read is an error.

Margin: 0.05 points: the rounding of a measured value printed to 0.1 point. The run-to-run spread is
far below it: the CI sample's 343 gated figures (12 cells x rc, plain: accuracy per edge, pin
capacitance per pin and median, every off-grid arc and table), computed in two fresh build folders
(netlists extracted and cells characterised anew in each, 2026-12-17), differ by at most 8e-8 points;
their Liberty table values by at most 8e-7 of a value (the 7th digit written).

Ids: `accuracy/<corner>/<cell>/<netlist>/<edge>` (median |error| against the shipped tables, per
cell and output edge, report.accuracy.edge_verdicts); `offgrid/<corner>/<cell>/<netlist>/<arc>/<timing_sense>/<table>`
(worst off-grid point of our Liberty against direct ngspice, check.playback.offgrid_verdicts);
`chains/<corner>/<lib>/rc/{worst,median}` (OpenSTA on the CI sample's rc Liberty against whole-path
ngspice on random chains, check.chains.verdicts), `pincap-chains/...` (the same on the eleven cells,
`jaggedpin pincap`); `pincap/<corner>/<lib>/rc/{median,<cell>/<pin>}` (input pin capacitance against
the shipped value, report.accuracy.pincap_verdicts); `path/<corner>/<lib>/{effort,opensta,sdf}/<edge>`
(the four-stage path against whole-path ngspice, studies.path.verdicts);
`effort/<lib>/<corner>/<cell>/<pin>/<edge>` and `effort-fault/...` (the effort fit's held-out error
and its planted fault, studies.effort.holdout_verdicts, fault_verdicts); `tools/{opensta,yosys}/<label>`
(warnings and paths, check.tools.sta_gate, yosys_gate); `characterise/<corner>/<cell>/<netlist>` (a cell `make library` cannot
characterise yet, with the error its run records, report.library.gap_id; measured: failed);
`notbuilt/...` (a cell, timing type, group, corner or planted fault an open issue asks for and that is
not built yet, derived from the kit's files and our code by report.unbuilt; measured: not built).
Measured values are those of the last full run (`make`, `make test`) on this machine; the reasons
point at the report where they were measured.

| id | figure | bound | measured | reason | owner |
|---|---|---|---|---|---|
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__inv_1/rc/rise | median abs error vs shipped, inv_1 rc rise | 10% | 24.2% | the shipped inv_1 pull-up slope is the kit's odd one out: 5.62 ns/pF against 6.1-7.4 for the same W=1 um hvt PMOS in 17 other arcs; ours/shipped 1.268 vs a median 1.060 (19.6 points), plus p-diffusion contact resistance 9.4 points (reports/causes.md) | issue 12; tests/test_release.py::test_accuracy_against_shipped_tables |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__buf_1/rc/rise | median abs error vs shipped, buf_1 rc rise | 10% | 13.5% | p-diffusion contact resistance of the kit's Magic tech (585 ohm/cut against 185 for n): 9.1 points; C-only extraction 4.5% (reports/causes.md) | issue 12; tests/test_release.py::test_accuracy_against_shipped_tables |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__a21oi_1/rc/rise | median abs error vs shipped, a21oi_1 rc rise | 10% | 11.4% | p-diffusion contact resistance (585 ohm/cut): 9.6 points; C-only 1.8% (reports/causes.md) | issue 12; make (reports/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/rc/rise | median abs error vs shipped, dfxtp_1 rc rise (rising_edge CLK->Q) | 10% | 11.3% | measured: C-only netlist (no R) 2.3%, its rise_transition +1.2% against +13.8% with R (cell_rise +1.6%): the R of the output stage, as in buf_1 (p-diffusion contact resistance, reports/causes.md) | issue 21; tests/test_sequential.py::test_flop_accuracy_against_shipped |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/plain/fall | median abs error vs shipped, dfxtp_1 plain fall (rising_edge CLK->Q) | 25% | 36.1% | the plain netlist has no C of the layout: measured with C (Magic C-only) 6.9%; plain cell_fall -40.5% (fast) | issue 21; tests/test_sequential.py::test_flop_accuracy_against_shipped |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxbp_1/rc/rise | median abs error vs shipped, dfxbp_1 rc rise (rising_edge CLK->Q) | 10% | 11.5% | measured: C-only netlist (no R) 5.5%, its rise_transition +2.9% against +14.9% with R: the R of the output stage, as dfxtp_1's | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxbp_1/plain/fall | median abs error vs shipped, dfxbp_1 plain fall (rising_edge CLK->Q) | 25% | 33.9% | the plain netlist has no C of the layout: measured with C (Magic C-only) 8.5%; plain cell_fall -37.0% | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxbp_2/plain/fall | median abs error vs shipped, dfxbp_2 plain fall (rising_edge CLK->Q) | 25% | 29.7% | the plain netlist has no C of the layout: measured with C (Magic C-only) 6.4%; plain cell_fall -35.0% | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxbp_2/plain/rise | median abs error vs shipped, dfxbp_2 plain rise (rising_edge CLK->Q) | 25% | 29.0% | the plain netlist has no C of the layout: measured with C (Magic C-only) 5.8%; plain cell_rise -35.0% | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2/plain/fall | median abs error vs shipped, dfxtp_2 plain fall (rising_edge CLK->Q) | 25% | 30.5% | the plain netlist has no C of the layout: measured with C (Magic C-only) 4.6%; plain cell_fall -39.3% | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2/plain/rise | median abs error vs shipped, dfxtp_2 plain rise (rising_edge CLK->Q) | 25% | 27.4% | the plain netlist has no C of the layout: measured with C (Magic C-only) 6.2%; plain cell_rise -34.6% | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4/plain/fall | median abs error vs shipped, dfxtp_4 plain fall (rising_edge CLK->Q) | 25% | 31.5% | the plain netlist has no C of the layout: measured with C (Magic C-only) 5.3%; plain cell_fall -35.4% | issue 21; make flops (reports/flops/release1.md) |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4/plain/rise | median abs error vs shipped, dfxtp_4 plain rise (rising_edge CLK->Q) | 25% | 33.3% | the plain netlist has no C of the layout: measured with C (Magic C-only) 11.9%; plain cell_rise -34.4% | issue 21; make flops (reports/flops/release1.md) |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__ss_n40C_1v44/counter4/clk-to-q-fall | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our rc Liberty against the shipped one, same netlist and SDC), Q falling | 10% | 18.7% | measured: dfxtp_1's ss cell_fall at the counter's point (0.1 ns clock, 2-10 fF) rc +19.0..+20.5%, C-only +11.5..+13.1% (the R adds 7 points), while its cell_rise is within 5%: there the kit's ss table is 18% faster on fall than on rise, ours 3% | issue 21; make everything (make check at ss_n40C_1v44) |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__ss_n40C_1v44.plain/counter4/clk-to-q-rise | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our plain Liberty against the shipped one, same netlist and SDC), Q rising | 25% | 26.9% | the plain netlist has no C of the layout: dfxtp_1's ss cell_rise at the counter's point plain -27.7..-35.7%, C-only -3.6..0.0% | issue 21; make everything (make check at ss_n40C_1v44) |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__ss_n40C_1v44.plain/counter4/clk-to-q-fall | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our plain Liberty against the shipped one, same netlist and SDC), Q falling | 25% | 39.3% | the plain netlist has no C of the layout: dfxtp_1's ss cell_fall at the counter's point plain -39.4..-41.2%, C-only +11.5..+13.1% | issue 21; make everything (make check at ss_n40C_1v44) |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__ff_100C_1v95.plain/counter4/clk-to-q-rise | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our plain Liberty against the shipped one, same netlist and SDC), Q rising | 25% | 32.6% | the plain netlist has no C of the layout: dfxtp_1 ff plain rise edge 24.9% (cell_rise -36.7%), rc 6.8% | issue 21; make everything (make check at ff_100C_1v95) |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__ff_100C_1v95.plain/counter4/clk-to-q-fall | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our plain Liberty against the shipped one, same netlist and SDC), Q falling | 25% | 38.6% | the plain netlist has no C of the layout: dfxtp_1 ff plain fall edge 34.1%, with C (Magic C-only) 10.4% | issue 21; make everything (make check at ff_100C_1v95) |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.plain/counter4/clk-to-q-rise | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our plain Liberty against the shipped one, same netlist and SDC), Q rising | 25% | 29.7% | the plain netlist has no C of the layout: dfxtp_1 plain cell_rise -33.4% against the shipped table, rc +1.6% (the rc counter: 5.5%) | issue 21; tests/test_counter.py, make check |
| tools/opensta/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.plain/counter4/clk-to-q-fall | worst abs error of the counter's four clock-to-Q stages (OpenSTA, our plain Liberty against the shipped one, same netlist and SDC), Q falling | 25% | 38.4% | the plain netlist has no C of the layout: dfxtp_1 plain cell_fall -40.5%, with C (Magic C-only) its fall edge 6.9% (the rc counter: 8.0%) | issue 21; tests/test_counter.py, make check |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__nand2_8/plain/fall | median abs error vs shipped, nand2_8 plain fall | 25% | 37.6% | the plain netlist has no R: this 8-finger cell's fall needs it (C alone 27.1%, with R 4.0%) (reports/causes.md) | issue 12; make (reports/release1.md) |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__inv_1/rc/A->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, inv_1 rc A->Y cell_fall (tt_025C_1v80) | 5% | 7.14% = 0.87 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.639 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice -12.13 ps) and its curvature between 13x13 points costs 0.87 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__inv_1/plain/A->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, inv_1 plain A->Y cell_fall (tt_025C_1v80) | 5% | 9.66% = 1.95 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (2.789 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 20.20 ps) and its curvature between 13x13 points costs 1.95 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/plain/B->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand2_1 plain B->Y cell_fall (tt_025C_1v80) | 5% | 19.33% = 0.77 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.637 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice -3.99 ps) and its curvature between 13x13 points costs 0.77 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__xnor2_1/plain/B->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, xnor2_1 plain B->Y cell_fall (tt_025C_1v80) | 5% | 32.70% = 0.85 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.614 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice -2.61 ps) and its curvature between 13x13 points costs 0.85 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/tt_025C_1v80/sky130_fd_sc_hd__a2111oi_0/plain/D1->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, a2111oi_0 plain D1->Y cell_fall (tt_025C_1v80) | 5% | 15.31% = 1.10 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.584 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 7.17 ps) and its curvature between 13x13 points costs 1.10 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/ff_100C_1v95/sky130_fd_sc_hd__nand4_1/rc/C->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand4_1 rc C->Y cell_fall (ff_100C_1v95) | 5% | 11.34% = 0.62 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (0.629 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 5.48 ps) and its curvature between 13x13 points costs 0.62 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/ff_100C_1v95/sky130_fd_sc_hd__nand4_1/rc/D->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand4_1 rc D->Y cell_fall (ff_100C_1v95) | 5% | 7.22% = 0.77 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (2.500 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 10.71 ps) and its curvature between 13x13 points costs 0.77 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| offgrid/ff_100C_1v95/sky130_fd_sc_hd__nand4_1/plain/C->Y/negative_unate/cell_fall | worst off-grid point of our Liberty vs ngspice, nand4_1 plain C->Y cell_fall (ff_100C_1v95) | 5% | 10.81% = 0.88 ps | at the slowest input (1217.4 ps, between the last two index_1 values) and a small load (2.500 fF) the output crosses its threshold while the input still ramps: the delay is near zero (ngspice 8.18 ps) and its curvature between 13x13 points costs 0.88 ps of bilinear interpolation (measured 2026-12-17, after the step-control change of 2026-12-16) | issue 12 (table refinement where interpolation needs it); tests/test_release.py::test_liberty_matches_spice_off_grid |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__nand2_1/rc/rise | median abs error vs shipped, nand2_1 rc rise | 10% | 15.3% | the shipped nand2_1 pull-up slope (6.1 ns/pF) is below its same-PMOS peers: ours/shipped 1.16 vs a median 1.06 (about 10 points); C-only 7.7%, the rest p-diffusion contact resistance (reports/causes.md) | issue 12; tests/test_release.py::test_accuracy_against_shipped_tables |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__dfxtp_1/rc/rise | median abs error vs shipped, hd dfxtp_1 rc rise (ss_n40C_1v44, rising_edge CLK->Q) | 10% | 26.2% | measured: C-only netlist (no R) 18.1%, its rise_transition +22.6% (rc +30.0%, cell_rise +3.3%); plain netlist 20.1%: the output stage's rise at ss, as inv_1's and buf_1's there | issue 21; make everything (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ss_n40C_1v44/sky130_fd_sc_hd__dfxtp_1/plain/fall | median abs error vs shipped, hd dfxtp_1 plain fall (ss_n40C_1v44, rising_edge CLK->Q) | 25% | 28.8% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 8.8% | issue 21; make everything (reports/sky130_fd_sc_hd__ss_n40C_1v44/release1.md) |
| accuracy/ff_100C_1v95/sky130_fd_sc_hd__dfxtp_1/plain/fall | median abs error vs shipped, hd dfxtp_1 plain fall (ff_100C_1v95, rising_edge CLK->Q) | 25% | 34.1% | the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 10.4% | issue 21; make everything (reports/sky130_fd_sc_hd__ff_100C_1v95/release1.md) |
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
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__einvp_1/rc/rise | median abs error vs shipped, einvp_1 rc rise (data and three-state groups) | 10% | 24.80% | measured signed medians, rc / C-only / plain: data A->Z cell_rise +25.8 / +19.9 / +9.0%, rise_transition +23.4 / +17.9 / +6.2%; enable TE->Z rise_transition +37.5 / +25.6 / +12.0%; disable TE->Z cell_rise (held output, driver current to 10%) +38.3 / -1.0 / +17.5%: the rise excess of the single-output cells, larger with the parasitics (tests/test_three_state.py) (the breakdown as measured when the row was written; the row's value 2026-12-17) | issue 12; tests/test_three_state.py::test_against_shipped_tables |
| accuracy/tt_025C_1v80/sky130_fd_sc_hd__einvp_1/rc/fall | median abs error vs shipped, einvp_1 rc fall (data and three-state groups) | 10% | 13.48% | measured signed medians, rc / C-only / plain: data A->Z cell_fall +8.9 / +2.5 / -7.2%; enable TE->Z cell_fall +12.8 / +1.5 / -6.4%, fall_transition +13.8 / +5.2 / -1.4%; disable TE->Z cell_fall +17.1 / +8.8 / -23.8%: the extracted resistance adds 6-10 points (tests/test_three_state.py) (the breakdown as measured when the row was written; the row's value 2026-12-17) | issue 12; tests/test_three_state.py::test_against_shipped_tables |
| chains/tt_025C_1v80/sky130_fd_sc_hd/rc/worst | worst abs error of OpenSTA on our rc Liberty against whole-path ngspice, random chains of the release sample (4 chains x rise/fall, seed 7, check.chains) | 5% | 5.55% (chain 3 fall, +5.55%) | one stage: xnor2_1 A (B=1) rising output, OpenSTA's transition 249.7 ps against ngspice's 130.5 ps at that node, so the next stage (xnor2_1 A, B=0) is +24.3% (144.9 against 116.6 ps); with every side load a linear capacitor of its Liberty value the path is still +5.6%: the tables' response to a linear ramp against the real waveform, not the pin capacitance | issue 12; tests/test_release.py::test_random_chains_against_spice |
| chains/tt_025C_1v80/sky130_fd_sc_hd/rc/median | median abs error of the same random chains of the release sample (4 chains x rise/fall, seed 7) | 2% | 2.15% (mean +0.2%) | with every side load a linear capacitor of its own Liberty value, median 1.0%: the rest is the side-load pins' charge against one constant capacitance per pin (up to 2.1% of a path here; reports/pincap.md measures it on the eleven cells) | issue 12; tests/test_release.py::test_random_chains_against_spice |
| pincap-chains/tt_025C_1v80/sky130_fd_sc_hd/rc/worst | worst abs error of OpenSTA on our rc Liberty against whole-path ngspice, 40 random chains x rise/fall of the eleven cells (seed 12), pin capacitance window slew | 5% | 8.3% (chain 29 rise, -8.3%) | no charge window gives one capacitance that fits (reports/pincap.md): with every side load a linear capacitor of its own Liberty value OpenSTA is within 5.2% worst, 1.7% median; the real side-load pins against those capacitors move paths by up to -7.8% (chain error correlates 0.78 with it); the largest stage errors are slow rising outputs driving 3 side loads (a2111oi_0 D1 -16.9%, -1.9% with linear side loads): the loads draw more charge before the delay threshold than a constant capacitance; a window holding more charge (settle) is pessimistic elsewhere (+11.3% worst) | issue 12; jaggedpin pincap (reports/pincap.md) |
| pincap-chains/tt_025C_1v80/sky130_fd_sc_hd/rc/median | median abs error of the same 40 random chains x rise/fall of the eleven cells | 2% | 2.64% (mean -1.1%) | as the row above: with linear side loads of the same values 1.70%; the best other window (out50) 2.72%, the shipped pin capacitances 3.46% (reports/pincap.md) | issue 12; jaggedpin pincap (reports/pincap.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/rc | macro_sparecell characterised from the rc netlist | characterised | failed | Magic 8.3.629 extresist is killed by SIGSEGV on the flattened layout (7 standard-cell instances: 2 inv_2, 2 nand2_2, 2 nor2_2, conb_1), after its 'Adding a_1499_47#' line, in 1.8 s; the C-only run succeeds; the shipped cell is a tie-low (LO = 0, no timing) | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/plain | macro_sparecell characterised from the plain netlist | characterised | failed | the kit's netlist is hierarchical (Xsky130_fd_sc_hd__nand2_2_1 ... instances of other cells), refused by name by characterize.ports: flattening the kit's subckts is not done yet | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/plain | lpflow_lsbuf_lh_isowell_4 characterised from the plain netlist | characterised | failed | the kit's SPICE netlist gives the output pull-down nfets (X0, X3, X13, X15) and the input nfets (X8, X10, X17, X18, X21) the source a_424_82#, a net that reaches no supply, where the cell's layout (Magic C-only and R+C) and its CDL have VGND: in DC with A=1 the output X sits at 1.800 V pulled up and 1.008 V pulled down through 1 Mohm, neither a logic level nor Z; the rc kind (from the layout) is not affected | issue 12; make library (reports/library.md); tests/test_supplies.py |
| notbuilt/cell/sky130_fd_sc_hd/dfbbn | dfbbn_1, dfbbn_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dfbbp | dfbbp_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dfrbp | dfrbp_1, dfrbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dfrtn | dfrtn_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dfrtp | dfrtp_1, dfrtp_2, dfrtp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dfsbp | dfsbp_1, dfsbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dfstp | dfstp_1, dfstp_2, dfstp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 30 |
| notbuilt/cell/sky130_fd_sc_hd/dlclkp | dlclkp_1, dlclkp_2, dlclkp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `statetable` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlrbn | dlrbn_1, dlrbn_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlrbp | dlrbp_1, dlrbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlrtn | dlrtn_1, dlrtn_2, dlrtn_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlrtp | dlrtp_1, dlrtp_2, dlrtp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlxbn | dlxbn_1, dlxbn_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlxbp | dlxbp_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlxtn | dlxtn_1, dlxtn_2, dlxtn_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/dlxtp | dlxtp_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/edfxbp | edfxbp_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/edfxtp | edfxtp_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/lpflow_inputisolatch | lpflow_inputisolatch_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `latch` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/sdfbbn | sdfbbn_1, sdfbbn_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfbbp | sdfbbp_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfrbp | sdfrbp_1, sdfrbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfrtn | sdfrtn_1 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfrtp | sdfrtp_1, sdfrtp_2, sdfrtp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfsbp | sdfsbp_1, sdfsbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfstp | sdfstp_1, sdfstp_2, sdfstp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfxbp | sdfxbp_1, sdfxbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdfxtp | sdfxtp_1, sdfxtp_2, sdfxtp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sdlclkp | sdlclkp_1, sdlclkp_2, sdlclkp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `statetable` group; characterize.sequential refuses its family by name | issue 32 |
| notbuilt/cell/sky130_fd_sc_hd/sedfxbp | sedfxbp_1, sedfxbp_2 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hd/sedfxtp | sedfxtp_1, sedfxtp_2, sedfxtp_4 characterised (hd tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/dfrtp | dfrtp_1, dfrtp_2, dfrtp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 30 |
| notbuilt/cell/sky130_fd_sc_hdll/dfstp | dfstp_1, dfstp_2, dfstp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 30 |
| notbuilt/cell/sky130_fd_sc_hdll/dlrtn | dlrtn_1, dlrtn_2, dlrtn_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 32 |
| notbuilt/cell/sky130_fd_sc_hdll/dlrtp | dlrtp_1, dlrtp_2, dlrtp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 32 |
| notbuilt/cell/sky130_fd_sc_hdll/dlxtn | dlxtn_1, dlxtn_2, dlxtn_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `latch` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 32 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfbbp | sdfbbp_1 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfrbp | sdfrbp_1, sdfrbp_2 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfrtn | sdfrtn_1 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives it a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfrtp | sdfrtp_1, sdfrtp_2, sdfrtp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfsbp | sdfsbp_1, sdfsbp_2 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfstp | sdfstp_1, sdfstp_2, sdfstp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfxbp | sdfxbp_1, sdfxbp_2 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdfxtp | sdfxtp_1, sdfxtp_2, sdfxtp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/cell/sky130_fd_sc_hdll/sdlclkp | sdlclkp_1, sdlclkp_2, sdlclkp_4 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `statetable` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 32 |
| notbuilt/cell/sky130_fd_sc_hdll/sedfxbp | sedfxbp_1, sedfxbp_2 characterised (hdll tt_025C_1v80) | built | not built | sequential: the shipped tt_025C_1v80 Liberty gives each a `ff` group; characterize.sequential refuses its family by name | no open issue yet (hd's issue of the family builds the kind): issue 31 |
| notbuilt/timing_type/sky130_fd_sc_hd/clear | timing_type clear written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 38 timing groups of 32 cells of hd (families dfbbn, dfbbp, dfrbp, dfrtn, dfrtp, dfsbp, dlrbn, dlrbp, dlrtn, dlrtp, sdfbbn, sdfbbp, sdfrbp, sdfrtn, sdfrtp, sdfsbp; hdll: 18 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/falling_edge | timing_type falling_edge written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 24 timing groups of 16 cells of hd (families dfbbn, dfrtn, dlrbn, dlrtn, dlxbn, dlxtn, sdfbbn, sdfrtn; hdll: 7 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/hold_falling | timing_type hold_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 20 timing groups of 14 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, dlxbp, dlxtp, lpflow_inputisolatch, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 32; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/hold_rising | timing_type hold_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 107 timing groups of 55 cells of hd (families dfbbp, dfrbp, dfrtp, dfsbp, dfstp, dfxbp, dfxtp, dlclkp, dlrbn, dlrtn, dlxbn, dlxtn, edfxbp, edfxtp, sdfbbp, sdfrbp, sdfrtp, sdfsbp, sdfstp, sdfxbp, sdfxtp, sdlclkp, sedfxbp, sedfxtp; hdll: 33 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 26; its cells: issues 21, 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/min_pulse_width | timing_type min_pulse_width written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 113 timing groups of 69 cells of hd (families dfbbn, dfbbp, dfrbp, dfrtn, dfrtp, dfsbp, dfstp, dfxbp, dfxtp, dlclkp, dlrbn, dlrbp, dlrtn, dlrtp, dlxbn, dlxbp, dlxtn, dlxtp, edfxbp, edfxtp, lpflow_inputisolatch, sdfbbn, sdfbbp, sdfrbp, sdfrtn, sdfrtp, sdfsbp, sdfstp, sdfxbp, sdfxtp, sdlclkp, sedfxbp, sedfxtp; hdll: 37 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 21, 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/non_seq_hold_rising | timing_type non_seq_hold_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 6 cells of hd (families dfbbn, dfbbp, sdfbbn, sdfbbp; hdll: 1 cell); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet; its cells: issues 30, 31 |
| notbuilt/timing_type/sky130_fd_sc_hd/non_seq_setup_rising | timing_type non_seq_setup_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 6 cells of hd (families dfbbn, dfbbp, sdfbbn, sdfbbp; hdll: 1 cell); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet; its cells: issues 30, 31 |
| notbuilt/timing_type/sky130_fd_sc_hd/preset | timing_type preset written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 30 timing groups of 24 cells of hd (families dfbbn, dfbbp, dfrbp, dfsbp, dfstp, dlrbn, dlrbp, sdfbbn, sdfbbp, sdfrbp, sdfsbp, sdfstp; hdll: 11 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/recovery_falling | timing_type recovery_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 15 timing groups of 11 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/recovery_rising | timing_type recovery_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 29 timing groups of 27 cells of hd (families dfbbp, dfrbp, dfrtp, dfsbp, dfstp, dlrbn, dlrtn, sdfbbp, sdfrbp, sdfrtp, sdfsbp, sdfstp; hdll: 20 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/removal_falling | timing_type removal_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 15 timing groups of 11 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/removal_rising | timing_type removal_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 29 timing groups of 27 cells of hd (families dfbbp, dfrbp, dfrtp, dfsbp, dfstp, dlrbn, dlrtn, sdfbbp, sdfrbp, sdfrtp, sdfsbp, sdfstp; hdll: 20 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/setup_falling | timing_type setup_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 20 timing groups of 14 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, dlxbp, dlxtp, lpflow_inputisolatch, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 32; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/setup_rising | timing_type setup_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 107 timing groups of 55 cells of hd (families dfbbp, dfrbp, dfrtp, dfsbp, dfstp, dfxbp, dfxtp, dlclkp, dlrbn, dlrtn, dlxbn, dlxtn, edfxbp, edfxtp, sdfbbp, sdfrbp, sdfrtp, sdfsbp, sdfstp, sdfxbp, sdfxtp, sdlclkp, sedfxbp, sedfxtp; hdll: 33 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | issue 26; its cells: issues 21, 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hdll/combinational_fall | timing_type combinational_fall written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 3 timing groups of 3 cells of hdll (families sdlclkp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet; its cells: issue 32 |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_disable_fall | timing_type three_state_disable_fall written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_disable_rise | timing_type three_state_disable_rise written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_enable_fall | timing_type three_state_enable_fall written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_enable_rise | timing_type three_state_enable_rise written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, rising_edge, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/group/sky130_fd_sc_hd/cell_leakage_power | cell_leakage_power written | built | not built | the shipped tt_025C_1v80 Liberty gives it to 428 of 428 hd cells, 324 of 324 hdll cells; no kind in arcs.KINDS writes it (their groups: timing) | issue 34 |
| notbuilt/group/sky130_fd_sc_hd/internal_power | internal_power written | built | not built | the shipped tt_025C_1v80 Liberty gives it to 416 of 428 hd cells, 318 of 324 hdll cells; no kind in arcs.KINDS writes it (their groups: timing) | issue 35 |
| notbuilt/group/sky130_fd_sc_hd/leakage_power | leakage_power written | built | not built | the shipped tt_025C_1v80 Liberty gives it to 416 of 428 hd cells, 309 of 324 hdll cells; no kind in arcs.KINDS writes it (their groups: timing) | issue 34 |
| notbuilt/corner/sky130_fd_sc_hd/ff_100C_1v65 | hd characterised at ff_100C_1v65 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v65.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ff_n40C_1v56 | hd characterised at ff_n40C_1v56 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v56.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ff_n40C_1v65 | hd characterised at ff_n40C_1v65 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v65.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ff_n40C_1v76 | hd characterised at ff_n40C_1v76 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v76.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ff_n40C_1v95 | hd characterised at ff_n40C_1v95 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib); its _ccsnoise file is the same corner with noise data; the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_100C_1v40 | hd characterised at ss_100C_1v40 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v40.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_100C_1v60 | hd characterised at ss_100C_1v60 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_n40C_1v28 | hd characterised at ss_n40C_1v28 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_n40C_1v35 | hd characterised at ss_n40C_1v35 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v35.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_n40C_1v40 | hd characterised at ss_n40C_1v40 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_n40C_1v60 | hd characterised at ss_n40C_1v60 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib); its _ccsnoise file is the same corner with noise data; the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/ss_n40C_1v76 | hd characterised at ss_n40C_1v76 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/corner/sky130_fd_sc_hd/tt_100C_1v80 | hd characterised at tt_100C_1v80 | built | not built | shipped (sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib); the Makefile's CORNERS (tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95) does not run it | issue 37 |
| notbuilt/fault/verify/cell_rise_fall_swapped | planted fault caught by verify: cell_rise and cell_fall swapped | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_cell_rise_fall_swapped | issue 22 |
| notbuilt/fault/verify/clear_timing_sense_flipped | planted fault caught by verify: a clear arc's timing_sense flipped | built | not built | issue 30 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_clear_timing_sense_flipped | issue 30 |
| notbuilt/fault/verify/default_group_fastest_state | planted fault caught by verify: the default group replaced by the fastest state | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_default_group_fastest_state | issue 22 |
| notbuilt/fault/verify/internal_power_x1000 | planted fault caught by verify: one arc's internal power x1000 | built | not built | issue 35 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_internal_power_x1000 | issue 35 |
| notbuilt/fault/verify/latch_enable_polarity_flipped | planted fault caught by verify: a latch's enable polarity flipped | built | not built | issue 32 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_latch_enable_polarity_flipped | issue 32 |
| notbuilt/fault/verify/leakage_x1000_one_state | planted fault caught by verify: leakage x1000 on one state (a unit error) | built | not built | issue 34 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_leakage_x1000_one_state | issue 34 |
| notbuilt/fault/verify/min_pulse_width_high_low_swapped | planted fault caught by verify: min_pulse_width high and low swapped | built | not built | issue 30 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_min_pulse_width_high_low_swapped | issue 30 |
| notbuilt/fault/verify/pin_capacitance_x2 | planted fault caught by verify: one pin's capacitance x2 | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_pin_capacitance_x2 | issue 22 |
| notbuilt/fault/verify/rise_fall_constraint_swapped | planted fault caught by verify: rise_constraint and fall_constraint swapped on one table | built | not built | issue 26 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_rise_fall_constraint_swapped | issue 26 |
| notbuilt/fault/verify/rise_fall_power_swapped | planted fault caught by verify: rise_power and fall_power swapped | built | not built | issue 35 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_rise_fall_power_swapped | issue 35 |
| notbuilt/fault/verify/sce_setup_on_d | planted fault caught by verify: SCE's setup table moved onto D | built | not built | issue 31 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_sce_setup_on_d | issue 31 |
| notbuilt/fault/verify/table_x2 | planted fault caught by verify: one table x2 | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_table_x2 | issue 22 |
| notbuilt/fault/verify/three_state_enable_disable_swapped | planted fault caught by verify: three_state_enable and three_state_disable swapped | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_three_state_enable_disable_swapped | issue 22 |
| notbuilt/fault/verify/timing_sense_flipped | planted fault caught by verify: timing_sense flipped | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_timing_sense_flipped | issue 22 |
