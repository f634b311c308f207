# The Release-3 path at three corners (sky130_fd_sc_hd)

`jaggedpin path-corners` writes this file (164 s). Path inv_1 -> nand3_2 -> nor2_2 -> inv_2, sized once by logical effort with textbook g at tt_025C_1v80 (reports/path.md), CL = 12.689 fF at every corner. Per corner: the four extracted (rc) netlists in one ngspice deck with that corner's supplies, temperature and model section, the input driven by inv_1 from an ideal 100 ps ramp; and OpenSTA on our Liberty of that corner, all corners in one session (`define_corners`, `read_liberty -corner`, `report_checks -corner`: jaggedpin::report_port_path in tcl/sta.tcl), with set_input_transition from that corner's ngspice run. Our Liberty has the same index grids at every corner (the tt grid plus midpoints).

| corner | temperature_C | vdd_V | edge | input_transition_ps | ngspice_ps | opensta_ps | err_pct | ngspice_over_tt | within_10pct |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25.00 | 1.80 | rise | 40.04 | 210.41 | 198.16 | -5.82 | 1.00 | True |
| tt_025C_1v80 | 25.00 | 1.80 | fall | 23.01 | 303.14 | 291.18 | -3.95 | 1.00 | True |
| ss_n40C_1v44 | -40.00 | 1.44 | rise | 123.60 | 685.74 | 620.14 | -9.57 | 3.26 | True |
| ss_n40C_1v44 | -40.00 | 1.44 | fall | 25.60 | 1021.49 | 935.05 | -8.46 | 3.37 | True |
| ff_100C_1v95 | 100.00 | 1.95 | rise | 34.00 | 140.57 | 138.39 | -1.55 | 0.67 | True |
| ff_100C_1v95 | 100.00 | 1.95 | fall | 23.98 | 194.86 | 192.19 | -1.37 | 0.64 | True |

Worst |OpenSTA - ngspice| / ngspice over corners and edges: **9.6%** (bound 10%). OpenSTA problems (Warning/Error lines): 0.

OpenSTA's report for ss_n40C_1v44, path input rising (from the same session):

```
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max
Corner: ss_n40C_1v44

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.001960    0.123603    0.000000    0.000000 ^ in (in)
               0.123603    0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__inv_1)
   0.003759    0.043051    0.104332    0.104332 v u1/Y (sky130_fd_sc_hd__inv_1)
               0.043051    0.000000    0.104332 v u2/A (sky130_fd_sc_hd__nand3_2)
   0.003869    0.144827    0.160971    0.265303 ^ u2/Y (sky130_fd_sc_hd__nand3_2)
               0.144827    0.000000    0.265303 ^ u3/A (sky130_fd_sc_hd__nor2_2)
   0.003722    0.037251    0.109629    0.374932 v u3/Y (sky130_fd_sc_hd__nor2_2)
               0.037251    0.000000    0.374932 v u4/A (sky130_fd_sc_hd__inv_2)
   0.012689    0.262985    0.245211    0.620143 ^ u4/Y (sky130_fd_sc_hd__inv_2)
               0.262985    0.000000    0.620143 ^ out (out)
                                       0.620143   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
```
