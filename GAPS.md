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
| speed/ci/2cores | `.ci/run` in a clean clone (make, then make test) on 2 cores, over the 60 minutes the developers' guide allows | 0% | 35% (81.0 min: make 50.2 min, make test 30.8 min) | measured: a clean clone of 4d06cde run with taskset -c 0,1 and nothing else on those cores, HOME empty, 2026-12-19 (exit 0, 1382 passed); the landing CI of f0c6c2e took 39 min (2343 s); since then the characterisation reruns a delay near zero at its output edge / 60 (about 8% of the combinational points), `make offgrid` runs the verification stage (entries, pin capacitance, the flops' clock trains and setup and hold searches, 1.0-1.5x the former playback's per flop) and tests/test_verify.py and tests/test_verify_sequential.py run it again on a21oi_1, einvp_1 and dfxtp_1; the time is not yet split by stage | issue 22; .ci/run |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/rc | macro_sparecell characterised from the rc netlist | characterised | failed | Magic 8.3.629 extresist is killed by SIGSEGV on the flattened layout (7 standard-cell instances: 2 inv_2, 2 nand2_2, 2 nor2_2, conb_1), after its 'Adding a_1499_47#' line, in 1.8 s; the C-only run succeeds; the shipped cell is a tie-low (LO = 0, no timing) | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__macro_sparecell/plain | macro_sparecell characterised from the plain netlist | characterised | failed | the kit's netlist is hierarchical (Xsky130_fd_sc_hd__nand2_2_1 ... instances of other cells), refused by name by characterize.ports: flattening the kit's subckts is not done yet | issue 12; make library (reports/library.md); tests/test_static_cells.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/plain | lpflow_lsbuf_lh_isowell_4 characterised from the plain netlist | characterised | failed | the kit's SPICE netlist gives the output pull-down nfets (X0, X3, X13, X15) and the input nfets (X8, X10, X17, X18, X21) the source a_424_82#, a net that reaches no supply, where the cell's layout (Magic C-only and R+C) and its CDL have VGND: in DC with A=1 the output X sits at 1.800 V pulled up and 1.008 V pulled down through 1 Mohm, neither a logic level nor Z; the rc kind (from the layout) is not affected | issue 12; make library (reports/library.md); tests/test_supplies.py |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__conb_1/rc | conb_1 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__conb_1.lib: sky130_fd_sc_hd__conb_1 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__decap_12/rc | decap_12 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__decap_12.lib: sky130_fd_sc_hd__decap_12 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__decap_3/rc | decap_3 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__decap_3.lib: sky130_fd_sc_hd__decap_3 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__decap_4/rc | decap_4 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__decap_4.lib: sky130_fd_sc_hd__decap_4 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__decap_6/rc | decap_6 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__decap_6.lib: sky130_fd_sc_hd__decap_6 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__decap_8/rc | decap_8 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__decap_8.lib: sky130_fd_sc_hd__decap_8 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__diode_2/rc | diode_2 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__diode_2.lib: sky130_fd_sc_hd__diode_2 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_bleeder_1/rc | lpflow_bleeder_1 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_bleeder_1.lib: sky130_fd_sc_hd__lpflow_bleeder_1 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_12/rc | lpflow_decapkapwr_12 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_12.lib: sky130_fd_sc_hd__lpflow_decapkapwr_12 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_3/rc | lpflow_decapkapwr_3 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_3.lib: sky130_fd_sc_hd__lpflow_decapkapwr_3 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_4/rc | lpflow_decapkapwr_4 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_4.lib: sky130_fd_sc_hd__lpflow_decapkapwr_4 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_6/rc | lpflow_decapkapwr_6 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_6.lib: sky130_fd_sc_hd__lpflow_decapkapwr_6 has no timing group to verify | issue 12; make library (reports/library.md) |
| characterise/tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_8/rc | lpflow_decapkapwr_8 characterised and verified from the rc netlist | characterised | failed | verification: /work/lib52/build/lib/sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__lpflow_decapkapwr_8.lib: sky130_fd_sc_hd__lpflow_decapkapwr_8 has no timing group to verify | issue 12; make library (reports/library.md) |
| notrun/library/sky130_fd_sc_hd/tt_025C_1v80/plain | the plain half of `make library`: every hd cell at tt characterised from the kit's netlist, verified, judged and written or left out (reports/library.md) | runs | not run | measured: `make -j7 library` of 84ecebd from a clean build, 2026-12-20, 8 cores: the rc half ran to its end (363 cells characterised in 13.5 core-hours of wall, 1.8 h; each verified, about as much ngspice again: xor3_4 rc 202.5 s verifying against 204 s characterising); the plain half was stopped after 152 of 363 cells characterised (a2111o_1 to ha_2, 4.1 core-hours), none verified, so no plain model is judged or written; rc and plain together come to about 40 core-hours (rc: 13.5 characterising, 10.3 of ngspice verifying; plain estimated from its first 152 cells), 5 h on this machine's 8 cores, more than one sitting, and build/ does not survive from one sitting to the next | issue 52; make library |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80 | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the rc written library | runs | not run | the rc written library has no flop: both flops of make's sample miss a gate and are left out, dfxtp_1 (accuracy/rise 11.32%, setup_rising rise 214.29%) and dfxtp_2 (setup_rising rise 184.39%, its only miss: make, 2026-12-17; see their rows below); `jaggedpin check` times the counter on each of them put back beside the written combinational models (check.libcheck.recheck_left_out_flops) | issue 26; make check |
| notrun/counter4/jaggedpin_sky130_fd_sc_hd__tt_025C_1v80.plain | the counter (tests/cases/counter4.v) mapped by dfflibmap and timed by OpenSTA on the plain written library | runs | not run | the plain written library has no flop: every plain flop characterised misses its accuracy gate and is left out (dfxtp_1 fall 36.15%, dfxtp_2 rise 27.39% and fall 30.54%: make, 2026-12-17; see the rows below): the plain netlist has no C of the layout (with Magic's C-only netlist dfxtp_1's fall is 6.9%, reports/flops) | issue 44; make check |
| notrun/chains/sky130_fd_sc_hd/tt_025C_1v80/chain1 | the committed chain 1 (tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | its two side loads (after stages 2 and 6) are D pins of dfxtp_2, left out of the written rc library since its setup_rising rise table misses the kit's (184.39%: make, 2026-12-17; see its row below), and it holds a2111oi_0, left out since issue 54 (see its row); a chain runs on written models only (check.chains.runnable); chain 0 runs and is judged | issue 26; tests/test_release.py |
| notrun/chains/sky130_fd_sc_hd/tt_025C_1v80/chain2 | the committed chain 2 (tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | its a side load (after stage 8) are D pins of dfxtp_2, left out of the written rc library since its setup_rising rise table misses the kit's (184.39%: make, 2026-12-17; see its row below), and it holds a2111oi_0, left out since issue 54 (see its row); a chain runs on written models only (check.chains.runnable); chain 0 runs and is judged | issue 26; tests/test_release.py |
| notrun/chains/sky130_fd_sc_hd/tt_025C_1v80/chain3 | the committed chain 3 (tests/cases/chains_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | its two side loads (after stages 4 and 8) are D pins of dfxtp_2, left out of the written rc library since its setup_rising rise table misses the kit's (184.39%: make, 2026-12-17; see its row below), and it holds a2111oi_0, left out since issue 54 (see its row); a chain runs on written models only (check.chains.runnable); chain 0 runs and is judged | issue 26; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain0 | the committed chain 0 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stages 1, 5) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain1 | the committed chain 1 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stage 2) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain4 | the committed chain 4 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stages 3, 4 and a side load after stages 0, 6) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain6 | the committed chain 6 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stages 0, 2) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain7 | the committed chain 7 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stage 0 and a side load after stage 4) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain8 | the committed chain 8 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stage 2) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain9 | the committed chain 9 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stage 0 and a side load after stage 3) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain10 | the committed chain 10 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stage 4) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain11 | the committed chain 11 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stages 2, 4) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain12 | the committed chain 12 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stage 0 and a side load after stage 6) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain13 | the committed chain 13 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stage 7) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain14 | the committed chain 14 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stages 0, 1) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain16 | the committed chain 16 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stages 1, 4) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain17 | the committed chain 17 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stages 1, 2) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain18 | the committed chain 18 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stages 0, 4, 6) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain19 | the committed chain 19 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (a side load after stage 2) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain20 | the committed chain 20 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stages 4, 5, 6 and a side load after stages 2, 6) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain22 | the committed chain 22 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stages 4, 6) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/chains-seed54/sky130_fd_sc_hd/tt_025C_1v80/chain23 | the committed chain 23 (tests/cases/chains_seed54_sky130_fd_sc_hd__tt_025C_1v80.json) timed by OpenSTA on the written rc library against whole-path ngspice | runs | not run | a2111oi_0 (stage 1 and a side load after stage 2) is left out of the written rc library since its D1 rising stage makes chain 12 fall 10.33% early (see its row below); a chain runs on written models only (check.chains.runnable) | issue 54; tests/test_release.py |
| notrun/path/sky130_fd_sc_hd/tt_025C_1v80 | the four-stage path timed by OpenSTA on our Liberty (with SDF and SPEF) | runs | not run | two of its four stage models (rc) miss an accuracy gate and are left out of the written libraries: inv_1 (stage 1: accuracy/rise 24.25%), inv_2 (stage 4: accuracy/rise 14.26%): `make path`, 2026-12-18 (reports/path.md; see their rows below); nor2_2 (stage 3) is written since its index is refined; the effort prediction and the whole-path ngspice run use no Liberty and still run | issue 44; make path, make path-corners |
| notrun/path/sky130_fd_sc_hd/ss_n40C_1v44 | the four-stage path timed by OpenSTA on our ss_n40C_1v44 Liberty (jaggedpin path-corners) | runs | not run | each of its four stage models (rc) misses an accuracy gate and is left out of the written libraries: inv_1 (accuracy/rise 49.65%), nand3_2 (accuracy/rise 13.34%), nor2_2 (accuracy/rise 12.96%), inv_2 (accuracy/rise 28.8%): `make path-corners`, 2026-12-17 (reports/path_corners.md; see their rows below); the whole-path ngspice run uses no Liberty and still runs | issue 44; make path-corners |
| notrun/path/sky130_fd_sc_hd/ff_100C_1v95 | the four-stage path timed by OpenSTA on our ff_100C_1v95 Liberty (jaggedpin path-corners) | runs | not run | two of its four stage models (rc) miss an accuracy gate and are left out of the written libraries: inv_1 (accuracy/rise 18.23%, off-grid A->Y cell_fall 20.64%), inv_2 (accuracy/rise 10.77%): `make path-corners`, 2026-12-18 (reports/path_corners.md; see their rows below); nand3_2 and nor2_2 are written since their indices are refined; the whole-path ngspice run uses no Liberty and still runs | issue 44; make path-corners |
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
| notbuilt/fault/verify/clear_timing_sense_flipped | planted fault caught by verify: a clear arc's timing_sense flipped | built | not built | issue 30 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_clear_timing_sense_flipped | issue 30 |
| notbuilt/fault/verify/internal_power_x1000 | planted fault caught by verify: one arc's internal power x1000 | built | not built | issue 35 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_internal_power_x1000 | issue 35 |
| notbuilt/fault/verify/latch_enable_polarity_flipped | planted fault caught by verify: a latch's enable polarity flipped | built | not built | issue 32 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_latch_enable_polarity_flipped | issue 32 |
| notbuilt/fault/verify/leakage_x1000_one_state | planted fault caught by verify: leakage x1000 on one state (a unit error) | built | not built | issue 34 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_leakage_x1000_one_state | issue 34 |
| notbuilt/fault/verify/min_pulse_width_high_low_swapped | planted fault caught by verify: min_pulse_width high and low swapped | built | not built | issue 30 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_min_pulse_width_high_low_swapped | issue 30 |
| notbuilt/fault/verify/pin_capacitance_x2 | planted fault caught by verify: one pin's capacitance x2 | built | not built | issue 22 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_pin_capacitance_x2 | issue 22 |
| notbuilt/fault/verify/rise_fall_power_swapped | planted fault caught by verify: rise_power and fall_power swapped | built | not built | issue 35 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_rise_fall_power_swapped | issue 35 |
| notbuilt/fault/verify/sce_setup_on_d | planted fault caught by verify: SCE's setup table moved onto D | built | not built | issue 31 asks that verify (an independent simulation: its own deck file, its own stimulus from the file under test, its own crossing code (check.verify)) catch it where it is planted; no test in tests/ is named test_fault_verify_sce_setup_on_d | issue 31 |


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
| sky130_fd_sc_hd/ff_100C_1v95/plain/a2111oi_0 | offgrid/D1->Y/negative_unate/cell_fall 23.44% (0.20 ps, index 17x17 at the cap) > 5%; offgrid/B1->Y/negative_unate/cell_fall 14.28% (0.07 ps, index 17x17 at the cap) > 5%; offgrid/C1->Y/negative_unate/cell_fall 5.14% (0.09 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | D1->Y cell_fall (the group when (!A1&!A2&!B1&!C1)): at 586 ps and 2.23 fF ngspice gives -0.84 ps, the table -1.04 ps (0.20 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 97.9%); on the two load columns around it the table runs from 35.1 to -126.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B1->Y cell_fall: at 938 ps and 1.87 fF ngspice gives -0.52 ps, the table -0.59 ps (0.07 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 84.8%); on the two load columns around it the table runs from 48.2 to -64.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C1->Y cell_fall: at 845 ps and 2.23 fF ngspice gives -1.73 ps, the table -1.82 ps (0.09 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 142.4%); on the two load columns around it the table runs from 46.4 to -83.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/a2111oi_0 | accuracy/rise 20.69% > 10%; offgrid/C1->Y/negative_unate/cell_fall 18.57% (0.03 ps, index 17x17 at the cap) > 5%; offgrid/B1->Y/negative_unate/cell_fall 6.32% (0.03 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | rise: signed medians delay +19.7%, transition +21.6%; measured: with the side state the kit's table matches (B1, C1, D1 differ from our slowest) 3.4%; C-only netlist (no R) 12.3%; plain netlist 7.4% (reports/corners.md, Rows over the bound) -- C1->Y cell_fall: at 823 ps and 0.60 fF ngspice gives 0.17 ps, the table 0.14 ps (0.03 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 41.7%); on the two load columns around it the table runs from 44.7 to -82.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B1->Y cell_fall (the group when (!A1&A2&!C1&!D1)): at 914 ps and 0.60 fF ngspice gives -0.49 ps, the table -0.52 ps (0.03 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 72.6%); on the two load columns around it the table runs from 48.7 to -68.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/a21oi_1 | offgrid/A1->Y/negative_unate/cell_fall 51.44% (0.34 ps, index 17x17 at the cap) > 5%; offgrid/A2->Y/negative_unate/cell_fall 32.55% (0.38 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A1->Y cell_fall: at 1351 ps (the last slew interval) and 5.27 fF ngspice gives -0.67 ps, the table -1.01 ps (0.34 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 1359.5%); on the two load columns around it the table runs from 64.1 to -20.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 1351 ps (the last slew interval) and 6.60 fF ngspice gives 1.17 ps, the table 0.79 ps (0.38 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 15.4%); on the two load columns around it the table runs from 71.0 to -21.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 12.68% (0.18 ps, index 17x17 at the cap) > 5%; offgrid/A2->Y/negative_unate/cell_fall 5.65% (0.17 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B1->Y cell_fall (the group when (!A1&!A2)): at 586 ps and 3.37 fF ngspice gives 1.44 ps, the table 1.26 ps (0.18 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 90.3%); on the two load columns around it the table runs from 35.5 to -110.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A2->Y cell_fall: at 1424 ps (the last slew interval) and 5.27 fF ngspice gives 2.93 ps, the table 2.77 ps (0.17 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 11.6%); on the two load columns around it the table runs from 77.6 to -11.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/buf_1 | pincap/A 12.35% > 10% | make everything (compare at ff_100C_1v95), 2026-12-18 | pincap/A |
| sky130_fd_sc_hd/ff_100C_1v95/plain/buf_6 | offgrid/A->X/positive_unate/cell_rise 5.8% (0.31 ps, index 15x16 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A->X cell_rise: at 1461 ps (the last slew interval) and 17.19 fF ngspice gives 5.32 ps, the table 5.01 ps (0.31 ps off); its index refined to 15x16 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 42.3%); on the two load columns around it the table runs from 78.4 to -4.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/dfxtp_1 | accuracy/fall 34.12% > 25%; constraint/hold_rising/fall 226.37% (signed median -24.8 ps) > 100%; constraint/hold_rising/rise 340.03% (signed median -6.3 ps) > 100%; constraint/setup_rising/fall 170.21% (signed median +23.2 ps) > 100%; constraint/setup_rising/rise 321.43% (signed median +0.8 ps) > 100%; offgrid/CLK->D/setup_rising/fall_constraint 40.17ps (file 314.1 ps, ngspice 273.9 ps) > 5ps; clk-to-q/counter4/rise 32.4% > 25%; clk-to-q/counter4/fall 38.47% > 25% | make everything (compare and check at ff_100C_1v95), 2026-12-18 | fall: signed medians delay -41.8%, transition -23.8%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 10.4% -- constraint/hold_rising/fall: median absolute error 29.5 ps, signed -25.0 ps, 9 points -- constraint/hold_rising/rise: median absolute error 33.7 ps, signed -6.3 ps, 9 points -- constraint/setup_rising/fall: median absolute error 28.6 ps, signed +23.6 ps, 9 points -- constraint/setup_rising/rise: median absolute error 31.8 ps, signed +0.8 ps, 9 points -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 176.9 ps against 261.7 ps (q[3], -32.4%) and fall 154.1 ps against 250.4 ps (q[3], -38.5%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) -- offgrid/CLK->D/setup_rising/fall_constraint: file 314.1 ps, ngspice 273.9 ps at clock 1400 ps, data 755 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 10 probes still missing (boundary estimated up to 82.7 ps from the table) |
| sky130_fd_sc_hd/ff_100C_1v95/rc/dfxtp_1 | constraint/hold_rising/rise 148.09% (signed median -7.8 ps) > 100%; constraint/setup_rising/fall 131.54% (signed median +35.1 ps) > 100%; constraint/setup_rising/rise 167.46% (signed median +16.7 ps) > 100% | make everything (compare at ff_100C_1v95), 2026-12-18 | constraint/hold_rising/rise: median absolute error 14.8 ps, signed -7.0 ps, 9 points -- constraint/setup_rising/fall: median absolute error 35.5 ps, signed +35.5 ps, 9 points -- constraint/setup_rising/rise: median absolute error 17.0 ps, signed +17.0 ps, 9 points |
| sky130_fd_sc_hd/ff_100C_1v95/plain/dfxtp_2 | accuracy/fall 31.84% > 25%; accuracy/rise 28.99% > 25%; constraint/hold_rising/fall 272.43% (signed median -31.8 ps) > 100%; constraint/hold_rising/rise 334.53% (signed median -7.0 ps) > 100%; constraint/setup_rising/fall 159.82% (signed median +22.0 ps) > 100%; constraint/setup_rising/rise 375.75% (signed median -0.5 ps) > 100%; offgrid/CLK->D/setup_rising/fall_constraint 37.26ps (file 277.1 ps, ngspice 239.8 ps) > 5ps; clk-to-q/counter4/rise 35.39% > 25%; clk-to-q/counter4/fall 38.76% > 25% | make everything (compare and check at ff_100C_1v95), 2026-12-18 | fall: signed medians delay -41.0%, transition -23.9%; its cause not measured yet -- rise: signed medians delay -37.3%, transition -18.9%; its cause not measured yet -- constraint/hold_rising/fall: median absolute error 31.9 ps, signed -31.9 ps, 9 points -- constraint/hold_rising/rise: median absolute error 33.3 ps, signed -7.0 ps, 9 points -- constraint/setup_rising/fall: median absolute error 28.2 ps, signed +22.0 ps, 9 points -- constraint/setup_rising/rise: median absolute error 37.2 ps, signed -0.5 ps, 9 points -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 157.2 ps against 243.3 ps (q[3], -35.4%) and fall 148.4 ps against 242.3 ps (q[3], -38.8%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) -- offgrid/CLK->D/setup_rising/fall_constraint: file 277.1 ps, ngspice 239.8 ps at clock 1400 ps, data 574 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 12 probes still missing (boundary estimated up to 135.2 ps from the table) |
| sky130_fd_sc_hd/ff_100C_1v95/rc/dfxtp_2 | constraint/hold_rising/rise 148.09% (signed median -7.8 ps) > 100%; constraint/setup_rising/fall 127.35% (signed median +33.8 ps) > 100%; constraint/setup_rising/rise 137.55% (signed median +13.8 ps) > 100% | make everything (compare at ff_100C_1v95), 2026-12-18 | constraint/hold_rising/rise: median absolute error 14.8 ps, signed -7.0 ps, 9 points -- constraint/setup_rising/fall: median absolute error 34.0 ps, signed +34.0 ps, 9 points -- constraint/setup_rising/rise: median absolute error 13.7 ps, signed +13.7 ps, 9 points |
| sky130_fd_sc_hd/ff_100C_1v95/rc/inv_1 | accuracy/rise 18.23% > 10%; offgrid/A->Y/negative_unate/cell_fall 20.64% (0.55 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | rise: signed medians delay +18.8%, transition +13.6%; measured: C-only netlist (no R) 7.3%; plain netlist 7.8% (reports/corners.md, Rows over the bound) -- A->Y cell_fall: at 1351 ps (the last slew interval) and 9.80 fF ngspice gives 2.65 ps, the table 2.10 ps (0.55 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 19.9%); on the two load columns around it the table runs from 72.2 to -23.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/inv_2 | accuracy/rise 10.77% > 10% | make path-corners, 2026-12-18 | rise: signed medians delay +11.0%, transition +9.0%; measured: C-only netlist (no R) 2.7%; plain netlist 5.8% (`jaggedpin --corner ff_100C_1v95 characterize inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ff_100C_1v95/plain/inv_4 | offgrid/A->Y/negative_unate/cell_fall 13.37% (0.12 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A->Y cell_fall: at 99 ps and 0.92 fF ngspice gives 0.92 ps, the table 0.80 ps (0.12 ps off); its index refined to 17x17 in 3 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 105.8%); on the two load columns around it the table runs from 7.7 to -170.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/mux2i_1 | offgrid/S->Y/negative_unate/cell_fall 18.99% (0.39 ps, index 17x17 at the cap) > 5%; offgrid/A0->Y/negative_unate/cell_fall 11.57% (0.46 ps, index 17x17 at the cap) > 5%; offgrid/A1->Y/negative_unate/cell_fall 11.23% (0.45 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | S->Y cell_fall: at 1351 ps (the last slew interval) and 6.57 fF ngspice gives 2.04 ps, the table 1.65 ps (0.39 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 10.8%); on the two load columns around it the table runs from 71.3 to -20.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A0->Y cell_fall: at 1351 ps (the last slew interval) and 6.57 fF ngspice gives 4.01 ps, the table 3.55 ps (0.46 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 19.7%); on the two load columns around it the table runs from 75.7 to -19.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall: at 1351 ps (the last slew interval) and 6.57 fF ngspice gives 3.99 ps, the table 3.55 ps (0.45 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 20.0%); on the two load columns around it the table runs from 75.7 to -19.7 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/mux2i_1 | pincap/S 11.78% > 10%; offgrid/A0->Y/negative_unate/cell_fall 19.15% (0.03 ps, index 17x17 at the cap) > 5%; offgrid/A1->Y/negative_unate/cell_fall 17.34% (0.04 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | pincap/S -- A0->Y cell_fall (the group when (A1&!S)): at 1014 ps and 2.14 fF ngspice gives -0.15 ps, the table -0.17 ps (0.03 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 10.2%); on the two load columns around it the table runs from 46.7 to -48.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A0&S)): at 761 ps and 0.56 fF ngspice gives -0.26 ps, the table -0.30 ps (0.04 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 12.9%); on the two load columns around it the table runs from 29.8 to -66.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nand2_1 | offgrid/A->Y/negative_unate/cell_fall 26.11% (0.13 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A->Y cell_fall: at 586 ps and 2.05 fF ngspice gives -0.52 ps, the table -0.65 ps (0.13 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 43.8%); on the two load columns around it the table runs from 26.3 to -82.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nand2_1 | accuracy/rise 11.78% > 10%; offgrid/B->Y/negative_unate/cell_fall 9.39% (0.11 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | rise: signed medians delay +12.5%, transition +10.9%; its cause not measured yet -- B->Y cell_fall: at 1424 ps (the last slew interval) and 6.08 fF ngspice gives -1.14 ps, the table -1.24 ps (0.11 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 95.2%); on the two load columns around it the table runs from 65.3 to -12.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nand2_8 | accuracy/fall 40.49% > 25%; accuracy/rise 27.9% > 25% | make everything (compare at ff_100C_1v95), 2026-12-18 | fall: signed medians delay -41.9%, transition -38.6%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 33.9% (reports/corners.md, Rows over the bound) -- rise: signed medians delay -25.1%, transition -30.5%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 19.3% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ff_100C_1v95/plain/nor3_2 | offgrid/B->Y/negative_unate/cell_fall 18.27% (0.42 ps, index 17x17 at the cap) > 5%; offgrid/A->Y/negative_unate/cell_fall 11.16% (0.22 ps, index 17x17 at the cap) > 5%; offgrid/C->Y/negative_unate/cell_fall 8.41% (0.31 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B->Y cell_fall: at 1351 ps (the last slew interval) and 25.41 fF ngspice gives 2.30 ps, the table 1.88 ps (0.42 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 49.9%); on the two load columns around it the table runs from 82.7 to -21.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall: at 722 ps and 7.42 fF ngspice gives -1.96 ps, the table -2.18 ps (0.22 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 103.2%); on the two load columns around it the table runs from 40.9 to -97.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- C->Y cell_fall: at 586 ps and 11.86 fF ngspice gives 3.74 ps, the table 3.42 ps (0.31 ps off); its index refined to 17x17 in 3 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 24.5%); on the two load columns around it the table runs from 41.9 to -131.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 7.38% (0.46 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | C->Y cell_fall: at 586 ps and 6.60 fF ngspice gives -6.24 ps, the table -6.70 ps (0.46 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 194.4%); on the two load columns around it the table runs from 39.6 to -156.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 36.25% (0.14 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B1->Y cell_fall (the group when (!A1&A2)): at 586 ps and 4.22 fF ngspice gives 0.38 ps, the table 0.24 ps (0.14 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 19.4%); on the two load columns around it the table runs from 26.8 to -80.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 76.69% (0.14 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B1->Y cell_fall (the group when (A1&A2)): at 386 ps and 0.83 fF ngspice gives 0.19 ps, the table 0.04 ps (0.14 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 43.1%); on the two load columns around it the table runs from 19.9 to -109.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/plain/xnor2_1 | offgrid/B->Y/negative_unate/cell_fall 8.16% (0.06 ps, index 17x17 at the cap) > 5%; offgrid/A->Y/negative_unate/cell_fall 6.04% (0.11 ps, index 17x17 at the cap) > 5%; offgrid/A->Y/positive_unate/cell_rise 5.1% (0.26 ps, index 15x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B->Y cell_fall: at 686 ps and 3.96 fF ngspice gives 0.78 ps, the table 0.72 ps (0.06 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 29.3%); on the two load columns around it the table runs from 40.8 to -96.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall: at 1424 ps (the last slew interval) and 6.92 fF ngspice gives -1.80 ps, the table -1.91 ps (0.11 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 167.5%); on the two load columns around it the table runs from 70.8 to -13.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_rise: at 890 ps and 0.78 fF ngspice gives 5.03 ps, the table 4.77 ps (0.26 ps off); its index refined to 15x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 3.5%); on the two load columns around it the table runs from 47.1 to -48.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ff_100C_1v95/rc/xnor2_1 | pincap/B 11.9% > 10%; offgrid/A->Y/negative_unate/cell_fall 14.59% (0.06 ps, index 17x17 at the cap) > 5%; offgrid/B->Y/negative_unate/cell_fall 6.36% (0.24 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | pincap/B -- A->Y cell_fall: at 1461 ps (the last slew interval) and 5.53 fF ngspice gives 0.39 ps, the table 0.33 ps (0.06 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 74.9%); on the two load columns around it the table runs from 76.5 to -7.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- B->Y cell_fall: at 890 ps and 3.35 fF ngspice gives -3.83 ps, the table -4.08 ps (0.24 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 91.5%); on the two load columns around it the table runs from 52.7 to -78.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/a21oi_1 | accuracy/rise 21.43% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +19.0%, transition +25.1%; measured: with the side state the kit's table matches (B1 differ from our slowest) 18.7%; C-only netlist (no R) 15.6%; plain netlist 9.7% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/and2_1 | accuracy/rise 20.22% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +9.4%, transition +22.1%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/and2_2 | accuracy/rise 10.53% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +3.6%, transition +12.6%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/buf_1 | accuracy/rise 28.84% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +18.8%, transition +30.1%; measured: C-only netlist (no R) 24.1%; plain netlist 16.1% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/buf_2 | accuracy/rise 19.26% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +9.0%, transition +21.6%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/clkinvlp_4 | accuracy/rise 12.94% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +10.8%, transition +14.1%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/plain/dfxtp_1 | accuracy/fall 28.81% > 25%; constraint/hold_rising/fall 123.45% (signed median -86.6 ps) > 100%; constraint/hold_rising/rise 172.8% (signed median -18.8 ps) > 100%; constraint/setup_rising/rise 155.57% (signed median -35.2 ps) > 100%; offgrid/CLK->D/hold_rising/fall_constraint 5.47ps (file 1053.8 ps, ngspice 1048.3 ps) > 5ps; clk-to-q/counter4/rise 26.27% > 25%; clk-to-q/counter4/fall 39.26% > 25% | make everything (compare and check at ss_n40C_1v44), 2026-12-18 | fall: signed medians delay -33.8%, transition -23.9%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 8.8% -- constraint/hold_rising/fall: median absolute error 137.5 ps, signed -86.4 ps, 9 points -- constraint/hold_rising/rise: median absolute error 160.3 ps, signed -18.4 ps, 9 points -- constraint/setup_rising/rise: median absolute error 119.4 ps, signed -34.9 ps, 9 points -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 971.1 ps against 1317.2 ps (q[2], -26.3%) and fall 581.4 ps against 957.2 ps (q[2], -39.3%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) -- offgrid/CLK->D/hold_rising/fall_constraint: file 1053.8 ps, ngspice 1048.3 ps at clock 4585 ps, data 158 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 7 probes still missing (boundary estimated up to 4.0 ps from the table) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/dfxtp_1 | accuracy/rise 26.22% > 10%; constraint/hold_rising/fall 105.43% (signed median +109.9 ps) > 100%; constraint/setup_rising/rise 109.01% (signed median +69.9 ps) > 100%; offgrid/CLK->D/hold_rising/rise_constraint 16.44ps (file -711.5 ps, ngspice -695.1 ps) > 5ps; offgrid/CLK->D/setup_rising/fall_constraint 11.41ps (file 669.0 ps, ngspice 657.6 ps) > 5ps; clk-to-q/counter4/rise 11.85% > 10%; clk-to-q/counter4/fall 18.29% > 10% | make everything (compare and check at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +3.3%, transition +30.0%; measured: C-only netlist (no R) 18.1%, its rise_transition +22.6% (rc +30.0%, cell_rise +3.3%); plain netlist 20.1%: the output stage's rise at ss, as inv_1's and buf_1's there -- constraint/hold_rising/fall: median absolute error 109.9 ps, signed +109.9 ps, 9 points -- constraint/setup_rising/rise: median absolute error 69.7 ps, signed +69.7 ps, 9 points -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 1885.5 ps against 1685.7 ps (q[0], +11.9%) and fall 1131.7 ps against 956.7 ps (q[3], +18.3%) -- offgrid/CLK->D/hold_rising/rise_constraint: file -711.5 ps, ngspice -695.1 ps at clock 1254 ps, data 2726 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 20 probes still missing (boundary estimated up to 65.9 ps from the table) -- offgrid/CLK->D/setup_rising/fall_constraint: file 669.0 ps, ngspice 657.6 ps at clock 20 ps, data 14 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 14 probes still missing (boundary estimated up to 50.4 ps from the table) |
| sky130_fd_sc_hd/ss_n40C_1v44/plain/dfxtp_2 | constraint/hold_rising/fall 175.88% (signed median -131.7 ps) > 100%; constraint/hold_rising/rise 174.96% (signed median -19.4 ps) > 100%; constraint/setup_rising/rise 177.92% (signed median -38.9 ps) > 100%; clk-to-q/counter4/rise 31.55% > 25%; clk-to-q/counter4/fall 37% > 25% | make everything (compare and check at ss_n40C_1v44), 2026-12-18 | its tables pass the median gate (rise 18.7%, fall 22.4% over the whole grid) and the off-grid one (0.33%), but at the counter's operating point (a 0.1 ns clock edge, 2-10 fF) OpenSTA's clock-to-Q on it is 833.3 ps against the shipped 1218.0 ps (q[2] rise, -31.6%) and 622.5 ps against 988.0 ps (q[3] fall, -37.0%): the plain netlist has no C of the layout, which weighs most at small loads (the rc dfxtp_2 there: accuracy rise 14.2%, fall 12.9%) -- constraint/hold_rising/fall: median absolute error 131.8 ps, signed -131.8 ps, 9 points -- constraint/hold_rising/rise: median absolute error 166.6 ps, signed -19.7 ps, 9 points -- constraint/setup_rising/rise: median absolute error 117.6 ps, signed -38.7 ps, 9 points |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/dfxtp_2 | accuracy/fall 12.92% > 10%; accuracy/rise 14.17% > 10%; constraint/setup_rising/rise 101.76% (signed median +64.7 ps) > 100%; offgrid/CLK->D/hold_rising/rise_constraint 12.4ps (file -13.0 ps, ngspice -25.4 ps) > 5ps; offgrid/CLK->D/setup_rising/fall_constraint 10.76ps (file 667.3 ps, ngspice 656.5 ps) > 5ps; clk-to-q/counter4/fall 18.54% > 10% | make everything (compare and check at ss_n40C_1v44), 2026-12-18 | fall: signed medians delay +14.2%, transition +10.0%; its cause not measured yet -- rise: signed medians delay +0.7%, transition +17.8%; its cause not measured yet -- constraint/setup_rising/rise: median absolute error 64.8 ps, signed +64.8 ps, 9 points -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's fall 1171.2 ps against 988.0 ps (q[3], +18.5%) -- offgrid/CLK->D/hold_rising/rise_constraint: file -13.0 ps, ngspice -25.4 ps at clock 20 ps, data 20 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 15 probes still missing (boundary estimated up to 67.3 ps from the table) -- offgrid/CLK->D/setup_rising/fall_constraint: file 667.3 ps, ngspice 656.5 ps at clock 20 ps, data 14 ps; the table's index stopped at the cap (9 points per axis, 6 rounds) with 14 probes still missing (boundary estimated up to 50.4 ps from the table) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/inv_1 | accuracy/rise 49.65% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +39.8%, transition +53.1%; measured: C-only netlist (no R) 44.0%; plain netlist 24.3% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/inv_2 | accuracy/rise 28.8% > 10% | make path-corners, 2026-12-17 | rise: signed medians delay +22.4%, transition +30.7%; measured: C-only netlist (no R) 23.2%; plain netlist 12.7% (`jaggedpin --corner ss_n40C_1v44 characterize nand3_2 nor2_2 inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/inv_4 | accuracy/rise 12.81% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +10.5%, transition +13.5%; measured: C-only netlist (no R) 3.9%; plain netlist 4.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nand2_1 | accuracy/rise 30.85% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +25.9%, transition +31.5%; its cause not measured yet |
| sky130_fd_sc_hd/ss_n40C_1v44/plain/nand2_8 | accuracy/fall 26.22% > 25% | make everything (compare at ss_n40C_1v44), 2026-12-18 | fall: signed medians delay -19.7%, transition -29.7%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 18.7% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nand3_2 | accuracy/rise 13.34% > 10% | make path-corners, 2026-12-17 | rise: signed medians delay +13.0%, transition +14.5%; measured: C-only netlist (no R) 8.4%; plain netlist 6.7% (`jaggedpin --corner ss_n40C_1v44 characterize nand3_2 nor2_2 inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nor2_2 | accuracy/rise 12.96% > 10% | make path-corners, 2026-12-17 | rise: signed medians delay +11.8%, transition +13.3%; measured: C-only netlist (no R) 6.5%; plain netlist 5.1% (`jaggedpin --corner ss_n40C_1v44 characterize nand3_2 nor2_2 inv_2 --netlist c plain`, 2026-12-17) |
| sky130_fd_sc_hd/ss_n40C_1v44/rc/nor3_2 | accuracy/rise 21.08% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +19.8%, transition +21.5%; measured: C-only netlist (no R) 13.8%; plain netlist 9.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2111o_1 | accuracy/rise 20.32% > 10%; pincap/D1 11.63% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2111o_2 | accuracy/rise 13.27% > 10%; offgrid/D1->X/positive_unate/fall_transition 5.6% (2.49 ps, index 7x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/plain/a2111oi_0 | offgrid/D1->Y/negative_unate/cell_fall 15.17% (0.08 ps, index 17x14 at the cap) > 5% | make, 2026-12-18 (the verification stage, issue 22) | D1->Y cell_fall: at 1481 ps and 0.71 fF (off the grid) the verification stage gives 0.53 ps, the table 0.61 ps (0.08 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2111oi_0 | chains/seed54/chain12/fall 10.33% > 10% | make test (tests/test_release.py, the committed chains), 2026-12-18 | OpenSTA on the written rc library puts chain 12's output (a2111oi_0 D1 -> and2_1 A -> and2_1 A -> buf_2 -> buf_6 -> nand2_8 B -> nand2_8 B) 10.33% early for a falling input (1944.4 ps against ngspice's 2168.4 ps); its worst stage is the first: a2111oi_0 Y rising at a 1.47 ns slew into 20.6 fF of receiver pins (and2_1 A and two side loads), 1131.7 ps in OpenSTA against 1368.8 ps in ngspice (-237.1 ps): the receivers switch during the edge and their charge loads the driver, which one capacitance per pin cannot carry (into a capacitor of the pins' Liberty capacitance its table is within 0.02%: Measured facts for open work, "A pin's charge under a slow edge"); timed again every run with a2111oi_0 put back (check.chains.put_back) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2111oi_4 | offgrid/D1->Y/negative_unate/cell_fall 5.96% (0.20 ps, index 17x16 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a211o_1 | accuracy/rise 21.11% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a211o_2 | accuracy/rise 12.49% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a211oi_1 | offgrid/C1->Y/negative_unate/cell_fall 13.55% (0.06 ps, index 13x11 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a211oi_4 | offgrid/C1->Y/negative_unate/cell_fall 5.94% (0.34 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21bo_1 | accuracy/rise 22.41% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21bo_2 | accuracy/rise 11.37% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21boi_0 | accuracy/rise 10.36% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21boi_1 | accuracy/rise 12.02% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21o_1 | accuracy/rise 21.76% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21o_2 | accuracy/rise 14.17% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a21oi_1 | accuracy/rise 11.44% > 10%; offgrid/B1->Y/negative_unate/cell_fall 8.59% (0.07 ps, index 17x16 at the cap) > 5% | make, 2026-12-18 (the verification stage, issue 22) | rise: signed medians delay +11.6%, transition +11.4%; p-diffusion contact resistance (585 ohm/cut): 9.6 points; C-only 1.8% (reports/causes.md) -- B1->Y cell_fall: at 1461 ps and 1.09 fF (off the grid) the verification stage gives -0.81 ps, the table -0.74 ps (0.07 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a221oi_1 | accuracy/rise 14.71% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a221oi_2 | offgrid/C1->Y/negative_unate/cell_fall 6.33% (0.14 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a221oi_4 | offgrid/C1->Y/negative_unate/cell_fall 5.83% (0.05 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a222oi_1 | accuracy/rise 12.97% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a22oi_1 | accuracy/rise 15.55% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2bb2o_1 | accuracy/rise 16.81% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2bb2o_2 | accuracy/rise 10.32% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a2bb2oi_4 | pincap/A1_N 10.62% > 10%; pincap/A2_N 11.16% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a311oi_1 | offgrid/C1->Y/negative_unate/cell_fall 8.57% (0.07 ps, index 14x11 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a311oi_2 | offgrid/C1->Y/negative_unate/cell_fall 14.15% (0.05 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a311oi_4 | offgrid/C1->Y/negative_unate/cell_fall 85.86% (0.23 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a31oi_1 | offgrid/B1->Y/negative_unate/cell_fall 6.98% (0.08 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a31oi_2 | offgrid/B1->Y/negative_unate/cell_fall 38.99% (0.09 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a31oi_4 | offgrid/B1->Y/negative_unate/cell_fall 14.57% (0.30 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a32o_2 | accuracy/rise 10.74% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a32oi_2 | ongrid/B1->Y/negative_unate/cell_fall 29.21% (0.04 ps, index 11x11) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a32oi_4 | ongrid/B1->Y/negative_unate/cell_fall 148.86% (0.12 ps, index 12x11) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a41o_1 | accuracy/rise 23.62% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a41o_2 | accuracy/rise 11.88% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/a41oi_4 | offgrid/B1->Y/negative_unate/cell_fall 6.19% (0.07 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and2_0 | accuracy/rise 10.15% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and2b_1 | accuracy/rise 16.42% > 10%; pincap/A_N 11.06% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and2b_2 | pincap/A_N 10.96% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and3_1 | accuracy/rise 16.41% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and3b_1 | accuracy/rise 16.76% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and4_1 | accuracy/rise 11.28% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and4b_1 | accuracy/rise 14.93% > 10%; pincap/A_N 11.5% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and4b_2 | pincap/A_N 12.82% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/and4bb_1 | accuracy/rise 15.04% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/buf_1 | accuracy/rise 13.49% > 10% | make, 2026-12-18 (the verification stage, issue 22) | rise: signed medians delay +9.2%, transition +14.5%; p-diffusion contact resistance of the kit's Magic tech (585 ohm/cut against 185 for n): 9.1 points; C-only extraction 4.5% (reports/causes.md) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/buf_16 | accuracy/rise 16.26% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/bufbuf_16 | accuracy/rise 18.51% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/bufinv_16 | accuracy/rise 15.66% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/clkbuf_1 | accuracy/rise 13.5% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/clkdlybuf4s15_1 | accuracy/rise 10.72% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/clkdlybuf4s18_1 | accuracy/rise 10.96% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/clkinv_1 | accuracy/rise 13.78% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/clkinv_16 | accuracy/fall 16.25% > 10%; accuracy/rise 13.49% > 10%; pincap/A 12.23% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/clkinvlp_2 | accuracy/rise 11.5% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxbp_1 | accuracy/fall 33.89% > 25%; constraint/hold_rising/fall 189.64% (signed median -25.8 ps) > 100%; constraint/hold_rising/rise 355.61% (signed median -0.7 ps) > 100%; constraint/setup_rising/fall 137.73% (signed median +10.4 ps) > 100%; constraint/setup_rising/rise 289.81% (signed median -8.6 ps) > 100% | make flops, 2026-12-17 | fall: signed medians delay -37.0%, transition -26.5%; the plain netlist has no C of the layout: measured with C (Magic C-only) 8.5%; plain cell_fall -37.0% -- constraint/hold_rising/fall: median absolute error 36.3 ps, signed -25.1 ps, 9 points -- constraint/hold_rising/rise: median absolute error 44.0 ps, signed -0.6 ps, 9 points -- constraint/setup_rising/fall: median absolute error 36.0 ps, signed +9.9 ps, 9 points -- constraint/setup_rising/rise: median absolute error 48.7 ps, signed -8.7 ps, 9 points -- setup and hold: the plain netlist has no C of the layout, as dfxtp_1's (with it, three of dfxtp_1's four tables pass) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxbp_1 | accuracy/rise 11.52% > 10%; constraint/setup_rising/fall 100.26% (signed median +26.2 ps) > 100%; constraint/setup_rising/rise 196.59% (signed median +21.4 ps) > 100% | make flops, 2026-12-17 | rise: signed medians delay +7.1%, transition +14.9%; measured: C-only netlist (no R) 5.5%, its rise_transition +2.9% against +14.9% with R: the R of the output stage, as dfxtp_1's -- constraint/setup_rising/fall: median absolute error 25.6 ps, signed +25.6 ps, 9 points -- constraint/setup_rising/rise: median absolute error 21.2 ps, signed +21.2 ps, 9 points -- our setup time for a rising D is above the kit's, as dfxtp_1's (see its row: Magic's C-only netlist and a 20% push-out bring it nearer; the kit's setup tables sit nearer a looser criterion than the one its header states) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxbp_2 | accuracy/fall 29.7% > 25%; accuracy/rise 29.01% > 25%; constraint/hold_rising/fall 216.27% (signed median -29.0 ps) > 100%; constraint/hold_rising/rise 361.11% (signed median -1.9 ps) > 100%; constraint/setup_rising/fall 134.35% (signed median +7.2 ps) > 100%; constraint/setup_rising/rise 303.16% (signed median -10.6 ps) > 100% | make flops, 2026-12-17 | fall: signed medians delay -35.0%, transition -24.5%; the plain netlist has no C of the layout: measured with C (Magic C-only) 6.4%; plain cell_fall -35.0% -- rise: signed medians delay -35.0%, transition -15.2%; the plain netlist has no C of the layout: measured with C (Magic C-only) 5.8%; plain cell_rise -35.0% -- constraint/hold_rising/fall: median absolute error 38.0 ps, signed -28.3 ps, 9 points -- constraint/hold_rising/rise: median absolute error 42.3 ps, signed -1.9 ps, 9 points -- constraint/setup_rising/fall: median absolute error 39.0 ps, signed +7.0 ps, 9 points -- constraint/setup_rising/rise: median absolute error 51.9 ps, signed -10.5 ps, 9 points -- setup and hold: the plain netlist has no C of the layout, as dfxtp_1's (with it, three of dfxtp_1's four tables pass) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxbp_2 | constraint/setup_rising/rise 184.39% (signed median +18.4 ps) > 100% | make flops, 2026-12-17 | constraint/setup_rising/rise: median absolute error 18.1 ps, signed +18.1 ps, 9 points -- our setup time for a rising D is above the kit's, as dfxtp_1's (see its row: Magic's C-only netlist and a 20% push-out bring it nearer; the kit's setup tables sit nearer a looser criterion than the one its header states) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxtp_1 | accuracy/fall 36.15% > 25%; constraint/hold_rising/fall 157.92% (signed median -20.1 ps) > 100%; constraint/hold_rising/rise 355.61% (signed median -1.1 ps) > 100%; constraint/setup_rising/fall 134.29% (signed median +9.1 ps) > 100%; constraint/setup_rising/rise 267.38% (signed median -7.4 ps) > 100%; clk-to-q/counter4/rise 27.89% > 25%; clk-to-q/counter4/fall 37.96% > 25% | make, 2026-12-18 (the verification stage, issue 22) | fall: signed medians delay -40.5%, transition -25.7%; the plain netlist has no C of the layout: measured with C (Magic C-only) 6.9%; plain cell_fall -40.5% (fast) -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 322.2 ps against 446.8 ps (q[1], -27.9%) and fall 232.9 ps against 375.3 ps (q[0], -38.0%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxtp_1 | accuracy/rise 11.32% > 10%; constraint/setup_rising/rise 214.29% (signed median +26.8 ps) > 100% | make, 2026-12-18 (the verification stage, issue 22) | rise: signed medians delay +1.6%, transition +13.8%; measured: C-only netlist (no R) 2.3%, its rise_transition +1.2% against +13.8% with R (cell_rise +1.6%): the R of the output stage, as in buf_1 (p-diffusion contact resistance, reports/causes.md) |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxtp_2 | accuracy/fall 30.54% > 25%; accuracy/rise 27.39% > 25%; constraint/hold_rising/fall 220.82% (signed median -29.4 ps) > 100%; constraint/hold_rising/rise 355.61% (signed median -1.9 ps) > 100%; constraint/setup_rising/fall 134.51% (signed median +7.9 ps) > 100%; constraint/setup_rising/rise 304.9% (signed median -9.9 ps) > 100%; clk-to-q/counter4/rise 31.95% > 25%; clk-to-q/counter4/fall 37.53% > 25% | make, 2026-12-18 (the verification stage, issue 22) | fall: signed medians delay -39.3%, transition -23.9%; the plain netlist has no C of the layout: measured with C (Magic C-only) 4.6%; plain cell_fall -39.3% -- rise: signed medians delay -34.6%, transition -13.5%; the plain netlist has no C of the layout: measured with C (Magic C-only) 6.2%; plain cell_rise -34.6% -- clock-to-Q on the counter (timed again put back beside the written models, check.libcheck.recheck_left_out_flops): OpenSTA's rise 269.1 ps against 395.4 ps (q[1], -32.0%) and fall 226.5 ps against 362.6 ps (q[0], -37.5%) against the shipped library's on the same netlist, fast: the plain netlist has no C of the layout, which weighs most at the counter's small loads (a 0.1 ns clock edge, 2-10 fF) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxtp_2 | constraint/setup_rising/rise 184.39% (signed median +18.4 ps) > 100% | make, 2026-12-18 (the verification stage, issue 22) | setup_rising rise: our setup time for a rising D is above the kit's at its 9 points (signed median +18.4 ps); measured: Magic's C-only netlist of dfxtp_1 (no R) +16.8 ps (167.5%; the R adds the rest), and under a 20% push-out instead of the header's 10% the kit's table lies 8.0 ps from ours (dfxtp_1, reports/constraints.md): the kit's setup tables sit nearer a looser criterion than the one its header states |
| sky130_fd_sc_hd/tt_025C_1v80/plain/dfxtp_4 | accuracy/fall 31.46% > 25%; accuracy/rise 33.35% > 25%; constraint/hold_rising/fall 211.53% (signed median -28.5 ps) > 100%; constraint/hold_rising/rise 348.9% (signed median -0.7 ps) > 100%; constraint/setup_rising/fall 123.62% (signed median +5.9 ps) > 100%; constraint/setup_rising/rise 320.91% (signed median -13.1 ps) > 100% | make flops, 2026-12-17 | fall: signed medians delay -35.4%, transition -26.1%; the plain netlist has no C of the layout: measured with C (Magic C-only) 5.3%; plain cell_fall -35.4% -- rise: signed medians delay -34.4%, transition -26.6%; the plain netlist has no C of the layout: measured with C (Magic C-only) 11.9%; plain cell_rise -34.4% -- constraint/hold_rising/fall: median absolute error 35.0 ps, signed -28.1 ps, 9 points -- constraint/hold_rising/rise: median absolute error 43.2 ps, signed -0.9 ps, 9 points -- constraint/setup_rising/fall: median absolute error 38.0 ps, signed +6.3 ps, 9 points -- constraint/setup_rising/rise: median absolute error 48.8 ps, signed -13.0 ps, 9 points -- setup and hold: the plain netlist has no C of the layout, as dfxtp_1's (with it, three of dfxtp_1's four tables pass) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dfxtp_4 | constraint/setup_rising/rise 166.69% (signed median +16.7 ps) > 100% | make flops, 2026-12-17 | constraint/setup_rising/rise: median absolute error 16.8 ps, signed +16.8 ps, 9 points -- our setup time for a rising D is above the kit's, as dfxtp_1's (see its row: Magic's C-only netlist and a 20% push-out bring it nearer; the kit's setup tables sit nearer a looser criterion than the one its header states) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dlygate4sd1_1 | accuracy/rise 18.01% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dlygate4sd2_1 | accuracy/rise 18% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dlygate4sd3_1 | accuracy/rise 15.87% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dlymetal6s2s_1 | accuracy/rise 18.01% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dlymetal6s4s_1 | accuracy/rise 17.72% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/dlymetal6s6s_1 | accuracy/rise 17.56% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/ebufn_1 | accuracy/rise 10.11% > 10%; offgrid/TE_B->Z/positive_unate/cell_fall 76.29% (43.21 ps, index 13x7) > 5%; ongrid/TE_B->Z/positive_unate/cell_fall 74.83% (42.31 ps, index 13x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/ebufn_8 | pincap/TE_B 16.82% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/einvn_2 | accuracy/rise 12.06% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/einvn_4 | offgrid/TE_B->Z/positive_unate/cell_fall 5.08% (0.09 ps, index 10x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/einvn_8 | pincap/TE_B 18.07% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/einvp_4 | pincap/TE 10.61% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/einvp_8 | pincap/TE 19.32% > 10%; offgrid/A->Z/negative_unate/cell_fall 7.91% (0.07 ps, index 17x17 at the cap) > 5%; offgrid/A->Z/negative_unate/rise_transition 5.88% (4.45 ps, index 9x10) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/fa_1 | accuracy/rise 15.13% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/fa_4 | offgrid/CIN->SUM/positive_unate/fall_transition 5.71% (6.13 ps, index 7x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/fah_1 | accuracy/rise 11.82% > 10%; offgrid/A->SUM/negative_unate/rise_transition 5.11% (1.74 ps, index 7x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/fahcin_1 | accuracy/rise 10.62% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/fahcon_1 | accuracy/rise 11.23% > 10%; pincap/B 13.51% > 10%; ongrid/B->COUT_N/negative_unate/fall_transition 21.83% (21.38 ps, index 17x17 at the cap) > 5%; offgrid/B->COUT_N/negative_unate/fall_transition 13.63% (12.86 ps, index 17x17 at the cap) > 5%; offgrid/B->COUT_N/negative_unate/rise_transition 6.07% (18.55 ps, index 16x16 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/ha_1 | accuracy/rise 13.55% > 10%; pincap/B 10.71% > 10%; offgrid/B->SUM/positive_unate/fall_transition 5.06% (2.07 ps, index 7x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/ha_4 | pincap/B 10.14% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 7.72% (0.13 ps, index 17x17 at the cap) > 5% | make, 2026-12-18 (the verification stage, issue 22) | A->Y cell_fall: at 586 ps and 0.57 fF (off the grid) the verification stage gives -1.75 ps, the table -1.88 ps (0.13 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_1 | accuracy/rise 24.25% > 10%; offgrid/A->Y/negative_unate/cell_fall 7.2% (0.03 ps, index 17x17 at the cap) > 5% | make, 2026-12-18 (the verification stage, issue 22) | rise: signed medians delay +24.2%, transition +24.3%; the shipped inv_1 pull-up slope is the kit's odd one out: 5.62 ns/pF against 6.1-7.4 for the same W=1 um hvt PMOS in 17 other arcs; ours/shipped 1.268 vs a median 1.060 (19.6 points), plus p-diffusion contact resistance 9.4 points (reports/causes.md) -- A->Y cell_fall: at 1014 ps and 0.57 fF (off the grid) the verification stage gives -0.45 ps, the table -0.49 ps (0.03 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_12 | offgrid/A->Y/negative_unate/cell_fall 8.8% (0.22 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_16 | accuracy/fall 13.31% > 10%; accuracy/rise 10.07% > 10%; pincap/A 10.22% > 10%; offgrid/A->Y/negative_unate/cell_fall 5.77% (0.52 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_2 | accuracy/rise 14.26% > 10%; offgrid/A->Y/negative_unate/cell_fall 6.69% (0.12 ps, index 17x17 at the cap) > 5% | make path, 2026-12-18 (the verification stage, issue 22) | rise: signed medians delay +14.7%, transition +13.7%; measured: C-only netlist (no R) 5.3%; plain netlist 5.3% (`jaggedpin characterize inv_2 --netlist c plain`, 2026-12-17) -- A->Y cell_fall: at 686 ps and 0.66 fF (off the grid) the verification stage gives 1.73 ps, the table 1.62 ps (0.12 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_clkbufkapwr_1 | accuracy/rise 13.78% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_clkinvkapwr_1 | accuracy/rise 14.01% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_clkinvkapwr_16 | accuracy/fall 16.33% > 10%; pincap/A 10.71% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_inputiso0p_1 | accuracy/rise 16.42% > 10%; pincap/SLEEP 11.06% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_inputiso1n_1 | accuracy/rise 18.01% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_inputiso1p_1 | accuracy/rise 13.52% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_isobufsrc_1 | accuracy/rise 12.77% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_isobufsrc_16 | accuracy/fall 16.44% > 10%; accuracy/rise 19.99% > 10%; pincap/SLEEP 15.97% > 10%; offgrid/SLEEP->X/negative_unate/cell_fall 23.53% (0.56 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_isobufsrc_8 | offgrid/SLEEP->X/negative_unate/cell_fall 5.48% (0.53 ps, index 17x16 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_isobufsrckapwr_16 | accuracy/fall 10.75% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_hl_isowell_tap_1 | accuracy/rise 11.99% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_hl_isowell_tap_2 | pincap/A 10.09% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_hl_isowell_tap_4 | accuracy/fall 13.17% > 10%; pincap/A 10.29% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_isowell_4 | accuracy/fall 12.42% > 10%; pincap/A 10.74% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_isowell_tap_1 | accuracy/rise 12% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_isowell_tap_2 | pincap/A 10.09% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/lpflow_lsbuf_lh_isowell_tap_4 | accuracy/fall 13.18% > 10%; pincap/A 10.34% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/mux2_1 | accuracy/rise 16.56% > 10%; pincap/S 11.6% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/mux2_4 | accuracy/fall 13.12% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/mux2i_4 | pincap/S 10.28% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/mux4_1 | accuracy/rise 22.28% > 10%; pincap/S0 22.55% > 10%; pincap/S1 17% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/mux4_2 | pincap/S0 17.9% > 10%; pincap/S1 16.12% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/mux4_4 | pincap/S0 17.51% > 10%; pincap/S1 15.25% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nand2_1 | accuracy/rise 15.25% > 10% | make, 2026-12-18 (the verification stage, issue 22) | rise: signed medians delay +15.8%, transition +14.8%; the shipped nand2_1 pull-up slope (6.1 ns/pF) is below its same-PMOS peers: ours/shipped 1.16 vs a median 1.06 (about 10 points); C-only 7.7%, the rest p-diffusion contact resistance (reports/causes.md) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nand2_4 | ongrid/B->Y/negative_unate/cell_fall 37.93% (0.04 ps, index 9x10) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/plain/nand2_8 | accuracy/fall 37.62% > 25% | make, 2026-12-18 (the verification stage, issue 22) | fall: signed medians delay -37.2%, transition -39.6%; the plain netlist has no R: this 8-finger cell's fall needs it (C alone 27.1%, with R 4.0%) (reports/causes.md) |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nand2b_1 | accuracy/rise 10.4% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nand3_1 | accuracy/rise 10.31% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor2_1 | accuracy/rise 17.01% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor2_4 | offgrid/B->Y/negative_unate/cell_fall 5.02% (0.27 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor2b_1 | accuracy/rise 12.77% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor3_1 | accuracy/rise 12.42% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/nor4_4 | offgrid/D->Y/negative_unate/cell_fall 5.11% (0.26 ps, index 14x11 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o211a_1 | accuracy/rise 19.81% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o21ai_1 | accuracy/rise 11.87% > 10%; offgrid/B1->Y/negative_unate/cell_fall 26.52% (0.03 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 10.39% (0.05 ps, index 17x17 at the cap) > 5% | make, 2026-12-18 (the verification stage, issue 22) | B1->Y cell_fall (the group when (!A1&A2)): at 1461 ps and 1.14 fF (off the grid) the verification stage gives 0.49 ps, the table 0.44 ps (0.05 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o21ai_4 | offgrid/B1->Y/negative_unate/cell_fall 6.75% (0.08 ps, index 15x13) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o21ba_1 | accuracy/rise 14.84% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o22ai_2 | offgrid/B2->Y/negative_unate/cell_fall 33.2% (0.05 ps, index 15x15 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o2bb2a_1 | accuracy/rise 13.18% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o31ai_2 | offgrid/B1->Y/negative_unate/cell_fall 173.84% (0.04 ps, index 15x15 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o31ai_4 | offgrid/B1->Y/negative_unate/cell_fall 21.59% (0.08 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o32a_1 | offgrid/A3->X/positive_unate/fall_transition 5.51% (2.26 ps, index 7x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o32ai_1 | ongrid/B2->Y/negative_unate/cell_fall 13.7% (0.02 ps, index 10x9) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o32ai_2 | offgrid/B2->Y/negative_unate/cell_fall 46.57% (0.04 ps, index 16x14 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o32ai_4 | offgrid/B2->Y/negative_unate/cell_fall 5.75% (0.12 ps, index 15x11 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o41ai_1 | offgrid/B1->Y/negative_unate/cell_fall 11.14% (0.02 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o41ai_2 | offgrid/B1->Y/negative_unate/cell_fall 8.2% (0.09 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/o41ai_4 | offgrid/B1->Y/negative_unate/cell_fall 27.36% (0.06 ps, index 17x17 at the cap) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or2_0 | accuracy/rise 10.09% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or2_1 | accuracy/rise 13.52% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or2b_1 | accuracy/rise 18.01% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or3_1 | accuracy/rise 15.53% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or3b_1 | accuracy/rise 16.71% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or4_1 | accuracy/rise 15.77% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or4_2 | offgrid/D->X/positive_unate/fall_transition 5.56% (5.23 ps, index 7x7) > 5% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or4b_1 | accuracy/rise 16.39% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/or4bb_1 | accuracy/rise 16.99% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/plain/xnor2_1 | offgrid/B->Y/negative_unate/cell_fall 6.9% (0.04 ps, index 15x16 at the cap) > 5% | make, 2026-12-18 (the verification stage, issue 22) | B->Y cell_fall: at 1461 ps and 1.08 fF (off the grid) the verification stage gives -0.55 ps, the table -0.59 ps (0.04 ps apart): a delay near zero at a slow input (the output crosses its threshold while the input still ramps), the table's index at its cap |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xnor2_2 | pincap/B 12.97% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xnor2_4 | pincap/A 10.07% > 10%; pincap/B 15.88% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xnor3_1 | accuracy/rise 15.84% > 10%; pincap/B 19.55% > 10%; pincap/C 15.39% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xnor3_2 | pincap/B 19.95% > 10%; pincap/C 14.15% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xnor3_4 | pincap/B 20.47% > 10%; pincap/C 12.9% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xor2_1 | accuracy/rise 14.21% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xor2_2 | pincap/B 10.4% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xor2_4 | pincap/A 13.32% > 10%; pincap/B 13.42% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xor3_1 | accuracy/rise 12.17% > 10%; pincap/B 19.65% > 10%; pincap/C 15.83% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xor3_2 | pincap/B 19.97% > 10%; pincap/C 14.53% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hd/tt_025C_1v80/rc/xor3_4 | pincap/B 20.42% > 10%; pincap/C 13.6% > 10% | make library of 84ecebd (rc; 7-8 workers on 8 cores), 2026-12-20 | no cause measured yet |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/a211oi_1 | offgrid/C1->Y/negative_unate/cell_fall 43.93% (0.38 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | C1->Y cell_fall (the group when (!A1&!A2&!B1)): at 586 ps and 3.92 fF ngspice gives -0.86 ps, the table -1.23 ps (0.38 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 48.8%); on the two load columns around it the table runs from 32.0 to -112.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/a211oi_1 | offgrid/B1->Y/negative_unate/cell_fall 16.34% (0.03 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B1->Y cell_fall (the group when (A1&!A2&!C1)): at 1068 ps and 3.40 fF ngspice gives 0.16 ps, the table 0.13 ps (0.03 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 61.2%); on the two load columns around it the table runs from 50.6 to -43.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/a21oi_1 | offgrid/B1->Y/negative_unate/cell_fall 419.69% (0.17 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B1->Y cell_fall (the group when (A1&!A2)): at 586 ps and 3.51 fF ngspice gives 0.04 ps, the table -0.13 ps (0.17 ps off); its index refined to 17x17 in 3 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 360.1%); on the two load columns around it the table runs from 28.1 to -97.3 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/a21oi_1 | offgrid/A2->Y/negative_unate/cell_fall 10.42% (0.03 ps, index 17x17 at the cap) > 5%; offgrid/A1->Y/negative_unate/cell_fall 6.13% (0.32 ps, index 13x13) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A2->Y cell_fall (the group when (A1&!B1)): at 914 ps and 0.61 fF ngspice gives -0.28 ps, the table -0.31 ps (0.03 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 55.7%); on the two load columns around it the table runs from 39.8 to -52.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (A2&!B1)): at 1351 ps (the last slew interval) and 2.10 fF ngspice gives -5.20 ps, the table -5.52 ps (0.32 ps off); its index refined to 13x13 in 5 rounds of probes, every probe within 3.5% (worst 3.3%), the cell's middle further off; on the two load columns around it the table runs from 54.8 to -22.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/buf_1 | pincap/A 10.41% > 10% | make everything (compare at ff_100C_1v95), 2026-12-18 | pincap/A |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/buf_8 | accuracy/fall 27.78% > 25%; accuracy/rise 30.93% > 25%; offgrid/A->X/positive_unate/cell_rise 65.76% (0.15 ps, index 12x11 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | fall: signed medians delay -21.1%, transition -30.6%; its cause not measured yet -- rise: signed medians delay -30.3%, transition -31.7%; its cause not measured yet -- A->X cell_rise: at 1424 ps (the last slew interval) and 8.31 fF ngspice gives 0.23 ps, the table 0.08 ps (0.15 ps off); its index refined to 12x11 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 57.4%); on the two load columns around it the table runs from 61.2 to -8.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 6.61% (0.12 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A->Y cell_fall: at 386 ps and 2.41 fF ngspice gives 1.78 ps, the table 1.67 ps (0.12 ps off); its index refined to 17x17 in 3 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 23.1%); on the two load columns around it the table runs from 19.1 to -106.0 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/inv_1 | accuracy/rise 20.02% > 10%; offgrid/A->Y/negative_unate/cell_fall 8.02% (0.20 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | rise: signed medians delay +20.8%, transition +17.1%; measured: C-only netlist (no R) 9.9%; plain netlist 9.0% (reports/corners.md, Rows over the bound) -- A->Y cell_fall: at 386 ps and 0.81 fF ngspice gives -2.54 ps, the table -2.75 ps (0.20 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 75.7%); on the two load columns around it the table runs from 18.6 to -115.5 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/inv_4 | offgrid/A->Y/negative_unate/cell_fall 6.76% (0.64 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | A->Y cell_fall: at 1351 ps (the last slew interval) and 43.33 fF ngspice gives 9.42 ps, the table 8.78 ps (0.64 ps off); its index refined to 17x17 in 3 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 36.4%); on the two load columns around it the table runs from 66.9 to -15.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/mux2i_1 | accuracy/fall 25.66% > 25%; offgrid/A0->Y/negative_unate/cell_fall 8.38% (0.18 ps, index 17x17 at the cap) > 5%; offgrid/A1->Y/negative_unate/cell_fall 7.37% (0.16 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | fall: signed medians delay -26.3%, transition -25.4%; measured: with C (Magic C-only) 19.1% (reports/corners.md, Rows over the bound) -- A0->Y cell_fall (the group when (!A1&!S)): at 1424 ps (the last slew interval) and 5.21 fF ngspice gives -2.19 ps, the table -2.37 ps (0.18 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 27.5%); on the two load columns around it the table runs from 63.9 to -15.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A1->Y cell_fall (the group when (!A0&S)): at 1424 ps (the last slew interval) and 5.21 fF ngspice gives -2.21 ps, the table -2.37 ps (0.16 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 26.5%); on the two load columns around it the table runs from 63.8 to -15.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/mux2i_1 | pincap/S 10.61% > 10%; offgrid/A0->Y/negative_unate/cell_fall 7.77% (0.06 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | pincap/S -- A0->Y cell_fall (the group when (A1&!S)): at 1041 ps and 1.88 fF ngspice gives 0.72 ps, the table 0.67 ps (0.06 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 44.2%); on the two load columns around it the table runs from 41.3 to -38.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/nand2_8 | accuracy/fall 44.91% > 25%; accuracy/rise 28.86% > 25%; offgrid/B->Y/negative_unate/cell_fall 5.1% (0.10 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | fall: signed medians delay -46.5%, transition -43.3%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 36.4% (reports/corners.md, Rows over the bound) -- rise: signed medians delay -26.7%, transition -30.8%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 21.9% (reports/corners.md, Rows over the bound) -- B->Y cell_fall (the group when (A)): at 476 ps and 9.42 fF ngspice gives -1.90 ps, the table -2.00 ps (0.10 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 50.2%); on the two load columns around it the table runs from 20.9 to -94.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/nand2_8 | accuracy/rise 10.5% > 10% | make everything (compare at ff_100C_1v95), 2026-12-18 | rise: signed medians delay -10.6%, transition -10.3%; measured: C-only netlist (no R) 21.9%; plain netlist 28.8% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/nand4_1 | offgrid/B->Y/negative_unate/cell_fall 13% (0.01 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B->Y cell_fall (the group when (A&C&D)): at 902 ps and 0.53 fF ngspice gives -0.05 ps, the table -0.06 ps (0.01 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 58.3%); on the two load columns around it the table runs from 30.4 to -35.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/nand4_1 | offgrid/C->Y/negative_unate/cell_fall 5.33% (0.60 ps, index 8x8) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | C->Y cell_fall (the group when (A&B&D)): at 1217 ps (the last slew interval) and 0.79 fF ngspice gives 11.34 ps, the table 10.74 ps (0.60 ps off); its index refined to 8x8 in 2 rounds of probes, every probe within 3.5% (worst 3.5%), the cell's middle further off; on the two load columns around it the table runs from 58.2 to -11.4 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/nor3_2 | offgrid/C->Y/negative_unate/cell_fall 7.04% (0.57 ps, index 17x17 at the cap) > 5%; offgrid/A->Y/negative_unate/cell_fall 5.91% (0.44 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | C->Y cell_fall (the group when (!A&!B)): at 1351 ps (the last slew interval) and 21.55 fF ngspice gives -8.03 ps, the table -8.59 ps (0.57 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 100.9%); on the two load columns around it the table runs from 67.1 to -34.2 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses -- A->Y cell_fall (the group when (!B&!C)): at 1351 ps (the last slew interval) and 17.38 fF ngspice gives 7.37 ps, the table 6.94 ps (0.44 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 51.5%); on the two load columns around it the table runs from 68.6 to -13.8 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/o21ai_2 | offgrid/B1->Y/negative_unate/cell_fall 7.05% (0.13 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B1->Y cell_fall (the group when (!A1&A2)): at 313 ps and 0.79 fF ngspice gives -1.81 ps, the table -1.94 ps (0.13 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 76.1%); on the two load columns around it the table runs from 14.0 to -108.1 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/plain/xnor2_1 | offgrid/B->Y/negative_unate/cell_fall 5.95% (0.21 ps, index 17x17 at the cap) > 5% | make everything (compare at ff_100C_1v95), 2026-12-18 | B->Y cell_fall (the group when (!A)): at 722 ps and 3.48 fF ngspice gives 3.49 ps, the table 3.28 ps (0.21 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 159.8%); on the two load columns around it the table runs from 38.9 to -76.9 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/ff_100C_1v95/rc/xnor2_1 | pincap/B 10.6% > 10% | make everything (compare at ff_100C_1v95), 2026-12-18 | pincap/B |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/a21oi_1 | accuracy/rise 17.94% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +16.3%, transition +19.9%; measured: C-only netlist (no R) 11.8%; plain netlist 8.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/and2_1 | accuracy/rise 18.79% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +9.5%, transition +20.1%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/buf_1 | accuracy/rise 26.4% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +17.5%, transition +28.0%; measured: C-only netlist (no R) 22.1%; plain netlist 16.9% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/buf_2 | accuracy/rise 11.49% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +4.6%, transition +12.8%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/clkinv_1 | accuracy/rise 25.59% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +20.9%, transition +27.6%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/clkinv_2 | accuracy/rise 15.5% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +12.9%, transition +15.7%; its cause not measured yet |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/inv_1 | accuracy/rise 45.99% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +37.4%, transition +47.6%; measured: C-only netlist (no R) 39.3%; plain netlist 24.8% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/plain/nand2_8 | accuracy/fall 29.89% > 25% | make everything (compare at ss_n40C_1v44), 2026-12-18 | fall: signed medians delay -23.5%, transition -32.0%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 23.3% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/ss_n40C_1v44/rc/nor3_2 | accuracy/rise 18.87% > 10% | make everything (compare at ss_n40C_1v44), 2026-12-18 | rise: signed medians delay +18.1%, transition +19.4%; measured: C-only netlist (no R) 11.3%; plain netlist 7.8% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/a21oi_1 | accuracy/rise 10.37% > 10% | make everything (compare at tt_025C_1v80), 2026-12-18 | rise: signed medians delay +10.7%, transition +10.0%; measured: C-only netlist (no R) 1.8%; plain netlist 10.0% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/buf_1 | accuracy/rise 12.18% > 10% | make everything (compare at tt_025C_1v80), 2026-12-18 | rise: signed medians delay +7.6%, transition +13.3%; measured: C-only netlist (no R) 3.8%; plain netlist 13.4% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/buf_8 | accuracy/fall 27.37% > 25%; accuracy/rise 27.1% > 25% | make everything (compare at tt_025C_1v80), 2026-12-18 | fall: signed medians delay -21.0%, transition -32.0%; its cause not measured yet -- rise: signed medians delay -25.4%, transition -28.8%; its cause not measured yet |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/clkinv_1 | accuracy/rise 12.1% > 10% | make everything (compare at tt_025C_1v80), 2026-12-18 | rise: signed medians delay +12.0%, transition +12.5%; its cause not measured yet |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/inv_1 | offgrid/A->Y/negative_unate/cell_fall 30.99% (0.15 ps, index 17x17 at the cap) > 5% | make everything (compare at tt_025C_1v80), 2026-12-18 | A->Y cell_fall: at 722 ps and 0.56 fF ngspice gives -0.50 ps, the table -0.65 ps (0.15 ps off); its index refined to 17x17 in 4 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 57.6%); on the two load columns around it the table runs from 20.5 to -53.6 ps over the slew axis: the output crosses its threshold before the slow input crosses its own, so the delay passes through zero along the slew axis and is small against the curvature that bilinear interpolation misses |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/inv_1 | accuracy/rise 24.29% > 10% | make everything (compare at tt_025C_1v80), 2026-12-18 | rise: signed medians delay +23.2%, transition +24.7%; measured: C-only netlist (no R) 15.7%; plain netlist 12.4% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/tt_025C_1v80/rc/inv_4 | offgrid/A->Y/negative_unate/fall_transition 5.72% (0.42 ps, index 17x17 at the cap) > 5% | make everything (compare at tt_025C_1v80), 2026-12-18 | A->Y fall_transition: at 15 ps and 0.66 fF ngspice gives 7.36 ps, the table 7.78 ps (0.42 ps off); its index refined to 17x17 in 5 rounds of probes, where it stopped at the cap (17 values per axis, 5 rounds) with probes still over 3.5% (worst 10.8%); on the two load columns around it the table runs from 7.1 to 135.7 ps over the slew axis |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/mux2i_1 | accuracy/fall 25.36% > 25% | make everything (compare at tt_025C_1v80), 2026-12-18 | fall: signed medians delay -24.1%, transition -25.9%; measured: with C (Magic C-only) 17.8% (reports/corners.md, Rows over the bound) |
| sky130_fd_sc_hdll/tt_025C_1v80/plain/nand2_8 | accuracy/fall 41.21% > 25%; accuracy/rise 26.33% > 25% | make everything (compare at tt_025C_1v80), 2026-12-18 | fall: signed medians delay -39.8%, transition -42.1%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 31.2% (reports/corners.md, Rows over the bound) -- rise: signed medians delay -24.2%, transition -27.6%; the plain netlist has no R or C of the layout; measured: with C (Magic C-only) 21.0% (reports/corners.md, Rows over the bound) |
