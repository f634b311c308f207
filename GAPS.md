# Figures not yet met

The one list of what jaggedpin does not yet meet, in two tables: figures not yet met, with what open
issues ask for that is not built yet; and the models left out of the written libraries. CI prints
both at the end of every run (`make test`), `make gaps` prints them, and `make release` refuses while
either holds a row. Nothing else may be skipped, xfailed or loosened.

**No accuracy figure is a row of the first table.** An accuracy gate (the median error per cell and
output edge against the kit's tables, each pin's capacitance, the worst error at points no table saw
against direct ngspice, chains and paths timed by OpenSTA against whole-path ngspice, a timed design's
clock-to-Q) fails CI when missed. A model that misses one is left out of every written library (make's
merged libraries, `make sample`, the corners, `make library`, the path's library) and stands in the
second table by name, with each gate it misses, the bound, the measured figure, the run and the
measured cause, until it passes; it is still characterised, compared and printed every run. A listed
miss found met again, or not judged by the run, fails until its row changes; a listed figure worse
than this run's by more than the margin below fails (the row must carry the run's figure). One
function judges a model's gate (report.bounds.judge_model), and liberty.merge leaves the listed models
out.

**A row of the first table is a ceiling, not a pass.** A check that measures a figure over its bound
passes only if the figure has a row here, and only while the figure is no worse than the row's
`measured` value (the number that opens the column, with its unit) by more than the margin below;
worse fails, printing both numbers. A figure better than its row by more than the margin passes and
says the row can be tightened; a figure met again fails until its row is removed
(report.bounds.judge); a measured value that cannot be read is an error.

Margin: 0.05 points: the rounding of a measured value printed to 0.1 point. The run-to-run spread is
far below it: the CI sample's 343 gated figures (12 cells x rc, plain: accuracy per edge, pin
capacitance per pin and median, every off-grid arc and table), computed in two fresh build folders
(netlists extracted and cells characterised anew in each, 2026-12-17), differ by at most 8e-8 points;
their Liberty table values by at most 8e-7 of a value (the 7th digit written).

