# The Release-3 path at three corners (sky130_fd_sc_hd)

`jaggedpin path-corners` writes this file; this one by `jaggedpin path-corners`, 2026-12-18 (8 s); every figure below is from that run. Path inv_1 -> nand3_2 -> nor2_2 -> inv_2, sized once by logical effort with textbook g at tt_025C_1v80 (reports/path.md), CL = 12.689 fF at every corner. Per corner: the four extracted (rc) netlists in one ngspice deck with that corner's supplies, temperature and model section, the input driven by inv_1 from an ideal 100 ps ramp; and, where every stage model of that corner is written, OpenSTA on our Liberty of that corner, all such corners in one session (`define_corners`, `read_liberty -corner`, `report_checks -corner`: jaggedpin::report_port_path in tcl/sta.tcl), with set_input_transition from that corner's ngspice run. Each corner's Liberty carries its own index, refined from that corner's shipped one (OpenSTA reads them together).

## The path's models per corner

OpenSTA times the path on models of the written library only: each stage model (rc) of each corner judged on every accuracy gate of a model (as report.written.model_verdicts judges one: accuracy per output edge against the kit's tables, pin capacitance, off-grid playback against direct ngspice).

| corner | model | status | misses |
|---|---|---|---|
| tt_025C_1v80 | inv_1 | left out | accuracy/rise 24.25% > 10% |
| tt_025C_1v80 | inv_2 | left out | accuracy/rise 14.26% > 10% |
| tt_025C_1v80 | nand3_2 | written | none |
| tt_025C_1v80 | nor2_2 | written | none |
| ss_n40C_1v44 | inv_1 | left out | accuracy/rise 49.65% > 10% |
| ss_n40C_1v44 | inv_2 | left out | accuracy/rise 28.8% > 10% |
| ss_n40C_1v44 | nand3_2 | left out | accuracy/rise 13.34% > 10% |
| ss_n40C_1v44 | nor2_2 | left out | accuracy/rise 12.96% > 10% |
| ff_100C_1v95 | inv_1 | left out | accuracy/rise 18.23% > 10%; offgrid/A->Y/negative_unate/cell_fall 20.64% > 5% |
| ff_100C_1v95 | inv_2 | left out | accuracy/rise 10.77% > 10% |
| ff_100C_1v95 | nand3_2 | written | none |
| ff_100C_1v95 | nor2_2 | written | none |

- tt_025C_1v80: OpenSTA not run: stage models not written: inv_1 left out (accuracy/rise 24.25% > 10%), inv_2 left out (accuracy/rise 14.26% > 10%). `notrun/path/sky130_fd_sc_hd/tt_025C_1v80`: not run, listed in GAPS.md.
- ss_n40C_1v44: OpenSTA not run: stage models not written: inv_1 left out (accuracy/rise 49.65% > 10%), nand3_2 left out (accuracy/rise 13.34% > 10%), nor2_2 left out (accuracy/rise 12.96% > 10%), inv_2 left out (accuracy/rise 28.8% > 10%). `notrun/path/sky130_fd_sc_hd/ss_n40C_1v44`: not run, listed in GAPS.md.
- ff_100C_1v95: OpenSTA not run: stage models not written: inv_1 left out (accuracy/rise 18.23% > 10%; offgrid/A->Y/negative_unate/cell_fall 20.64% > 5%), inv_2 left out (accuracy/rise 10.77% > 10%). `notrun/path/sky130_fd_sc_hd/ff_100C_1v95`: not run, listed in GAPS.md.

## Delays

| corner | temperature_C | vdd_V | edge | input_transition_ps | ngspice_ps | opensta | opensta_ps | err_pct | ngspice_over_tt | within_10pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25.00 | 1.80 | rise | 40.04 | 210.41 | not run | n/a | n/a | 1.00 | n/a |
| tt_025C_1v80 | 25.00 | 1.80 | fall | 23.01 | 303.14 | not run | n/a | n/a | 1.00 | n/a |
| ss_n40C_1v44 | -40.00 | 1.44 | rise | 123.60 | 685.74 | not run | n/a | n/a | 3.26 | n/a |
| ss_n40C_1v44 | -40.00 | 1.44 | fall | 25.60 | 1021.49 | not run | n/a | n/a | 3.37 | n/a |
| ff_100C_1v95 | 100.00 | 1.95 | rise | 34.00 | 140.57 | not run | n/a | n/a | 0.67 | n/a |
| ff_100C_1v95 | 100.00 | 1.95 | fall | 23.98 | 194.86 | not run | n/a | n/a | 0.64 | n/a |

OpenSTA not run at any corner: a stage model of each is not written (above).

## Verdicts

- path hd tt_025C_1v80: OpenSTA on the path's written library: not run, listed in GAPS.md
- path hd ss_n40C_1v44: OpenSTA on the path's written library: not run, listed in GAPS.md
- path hd ff_100C_1v95: OpenSTA on the path's written library: not run, listed in GAPS.md
