# Stack Elmore checks

`jaggedpin elmore` writes this file (and elmore.csv; `make elmore`, 2026-12-19). sky130_fd_sc_hd tt_025C_1v80; delays at the header's thresholds (50% in, 50% out).

Estimate: t = 0.69 * sum_j R_path(j) * C_j over the stack's nodes j = 1 (next to the rail) .. n (the output), R_path(j) the sum of the R of positions 1..j; for equal R and the input at the rail end that is 0.69 R (C1 + 2 C2 + ... + n CL) (Lecture 10: Performance Optimization for Complex CMOS Gates, sections "Chain network Elmore delay" and "Uses for the Elmore Delay Model"). For the input at position k the nodes below k already sit at the rail.

- Stack and node names: walked in the extracted netlist, net by net, from the rail to the output (one transistor type, a position = the transistors in parallel between two nets).
- R: measured per transistor size: one transistor of the stack's model, W, L and diffusion geometry discharges (charges) a capacitor from the rail, its gate ramped at the run's input slew; R = d t50 / d C / 0.69 between C = 5 and 20 fF (the slope removes the slew's and the transistor's own capacitance's share). A position's R is its transistors that are on, in parallel.
- C, three sets: (a) *wire*: the extracted capacitance of each net by name (C-only extraction, netlist.net_capacitance), full swing, nodes at and above the switching position (the lecture's reading); (b) *device*: the charge ngspice moves into the node (a port of a copy of the C-only netlist) while it ramps rail to rail with every transistor off (junctions, overlaps, wiring), taken over the node's own swing, from its DC voltage before the edge to the rail, / vdd: nodes below k count 0, nodes precharged to vdd - Vt count their share (charge sharing). CL is added at the output (full swing); (c) *device + channel*: (b) plus the inversion charge of the transistors that are on, measured as the charge difference when all stack nodes ramp together (no V_ds) with the transistors above position 1 on and then off, per transistor, half to each of its two nodes, over each node's swing.
- SPICE: the cell's R+C extracted netlist, the input at 5 ps (fast), 50 ps (moderate) transition, loads 2.5, 10 fF; the side state turns every other position on and the other transistors of the switching position off (the slowest), found in the cell's own DC truth table.

## nand4_1

Pull-down (nfet) stack of 4 from VGND to Y:

| position | transistors (gate, W um) | node above | extracted wire C (fF) | device C, full swing (fF) |
|---|---|---|---|---|
| 1 | X7 (D, 0.65) | a_109_47 | 0.0131 | 0.716 |
| 2 | X3 (C, 0.65) | a_193_47 | 0.0131 | 0.716 |
| 3 | X5 (B, 0.65) | a_277_47 | 0.0189 | 0.764 |
| 4 | X4 (A, 0.65) | Y | 0.8410 | 2.695 |

R_eq: sky130_fd_pr__nfet_01v8 0.65/0.15 at fast: 4.11 kohm; sky130_fd_pr__nfet_01v8 0.65/0.15 at moderate: 4.15 kohm

Channel capacitance of a transistor that is on (over the full swing): 0.427 fF.

| pin | pos | V before edge, nodes 1..n (V) | slew | CL (fF) | SPICE (ps) | (a) wire C (ps) | err | (b) device C (ps) | err | (c) + channel (ps) | err |
|---|---|---|---|---|---|---|---|---|---|---|---|
| D | 1 | 1.34, 1.35, 1.38, 1.80 | 5 ps | 2.5 | 75.8 | 38.1 | -49.7% | 68.8 | -9.3% | 76.7 | +1.1% |
| D | 1 | 1.34, 1.35, 1.38, 1.80 | 5 ps | 10 | 138.6 | 123.1 | -11.2% | 153.7 | +10.9% | 161.7 | +16.7% |
| D | 1 | 1.34, 1.35, 1.38, 1.80 | 50 ps | 2.5 | 88.0 | 38.6 | -56.2% | 69.5 | -21.0% | 77.6 | -11.9% |
| D | 1 | 1.34, 1.35, 1.38, 1.80 | 50 ps | 10 | 151.5 | 124.5 | -17.8% | 155.5 | +2.6% | 163.5 | +7.9% |
| C | 2 | 0.00, 1.36, 1.39, 1.80 | 5 ps | 2.5 | 72.5 | 38.1 | -47.5% | 67.3 | -7.3% | 74.3 | +2.5% |
| C | 2 | 0.00, 1.36, 1.39, 1.80 | 5 ps | 10 | 135.3 | 123.1 | -9.1% | 152.2 | +12.5% | 159.3 | +17.7% |
| C | 2 | 0.00, 1.36, 1.39, 1.80 | 50 ps | 2.5 | 84.9 | 38.5 | -54.6% | 68.0 | -19.8% | 75.2 | -11.4% |
| C | 2 | 0.00, 1.36, 1.39, 1.80 | 50 ps | 10 | 148.5 | 124.5 | -16.2% | 154.0 | +3.7% | 161.1 | +8.5% |
| B | 3 | 0.00, 0.00, 1.41, 1.80 | 5 ps | 2.5 | 66.5 | 38.0 | -42.8% | 64.1 | -3.6% | 69.4 | +4.3% |
| B | 3 | 0.00, 0.00, 1.41, 1.80 | 5 ps | 10 | 129.4 | 123.0 | -4.9% | 149.1 | +15.3% | 154.4 | +19.3% |
| B | 3 | 0.00, 0.00, 1.41, 1.80 | 50 ps | 2.5 | 79.1 | 38.5 | -51.4% | 64.9 | -17.9% | 70.2 | -11.2% |
| B | 3 | 0.00, 0.00, 1.41, 1.80 | 50 ps | 10 | 142.8 | 124.4 | -12.9% | 150.8 | +5.6% | 156.1 | +9.3% |
| A | 4 | 0.00, 0.00, 0.00, 1.80 | 5 ps | 2.5 | 54.2 | 37.9 | -30.2% | 58.9 | +8.6% | 61.3 | +13.1% |
| A | 4 | 0.00, 0.00, 0.00, 1.80 | 5 ps | 10 | 117.1 | 122.8 | +4.9% | 143.8 | +22.8% | 146.3 | +24.9% |
| A | 4 | 0.00, 0.00, 0.00, 1.80 | 50 ps | 2.5 | 66.5 | 38.3 | -42.4% | 59.5 | -10.4% | 62.0 | -6.7% |
| A | 4 | 0.00, 0.00, 0.00, 1.80 | 50 ps | 10 | 130.3 | 124.2 | -4.6% | 145.5 | +11.7% | 147.9 | +13.5% |

Stack resistance seen by the load: Elmore's sum of the positions' R against SPICE's d delay / d CL / 0.69 (between the two loads):

| pin | pos | slew | sum R (kohm) | SPICE (kohm) | SPICE / sum |
|---|---|---|---|---|---|
| D | 1 | fast | 16.42 | 12.13 | 0.74 |
| D | 1 | moderate | 16.61 | 12.27 | 0.74 |
| C | 2 | fast | 16.42 | 12.13 | 0.74 |
| C | 2 | moderate | 16.61 | 12.29 | 0.74 |
| B | 3 | fast | 16.42 | 12.15 | 0.74 |
| B | 3 | moderate | 16.61 | 12.32 | 0.74 |
| A | 4 | fast | 16.42 | 12.16 | 0.74 |
| A | 4 | moderate | 16.61 | 12.33 | 0.74 |

## a2111oi_0

Pull-up (pfet) stack of 4 from VPWR to Y:

| position | transistors (gate, W um) | node above | extracted wire C (fF) | device C, full swing (fF) |
|---|---|---|---|---|
| 1 | X1 (A1, 0.64), X9 (A2, 0.64) | a_313_369 | 0.3661 | 1.199 |
| 2 | X8 (B1, 0.64) | a_241_369 | 0.0120 | 0.452 |
| 3 | X3 (C1, 0.64) | a_169_369 | 0.0128 | 0.452 |
| 4 | X6 (D1, 0.64) | Y | 0.7356 | 1.928 |

R_eq: sky130_fd_pr__pfet_01v8_hvt 0.64/0.15 at fast: 14.64 kohm; sky130_fd_pr__pfet_01v8_hvt 0.64/0.15 at moderate: 14.63 kohm

Channel capacitance of a transistor that is on (over the full swing): 0.506 fF.

| pin | pos | V before edge, nodes 1..n (V) | slew | CL (fF) | SPICE (ps) | (a) wire C (ps) | err | (b) device C (ps) | err | (c) + channel (ps) | err |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A1 | 1 | 0.52, 0.51, 0.49, 0.00 | 5 ps | 2.5 | 337.3 | 135.0 | -60.0% | 205.1 | -39.2% | 237.5 | -29.6% |
| A1 | 1 | 0.52, 0.51, 0.49, 0.00 | 5 ps | 10 | 681.7 | 438.0 | -35.7% | 508.1 | -25.5% | 540.4 | -20.7% |
| A1 | 1 | 0.52, 0.51, 0.49, 0.00 | 50 ps | 2.5 | 351.3 | 135.0 | -61.6% | 205.1 | -41.6% | 237.4 | -32.4% |
| A1 | 1 | 0.52, 0.51, 0.49, 0.00 | 50 ps | 10 | 699.8 | 437.9 | -37.4% | 508.0 | -27.4% | 540.3 | -22.8% |
| A2 | 1 | 0.52, 0.51, 0.49, 0.00 | 5 ps | 2.5 | 378.3 | 135.0 | -64.3% | 205.1 | -45.8% | 237.5 | -37.2% |
| A2 | 1 | 0.52, 0.51, 0.49, 0.00 | 5 ps | 10 | 730.9 | 438.0 | -40.1% | 508.1 | -30.5% | 540.4 | -26.1% |
| A2 | 1 | 0.52, 0.51, 0.49, 0.00 | 50 ps | 2.5 | 395.2 | 135.0 | -65.8% | 205.1 | -48.1% | 237.4 | -39.9% |
| A2 | 1 | 0.52, 0.51, 0.49, 0.00 | 50 ps | 10 | 749.5 | 437.9 | -41.6% | 508.0 | -32.2% | 540.3 | -27.9% |
| B1 | 2 | 1.80, 0.49, 0.47, 0.00 | 5 ps | 2.5 | 267.7 | 114.9 | -57.1% | 170.6 | -36.3% | 194.5 | -27.4% |
| B1 | 2 | 1.80, 0.49, 0.47, 0.00 | 5 ps | 10 | 570.0 | 380.0 | -33.3% | 435.7 | -23.6% | 459.6 | -19.4% |
| B1 | 2 | 1.80, 0.49, 0.47, 0.00 | 50 ps | 2.5 | 280.8 | 114.8 | -59.1% | 170.5 | -39.3% | 194.5 | -30.7% |
| B1 | 2 | 1.80, 0.49, 0.47, 0.00 | 50 ps | 10 | 585.8 | 379.9 | -35.1% | 435.6 | -25.6% | 459.5 | -21.6% |
| C1 | 3 | 1.80, 1.80, 0.45, 0.00 | 5 ps | 2.5 | 252.7 | 114.7 | -54.6% | 165.5 | -34.5% | 184.0 | -27.2% |
| C1 | 3 | 1.80, 1.80, 0.45, 0.00 | 5 ps | 10 | 555.4 | 379.8 | -31.6% | 430.6 | -22.5% | 449.1 | -19.2% |
| C1 | 3 | 1.80, 1.80, 0.45, 0.00 | 50 ps | 2.5 | 261.6 | 114.7 | -56.2% | 165.4 | -36.8% | 183.9 | -29.7% |
| C1 | 3 | 1.80, 1.80, 0.45, 0.00 | 50 ps | 10 | 568.0 | 379.7 | -33.1% | 430.5 | -24.2% | 449.0 | -21.0% |
| D1 | 4 | 1.80, 1.80, 1.80, 0.00 | 5 ps | 2.5 | 205.6 | 114.4 | -44.4% | 156.5 | -23.9% | 165.5 | -19.5% |
| D1 | 4 | 1.80, 1.80, 1.80, 0.00 | 5 ps | 10 | 508.4 | 379.5 | -25.4% | 421.6 | -17.1% | 430.6 | -15.3% |
| D1 | 4 | 1.80, 1.80, 1.80, 0.00 | 50 ps | 2.5 | 212.6 | 114.3 | -46.2% | 156.5 | -26.4% | 165.4 | -22.2% |
| D1 | 4 | 1.80, 1.80, 1.80, 0.00 | 50 ps | 10 | 519.6 | 379.4 | -27.0% | 421.5 | -18.9% | 430.5 | -17.1% |

Stack resistance seen by the load: Elmore's sum of the positions' R against SPICE's d delay / d CL / 0.69 (between the two loads):

| pin | pos | slew | sum R (kohm) | SPICE (kohm) | SPICE / sum |
|---|---|---|---|---|---|
| A1 | 1 | fast | 58.55 | 66.55 | 1.14 |
| A1 | 1 | moderate | 58.53 | 67.34 | 1.15 |
| A2 | 1 | fast | 58.55 | 68.14 | 1.16 |
| A2 | 1 | moderate | 58.53 | 68.46 | 1.17 |
| B1 | 2 | fast | 51.23 | 58.40 | 1.14 |
| B1 | 2 | moderate | 51.22 | 58.94 | 1.15 |
| C1 | 3 | fast | 51.23 | 58.49 | 1.14 |
| C1 | 3 | moderate | 51.22 | 59.21 | 1.16 |
| D1 | 4 | fast | 51.23 | 58.51 | 1.14 |
| D1 | 4 | moderate | 51.22 | 59.33 | 1.16 |

## Why the errors are what they are

**nand4_1** (nfet stack): wire-C Elmore -56% to +5%, device-C Elmore -21% to +23%, device + channel -12% to +25%.

- Node capacitance: the extraction's C of an internal stack net is wiring only (0.013-0.019 fF); the diffusion junctions and gate overlaps sit in the transistor models (ad/as/pd/ps), 0.72-0.76 fF per node measured. With wiring C only the estimate has almost no internal-node term, so it misses most of the small-load delay and all of the position dependence (SPICE spreads up to 22 ps across positions at one slew and load, the device-C estimate 10 ps).
- Slew: Elmore assumes a step; SPICE's delay grows by 12-13 ps from the 5 ps to the 50 ps input (the switching transistor turns on along the ramp), so the error moves down by that much at the moderate slew.
- Nonlinear R: SPICE's stack resistance at the output is 0.74 times the sum of single-transistor R_eq, the load slope alone, free of caps and slew. Below 1: the transistors that were already on work in deep triode at small V_ds, where their resistance is lower than the switching transistor's average over its full swing (R_eq), and the body effect on the upper ones does not make up for it: with the load dominant the estimate runs high (+3 to +23% at 10 fF, device C).
- Channel charge: the transistors that are on hold 0.43 fF each in their channel, which the all-off node measurement leaves out; adding it (c) moves the estimate up by 2-8 ps.
- Charge sharing: before the edge the internal nodes above the switching transistor sit at 1.34-1.41 V, not at the rail (vdd - Vt through the transistors that are on), so they hold less charge than the full-swing textbook term; the device-C set counts each node's own swing. Nodes below the switching transistor start at the rail and take charge from the output during the edge, which a first-moment estimate counts as zero.

**a2111oi_0** (pfet stack): wire-C Elmore -66% to -25%, device-C Elmore -48% to -17%, device + channel -40% to -15%.

- Node capacitance: the extraction's C of an internal stack net is wiring only (0.012-0.366 fF); the diffusion junctions and gate overlaps sit in the transistor models (ad/as/pd/ps), 0.45-1.20 fF per node measured. With wiring C only the estimate has almost no internal-node term, so it misses most of the small-load delay and all of the position dependence (SPICE spreads up to 230 ps across positions at one slew and load, the device-C estimate 86 ps).
- Slew: Elmore assumes a step; SPICE's delay grows by 7-19 ps from the 5 ps to the 50 ps input (the switching transistor turns on along the ramp), so the error moves down by that much at the moderate slew.
- Nonlinear R: SPICE's stack resistance at the output is 1.14-1.17 times the sum of single-transistor R_eq, the load slope alone, free of caps and slew. Above 1: the upper transistors' sources sit away from the rail, so their |V_gs| is smaller and their threshold higher (body effect); for the high-Vt pfet (sky130_fd_pr__pfet_01v8_hvt) that is a large share of its overdrive. At small loads it is worse than the slope shows: the internal nodes start near 0.45 V, about one |Vt| above the output (that is where the transistors above them stopped conducting), so those transistors start barely on and turn on only as the nodes below charge; a linear R has no threshold, so the estimate runs low at every load and most at the smallest, and the more so the further the switching input is from the output.
- Channel charge: the transistors that are on hold 0.51 fF each in their channel, which the all-off node measurement leaves out; adding it (c) moves the estimate up by 9-32 ps.
- Charge sharing: before the edge the internal nodes above the switching transistor sit at 0.45-0.52 V, not at the rail (|Vt| through the transistors that are on), so they hold less charge than the full-swing textbook term; the device-C set counts each node's own swing. Nodes below the switching transistor start at the rail and take charge from the output during the edge, which a first-moment estimate counts as zero.

Run time: 8 s (nand4_1: bench 1.5 s, cell runs 1.0 s of ngspice, a2111oi_0: bench 2.0 s, cell runs 2.0 s of ngspice).
