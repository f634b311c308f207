* jaggedpin test case: a buffer whose input inverter runs from VPWRIN (a level shifter's input
* supply, also its pfet's bulk) and whose output inverter from VPWR; VGND is the source and the
* bulk of both nfets; VPB only the output pfet's bulk.  Related supplies, from those connections:
* A -> (VPWRIN, VGND), X -> (VPWR, VGND); pg types: VPWRIN, VPWR primary_power, VGND
* primary_ground, VPB nwell.
.subckt jp_two_supply_buf A VGND VPB VPWRIN VPWR X
X0 n1 A VPWRIN VPWRIN sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 X n1 VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