Ids of the first table: `tools/{opensta,yosys}/<label>` (warnings and paths, check.tools.sta_gate,
yosys_gate); `fault/...` and `effort-fault/...` (a fault planted by a test that the checks do not
catch, with its measured move: tests/plant.py's `listed`; none is listed);
`characterise/<corner>/<cell>/<netlist>` (a cell `make library` cannot characterise yet, with the
error its run records, report.library.gap_id; measured: failed); `notrun/<check>/<library>` (a check
that cannot run on a written library because the models it needs are left out; measured: not run);
`notbuilt/...` (a cell, timing type, group, corner or planted fault an open issue asks for and that is
not built yet, derived from the kit's files and our code by report.unbuilt; measured: not built).
Each row's reason points at the run that measured it.

| id | figure | bound | measured | reason | owner |
|---|---|---|---|---|---|
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/rc | macro_sparecell characterised from the rc netlist | characterised | failed | Magic 8.3.629 extresist is killed by SIGSEGV on the flattened layout (7 standard-cell instances: 2 inv_2, 2 nand2_2, 2 nor2_2, conb_1), after its 'Adding a_1499_47#' line, in 1.8 s; the C-only run succeeds; the shipped cell is a tie-low (LO = 0, no timing) | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/plain | macro_sparecell characterised from the plain netlist | characterised | failed | the kit's netlist is hierarchical (Xsky130_fd_sc_hd__nand2_2_1 ... instances of other cells), refused by name by characterize.ports: flattening the kit's subckts is not done yet | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/plain | lpflow_lsbuf_lh_isowell_4 characterised from the plain netlist | characterised | failed | the kit's SPICE netlist gives the output pull-down nfets (X0, X3, X13, X15) and the input nfets (X8, X10, X17, X18, X21) the source a_424_82#, a net that reaches no supply, where the cell's layout (Magic C-only and R+C) and its CDL have VGND: in DC with A=1 the output X sits at 1.800 V pulled up and 1.008 V pulled down through 1 Mohm, neither a logic level nor Z; the rc kind (from the layout) is not affected | issue 12; make library (reports/library.md); tests/test_supplies.py |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library | runs | not run | the rc written library has no flop: both flops of make's sample miss a gate and are left out, dfxtp_1 (accuracy/rise 11.32%, setup_rising rise 214.29%) and dfxtp_2 (setup_rising rise 184.39%, its only miss: make, 2026-12-17; see their rows below); `jaggedpin check` times the counter on each of them put back beside the written combinational models (check.libcheck.recheck_left_out_flops) | issue 26; make check |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library | runs | not run | the plain written library has no flop: every plain flop characterised misses its accuracy gate and is left out (dfxtp_1 fall 36.15%, dfxtp_2 rise 27.39% and fall 30.54%: make, 2026-12-17; see the rows below): the plain netlist has no C of the layout (with Magic's C-only netlist dfxtp_1's fall is 6.9%, reports/flops) | issue 44; make check |
| notrun/offgrid/sky130_fd_sc_hd/tt_025C_1v80/rc/einvp_1 | einvp_1 rc played back against ngspice at off-grid points | runs | not run | check.playback refuses its TE->Z three_state_enable and three_state_disable groups by name: their playback (an output leaving and entering Z) is not written yet; einvp_1 is written into no library (it is left out, below, and in no make sample) | issue 22 (an independent simulation for every Liberty entry type); tests/test_three_state.py |
| notrun/chains/sky130_fd_sc_hd/tt_025C_1v80/chain1 | the committed chain 1 (tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | its two side loads (after stages 2 and 6) are D pins of dfxtp_2, left out of the written rc library since its setup_rising rise table misses the kit's (184.39%: make, 2026-12-17; see its row below); a chain runs on written models only (check.chains.runnable); chain 0 runs and is judged | issue 26; tests/test_release.py |
| notrun/chains/sky130_fd_sc_hd/tt_025C_1v80/chain2 | the committed chain 2 (tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | its a side load (after stage 8) are D pins of dfxtp_2, left out of the written rc library since its setup_rising rise table misses the kit's (184.39%: make, 2026-12-17; see its row below); a chain runs on written models only (check.chains.runnable); chain 0 runs and is judged | issue 26; tests/test_release.py |
| notrun/chains/sky130_fd_sc_hd/tt_025C_1v80/chain3 | the committed chain 3 (tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | its two side loads (after stages 4 and 8) are D pins of dfxtp_2, left out of the written rc library since its setup_rising rise table misses the kit's (184.39%: make, 2026-12-17; see its row below); a chain runs on written models only (check.chains.runnable); chain 0 runs and is judged | issue 26; tests/test_release.py |
| notrun/path/sky130_fd_sc_hd/tt_025C_1v80 | the four-stage path timed by OpenSTA on our Liberty (with SDF and SPEF) | runs | not run | three of its four stage models (rc) miss an accuracy gate and are left out of the written libraries: inv_1 (stage 1: accuracy/rise 24.25%, off-grid A->Y cell_fall 7.14%), nor2_2 (stage 3: off-grid B->Y cell_fall 11.84%), inv_2 (stage 4: accuracy/rise 14.26%, off-grid A->Y cell_fall 19.64%): `make path`, 2026-12-17 (reports/path.md; see their rows below); the effort prediction and the whole-path ngspice run use no Liberty and still run | issue 44; make path, make path-corners |
| notrun/path/sky130_fd_sc_hd/ss_n40C_1v44 | the four-stage path timed by OpenSTA on our ss_n40C_1v44 Liberty (jaggedpin path-corners) | runs | not run | each of its four stage models (rc) misses an accuracy gate and is left out of the written libraries: inv_1 (accuracy/rise 49.65%), nand3_2 (accuracy/rise 13.34%), nor2_2 (accuracy/rise 12.96%), inv_2 (accuracy/rise 28.8%): `make path-corners`, 2026-12-17 (reports/path_corners.md; see their rows below); the whole-path ngspice run uses no Liberty and still runs | issue 44; make path-corners |
| notrun/path/sky130_fd_sc_hd/ff_100C_1v95 | the four-stage path timed by OpenSTA on our ff_100C_1v95 Liberty (jaggedpin path-corners) | runs | not run | each of its four stage models (rc) misses an accuracy gate and is left out of the written libraries: inv_1 (accuracy/rise 18.23%, off-grid A->Y cell_fall 6.37%), nand3_2 (off-grid B->Y cell_fall 24.74%), nor2_2 (off-grid B->Y cell_fall 18.02%, A->Y cell_fall 5.21%), inv_2 (accuracy/rise 10.77%, off-grid A->Y cell_fall 55.65%): `make path-corners`, 2026-12-17 (reports/path_corners.md; see their rows below); the whole-path ngspice run uses no Liberty and still runs | issue 44; make path-corners |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__ss_n40C_1v44 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library of hd ss_n40C_1v44 | runs | not run | the written library has no flop: every flop characterised at ss rc misses a gate and is left out (dfxtp_1 accuracy/rise 26.22% and setup_rising rise 109.01%, dfxtp_2 accuracy/rise 14.18% and fall 12.92% and setup_rising rise 101.76%: make everything, 2026-12-17; dfxtp_4 rc fall 14.8%, measured the same day and not in make's cells); see their rows below | issues 44, 26; make everything (make check at ss_n40C_1v44) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__ss_n40C_1v44.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library of hd ss_n40C_1v44 | runs | not run | the written library has no flop: dfxtp_1 plain misses its accuracy gate (fall 28.81%) and dfxtp_2 plain the counter's clock-to-Q (rise 31.58%, fall 36.99%) at ss (make everything, 2026-12-17); see their rows below | issue 44; make everything (make check at ss_n40C_1v44) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__ff_100C_1v95 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library of hd ff_100C_1v95 | runs | not run | the written library has no flop: both flops of make's cells miss their setup and hold gates against the kit's tables at ff rc and are left out (dfxtp_1 setup_rising rise 167.46%, fall 131.54%, hold_rising rise 148.09%; dfxtp_2 137.55%, 127.35%, 148.09%: make everything, 2026-12-17); see their rows below | issue 26; make everything (make check at ff_100C_1v95) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__ff_100C_1v95.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library of hd ff_100C_1v95 | runs | not run | the written library has no flop: every plain flop characterised at ff misses its accuracy gate and is left out (dfxtp_1 fall 34.12%, dfxtp_2 rise 28.99% and fall 31.85%: make everything, 2026-12-17; dfxtp_4 plain rise 34.6%, measured the same day and not in make's cells); see their rows below | issue 44; make everything (make check at ff_100C_1v95) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hdll__tt_025C_1v80 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library of hdll tt_025C_1v80 | runs | not run | hdll ships no dfxtp or dfxbp, and its flops (dfrtp, dfstp) are not built yet (notbuilt/cell/sky130_fd_sc_hdll/dfrtp, dfstp): make's hdll cells hold no flop | issue 44; make everything (make check at tt_025C_1v80) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hdll__tt_025C_1v80.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library of hdll tt_025C_1v80 | runs | not run | hdll ships no dfxtp or dfxbp, and its flops (dfrtp, dfstp) are not built yet (notbuilt/cell/sky130_fd_sc_hdll/dfrtp, dfstp): make's hdll cells hold no flop | issue 44; make everything (make check at tt_025C_1v80) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hdll__ss_n40C_1v44 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library of hdll ss_n40C_1v44 | runs | not run | hdll ships no dfxtp or dfxbp, and its flops (dfrtp, dfstp) are not built yet (notbuilt/cell/sky130_fd_sc_hdll/dfrtp, dfstp): make's hdll cells hold no flop | issue 44; make everything (make check at ss_n40C_1v44) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hdll__ss_n40C_1v44.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library of hdll ss_n40C_1v44 | runs | not run | hdll ships no dfxtp or dfxbp, and its flops (dfrtp, dfstp) are not built yet (notbuilt/cell/sky130_fd_sc_hdll/dfrtp, dfstp): make's hdll cells hold no flop | issue 44; make everything (make check at ss_n40C_1v44) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hdll__ff_100C_1v95 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library of hdll ff_100C_1v95 | runs | not run | hdll ships no dfxtp or dfxbp, and its flops (dfrtp, dfstp) are not built yet (notbuilt/cell/sky130_fd_sc_hdll/dfrtp, dfstp): make's hdll cells hold no flop | issue 44; make everything (make check at ff_100C_1v95) |
| notrun/counter4/jaggedpin_sky130_fd_sc_hdll__ff_100C_1v95.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library of hdll ff_100C_1v95 | runs | not run | hdll ships no dfxtp or dfxbp, and its flops (dfrtp, dfstp) are not built yet (notbuilt/cell/sky130_fd_sc_hdll/dfrtp, dfstp): make's hdll cells hold no flop | issue 44; make everything (make check at ff_100C_1v95) |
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
| notbuilt/timing_type/sky130_fd_sc_hd/clear | timing_type clear written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 38 timing groups of 32 cells of hd (families dfbbn, dfbbp, dfrbp, dfrtn, dfrtp, dfsbp, dlrbn, dlrbp, dlrtn, dlrtp, sdfbbn, sdfbbp, sdfrbp, sdfrtn, sdfrtp, sdfsbp; hdll: 18 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/falling_edge | timing_type falling_edge written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 24 timing groups of 16 cells of hd (families dfbbn, dfrtn, dlrbn, dlrtn, dlxbn, dlxtn, sdfbbn, sdfrtn; hdll: 7 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/hold_falling | timing_type hold_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 20 timing groups of 14 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, dlxbp, dlxtp, lpflow_inputisolatch, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 32; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/min_pulse_width | timing_type min_pulse_width written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 113 timing groups of 69 cells of hd (families dfbbn, dfbbp, dfrbp, dfrtn, dfrtp, dfsbp, dfstp, dfxbp, dfxtp, dlclkp, dlrbn, dlrbp, dlrtn, dlrtp, dlxbn, dlxbp, dlxtn, dlxtp, edfxbp, edfxtp, lpflow_inputisolatch, sdfbbn, sdfbbp, sdfrbp, sdfrtn, sdfrtp, sdfsbp, sdfstp, sdfxbp, sdfxtp, sdlclkp, sedfxbp, sedfxtp; hdll: 37 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 21, 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/non_seq_hold_rising | timing_type non_seq_hold_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 6 cells of hd (families dfbbn, dfbbp, sdfbbn, sdfbbp; hdll: 1 cell); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet; its cells: issues 30, 31 |
| notbuilt/timing_type/sky130_fd_sc_hd/non_seq_setup_rising | timing_type non_seq_setup_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 6 cells of hd (families dfbbn, dfbbp, sdfbbn, sdfbbp; hdll: 1 cell); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet; its cells: issues 30, 31 |
| notbuilt/timing_type/sky130_fd_sc_hd/preset | timing_type preset written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 30 timing groups of 24 cells of hd (families dfbbn, dfbbp, dfrbp, dfsbp, dfstp, dlrbn, dlrbp, sdfbbn, sdfbbp, sdfrbp, sdfsbp, sdfstp; hdll: 11 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/recovery_falling | timing_type recovery_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 15 timing groups of 11 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/recovery_rising | timing_type recovery_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 29 timing groups of 27 cells of hd (families dfbbp, dfrbp, dfrtp, dfsbp, dfstp, dlrbn, dlrtn, sdfbbp, sdfrbp, sdfrtp, sdfsbp, sdfstp; hdll: 20 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/removal_falling | timing_type removal_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 15 timing groups of 11 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/removal_rising | timing_type removal_rising written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 29 timing groups of 27 cells of hd (families dfbbp, dfrbp, dfrtp, dfsbp, dfstp, dlrbn, dlrtn, sdfbbp, sdfrbp, sdfrtp, sdfsbp, sdfstp; hdll: 20 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 30; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hd/setup_falling | timing_type setup_falling written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 20 timing groups of 14 cells of hd (families dfbbn, dfrtn, dlrbp, dlrtp, dlxbp, dlxtp, lpflow_inputisolatch, sdfbbn, sdfrtn; hdll: 4 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | issue 32; its cells: issues 30, 31, 32 |
| notbuilt/timing_type/sky130_fd_sc_hdll/combinational_fall | timing_type combinational_fall written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 3 timing groups of 3 cells of hdll (families sdlclkp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet; its cells: issue 32 |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_disable_fall | timing_type three_state_disable_fall written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_disable_rise | timing_type three_state_disable_rise written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_enable_fall | timing_type three_state_enable_fall written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet |
| notbuilt/timing_type/sky130_fd_sc_hdll/three_state_enable_rise | timing_type three_state_enable_rise written | built | not built | the shipped tt_025C_1v80 Liberty uses it in 12 timing groups of 12 cells of hdll (families ebufn, einvn, einvp; hd: 0 cells); no kind in arcs.KINDS writes it (they write combinational, hold_rising, rising_edge, setup_rising, three_state_disable, three_state_enable) | no open issue names it yet |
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
| notbuilt/fault/verify/rise_fall_power_swapped | planted fault caught by verify: rise_power and fall_power swapped | built | not built | issue 35 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_rise_fall_power_swapped | issue 35 |
| notbuilt/fault/verify/sce_setup_on_d | planted fault caught by verify: SCE's setup table moved onto D | built | not built | issue 31 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_sce_setup_on_d | issue 31 |
| notbuilt/fault/verify/table_x2 | planted fault caught by verify: one table x2 | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_table_x2 | issue 22 |
| notbuilt/fault/verify/three_state_enable_disable_swapped | planted fault caught by verify: three_state_enable and three_state_disable swapped | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_three_state_enable_disable_swapped | issue 22 |
| notbuilt/fault/verify/timing_sense_flipped | planted fault caught by verify: timing_sense flipped | built | not built | issue 22 asks that verify catch it where it is planted; no test in tests/ is named test_fault_verify_timing_sense_flipped | issue 22 |


## Left out of the written libraries

One row per model (library/corner/netlist kind/cell) that misses an accuracy gate. `misses`: each gate
it misses as `<gate> <measured> > <bound>`, separated by `;`: `accuracy/<edge>` (median |error| against
the shipped tables over the edge's delay and transition points, report.accuracy.edge_verdicts),
`pincap/<pin>` (the pin's capacitance against the shipped value, rc), `offgrid/<arc>/<timing_sense>/<table>`
(the worst off-grid point against direct ngspice, check.playback.offgrid_verdicts; the same error in ps
in brackets; for a setup or hold table, `offgrid/<clock>-><data>/<setup|hold>_rising/<table>` in ps: the
file's value against ngspice's boundary, check.setup_hold), `constraint/<setup|hold>_rising/<edge>` (a
setup or hold table against the shipped one: the median of each point's |error| over its allowance, 10%
of the shipped value or 10 ps where that is under 100 ps, report.accuracy.constraint_verdicts; the signed
median in ps in brackets), `clk-to-q/<design>/<edge>` (a timed design's clock-to-Q stage against the
shipped library, check.tools.clock_to_q_verdicts). `run`: the make target (or test) and date that measured them.

| model | misses | run | cause |
|---|---|---|---|
| sky130_fd_sc_hd/tt_025C_1v80/plain/a2111oi_0 | offgrid/D1->Y/negative_unate/cell_fall 15.31% (1.10 ps) > 5% | make, 2026-12-17 | D1->Y cell_fall (the group when (!A1&A2&!B1&!C1)): at 1217 ps (the last slew interval) and 0.58 fF ngspice gives 7.17 ps, the table 6.07 ps (1.10 ps off); on the two load columns around it the table runs from 45.2 to -16.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 19.79% (1.51 ps) > 5% | make, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 1217 ps (the last slew interval) and 2.15 fF ngspice gives 7.63 ps, the table 6.12 ps (1.51 ps off); on the two load columns around it the table runs from 51.3 to -24.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21oi_1 | accuracy/rise 11.44% > 10%; offgrid/B1->Y/negative_unate/cell_fall 130.15% (0.94 ps) > 5% | make, 2026-12-17 | rise: signed medians delay +11.6%, transition +11.4%; p-diffusion contact resistance (585 ohm/cut): 9.6 points; C-only 1.8% (reports/causes.md) -- B1->Y cell_fall: at 1217 ps (the last slew interval) and 0.62 fF ngspice gives 0.72 ps, the table -0.22 ps (0.94 ps off); on the two load columns around it the table runs from 44.8 to -23.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/buf_1 | accuracy/rise 13.49% > 10% | make, 2026-12-17 | rise: signed medians delay +9.2%, transition +14.5%; p-diffusion contact resistance of the kit's Magic tech (585 ohm/cut against 185 for n): 9.1 points; C-only extraction 4.5% (reports/causes.md) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxtp_1 | accuracy/fall 36.15% > 25%; constraint/hold_rising/fall 157.92% (signed median -20.1 ps) > 100%; constraint/hold_rising/rise 355.61% (signed median -1.1 ps) > 100%; constraint/setup_rising/fall 134.29% (signed median +9.1 ps) > 100%; constraint/setup_rising/rise 267.38% (signed median -7.4 ps) > 100%; clk-to-q/counter4/rise 27.16% > 25%; clk-to-q/counter4/fall 37.19% > 25% | make (compare and check), 2026-12-17 | fall: signed medians delay -40.5%, transition -25.7%; the plain netlist has no C of the layout: measured with C (Magic C-only) 6.9%; plain cell_fall -40.5% (fast) -- setup and hold (all four tables, median absolute error 32-45 ps): the plain netlist has no C of the layout; measured with Magic's C-only netlist (dfxtp_1, 8x8 grid of this issue, 2026-12-17): setup rise 167.5% (+16.8 ps), setup fall 78.2%, hold rise 92.8%, hold fall 84.3%: three of the four tables pass with the layout's C -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 323.3 ps against 443.9 ps (q[3], -27.2%) and fall 236.5 against 376.5 ps (-37.2%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxtp_1 | accuracy/rise 11.32% > 10%; constraint/setup_rising/rise 214.29% (signed median +26.8 ps) > 100% | make, 2026-12-17 | rise: signed medians delay +1.6%, transition +13.8%; measured: C-only netlist (no R) 2.3%, its rise_transition +1.2% against +13.8% with R (cell_rise +1.6%): the R of the output stage, as in buf_1 (p-diffusion contact resistance, reports/causes.md) -- setup_rising rise: our setup time for a rising D is above the kit's at its 9 points (signed median +26.8 ps); measured: Magic's C-only netlist of dfxtp_1 (no R) +16.8 ps (167.5%; the R adds the rest), and under a 20% push-out instead of the header's 10% the kit's table lies 8.0 ps from ours (dfxtp_1, reports/constraints.md): the kit's setup tables sit nearer a looser criterion than the one its header states |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxtp_2 | constraint/setup_rising/rise 184.39% (signed median +18.4 ps) > 100% | make, 2026-12-17 | setup_rising rise: our setup time for a rising D is above the kit's at its 9 points (signed median +18.4 ps); measured: Magic's C-only netlist of dfxtp_1 (no R) +16.8 ps (167.5%; the R adds the rest), and under a 20% push-out instead of the header's 10% the kit's table lies 8.0 ps from ours (dfxtp_1, reports/constraints.md): the kit's setup tables sit nearer a looser criterion than the one its header states |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxtp_2 | accuracy/fall 30.54% > 25%; accuracy/rise 27.39% > 25%; constraint/hold_rising/fall 220.82% (signed median -29.4 ps) > 100%; constraint/hold_rising/rise 355.61% (signed median -1.9 ps) > 100%; constraint/setup_rising/fall 134.51% (signed median +7.9 ps) > 100%; constraint/setup_rising/rise 304.9% (signed median -9.9 ps) > 100%; clk-to-q/counter4/rise 31.44% > 25%; clk-to-q/counter4/fall 36.85% > 25% | make (compare and check), 2026-12-17 | fall: signed medians delay -39.3%, transition -23.9%; the plain netlist has no C of the layout: measured with C (Magic C-only) 4.6%; plain cell_fall -39.3% -- rise: signed medians delay -34.6%, transition -13.5%; the plain netlist has no C of the layout: measured with C (Magic C-only) 6.2%; plain cell_rise -34.6% -- setup and hold (all four tables, median absolute error 30-43 ps): the plain netlist has no C of the layout, as dfxtp_1's: measured with Magic's C-only netlist (dfxtp_1, 8x8 grid of this issue, 2026-12-17): setup rise 167.5% (+16.8 ps), setup fall 78.2%, hold rise 92.8%, hold fall 84.3%: three of the four tables pass with the layout's C -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 270.0 ps against 393.9 ps (q[3], -31.4%) and fall 229.4 against 363.2 ps (-36.8%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 9.66% (1.95 ps) > 5% | make, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 2.79 fF ngspice gives 20.20 ps, the table 18.25 ps (1.95 ps off); on the two load columns around it the table runs from 60.0 to -14.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_1 | accuracy/rise 24.25% > 10%; offgrid/A->Y/negative_unate/cell_fall 7.14% (0.87 ps) > 5% | make, 2026-12-17 | rise: signed medians delay +24.2%, transition +24.3%; the shipped inv_1 pull-up slope is the kit's odd one out: 5.62 ns/pF against 6.1-7.4 for the same W=1 um hvt PMOS in 17 other arcs; ours/shipped 1.268 vs a median 1.060 (19.6 points), plus p-diffusion contact resistance 9.4 points (reports/causes.md) -- A->Y cell_fall: at 1217 ps (the last slew interval) and 0.64 fF ngspice gives -12.13 ps, the table -13.00 ps (0.87 ps off); on the two load columns around it the table runs from 37.5 to -38.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/inv_4 | offgrid/A->Y/negative_unate/cell_fall 11.64% (0.28 ps) > 5% | make, 2026-12-17 | A->Y cell_fall: at 348 ps (between index_1 values) and 0.67 fF ngspice gives 2.43 ps, the table 2.15 ps (0.28 ps off); on the two load columns around it the table runs from 14.5 to -101.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_4 | offgrid/A->Y/negative_unate/cell_fall 11.41% (1.13 ps) > 5% | make, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 3.88 fF ngspice gives -9.87 ps, the table -11.00 ps (1.13 ps off); on the two load columns around it the table runs from 41.6 to -40.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/mux2i_1 | offgrid/A0->Y/negative_unate/cell_fall 8.23% (0.84 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 7.6% (0.79 ps) > 5% | make, 2026-12-17 | A0->Y cell_fall (the group when (A1&!S)): at 1217 ps (the last slew interval) and 0.61 fF ngspice gives -10.24 ps, the table -11.08 ps (0.84 ps off); on the two load columns around it the table runs from 40.0 to -36.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A0&S)): at 1217 ps (the last slew interval) and 0.61 fF ngspice gives -10.35 ps, the table -11.13 ps (0.79 ps off); on the two load columns around it the table runs from 40.0 to -36.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/nand2_1 | offgrid/B->Y/negative_unate/cell_fall 19.33% (0.77 ps) > 5% | make, 2026-12-17 | B->Y cell_fall: at 1217 ps (the last slew interval) and 0.64 fF ngspice gives -3.99 ps, the table -4.76 ps (0.77 ps off); on the two load columns around it the table runs from 43.7 to -30.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nand2_1 | accuracy/rise 15.25% > 10% | make, 2026-12-17 | rise: signed medians delay +15.8%, transition +14.8%; the shipped nand2_1 pull-up slope (6.1 ns/pF) is below its same-PMOS peers: ours/shipped 1.16 vs a median 1.06 (about 10 points); C-only 7.7%, the rest p-diffusion contact resistance (reports/causes.md) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/nand2_8 | accuracy/fall 37.62% > 25%; offgrid/B->Y/negative_unate/cell_fall 11.88% (0.84 ps) > 5% | make, 2026-12-17 | fall: signed medians delay -37.2%, transition -39.6%; the plain netlist has no R: this 8-finger cell's fall needs it (C alone 27.1%, with R 4.0%) (reports/causes.md) -- B->Y cell_fall: at 1217 ps (the last slew interval) and 4.50 fF ngspice gives -7.08 ps, the table -7.92 ps (0.84 ps off); on the two load columns around it the table runs from 42.9 to -34.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nand2_8 | offgrid/A->Y/negative_unate/cell_fall 5.71% (0.83 ps) > 5% | make, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 0.68 fF ngspice gives 14.46 ps, the table 13.63 ps (0.83 ps off); on the two load columns around it the table runs from 46.4 to -3.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/nor3_2 | offgrid/B->Y/negative_unate/cell_fall 19.43% (1.07 ps) > 5%; offgrid/C->Y/negative_unate/cell_fall 6.8% (1.16 ps) > 5% | make, 2026-12-17 | B->Y cell_fall: at 1217 ps (the last slew interval) and 0.62 fF ngspice gives 5.49 ps, the table 4.42 ps (1.07 ps off); on the two load columns around it the table runs from 43.9 to -16.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C->Y cell_fall: at 1217 ps (the last slew interval) and 2.29 fF ngspice gives -17.06 ps, the table -18.22 ps (1.16 ps off); on the two load columns around it the table runs from 38.8 to -49.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 15.9% (0.98 ps) > 5% | make, 2026-12-17 | C->Y cell_fall: at 1217 ps (the last slew interval) and 0.62 fF ngspice gives -6.16 ps, the table -7.14 ps (0.98 ps off); on the two load columns around it the table runs from 42.9 to -31.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 27.71% (1.19 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 5.8% (1.34 ps) > 5% | make, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 1217 ps (the last slew interval) and 2.58 fF ngspice gives 4.30 ps, the table 3.11 ps (1.19 ps off); on the two load columns around it the table runs from 48.9 to -25.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 1217 ps (the last slew interval) and 2.58 fF ngspice gives 23.10 ps, the table 21.76 ps (1.34 ps off); on the two load columns around it the table runs from 61.5 to -6.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 14.93% (0.81 ps) > 5% | make, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 1217 ps (the last slew interval) and 0.63 fF ngspice gives 5.45 ps, the table 4.63 ps (0.81 ps off); on the two load columns around it the table runs from 46.4 to -16.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/xnor2_1 | offgrid/B->Y/negative_unate/cell_fall 32.7% (0.85 ps) > 5% | make, 2026-12-17 | B->Y cell_fall: at 1217 ps (the last slew interval) and 0.61 fF ngspice gives -2.61 ps, the table -3.47 ps (0.85 ps off); on the two load columns around it the table runs from 46.0 to -29.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/einvp_1 | accuracy/rise 24.8% > 10%; accuracy/fall 13.48% > 10% | tests/test_three_state.py (make test), 2026-12-17 | rise: measured signed medians, rc / C-only / plain: data A->Z cell_rise +25.8 / +19.9 / +9.0%, rise_transition +23.4 / +17.9 / +6.2%; enable TE->Z rise_transition +37.5 / +25.6 / +12.0%; disable TE->Z cell_rise (held output, driver current to 10%) +38.3 / -1.0 / +17.5%: the rise excess of the single-output cells, larger with the parasitics (tests/test_three_state.py; this breakdown from an earlier run, before 2026-12-17, the figure from this one) -- fall: measured signed medians, rc / C-only / plain: data A->Z cell_fall +8.9 / +2.5 / -7.2%; enable TE->Z cell_fall +12.8 / +1.5 / -6.4%, fall_transition +13.8 / +5.2 / -1.4%; disable TE->Z cell_fall +17.1 / +8.8 / -23.8%: the extracted resistance adds 6-10 points (tests/test_three_state.py; this breakdown from an earlier run, the figure from this one); its off-grid gate cannot run (notrun/offgrid/sky130_fd_sc_hd/tt_025C_1v80/rc/einvp_1) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/a21oi_1 | accuracy/rise 21.43% > 10% | make everything, 2026-12-17 | rise: signed medians delay +19.0%, transition +25.1%; measured: with the side state the kit's table matches (B1 differ from our slowest) 18.7%; C-only netlist (no R) 15.6%; plain netlist 9.7% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/and2_1 | accuracy/rise 20.22% > 10% | make everything, 2026-12-17 | rise: signed medians delay +9.4%, transition +22.1%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/buf_1 | accuracy/rise 28.84% > 10% | make everything, 2026-12-17 | rise: signed medians delay +18.8%, transition +30.1%; measured: C-only netlist (no R) 24.1%; plain netlist 16.1% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/buf_2 | accuracy/rise 19.26% > 10% | make everything, 2026-12-17 | rise: signed medians delay +9.0%, transition +21.6%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/clkinvlp_4 | accuracy/rise 12.94% > 10% | make everything, 2026-12-17 | rise: signed medians delay +10.8%, transition +14.1%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/plain/dfxtp_1 | accuracy/fall 28.81% > 25%; constraint/hold_rising/fall 123.45% (signed median -86.6 ps) > 100%; constraint/hold_rising/rise 172.8% (signed median -18.8 ps) > 100%; constraint/setup_rising/rise 155.57% (signed median -35.2 ps) > 100%; clk-to-q/counter4/rise 26.31% > 25%; clk-to-q/counter4/fall 39.18% > 25% | make everything (compare and check at ss_n40C_1v44), 2026-12-17 | fall: signed medians delay -33.8%, transition -23.9%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 8.8% -- constraint/hold_rising/fall: median absolute error 137.5 ps, signed -86.4 ps, 9 points -- constraint/hold_rising/rise: median absolute error 160.3 ps, signed -18.4 ps, 9 points -- constraint/setup_rising/rise: median absolute error 119.4 ps, signed -34.9 ps, 9 points -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 970.6 ps against 1317.2 ps (q[2], -26.3%) and fall 581.9 against 956.7 ps (q[3], -39.2%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/dfxtp_1 | accuracy/rise 26.22% > 10%; constraint/hold_rising/fall 105.43% (signed median +109.9 ps) > 100%; constraint/setup_rising/rise 109.01% (signed median +69.9 ps) > 100%; offgrid/CLK->D/hold_rising/rise_constraint 33.21ps (file -15.6 ps, ngspice -48.8 ps) > 5ps; offgrid/CLK->D/setup_rising/fall_constraint 15.31ps (file 679.0 ps, ngspice 663.7 ps) > 5ps; offgrid/CLK->D/hold_rising/fall_constraint 6.7ps (file 1530.3 ps, ngspice 1537.0 ps) > 5ps; clk-to-q/counter4/rise 11.25% > 10%; clk-to-q/counter4/fall 18.46% > 10% | make everything (compare and check at ss_n40C_1v44), 2026-12-17 | rise: signed medians delay +3.3%, transition +30.0%; measured: C-only netlist (no R) 18.1%, its rise_transition +22.6% (rc +30.0%, cell_rise +3.3%); plain netlist 20.1%: the output stage's rise at ss, as inv_1's and buf_1's there -- constraint/hold_rising/fall: median absolute error 109.9 ps, signed +109.9 ps, 9 points -- constraint/setup_rising/rise: median absolute error 69.7 ps, signed +69.7 ps, 9 points -- offgrid/CLK->D/hold_rising/rise_constraint: file -15.6 ps, ngspice -48.5 ps at clock 40 ps, data 40 ps -- offgrid/CLK->D/setup_rising/fall_constraint: file 678.8 ps, ngspice 663.7 ps at clock 40 ps, data 40 ps -- offgrid/CLK->D/hold_rising/fall_constraint: file 1530.3 ps, ngspice 1537.0 ps at clock 4585 ps, data 40 ps -- the off-grid setup and hold misses at clock 40 ps lie in our axis's first interval at this corner, 10-158 ps (arcs.constraint.refine on the corner's 10, 2500, 5000 ps; the rule was measured at tt, whose first interval is 10-71 ps) -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): rise 1875.3 ps against 1685.7 ps (q[0], +11.2%), fall 1133.3 against 956.7 ps (q[3], +18.5%), slow, as its accuracy rows above at this corner |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/dfxtp_2 | accuracy/fall 12.92% > 10%; accuracy/rise 14.18% > 10%; constraint/setup_rising/rise 101.76% (signed median +64.7 ps) > 100%; offgrid/CLK->D/hold_rising/rise_constraint 33.38ps (file -15.7 ps, ngspice -49.1 ps) > 5ps; offgrid/CLK->D/setup_rising/fall_constraint 14.64ps (file 677.1 ps, ngspice 662.4 ps) > 5ps; offgrid/CLK->D/hold_rising/fall_constraint 6.49ps (file 1529.0 ps, ngspice 1535.5 ps) > 5ps; clk-to-q/counter4/fall 18.62% > 10% | make everything (compare and check at ss_n40C_1v44), 2026-12-17 | fall: signed medians delay +14.2%, transition +10.0%; its cause not measured yet -- rise: signed medians delay +0.7%, transition +17.8%; its cause not measured yet -- constraint/setup_rising/rise: median absolute error 64.8 ps, signed +64.8 ps, 9 points -- offgrid/CLK->D/hold_rising/rise_constraint: file -15.9 ps, ngspice -49.1 ps at clock 40 ps, data 40 ps -- offgrid/CLK->D/setup_rising/fall_constraint: file 676.9 ps, ngspice 662.8 ps at clock 40 ps, data 40 ps -- offgrid/CLK->D/hold_rising/fall_constraint: file 1529.0 ps, ngspice 1535.5 ps at clock 4585 ps, data 40 ps -- the off-grid setup and hold misses at clock 40 ps lie in our axis's first interval at this corner, 10-158 ps (arcs.constraint.refine on the corner's 10, 2500, 5000 ps; the rule was measured at tt, whose first interval is 10-71 ps) -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): fall 1199.1 ps against 1010.9 ps (q[2], +18.6%); rise 3.5%, inside, slow, as its accuracy rows above at this corner |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/inv_1 | accuracy/rise 49.65% > 10% | make everything, 2026-12-17 | rise: signed medians delay +39.8%, transition +53.1%; measured: C-only netlist (no R) 44.0%; plain netlist 24.3% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/inv_4 | accuracy/rise 12.81% > 10% | make everything, 2026-12-17 | rise: signed medians delay +10.5%, transition +13.5%; measured: C-only netlist (no R) 3.9%; plain netlist 4.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nand2_1 | accuracy/rise 30.85% > 10% | make everything, 2026-12-17 | rise: signed medians delay +25.9%, transition +31.5%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/plain/nand2_8 | accuracy/fall 26.21% > 25% | make everything, 2026-12-17 | fall: signed medians delay -19.7%, transition -29.7%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 18.7% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nor3_2 | accuracy/rise 21.08% > 10% | make everything, 2026-12-17 | rise: signed medians delay +19.8%, transition +21.5%; measured: C-only netlist (no R) 13.8%; plain netlist 9.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ff_100C_1v95/plain/a2111oi_0 | offgrid/D1->Y/negative_unate/cell_fall 164.34% (0.35 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 110.93% (0.73 ps) > 5%; offgrid/B1->Y/negative_unate/cell_fall 62.25% (1.36 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 12.49% (0.96 ps) > 5%; offgrid/C1->Y/negative_unate/cell_fall 11.27% (1.41 ps) > 5% | make everything, 2026-12-17 | D1->Y cell_fall: at 348 ps (between index_1 values) and 0.58 fF ngspice gives -0.21 ps, the table -0.56 ps (0.35 ps off); on the two load columns around it the table runs from 20.6 to -164.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall: at 1217 ps (the last slew interval) and 0.58 fF ngspice gives 0.66 ps, the table -0.07 ps (0.73 ps off); on the two load columns around it the table runs from 53.6 to -24.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B1->Y cell_fall (the group when (!A1&A2&!C1&!D1)): at 1217 ps (the last slew interval) and 3.79 fF ngspice gives -2.18 ps, the table -3.54 ps (1.36 ps off); on the two load columns around it the table runs from 69.0 to -43.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 1217 ps (the last slew interval) and 1.49 fF ngspice gives 7.72 ps, the table 6.76 ps (0.96 ps off); on the two load columns around it the table runs from 65.1 to -23.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C1->Y cell_fall: at 1217 ps (the last slew interval) and 3.79 fF ngspice gives -12.52 ps, the table -13.93 ps (1.41 ps off); on the two load columns around it the table runs from 65.2 to -56.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/a2111oi_0 | accuracy/rise 20.69% > 10%; offgrid/B1->Y/negative_unate/cell_fall 44.29% (1.20 ps) > 5%; offgrid/D1->Y/negative_unate/cell_fall 27.65% (1.61 ps) > 5%; offgrid/C1->Y/negative_unate/cell_fall 12.68% (1.51 ps) > 5% | make everything, 2026-12-17 | rise: signed medians delay +19.7%, transition +21.6%; measured: with the side state the kit's table matches (B1, C1, D1 differ from our slowest) 3.4%; C-only netlist (no R) 12.3%; plain netlist 7.4% (reports/corners.md, Rows over the bound) -- B1->Y cell_fall: at 1217 ps (the last slew interval) and 1.49 fF ngspice gives -2.70 ps, the table -3.90 ps (1.20 ps off); on the two load columns around it the table runs from 63.8 to -37.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- D1->Y cell_fall: at 1217 ps (the last slew interval) and 3.79 fF ngspice gives -5.81 ps, the table -7.42 ps (1.61 ps off); on the two load columns around it the table runs from 71.8 to -51.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C1->Y cell_fall (the group when (!A1&A2&!B1&!D1)): at 1217 ps (the last slew interval) and 3.79 fF ngspice gives 11.91 ps, the table 10.40 ps (1.51 ps off); on the two load columns around it the table runs from 80.3 to -30.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 57.02% (0.43 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 6.68% (1.53 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall: at 348 ps (between index_1 values) and 2.15 fF ngspice gives 0.75 ps, the table 0.32 ps (0.43 ps off); on the two load columns around it the table runs from 22.0 to -154.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 1217 ps (the last slew interval) and 7.50 fF ngspice gives 22.94 ps, the table 21.41 ps (1.53 ps off); on the two load columns around it the table runs from 82.6 to -18.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 71.75% (0.30 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 11.38% (0.86 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall: at 348 ps (between index_1 values) and 0.62 fF ngspice gives -0.42 ps, the table -0.72 ps (0.30 ps off); on the two load columns around it the table runs from 20.3 to -154.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall: at 1217 ps (the last slew interval) and 2.15 fF ngspice gives -7.60 ps, the table -8.46 ps (0.86 ps off); on the two load columns around it the table runs from 55.7 to -39.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/and2_1 | offgrid/B->X/positive_unate/cell_rise 17.97% (0.82 ps) > 5% | make everything, 2026-12-17 | B->X cell_rise: at 1217 ps (the last slew interval) and 0.64 fF ngspice gives 4.58 ps, the table 3.76 ps (0.82 ps off); on the two load columns around it the table runs from 58.3 to -19.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/buf_1 | offgrid/A->X/positive_unate/cell_rise 6.1% (0.70 ps) > 5% | make everything, 2026-12-17 | A->X cell_rise: at 1217 ps (the last slew interval) and 10.16 fF ngspice gives 11.45 ps, the table 10.75 ps (0.70 ps off); on the two load columns around it the table runs from 98.9 to -26.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/buf_1 | pincap/A 12.34% > 10%; offgrid/A->X/positive_unate/cell_rise 45.87% (0.81 ps) > 5% | make everything, 2026-12-17 | pincap/A -- A->X cell_rise: at 1217 ps (the last slew interval) and 2.53 fF ngspice gives -1.76 ps, the table -2.57 ps (0.81 ps off); on the two load columns around it the table runs from 68.7 to -32.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/dfxtp_1 | accuracy/fall 34.12% > 25%; constraint/hold_rising/fall 226.37% (signed median -24.8 ps) > 100%; constraint/hold_rising/rise 340.03% (signed median -6.3 ps) > 100%; constraint/setup_rising/fall 170.21% (signed median +23.2 ps) > 100%; constraint/setup_rising/rise 321.43% (signed median +0.8 ps) > 100%; offgrid/CLK->D/setup_rising/fall_constraint 47.2ps (file 276.4 ps, ngspice 229.2 ps) > 5ps; clk-to-q/counter4/rise 29.68% > 25%; clk-to-q/counter4/fall 36.75% > 25% | make everything (compare and check at ff_100C_1v95), 2026-12-17 | fall: signed medians delay -41.8%, transition -23.8%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 10.4% -- constraint/hold_rising/fall: median absolute error 29.5 ps, signed -25.0 ps, 9 points -- constraint/hold_rising/rise: median absolute error 33.7 ps, signed -6.3 ps, 9 points -- constraint/setup_rising/fall: median absolute error 28.6 ps, signed +23.6 ps, 9 points -- constraint/setup_rising/rise: median absolute error 31.8 ps, signed +0.8 ps, 9 points -- offgrid/CLK->D/setup_rising/fall_constraint: file 276.4 ps, ngspice 229.0 ps at clock 1308 ps, data 574 ps -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 204.6 ps against 290.9 ps (q[3], -29.7%) and fall 168.6 against 266.6 ps (q[0], -36.8%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/ff_100C_1v95/plain/dfxtp_2 | accuracy/fall 31.85% > 25%; accuracy/rise 28.99% > 25%; constraint/hold_rising/fall 272.43% (signed median -31.8 ps) > 100%; constraint/hold_rising/rise 334.53% (signed median -7.0 ps) > 100%; constraint/setup_rising/fall 159.82% (signed median +22.0 ps) > 100%; constraint/setup_rising/rise 375.75% (signed median -0.5 ps) > 100%; offgrid/CLK->D/setup_rising/fall_constraint 41.55ps (file 266.8 ps, ngspice 225.3 ps) > 5ps; clk-to-q/counter4/rise 33.81% > 25%; clk-to-q/counter4/fall 37.5% > 25% | make everything (compare and check at ff_100C_1v95), 2026-12-17 | fall: signed medians delay -41.0%, transition -23.9%; its cause not measured yet -- rise: signed medians delay -37.3%, transition -18.9%; its cause not measured yet -- constraint/hold_rising/fall: median absolute error 31.9 ps, signed -31.9 ps, 9 points -- constraint/hold_rising/rise: median absolute error 33.3 ps, signed -7.0 ps, 9 points -- constraint/setup_rising/fall: median absolute error 28.2 ps, signed +22.0 ps, 9 points -- constraint/setup_rising/rise: median absolute error 37.2 ps, signed -0.5 ps, 9 points -- offgrid/CLK->D/setup_rising/fall_constraint: file 267.0 ps, ngspice 225.2 ps at clock 1308 ps, data 574 ps -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 171.4 ps against 258.9 ps (q[3], -33.8%) and fall 156.8 against 250.8 ps (q[0], -37.5%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/ff_100C_1v95/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 40.65% (0.15 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 151 ps (between index_1 values) and 0.64 fF ngspice gives 0.37 ps, the table 0.22 ps (0.15 ps off); on the two load columns around it the table runs from 9.6 to -161.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/inv_1 | accuracy/rise 18.23% > 10%; offgrid/A->Y/negative_unate/cell_fall 6.37% (2.30 ps) > 5% | make everything, 2026-12-17 | rise: signed medians delay +18.8%, transition +13.6%; measured: C-only netlist (no R) 7.3%; plain netlist 7.8% (reports/corners.md, Rows over the bound) -- A->Y cell_fall: at 1217 ps (the last slew interval) and 12.17 fF ngspice gives 36.07 ps, the table 33.78 ps (2.30 ps off); on the two load columns around it the table runs from 96.2 to -13.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/inv_4 | offgrid/A->Y/negative_unate/cell_fall 6.14% (0.22 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 151 ps (between index_1 values) and 3.88 fF ngspice gives 3.63 ps, the table 3.41 ps (0.22 ps off); on the two load columns around it the table runs from 12.0 to -156.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/inv_4 | offgrid/A->Y/negative_unate/cell_fall 6.98% (0.31 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 348 ps (between index_1 values) and 3.88 fF ngspice gives -4.42 ps, the table -4.73 ps (0.31 ps off); on the two load columns around it the table runs from 17.8 to -138.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/mux2i_1 | offgrid/A0->Y/negative_unate/cell_fall 15.76% (1.65 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 15.75% (1.65 ps) > 5%; offgrid/S->Y/negative_unate/cell_fall 7.21% (1.48 ps) > 5% | make everything, 2026-12-17 | A0->Y cell_fall (the group when (A1&!S)): at 1217 ps (the last slew interval) and 7.19 fF ngspice gives 10.46 ps, the table 8.81 ps (1.65 ps off); on the two load columns around it the table runs from 76.8 to -34.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A0&S)): at 1217 ps (the last slew interval) and 7.19 fF ngspice gives 10.46 ps, the table 8.81 ps (1.65 ps off); on the two load columns around it the table runs from 76.8 to -34.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- S->Y cell_fall: at 1217 ps (the last slew interval) and 7.19 fF ngspice gives 20.54 ps, the table 19.06 ps (1.48 ps off); on the two load columns around it the table runs from 80.3 to -20.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/mux2i_1 | pincap/S 11.79% > 10%; offgrid/A0->Y/negative_unate/cell_fall 12.05% (1.01 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 9.46% (1.06 ps) > 5% | make everything, 2026-12-17 | pincap/S -- A0->Y cell_fall: at 1217 ps (the last slew interval) and 2.10 fF ngspice gives -8.35 ps, the table -9.36 ps (1.01 ps off); on the two load columns around it the table runs from 61.0 to -43.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall: at 1217 ps (the last slew interval) and 2.10 fF ngspice gives 11.26 ps, the table 10.20 ps (1.06 ps off); on the two load columns around it the table runs from 67.6 to -20.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nand2_1 | offgrid/A->Y/negative_unate/cell_fall 7.18% (0.22 ps) > 5%; offgrid/B->Y/negative_unate/cell_fall 5.89% (0.20 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 348 ps (between index_1 values) and 0.64 fF ngspice gives -3.07 ps, the table -3.29 ps (0.22 ps off); on the two load columns around it the table runs from 15.3 to -111.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B->Y cell_fall: at 348 ps (between index_1 values) and 0.64 fF ngspice gives -3.42 ps, the table -3.62 ps (0.20 ps off); on the two load columns around it the table runs from 17.8 to -125.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nand2_1 | accuracy/rise 11.78% > 10% | make everything, 2026-12-17 | rise: signed medians delay +12.5%, transition +10.9%; its cause not measured yet |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nand2_8 | accuracy/fall 40.49% > 25%; accuracy/rise 27.9% > 25%; offgrid/A->Y/negative_unate/cell_fall 5.95% (1.44 ps) > 5% | make everything, 2026-12-17 | fall: signed medians delay -41.9%, transition -38.6%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 33.9% (reports/corners.md, Rows over the bound) -- rise: signed medians delay -25.1%, transition -30.5%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 19.3% (reports/corners.md, Rows over the bound) -- A->Y cell_fall: at 1217 ps (the last slew interval) and 29.58 fF ngspice gives -24.20 ps, the table -25.64 ps (1.44 ps off); on the two load columns around it the table runs from 46.0 to -64.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nand2_8 | offgrid/B->Y/negative_unate/cell_fall 77.12% (1.45 ps) > 5% | make everything, 2026-12-17 | B->Y cell_fall: at 1217 ps (the last slew interval) and 29.58 fF ngspice gives -1.88 ps, the table -3.33 ps (1.45 ps off); on the two load columns around it the table runs from 64.9 to -42.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nand4_1 | offgrid/C->Y/negative_unate/cell_fall 10.81% (0.88 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall: at 1217 ps (the last slew interval) and 2.50 fF ngspice gives 8.18 ps, the table 7.29 ps (0.88 ps off); on the two load columns around it the table runs from 56.6 to -19.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nand4_1 | offgrid/C->Y/negative_unate/cell_fall 11.34% (0.62 ps) > 5%; offgrid/D->Y/negative_unate/cell_fall 7.22% (0.77 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall: at 1217 ps (the last slew interval) and 0.63 fF ngspice gives 5.48 ps, the table 4.86 ps (0.62 ps off); on the two load columns around it the table runs from 53.8 to -15.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- D->Y cell_fall: at 1217 ps (the last slew interval) and 2.50 fF ngspice gives 10.71 ps, the table 9.94 ps (0.77 ps off); on the two load columns around it the table runs from 71.2 to -19.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nor3_2 | offgrid/B->Y/negative_unate/cell_fall 58.95% (0.38 ps) > 5%; offgrid/C->Y/negative_unate/cell_fall 45.65% (0.18 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 34% (0.33 ps) > 5% | make everything, 2026-12-17 | B->Y cell_fall: at 348 ps (between index_1 values) and 2.29 fF ngspice gives 0.65 ps, the table 0.27 ps (0.38 ps off); on the two load columns around it the table runs from 23.1 to -167.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C->Y cell_fall: at 151 ps (between index_1 values) and 0.62 fF ngspice gives 0.38 ps, the table 0.21 ps (0.18 ps off); on the two load columns around it the table runs from 11.1 to -232.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall: at 348 ps (between index_1 values) and 0.62 fF ngspice gives 0.96 ps, the table 0.63 ps (0.33 ps off); on the two load columns around it the table runs from 19.7 to -145.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 74.86% (0.45 ps) > 5%; offgrid/B->Y/negative_unate/cell_fall 12.28% (2.16 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 6.14% (2.01 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall: at 348 ps (between index_1 values) and 2.29 fF ngspice gives -0.61 ps, the table -1.06 ps (0.45 ps off); on the two load columns around it the table runs from 24.5 to -191.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B->Y cell_fall: at 1217 ps (the last slew interval) and 20.17 fF ngspice gives 17.57 ps, the table 15.41 ps (2.16 ps off); on the two load columns around it the table runs from 94.9 to -36.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall: at 1217 ps (the last slew interval) and 20.17 fF ngspice gives 32.77 ps, the table 30.76 ps (2.01 ps off); on the two load columns around it the table runs from 100.4 to -16.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 110.67% (1.36 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 30.08% (1.32 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 26.43% (0.38 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 1217 ps (the last slew interval) and 10.55 fF ngspice gives -1.23 ps, the table -2.59 ps (1.36 ps off); on the two load columns around it the table runs from 58.1 to -39.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall: at 1217 ps (the last slew interval) and 10.55 fF ngspice gives -4.39 ps, the table -5.72 ps (1.32 ps off); on the two load columns around it the table runs from 66.6 to -45.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 348 ps (between index_1 values) and 2.58 fF ngspice gives 1.42 ps, the table 1.04 ps (0.38 ps off); on the two load columns around it the table runs from 24.9 to -153.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 30.54% (1.37 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 9.81% (1.55 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 7.14% (1.32 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (A1&A2)): at 1217 ps (the last slew interval) and 10.55 fF ngspice gives 4.49 ps, the table 3.12 ps (1.37 ps off); on the two load columns around it the table runs from 64.4 to -34.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 1217 ps (the last slew interval) and 10.55 fF ngspice gives -15.85 ps, the table -17.41 ps (1.55 ps off); on the two load columns around it the table runs from 71.2 to -65.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall: at 1217 ps (the last slew interval) and 10.55 fF ngspice gives 18.52 ps, the table 17.19 ps (1.32 ps off); on the two load columns around it the table runs from 83.1 to -22.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/xnor2_1 | offgrid/B->Y/positive_unate/cell_rise 18.98% (0.62 ps) > 5%; offgrid/B->Y/negative_unate/cell_fall 14.89% (1.72 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 7.65% (1.49 ps) > 5%; offgrid/A->Y/positive_unate/cell_rise 7.27% (0.71 ps) > 5% | make everything, 2026-12-17 | B->Y cell_rise: at 1217 ps (the last slew interval) and 2.11 fF ngspice gives 3.27 ps, the table 2.65 ps (0.62 ps off); on the two load columns around it the table runs from 54.1 to -19.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B->Y cell_fall: at 1217 ps (the last slew interval) and 7.25 fF ngspice gives -11.53 ps, the table -13.25 ps (1.72 ps off); on the two load columns around it the table runs from 70.5 to -61.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall: at 1217 ps (the last slew interval) and 7.25 fF ngspice gives 19.44 ps, the table 17.96 ps (1.49 ps off); on the two load columns around it the table runs from 80.4 to -21.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_rise: at 1217 ps (the last slew interval) and 2.11 fF ngspice gives -9.72 ps, the table -10.43 ps (0.71 ps off); on the two load columns around it the table runs from 54.8 to -36.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/xnor2_1 | pincap/B 11.33% > 10%; offgrid/B->Y/negative_unate/cell_fall 10.18% (1.73 ps) > 5% | make everything, 2026-12-17 | pincap/B -- B->Y cell_fall: at 1217 ps (the last slew interval) and 7.25 fF ngspice gives 17.02 ps, the table 15.29 ps (1.73 ps off); on the two load columns around it the table runs from 87.8 to -30.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/a211oi_1 | offgrid/C1->Y/negative_unate/cell_fall 7.35% (0.75 ps) > 5% | make everything, 2026-12-17 | C1->Y cell_fall (the group when (A1&!A2&!B1)): at 1217 ps (the last slew interval) and 0.59 fF ngspice gives -10.24 ps, the table -10.99 ps (0.75 ps off); on the two load columns around it the table runs from 30.4 to -31.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 6.98% (1.22 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 1217 ps (the last slew interval) and 1.90 fF ngspice gives 17.47 ps, the table 16.25 ps (1.22 ps off); on the two load columns around it the table runs from 46.8 to -6.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/a21oi_1 | accuracy/rise 10.37% > 10%; offgrid/B1->Y/negative_unate/cell_fall 6.15% (0.94 ps) > 5% | make everything, 2026-12-17 | rise: signed medians delay +10.7%, transition +10.0%; measured: C-only netlist (no R) 1.8%; plain netlist 10.0% (reports/corners.md, Rows over the bound) -- B1->Y cell_fall (the group when (!A1&A2)): at 1217 ps (the last slew interval) and 0.61 fF ngspice gives 15.31 ps, the table 14.37 ps (0.94 ps off); on the two load columns around it the table runs from 43.7 to -3.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/buf_1 | accuracy/rise 12.18% > 10% | make everything, 2026-12-17 | rise: signed medians delay +7.6%, transition +13.3%; measured: C-only netlist (no R) 3.8%; plain netlist 13.4% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 5.8% (1.55 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 2.51 fF ngspice gives 26.74 ps, the table 25.19 ps (1.55 ps off); on the two load columns around it the table runs from 54.0 to 0.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay falls to near zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/inv_1 | accuracy/rise 24.29% > 10%; offgrid/A->Y/negative_unate/cell_fall 13.4% (0.80 ps) > 5% | make everything, 2026-12-17 | rise: signed medians delay +23.2%, transition +24.7%; measured: C-only netlist (no R) 15.7%; plain netlist 12.4% (reports/corners.md, Rows over the bound) -- A->Y cell_fall: at 1217 ps (the last slew interval) and 0.63 fF ngspice gives 5.99 ps, the table 5.19 ps (0.80 ps off); on the two load columns around it the table runs from 37.6 to -13.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/inv_4 | offgrid/A->Y/negative_unate/cell_fall 5.01% (0.99 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 3.45 fF ngspice gives -19.70 ps, the table -20.68 ps (0.99 ps off); on the two load columns around it the table runs from 27.3 to -46.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/inv_4 | offgrid/A->Y/negative_unate/cell_fall 19.03% (0.99 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 3.45 fF ngspice gives 5.18 ps, the table 4.20 ps (0.99 ps off); on the two load columns around it the table runs from 39.8 to -18.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/mux2i_1 | accuracy/fall 25.36% > 25%; offgrid/A0->Y/negative_unate/cell_fall 12.61% (0.82 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 12.44% (0.81 ps) > 5% | make everything, 2026-12-17 | fall: signed medians delay -24.1%, transition -25.9%; measured: with C (Magic C-only) 17.8% (reports/corners.md, Rows over the bound) -- A0->Y cell_fall (the group when (A1&!S)): at 1217 ps (the last slew interval) and 0.60 fF ngspice gives 6.50 ps, the table 5.68 ps (0.82 ps off); on the two load columns around it the table runs from 39.5 to -13.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A0&S)): at 1217 ps (the last slew interval) and 0.60 fF ngspice gives 6.49 ps, the table 5.69 ps (0.81 ps off); on the two load columns around it the table runs from 39.5 to -13.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/nand2_8 | accuracy/fall 41.21% > 25%; accuracy/rise 26.33% > 25%; offgrid/B->Y/negative_unate/cell_fall 10.06% (0.85 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 8.03% (0.79 ps) > 5% | make everything, 2026-12-17 | fall: signed medians delay -39.8%, transition -42.1%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 31.2% (reports/corners.md, Rows over the bound) -- rise: signed medians delay -24.2%, transition -27.6%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 21.0% (reports/corners.md, Rows over the bound) -- B->Y cell_fall (the group when (A)): at 1217 ps (the last slew interval) and 4.02 fF ngspice gives 8.44 ps, the table 7.59 ps (0.85 ps off); on the two load columns around it the table runs from 41.6 to -12.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (B)): at 1217 ps (the last slew interval) and 4.02 fF ngspice gives -9.84 ps, the table -10.64 ps (0.79 ps off); on the two load columns around it the table runs from 32.6 to -33.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 182.21% (0.97 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall (the group when (!A&!B)): at 1217 ps (the last slew interval) and 2.02 fF ngspice gives -0.53 ps, the table -1.50 ps (0.97 ps off); on the two load columns around it the table runs from 36.4 to -24.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 5.05% (0.93 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall (the group when (!A&!B)): at 1217 ps (the last slew interval) and 0.61 fF ngspice gives 18.36 ps, the table 17.44 ps (0.93 ps off); on the two load columns around it the table runs from 45.5 to 1.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay falls to near zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/o21ai_2 | offgrid/A2->Y/negative_unate/cell_fall 16.49% (0.87 ps) > 5%; offgrid/B1->Y/negative_unate/cell_fall 15.62% (0.99 ps) > 5% | make everything, 2026-12-17 | A2->Y cell_fall (the group when (!A1&B1)): at 1217 ps (the last slew interval) and 0.62 fF ngspice gives 5.25 ps, the table 4.39 ps (0.87 ps off); on the two load columns around it the table runs from 39.5 to -14.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B1->Y cell_fall (the group when (A1&A2)): at 1217 ps (the last slew interval) and 2.28 fF ngspice gives 6.31 ps, the table 5.32 ps (0.99 ps off); on the two load columns around it the table runs from 40.1 to -17.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 5.89% (0.79 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (A1&A2)): at 1217 ps (the last slew interval) and 0.62 fF ngspice gives 13.38 ps, the table 12.60 ps (0.79 ps off); on the two load columns around it the table runs from 42.0 to -3.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/xnor2_1 | offgrid/B->Y/negative_unate/cell_fall 6.2% (1.04 ps) > 5% | make everything, 2026-12-17 | B->Y cell_fall (the group when (!A)): at 1217 ps (the last slew interval) and 0.60 fF ngspice gives 16.72 ps, the table 15.69 ps (1.04 ps off); on the two load columns around it the table runs from 46.1 to -3.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/a21oi_1 | accuracy/rise 17.94% > 10% | make everything, 2026-12-17 | rise: signed medians delay +16.3%, transition +19.9%; measured: C-only netlist (no R) 11.8%; plain netlist 8.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/buf_1 | accuracy/rise 26.4% > 10% | make everything, 2026-12-17 | rise: signed medians delay +17.5%, transition +28.0%; measured: C-only netlist (no R) 22.1%; plain netlist 16.9% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/inv_1 | accuracy/rise 45.99% > 10% | make everything, 2026-12-17 | rise: signed medians delay +37.4%, transition +47.6%; measured: C-only netlist (no R) 39.3%; plain netlist 24.8% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/plain/nand2_8 | accuracy/fall 29.89% > 25% | make everything, 2026-12-17 | fall: signed medians delay -23.5%, transition -32.0%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 23.3% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/nor3_2 | accuracy/rise 18.87% > 10% | make everything, 2026-12-17 | rise: signed medians delay +18.1%, transition +19.4%; measured: C-only netlist (no R) 11.3%; plain netlist 7.8% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/a211oi_1 | offgrid/C1->Y/negative_unate/cell_fall 42.72% (0.36 ps) > 5%; offgrid/B1->Y/negative_unate/cell_fall 19.11% (1.52 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 9.09% (1.11 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 5.38% (1.09 ps) > 5% | make everything, 2026-12-17 | C1->Y cell_fall (the group when (!A1&!A2&!B1)): at 348 ps (between index_1 values) and 1.65 fF ngspice gives -0.84 ps, the table -1.20 ps (0.36 ps off); on the two load columns around it the table runs from 19.0 to -146.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B1->Y cell_fall (the group when (!A1&A2&!C1)): at 1217 ps (the last slew interval) and 9.14 fF ngspice gives 7.96 ps, the table 6.44 ps (1.52 ps off); on the two load columns around it the table runs from 68.8 to -32.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall (the group when (A1&!B1&!C1)): at 1217 ps (the last slew interval) and 4.61 fF ngspice gives 12.16 ps, the table 11.05 ps (1.11 ps off); on the two load columns around it the table runs from 65.0 to -20.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A2&!B1&!C1)): at 1217 ps (the last slew interval) and 4.61 fF ngspice gives 20.27 ps, the table 19.18 ps (1.09 ps off); on the two load columns around it the table runs from 67.5 to -10.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/a211oi_1 | offgrid/B1->Y/negative_unate/cell_fall 271.96% (1.20 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 18.59% (0.76 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 15.39% (0.79 ps) > 5%; offgrid/C1->Y/negative_unate/cell_fall 10.38% (1.68 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (A1&!A2&!C1)): at 1217 ps (the last slew interval) and 4.61 fF ngspice gives -0.44 ps, the table -1.64 ps (1.20 ps off); on the two load columns around it the table runs from 61.2 to -35.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A2&!B1&!C1)): at 1217 ps (the last slew interval) and 0.59 fF ngspice gives 4.10 ps, the table 3.34 ps (0.76 ps off); on the two load columns around it the table runs from 52.1 to -19.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall (the group when (A1&!B1&!C1)): at 1217 ps (the last slew interval) and 0.59 fF ngspice gives -5.13 ps, the table -5.92 ps (0.79 ps off); on the two load columns around it the table runs from 50.9 to -30.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C1->Y cell_fall (the group when (!A1&A2&!B1)): at 1217 ps (the last slew interval) and 9.14 fF ngspice gives 16.16 ps, the table 14.48 ps (1.68 ps off); on the two load columns around it the table runs from 76.5 to -25.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 130.85% (0.38 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 6.39% (1.21 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 348 ps (between index_1 values) and 1.90 fF ngspice gives -0.29 ps, the table -0.67 ps (0.38 ps off); on the two load columns around it the table runs from 19.1 to -138.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall (the group when (A1&!B1)): at 1217 ps (the last slew interval) and 5.98 fF ngspice gives 18.87 ps, the table 17.66 ps (1.21 ps off); on the two load columns around it the table runs from 68.6 to -14.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 78.24% (0.28 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 52.81% (0.78 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 12.64% (0.77 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (!A1&A2)): at 348 ps (between index_1 values) and 0.61 fF ngspice gives 0.36 ps, the table 0.08 ps (0.28 ps off); on the two load columns around it the table runs from 19.0 to -135.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A2&!B1)): at 1217 ps (the last slew interval) and 1.90 fF ngspice gives 1.48 ps, the table 0.70 ps (0.78 ps off); on the two load columns around it the table runs from 52.6 to -24.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall (the group when (A1&!B1)): at 1217 ps (the last slew interval) and 1.90 fF ngspice gives -6.08 ps, the table -6.84 ps (0.77 ps off); on the two load columns around it the table runs from 52.2 to -34.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/buf_1 | pincap/A 10.4% > 10%; offgrid/A->X/positive_unate/cell_rise 19.87% (0.60 ps) > 5% | make everything, 2026-12-17 | pincap/A -- A->X cell_rise: at 1217 ps (the last slew interval) and 0.62 fF ngspice gives 3.03 ps, the table 2.43 ps (0.60 ps off); on the two load columns around it the table runs from 55.7 to -19.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 15.98% (1.79 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 9.98 fF ngspice gives 11.21 ps, the table 9.42 ps (1.79 ps off); on the two load columns around it the table runs from 67.2 to -30.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/inv_1 | accuracy/rise 20.02% > 10%; offgrid/A->Y/negative_unate/cell_fall 14.34% (0.21 ps) > 5% | make everything, 2026-12-17 | rise: signed medians delay +20.8%, transition +17.1%; measured: C-only netlist (no R) 9.9%; plain netlist 9.0% (reports/corners.md, Rows over the bound) -- A->Y cell_fall: at 348 ps (between index_1 values) and 0.63 fF ngspice gives -1.49 ps, the table -1.70 ps (0.21 ps off); on the two load columns around it the table runs from 15.7 to -115.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/inv_4 | offgrid/A->Y/negative_unate/cell_fall 6.38% (2.68 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 54.66 fF ngspice gives 41.91 ps, the table 39.24 ps (2.68 ps off); on the two load columns around it the table runs from 93.5 to -5.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/inv_4 | offgrid/A->Y/negative_unate/cell_fall 59.97% (0.27 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 348 ps (between index_1 values) and 3.45 fF ngspice gives -0.46 ps, the table -0.73 ps (0.27 ps off); on the two load columns around it the table runs from 17.2 to -115.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/mux2i_1 | accuracy/fall 25.66% > 25%; offgrid/A1->Y/negative_unate/cell_fall 24.49% (1.31 ps) > 5%; offgrid/A0->Y/negative_unate/cell_fall 24.42% (1.31 ps) > 5%; offgrid/S->Y/negative_unate/cell_fall 6.71% (1.17 ps) > 5%; offgrid/S->Y/positive_unate/cell_rise 6.54% (0.44 ps) > 5% | make everything, 2026-12-17 | fall: signed medians delay -26.3%, transition -25.4%; measured: with C (Magic C-only) 19.1% (reports/corners.md, Rows over the bound) -- A1->Y cell_fall (the group when (A0&S)): at 1217 ps (the last slew interval) and 5.74 fF ngspice gives 5.36 ps, the table 4.05 ps (1.31 ps off); on the two load columns around it the table runs from 62.0 to -31.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A0->Y cell_fall (the group when (A1&!S)): at 1217 ps (the last slew interval) and 5.74 fF ngspice gives 5.36 ps, the table 4.05 ps (1.31 ps off); on the two load columns around it the table runs from 62.0 to -31.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- S->Y cell_fall (the group when (!A0&A1)): at 1217 ps (the last slew interval) and 5.74 fF ngspice gives 17.42 ps, the table 16.25 ps (1.17 ps off); on the two load columns around it the table runs from 67.3 to -15.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- S->Y cell_rise (the group when (A0&!A1)): at 1217 ps (the last slew interval) and 0.60 fF ngspice gives -6.69 ps, the table -7.12 ps (0.44 ps off); on the two load columns around it the table runs from 67.4 to -32.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/mux2i_1 | pincap/S 10.67% > 10%; offgrid/A1->Y/negative_unate/cell_fall 52.11% (0.80 ps) > 5%; offgrid/A0->Y/negative_unate/cell_fall 33.66% (0.94 ps) > 5%; offgrid/S->Y/negative_unate/cell_fall 19.6% (0.71 ps) > 5% | make everything, 2026-12-17 | pincap/S -- A1->Y cell_fall (the group when (!A0&S)): at 1217 ps (the last slew interval) and 0.60 fF ngspice gives -1.54 ps, the table -2.34 ps (0.80 ps off); on the two load columns around it the table runs from 49.7 to -25.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A0->Y cell_fall (the group when (!A1&!S)): at 1217 ps (the last slew interval) and 1.86 fF ngspice gives 2.80 ps, the table 1.86 ps (0.94 ps off); on the two load columns around it the table runs from 56.8 to -25.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- S->Y cell_fall (the group when (!A0&A1)): at 1217 ps (the last slew interval) and 1.86 fF ngspice gives -3.62 ps, the table -4.33 ps (0.71 ps off); on the two load columns around it the table runs from 54.4 to -31.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/nand2_8 | accuracy/fall 44.91% > 25%; accuracy/rise 28.86% > 25%; offgrid/B->Y/negative_unate/cell_fall 15.7% (0.18 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 7.44% (0.20 ps) > 5% | make everything, 2026-12-17 | fall: signed medians delay -46.5%, transition -43.3%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 36.4% (reports/corners.md, Rows over the bound) -- rise: signed medians delay -26.7%, transition -30.8%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 21.9% (reports/corners.md, Rows over the bound) -- B->Y cell_fall (the group when (A)): at 348 ps (between index_1 values) and 4.02 fF ngspice gives -1.16 ps, the table -1.34 ps (0.18 ps off); on the two load columns around it the table runs from 17.1 to -109.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (B)): at 348 ps (between index_1 values) and 4.02 fF ngspice gives -2.72 ps, the table -2.92 ps (0.20 ps off); on the two load columns around it the table runs from 14.3 to -104.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/nand2_8 | accuracy/rise 10.5% > 10%; offgrid/B->Y/negative_unate/cell_fall 60.14% (1.13 ps) > 5% | make everything, 2026-12-17 | rise: signed medians delay -10.6%, transition -10.3%; measured: C-only netlist (no R) 21.9%; plain netlist 28.8% (reports/corners.md, Rows over the bound) -- B->Y cell_fall (the group when (A)): at 1217 ps (the last slew interval) and 24.02 fF ngspice gives -1.88 ps, the table -3.02 ps (1.13 ps off); on the two load columns around it the table runs from 56.2 to -35.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/nand4_1 | offgrid/C->Y/negative_unate/cell_fall 15.45% (0.75 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall (the group when (A&B&D)): at 1217 ps (the last slew interval) and 2.30 fF ngspice gives 4.83 ps, the table 4.09 ps (0.75 ps off); on the two load columns around it the table runs from 52.7 to -20.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/nand4_1 | offgrid/C->Y/negative_unate/cell_fall 5.99% (0.50 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall (the group when (A&B&D)): at 1217 ps (the last slew interval) and 0.62 fF ngspice gives 8.35 ps, the table 7.85 ps (0.50 ps off); on the two load columns around it the table runs from 53.9 to -11.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/nor3_2 | offgrid/B->Y/negative_unate/cell_fall 52.94% (0.31 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 21.06% (1.42 ps) > 5%; offgrid/C->Y/negative_unate/cell_fall 5.66% (1.63 ps) > 5% | make everything, 2026-12-17 | B->Y cell_fall (the group when (!A&!C)): at 348 ps (between index_1 values) and 0.61 fF ngspice gives 0.58 ps, the table 0.27 ps (0.31 ps off); on the two load columns around it the table runs from 17.8 to -136.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (!B&!C)): at 1217 ps (the last slew interval) and 14.93 fF ngspice gives 6.74 ps, the table 5.32 ps (1.42 ps off); on the two load columns around it the table runs from 65.3 to -31.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C->Y cell_fall (the group when (!A&!B)): at 1217 ps (the last slew interval) and 14.93 fF ngspice gives -28.76 ps, the table -30.39 ps (1.63 ps off); on the two load columns around it the table runs from 53.3 to -76.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 32.84% (1.73 ps) > 5%; offgrid/B->Y/negative_unate/cell_fall 8.79% (1.62 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 8.29% (1.05 ps) > 5% | make everything, 2026-12-17 | C->Y cell_fall (the group when (!A&!B)): at 1217 ps (the last slew interval) and 14.93 fF ngspice gives -5.28 ps, the table -7.02 ps (1.73 ps off); on the two load columns around it the table runs from 66.9 to -51.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B->Y cell_fall (the group when (!A&!C)): at 1217 ps (the last slew interval) and 14.93 fF ngspice gives 18.47 ps, the table 16.85 ps (1.62 ps off); on the two load columns around it the table runs from 76.8 to -22.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (!B&!C)): at 1217 ps (the last slew interval) and 6.71 fF ngspice gives -12.65 ps, the table -13.70 ps (1.05 ps off); on the two load columns around it the table runs from 52.5 to -47.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 54.76% (0.26 ps) > 5%; offgrid/A1->Y/negative_unate/cell_fall 40.05% (1.02 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 5.47% (2.08 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (A1&A2)): at 348 ps (between index_1 values) and 2.28 fF ngspice gives 0.48 ps, the table 0.22 ps (0.26 ps off); on the two load columns around it the table runs from 16.7 to -106.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (!A2&B1)): at 1217 ps (the last slew interval) and 8.40 fF ngspice gives -2.55 ps, the table -3.57 ps (1.02 ps off); on the two load columns around it the table runs from 56.7 to -36.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall (the group when (!A1&B1)): at 1217 ps (the last slew interval) and 20.00 fF ngspice gives 38.01 ps, the table 35.93 ps (2.08 ps off); on the two load columns around it the table runs from 91.0 to -6.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 2113.46% (1.07 ps) > 5%; offgrid/A2->Y/negative_unate/cell_fall 16.53% (1.23 ps) > 5% | make everything, 2026-12-17 | B1->Y cell_fall (the group when (A1&A2)): at 1217 ps (the last slew interval) and 8.40 fF ngspice gives 0.05 ps, the table -1.02 ps (1.07 ps off); on the two load columns around it the table runs from 53.1 to -32.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall (the group when (!A1&B1)): at 1217 ps (the last slew interval) and 8.40 fF ngspice gives -7.41 ps, the table -8.64 ps (1.23 ps off); on the two load columns around it the table runs from 62.3 to -46.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/xnor2_1 | offgrid/B->Y/negative_unate/cell_fall 51.84% (0.25 ps) > 5%; offgrid/A->Y/positive_unate/cell_rise 33.17% (0.69 ps) > 5%; offgrid/B->Y/positive_unate/cell_rise 14.82% (0.53 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 7.08% (1.16 ps) > 5% | make everything, 2026-12-17 | B->Y cell_fall (the group when (!A)): at 348 ps (between index_1 values) and 0.60 fF ngspice gives -0.48 ps, the table -0.73 ps (0.25 ps off); on the two load columns around it the table runs from 19.4 to -132.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_rise (the group when (B)): at 1217 ps (the last slew interval) and 1.87 fF ngspice gives 2.07 ps, the table 1.38 ps (0.69 ps off); on the two load columns around it the table runs from 55.8 to -21.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B->Y cell_rise (the group when (A)): at 1217 ps (the last slew interval) and 0.60 fF ngspice gives -3.56 ps, the table -4.09 ps (0.53 ps off); on the two load columns around it the table runs from 45.1 to -23.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (!B)): at 1217 ps (the last slew interval) and 5.79 fF ngspice gives 16.38 ps, the table 15.22 ps (1.16 ps off); on the two load columns around it the table runs from 67.4 to -17.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/xnor2_1 | pincap/B 10.83% > 10%; offgrid/B->Y/negative_unate/cell_fall 8.98% (1.36 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 7.15% (0.68 ps) > 5% | make everything, 2026-12-17 | pincap/B -- B->Y cell_fall (the group when (!A)): at 1217 ps (the last slew interval) and 5.79 fF ngspice gives 15.15 ps, the table 13.79 ps (1.36 ps off); on the two load columns around it the table runs from 73.5 to -22.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (!B)): at 1217 ps (the last slew interval) and 1.87 fF ngspice gives -9.51 ps, the table -10.19 ps (0.68 ps off); on the two load columns around it the table runs from 52.1 to -38.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_2 | accuracy/rise 14.26% > 10%; offgrid/A->Y/negative_unate/cell_fall 19.64% (1.45 ps) > 5% | make path, 2026-12-17 | rise: signed medians delay +14.7%, transition +13.7%; measured: C-only netlist (no R) 5.3%; plain netlist 5.3% (`jaggedpin characterize inv_2 --netlist c plain`, 2026-12-17) -- A->Y cell_fall: at 1217 ps (the last slew interval) and 3.33 fF ngspice gives 7.36 ps, the table 5.92 ps (1.45 ps off); on the two load columns around it the table runs from 51.6 to -24.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor2_2 | offgrid/B->Y/negative_unate/cell_fall 11.84% (1.24 ps) > 5% | make path, 2026-12-17 | B->Y cell_fall: at 1217 ps (the last slew interval) and 2.60 fF ngspice gives 10.51 ps, the table 9.26 ps (1.24 ps off); on the two load columns around it the table runs from 53.1 to -18.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/inv_2 | accuracy/rise 28.8% > 10% | make path-corners, 2026-12-17 | rise: signed medians delay +22.4%, transition +30.7%; measured: C-only netlist (no R) 23.2%; plain netlist 12.7% (`jaggedpin --corner ss_n40C_1v44 characterize nand3_2 nor2_2 inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nand3_2 | accuracy/rise 13.34% > 10% | make path-corners, 2026-12-17 | rise: signed medians delay +13.0%, transition +14.5%; measured: C-only netlist (no R) 8.4%; plain netlist 6.7% (`jaggedpin --corner ss_n40C_1v44 characterize nand3_2 nor2_2 inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nor2_2 | accuracy/rise 12.96% > 10% | make path-corners, 2026-12-17 | rise: signed medians delay +11.8%, transition +13.3%; measured: C-only netlist (no R) 6.5%; plain netlist 5.1% (`jaggedpin --corner ss_n40C_1v44 characterize nand3_2 nor2_2 inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ff_100C_1v95/rc/inv_2 | accuracy/rise 10.77% > 10%; offgrid/A->Y/negative_unate/cell_fall 55.65% (2.01 ps) > 5% | make path-corners, 2026-12-17 | rise: signed medians delay +11.0%, transition +9.0%; measured: C-only netlist (no R) 2.7%; plain netlist 5.8% (`jaggedpin --corner ff_100C_1v95 characterize inv_2 --netlist c plain`, 2026-12-17) -- A->Y cell_fall: at 1217 ps (the last slew interval) and 16.87 fF ngspice gives -3.61 ps, the table -5.62 ps (2.01 ps off); on the two load columns around it the table runs from 70.0 to -53.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nand3_2 | offgrid/B->Y/negative_unate/cell_fall 24.74% (0.51 ps) > 5% | make path-corners, 2026-12-17 | B->Y cell_fall: at 1217 ps (the last slew interval) and 0.65 fF ngspice gives 2.05 ps, the table 1.55 ps (0.51 ps off); on the two load columns around it the table runs from 42.2 to -15.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nor2_2 | offgrid/B->Y/negative_unate/cell_fall 18.02% (0.40 ps) > 5%; offgrid/A->Y/negative_unate/cell_fall 5.21% (1.28 ps) > 5% | make path-corners, 2026-12-17 | B->Y cell_fall: at 348 ps (between index_1 values) and 2.60 fF ngspice gives -2.21 ps, the table -2.61 ps (0.40 ps off); on the two load columns around it the table runs from 22.8 to -171.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall: at 1217 ps (the last slew interval) and 10.66 fF ngspice gives -24.52 ps, the table -25.80 ps (1.28 ps off); on the two load columns around it the table runs from 59.7 to -69.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/tt_025C_1v80/plain/clkinv_4 | offgrid/A->Y/negative_unate/cell_fall 25.77% (0.49 ps) > 5% | make, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 0.68 fF ngspice gives -1.89 ps, the table -2.37 ps (0.49 ps off); on the two load columns around it the table runs from 30.4 to -18.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/and2_2 | accuracy/rise 10.53% > 10% | make everything, 2026-12-17 | rise: signed medians delay +3.6%, transition +12.6%; its cause not measured yet |
| sky130_fd_sc_hd/ff_100C_1v95/plain/buf_6 | offgrid/A->X/positive_unate/cell_rise 85.44% (0.76 ps) > 5% | make everything, 2026-12-17 | A->X cell_rise: at 1217 ps (the last slew interval) and 0.68 fF ngspice gives -0.89 ps, the table -1.65 ps (0.76 ps off); on the two load columns around it the table runs from 53.8 to -24.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/buf_8 | accuracy/fall 27.37% > 25%; accuracy/rise 27.1% > 25% | make everything, 2026-12-17 | fall: signed medians delay -21.0%, transition -32.0%; its cause not measured yet -- rise: signed medians delay -25.4%, transition -28.8%; its cause not measured yet |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/clkinv_1 | accuracy/rise 12.1% > 10% | make everything, 2026-12-17 | rise: signed medians delay +12.0%, transition +12.5%; its cause not measured yet |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/clkinv_4 | offgrid/A->Y/negative_unate/cell_fall 9.24% (0.52 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 0.67 fF ngspice gives 5.58 ps, the table 5.07 ps (0.52 ps off); on the two load columns around it the table runs from 30.3 to -8.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/and2_1 | accuracy/rise 18.79% > 10% | make everything, 2026-12-17 | rise: signed medians delay +9.5%, transition +20.1%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/buf_2 | accuracy/rise 11.49% > 10% | make everything, 2026-12-17 | rise: signed medians delay +4.6%, transition +12.8%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/clkinv_1 | accuracy/rise 25.59% > 10% | make everything, 2026-12-17 | rise: signed medians delay +20.9%, transition +27.6%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/clkinv_2 | accuracy/rise 15.5% > 10% | make everything, 2026-12-17 | rise: signed medians delay +12.9%, transition +15.7%; its cause not measured yet |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/buf_8 | accuracy/fall 27.78% > 25%; accuracy/rise 30.93% > 25%; offgrid/A->X/positive_unate/cell_rise 18.84% (0.69 ps) > 5% | make everything, 2026-12-17 | fall: signed medians delay -21.1%, transition -30.6%; its cause not measured yet -- rise: signed medians delay -30.3%, transition -31.7%; its cause not measured yet -- A->X cell_rise: at 1217 ps (the last slew interval) and 0.67 fF ngspice gives 3.67 ps, the table 2.98 ps (0.69 ps off); on the two load columns around it the table runs from 50.0 to -16.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/clkinv_2 | offgrid/A->Y/negative_unate/cell_fall 5.34% (0.30 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 0.65 fF ngspice gives 5.55 ps, the table 5.25 ps (0.30 ps off); on the two load columns around it the table runs from 27.8 to -5.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/clkinv_4 | offgrid/A->Y/negative_unate/cell_fall 573.78% (0.46 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 3.85 fF ngspice gives 0.08 ps, the table -0.38 ps (0.46 ps off); on the two load columns around it the table runs from 26.1 to -14.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/clkinv_4 | offgrid/A->Y/negative_unate/cell_fall 7.05% (0.25 ps) > 5% | make everything, 2026-12-17 | A->Y cell_fall: at 1217 ps (the last slew interval) and 0.67 fF ngspice gives 3.61 ps, the table 3.35 ps (0.25 ps off); on the two load columns around it the table runs from 25.4 to -6.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ss_n40C_1v44/plain/dfxtp_2 | constraint/hold_rising/fall 175.88% (signed median -131.7 ps) > 100%; constraint/hold_rising/rise 174.96% (signed median -19.4 ps) > 100%; constraint/setup_rising/rise 177.92% (signed median -38.9 ps) > 100%; clk-to-q/counter4/rise 31.58% > 25%; clk-to-q/counter4/fall 36.99% > 25% | make everything (make check at ss_n40C_1v44), 2026-12-17 | its tables pass the median gate (rise 18.7%, fall 22.4% over the whole grid) and the off-grid one (0.33%), but at the counter's operating point (a 0.1 ns clock edge, 2-10 fF) OpenSTA's clock-to-Q on it is 833.3 ps against the shipped 1218.0 ps (q[2] rise, -31.6%) and 622.5 ps against 988.0 ps (q[3] fall, -37.0%): the plain netlist has no C of the layout, which weighs most at small loads (the rc dfxtp_2 there: accuracy rise 14.2%, fall 12.9%) -- constraint/hold_rising/fall: median absolute error 131.8 ps, signed -131.8 ps, 9 points -- constraint/hold_rising/rise: median absolute error 166.6 ps, signed -19.7 ps, 9 points -- constraint/setup_rising/rise: median absolute error 117.6 ps, signed -38.7 ps, 9 points |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxbp_1 | accuracy/fall 33.89% > 25%; constraint/hold_rising/fall 189.64% (signed median -25.8 ps) > 100%; constraint/hold_rising/rise 355.61% (signed median -0.7 ps) > 100%; constraint/setup_rising/fall 137.73% (signed median +10.4 ps) > 100%; constraint/setup_rising/rise 289.81% (signed median -8.6 ps) > 100% | make flops, 2026-12-17 | fall: signed medians delay -37.0%, transition -26.5%; the plain netlist has no C of the layout: measured with C (Magic C-only) 8.5%; plain cell_fall -37.0% -- constraint/hold_rising/fall: median absolute error 36.3 ps, signed -25.1 ps, 9 points -- constraint/hold_rising/rise: median absolute error 44.0 ps, signed -0.6 ps, 9 points -- constraint/setup_rising/fall: median absolute error 36.0 ps, signed +9.9 ps, 9 points -- constraint/setup_rising/rise: median absolute error 48.7 ps, signed -8.7 ps, 9 points -- setup and hold: the plain netlist has no C of the layout, as dfxtp_1's (with it, three of dfxtp_1's four tables pass) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxbp_1 | accuracy/rise 11.52% > 10%; constraint/setup_rising/fall 100.26% (signed median +26.2 ps) > 100%; constraint/setup_rising/rise 196.59% (signed median +21.4 ps) > 100% | make flops, 2026-12-17 | rise: signed medians delay +7.1%, transition +14.9%; measured: C-only netlist (no R) 5.5%, its rise_transition +2.9% against +14.9% with R: the R of the output stage, as dfxtp_1's -- constraint/setup_rising/fall: median absolute error 25.6 ps, signed +25.6 ps, 9 points -- constraint/setup_rising/rise: median absolute error 21.2 ps, signed +21.2 ps, 9 points -- our setup time for a rising D is above the kit's, as dfxtp_1's (see its row: Magic's C-only netlist and a 20% push-out bring it nearer; the kit's setup tables sit nearer a looser criterion than the one its header states) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxbp_2 | accuracy/fall 29.7% > 25%; accuracy/rise 29.01% > 25%; constraint/hold_rising/fall 216.27% (signed median -29.0 ps) > 100%; constraint/hold_rising/rise 361.11% (signed median -1.9 ps) > 100%; constraint/setup_rising/fall 134.35% (signed median +7.2 ps) > 100%; constraint/setup_rising/rise 303.16% (signed median -10.6 ps) > 100% | make flops, 2026-12-17 | fall: signed medians delay -35.0%, transition -24.5%; the plain netlist has no C of the layout: measured with C (Magic C-only) 6.4%; plain cell_fall -35.0% -- rise: signed medians delay -35.0%, transition -15.2%; the plain netlist has no C of the layout: measured with C (Magic C-only) 5.8%; plain cell_rise -35.0% -- constraint/hold_rising/fall: median absolute error 38.0 ps, signed -28.3 ps, 9 points -- constraint/hold_rising/rise: median absolute error 42.3 ps, signed -1.9 ps, 9 points -- constraint/setup_rising/fall: median absolute error 39.0 ps, signed +7.0 ps, 9 points -- constraint/setup_rising/rise: median absolute error 51.9 ps, signed -10.5 ps, 9 points -- setup and hold: the plain netlist has no C of the layout, as dfxtp_1's (with it, three of dfxtp_1's four tables pass) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxtp_4 | accuracy/fall 31.46% > 25%; accuracy/rise 33.35% > 25%; constraint/hold_rising/fall 211.53% (signed median -28.5 ps) > 100%; constraint/hold_rising/rise 348.9% (signed median -0.7 ps) > 100%; constraint/setup_rising/fall 123.62% (signed median +5.9 ps) > 100%; constraint/setup_rising/rise 320.91% (signed median -13.1 ps) > 100% | make flops, 2026-12-17 | fall: signed medians delay -35.4%, transition -26.1%; the plain netlist has no C of the layout: measured with C (Magic C-only) 5.3%; plain cell_fall -35.4% -- rise: signed medians delay -34.4%, transition -26.6%; the plain netlist has no C of the layout: measured with C (Magic C-only) 11.9%; plain cell_rise -34.4% -- constraint/hold_rising/fall: median absolute error 35.0 ps, signed -28.1 ps, 9 points -- constraint/hold_rising/rise: median absolute error 43.2 ps, signed -0.9 ps, 9 points -- constraint/setup_rising/fall: median absolute error 38.0 ps, signed +6.3 ps, 9 points -- constraint/setup_rising/rise: median absolute error 48.8 ps, signed -13.0 ps, 9 points -- setup and hold: the plain netlist has no C of the layout, as dfxtp_1's (with it, three of dfxtp_1's four tables pass) |
| sky130_fd_sc_hd/ff_100C_1v95/rc/dfxtp_1 | constraint/hold_rising/rise 148.09% (signed median -7.8 ps) > 100%; constraint/setup_rising/fall 131.54% (signed median +35.1 ps) > 100%; constraint/setup_rising/rise 167.46% (signed median +16.7 ps) > 100% | make everything, 2026-12-17 | constraint/hold_rising/rise: median absolute error 14.8 ps, signed -7.0 ps, 9 points -- constraint/setup_rising/fall: median absolute error 35.5 ps, signed +35.5 ps, 9 points -- constraint/setup_rising/rise: median absolute error 17.0 ps, signed +17.0 ps, 9 points |
| sky130_fd_sc_hd/ff_100C_1v95/rc/dfxtp_2 | constraint/hold_rising/rise 148.09% (signed median -7.8 ps) > 100%; constraint/setup_rising/fall 127.35% (signed median +33.8 ps) > 100%; constraint/setup_rising/rise 137.55% (signed median +13.8 ps) > 100% | make everything, 2026-12-17 | constraint/hold_rising/rise: median absolute error 14.8 ps, signed -7.0 ps, 9 points -- constraint/setup_rising/fall: median absolute error 34.0 ps, signed +34.0 ps, 9 points -- constraint/setup_rising/rise: median absolute error 13.7 ps, signed +13.7 ps, 9 points |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxbp_2 | constraint/setup_rising/rise 184.39% (signed median +18.4 ps) > 100% | make flops, 2026-12-17 | constraint/setup_rising/rise: median absolute error 18.1 ps, signed +18.1 ps, 9 points -- our setup time for a rising D is above the kit's, as dfxtp_1's (see its row: Magic's C-only netlist and a 20% push-out bring it nearer; the kit's setup tables sit nearer a looser criterion than the one its header states) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxtp_4 | constraint/setup_rising/rise 166.69% (signed median +16.7 ps) > 100% | make flops, 2026-12-17 | constraint/setup_rising/rise: median absolute error 16.8 ps, signed +16.8 ps, 9 points -- our setup time for a rising D is above the kit's, as dfxtp_1's (see its row: Magic's C-only netlist and a 20% push-out bring it nearer; the kit's setup tables sit nearer a looser criterion than the one its header states) |
