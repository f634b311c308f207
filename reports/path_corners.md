# The Release-3 path at three corners (sky130_fd_sc_hd)

`jaggedpin path-corners` writes this file (454 s). Path inv_1 -> nand3_2 -> nor2_2 -> inv_2, sized once by logical effort with textbook g at tt_025C_1v80 (reports/path.md), CL = 12.667 fF at every corner. Per corner: the four extracted (rc) netlists in one ngspice deck with that corner's supplies, temperature and model section, the input driven by inv_1 from an ideal 100 ps ramp; and OpenSTA on our Liberty of that corner, all corners in one session (`define_corners`, `read_liberty -corner`, `report_checks -corner`: jaggedpin::report_port_path in tcl/sta.tcl), with set_input_transition from that corner's ngspice run. Our Liberty has the same index grids at every corner (the tt grid plus midpoints).

| corner | temperature_C | vdd_V | edge | input_transition_ps | ngspice_ps | opensta_ps | err_pct | ngspice_over_tt | within_10pct |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 25.00 | 1.80 | rise | 40.04 | 210.33 | 203.57 | -3.21 | 1.00 | True |
| tt_025C_1v80 | 25.00 | 1.80 | fall | 23.01 | 303.09 | 305.14 | 0.68 | 1.00 | True |
| ss_n40C_1v44 | -40.00 | 1.44 | rise | 123.60 | 685.44 | 646.17 | -5.73 | 3.26 | True |
| ss_n40C_1v44 | -40.00 | 1.44 | fall | 25.60 | 1021.39 | 1027.90 | 0.64 | 3.37 | True |
| ff_100C_1v95 | 100.00 | 1.95 | rise | 34.00 | 140.51 | 140.72 | 0.14 | 0.67 | True |
| ff_100C_1v95 | 100.00 | 1.95 | fall | 23.98 | 194.81 | 198.04 | 1.66 | 0.64 | True |

Worst |OpenSTA - ngspice| / ngspice over corners and edges: **5.7%** (bound 10%). OpenSTA problems (Warning/Error lines): 0.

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
   0.002355    0.123603    0.000000    0.000000 ^ in (in)
               0.123603    0.000000    0.000000 ^ u1/A (sky130_fd_sc_hd__inv_1)
   0.004577    0.048178    0.108933    0.108933 v u1/Y (sky130_fd_sc_hd__inv_1)
               0.048178    0.000000    0.108933 v u2/A (sky130_fd_sc_hd__nand3_2)
   0.004443    0.155339    0.171980    0.280913 ^ u2/Y (sky130_fd_sc_hd__nand3_2)
               0.155339    0.000000    0.280913 ^ u3/A (sky130_fd_sc_hd__nor2_2)
   0.004554    0.041098    0.118017    0.398929 v u3/Y (sky130_fd_sc_hd__nor2_2)
               0.041098    0.000000    0.398929 v u4/A (sky130_fd_sc_hd__inv_2)
   0.012667    0.262873    0.247238    0.646167 ^ u4/Y (sky130_fd_sc_hd__inv_2)
               0.262873    0.000000    0.646167 ^ out (out)
                                       0.646167   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
```
