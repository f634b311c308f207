# Release 2: logical effort from ngspice

Library sky130_fd_sc_hdll, corner ss_n40C_1v44 (-40 C, 1.44 V), Magic R+C (`rc`) netlists. Regenerate with `jaggedpin effort` (this run: `make effort`, 2026-12-18, 371 s wall, 10 cells; every number below is from our own ngspice runs).

## How it was measured

- **Stage.** Each input pin is driven as in a chain of equal-effort stages: an ideal ramp (100 ps, 0-100%) -> shaper (m x inv_1) -> driver (m x inv_1) -> the pin. The shaper's load (m driver inputs plus a capacitor) and the driver's load (the pin plus a capacitor) are set to f times their own input capacitance, the cell's output to f x Cin: all three stages run at the same electrical effort f, so the pin sees the slew a chain at effort f gives. m is the smallest number of inverters with m x Cin(inv_1) >= Cin(pin) (so the driver can be loaded to f = 1).
- **Ramp.** Doubling the ideal ramp to 200 ps moves inv_1's delay at f=4 by fall -0.001%, rise -0.001%: the two stages absorb it.
- **f = Cout/Cin.** Cin of a pin is its measured charge / Vdd (a 0 V source between driver and pin, the charge integrated from the ramp's start until pin and output settle: gate plus Miller charge), at f = 4 under the chosen side states, mean of both edges. Cin(inv_1) = 2.407 fF. Over the whole sweep the measured charge of a pin moves by at most 0.74%.
- **Side states.** From each cell's own DC truth table (characterize.logic + plan_arcs); where several states sensitise a pin for an output edge, the slowest at f = 4 is kept (all were run).
- **Delay** between the header's thresholds (input 50/50%, output 50/50% rise/fall). Edges are named by the output's edge.
- **Load points fixed before fitting.** Train f in {1, 2, 3, 4, 6, 8}; held out f in {5, 7, 10, 12, 16} (5, 7 inside, 10, 12, 16 beyond the training range); the model file is played back at f in {1.5, 9, 14}, never run before it was written. Bound: held-out worst |error| <= 5%.
- **Fit.** d = tau (p + g f) by least squares on the training points; tau per output edge from inv_1 with capacitive load (g(inv_1) = 1 by definition). Parallel ngspice blocks: the pins of a cell are independent copies of the circuit in one deck, switched in the same transient.

## tau and p_inv (sky130_fd_sc_hd__inv_1, extracted)

| load | edge | tau (ps) | p_inv | training residual max (%) | held-out worst (%) |
|---|---|---|---|---|---|
| capacitance f x Cin | rise | 83.91 | 0.962 | 0.177 | 0.079 |
| capacitance f x Cin | fall | 61.50 | 0.739 | 0.331 | 0.107 |
| capacitance f x Cin | avg | 72.70 | 0.868 | 0.238 | 0.091 |
| f copies of inv_1 | rise | 79.64 | 0.983 | 0.285 | 0.098 |
| f copies of inv_1 | fall | 57.87 | 0.781 | 0.364 | 0.110 |
| f copies of inv_1 | avg | 68.75 | 0.898 | 0.317 | 0.103 |

Residuals (fit - ngspice, % of ngspice) of the capacitive rise/fall average: training f=1: -0.238, f=2: +0.049, f=3: +0.065, f=4: +0.048, f=6: +0.007, f=8: -0.025; held out f=5: +0.025, f=7: -0.010, f=10: -0.049, f=12: -0.064, f=16: -0.091.

With fanout copies (each copy itself loaded by f x Cin, the next stage of a chain) tau differs from the capacitive fit by rise -5.1%, fall -5.9%, avg -5.4%. Measured with a 0 V source in front of the copies: the charge they take until the inverter's output crosses its threshold, per volt moved by then, is fall 0.831, rise 0.927 of f x Cin (mean over f); until the inverter's own output has settled fall 0.885, rise 0.998. The copies' own Miller charge arrives mostly after the delay has ended, so within the delay they are a smaller load than the measured Cin (which counts the charge until the driving stage settles): the smaller tau, more so on the fall edge where the ratio is lower.

## g and p per pin and output edge, beside the textbook

A comparison, not a pass mark. tau per output edge as above: rise 83.91 ps, fall 61.50 ps. `flagged`: `stack` = pin of a series stack whose delay spread exceeds the model's error (below); `holdout` = held-out error over the bound. The quadratic term is from a fit of all 11 points (negative: the delay grows a little less than linearly at large f).

| cell | pin | edge | Cin fF | g | g textbook | p | p textbook | fit max % | held-out worst % | at f | quadratic term at f=16 (% of d) | flagged |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall | 2.41 | 1 | 1 | 0.739 | 1 | 0.331 | 0.107 | 16 | 0.212 |  |
| inv_1 | A | rise | 2.41 | 1 | 1 | 0.962 | 1 | 0.177 | 0.0788 | 16 | 0.156 |  |
| inv_4 | A | fall | 9.54 | 1.02 | 1 | 0.719 | 1 | 0.496 | 0.139 | 16 | 0.276 |  |
| inv_4 | A | rise | 9.54 | 1.03 | 1 | 0.888 | 1 | 0.104 | 0.0484 | 16 | 0.0903 |  |
| nand2_8 | A | fall | 18.8 | 1.33 | 1.33 | 0.983 | 2 | 0.238 | 0.103 | 16 | -0.203 |  |
| nand2_8 | B | fall | 18.3 | 1.23 | 1.33 | 1.43 | 2 | 1.46 | 0.926 | 16 | -1.82 |  |
| nand2_8 | A | rise | 18.8 | 1.03 | 1.33 | 1.06 | 2 | 0.622 | 0.351 | 16 | -0.695 |  |
| nand2_8 | B | rise | 18.3 | 1.01 | 1.33 | 1.41 | 2 | 0.469 | 0.465 | 16 | -0.923 |  |
| nand4_1 | A | fall | 2.56 | 1.63 | 2 | 1.82 | 4 | 0.0779 | 0.00998 | 12 | 0.0224 | stack |
| nand4_1 | B | fall | 2.61 | 1.63 | 2 | 2.29 | 4 | 0.0107 | 0.00591 | 10 | 0.00323 | stack |
| nand4_1 | C | fall | 2.54 | 1.54 | 2 | 2.54 | 4 | 0.328 | 0.206 | 16 | -0.4 | stack |
| nand4_1 | D | fall | 2.33 | 1.42 | 2 | 2.68 | 4 | 0.773 | 0.773 | 16 | -1.52 | stack |
| nand4_1 | A | rise | 2.56 | 1.06 | 2 | 1.55 | 4 | 0.189 | 0.107 | 16 | 0.211 |  |
| nand4_1 | B | rise | 2.61 | 1.08 | 2 | 1.94 | 4 | 0.16 | 0.0678 | 16 | 0.131 |  |
| nand4_1 | C | rise | 2.54 | 1.06 | 2 | 2.18 | 4 | 0.0217 | 0.0863 | 16 | -0.174 |  |
| nand4_1 | D | rise | 2.33 | 0.988 | 2 | 2.36 | 4 | 0.216 | 0.348 | 16 | -0.692 |  |
| nor3_2 | A | fall | 4.62 | 1.02 | 2.33 | 0.968 | 3 | 1.3 | 0.927 | 16 | -1.84 |  |
| nor3_2 | B | fall | 4.69 | 1.01 | 2.33 | 0.995 | 3 | 0.639 | 0.416 | 16 | -0.822 |  |
| nor3_2 | C | fall | 4.84 | 1.02 | 2.33 | 0.915 | 3 | 0.0582 | 0.0867 | 16 | -0.166 |  |
| nor3_2 | A | rise | 4.62 | 3.01 | 2.33 | 5.86 | 3 | 0.0258 | 0.176 | 16 | -0.356 | stack |
| nor3_2 | B | rise | 4.69 | 3.03 | 2.33 | 5.25 | 3 | 0.15 | 0.0235 | 10 | -0.0126 | stack |
| nor3_2 | C | rise | 4.84 | 3.11 | 2.33 | 3.68 | 3 | 0.21 | 0.128 | 16 | 0.251 | stack |
| a21oi_1 | A1 | fall | 2.53 | 1.24 | 2 | 1.29 | 2.33 | 0.545 | 0.349 | 16 | -0.691 | stack |
| a21oi_1 | A2 | fall | 2.27 | 1.15 | 2 | 1.42 | 2.33 | 0.713 | 0.494 | 16 | -0.978 | stack |
| a21oi_1 | B1 | fall | 2.54 | 1.03 | 1.67 | 0.857 | 2.33 | 0.0677 | 0.0154 | 16 | 0.0322 |  |
| a21oi_1 | A1 | rise | 2.53 | 2.11 | 2 | 3.16 | 2.33 | 0.0365 | 0.186 | 16 | -0.376 | stack |
| a21oi_1 | A2 | rise | 2.27 | 1.96 | 2 | 3.95 | 2.33 | 0.0524 | 0.306 | 16 | -0.616 | stack |
| a21oi_1 | B1 | rise | 2.54 | 2.14 | 1.67 | 3.19 | 2.33 | 0.171 | 0.0552 | 16 | 0.107 | stack |
| o21ai_2 | A1 | fall | 5.03 | 1.2 | 2 | 1.58 | 2.67 | 0.742 | 0.444 | 16 | -0.877 | stack |
| o21ai_2 | A2 | fall | 4.57 | 1.16 | 2 | 1.38 | 2.67 | 0.481 | 0.25 | 16 | -0.493 | stack |
| o21ai_2 | B1 | fall | 4.78 | 1.23 | 1.33 | 1.15 | 2.67 | 0.442 | 0.278 | 16 | -0.551 | stack |
| o21ai_2 | A1 | rise | 5.03 | 2.09 | 2 | 3.99 | 2.67 | 0.257 | 0.435 | 16 | -0.868 | stack |
| o21ai_2 | A2 | rise | 4.57 | 1.91 | 2 | 3.27 | 2.67 | 0.0174 | 0.0885 | 16 | -0.178 | stack |
| o21ai_2 | B1 | rise | 4.78 | 1.02 | 1.33 | 1.06 | 2.67 | 0.194 | 0.0942 | 16 | 0.186 |  |
| mux2i_1 | A0 | fall | 2.42 | 1.25 | 2 | 1.31 | 4 | 0.492 | 0.302 | 16 | -0.598 |  |
| mux2i_1 | A1 | fall | 2.6 | 1.31 | 2 | 1.4 | 4 | 0.71 | 0.446 | 16 | -0.883 | stack |
| mux2i_1 | S | fall | 4.73 | 1.21 | 2 | 4.83 | 4 | 0.0148 | 0.234 | 16 | -0.499 | stack |
| mux2i_1 | A0 | rise | 2.42 | 2.03 | 2 | 3.47 | 4 | 0.214 | 0.0719 | 16 | 0.138 | stack |
| mux2i_1 | A1 | rise | 2.6 | 2.12 | 2 | 3.57 | 4 | 0.174 | 0.0489 | 16 | 0.093 |  |
| mux2i_1 | S | rise | 4.73 | 3.9 | 2 | 5.18 | 4 | 1.12 | 1.38 | 16 | -2.75 | stack |
| xnor2_1 | A | fall | 4.43 | 1.1 | 4 | 5.19 | 4 | 0.371 | 0.371 | 16 | -0.767 | stack |
| xnor2_1 | B | fall | 4.66 | 1.16 | 4 | 5.38 | 4 | 0.161 | 0.263 | 16 | 0.487 | stack |
| xnor2_1 | A | rise | 4.43 | 3.46 | 4 | 3.99 | 4 | 0.266 | 0.286 | 16 | -0.57 | stack |
| xnor2_1 | B | rise | 4.66 | 3.61 | 4 | 3.49 | 4 | 0.11 | 0.092 | 16 | -0.184 | stack |
| a211oi_1 | A1 | fall | 2.59 | 1.27 | 2.67 | 1.51 | 3.33 | 1.16 | 0.874 | 16 | -1.73 | stack |
| a211oi_1 | A2 | fall | 2.31 | 1.17 | 2.67 | 1.61 | 3.33 | 1.17 | 1.01 | 16 | -2 | stack |
| a211oi_1 | B1 | fall | 2.61 | 1.05 | 2.33 | 1.09 | 3.33 | 0.543 | 0.333 | 16 | -0.661 |  |
| a211oi_1 | C1 | fall | 2.54 | 1.03 | 2.33 | 0.986 | 3.33 | 0.155 | 0.117 | 16 | -0.234 |  |
| a211oi_1 | A1 | rise | 2.59 | 3.2 | 2.67 | 6.54 | 3.33 | 0.1 | 0.0956 | 16 | -0.197 | stack |
| a211oi_1 | A2 | rise | 2.31 | 2.95 | 2.67 | 7.87 | 3.33 | 0.0274 | 0.224 | 16 | -0.453 | stack |
| a211oi_1 | B1 | rise | 2.61 | 3.28 | 2.33 | 7.24 | 3.33 | 0.114 | 0.0456 | 16 | -0.0944 | stack |
| a211oi_1 | C1 | rise | 2.54 | 3.19 | 2.33 | 5.91 | 3.33 | 0.183 | 0.0851 | 16 | 0.167 | stack |

**Held-out worst error: 1.38%** (mux2i_1 pin S rise, f=16); bound 5%. Pins over the bound: 0.

Per cell, averaged over pins and edges:

| cell | g | g_textbook | p | p_textbook | g_fall | g_rise | g / textbook | p / textbook |
|---|---|---|---|---|---|---|---|---|
| inv_1 | 1 | 1 | 0.851 | 1 | 1 | 1 | 1 | 0.851 |
| inv_4 | 1.02 | 1 | 0.804 | 1 | 1.02 | 1.03 | 1.02 | 0.804 |
| nand2_8 | 1.15 | 1.33 | 1.22 | 2 | 1.28 | 1.02 | 0.863 | 0.611 |
| nand4_1 | 1.3 | 2 | 2.17 | 4 | 1.55 | 1.05 | 0.65 | 0.542 |
| nor3_2 | 2.03 | 2.33 | 2.94 | 3 | 1.02 | 3.05 | 0.872 | 0.982 |
| a21oi_1 | 1.61 | 1.89 | 2.31 | 2.33 | 1.14 | 2.07 | 0.85 | 0.991 |
| o21ai_2 | 1.43 | 1.78 | 2.07 | 2.67 | 1.2 | 1.67 | 0.807 | 0.778 |
| mux2i_1 | 1.97 | 2 | 3.29 | 4 | 1.26 | 2.68 | 0.984 | 0.823 |
| xnor2_1 | 2.33 | 4 | 4.51 | 4 | 1.13 | 3.53 | 0.583 | 1.13 |
| a211oi_1 | 2.14 | 2.5 | 4.1 | 3.33 | 1.13 | 3.16 | 0.857 | 1.23 |

### Textbook values: how derived

Sutherland, Sproull and Harris, unit inverter with a 2:1 pull-up (input capacitance 3). NAND n: (n+2)/3, p = n; NOR n: (2n+1)/3, p = n; 2:1 inverting mux: g = 2, p = 4; XOR/XNOR2: g = 4, p = 4 (sky130's xnor2 is not that circuit, so its comparison is loose). AOI/OAI: each transistor sized so every pull-down path equals a unit NMOS (width 1 per series device, x depth) and every pull-up path a unit PMOS (width 2, x depth); g = the pin's gate width / 3, p = the drain width on the output / 3:

- a21oi: pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4): A1 g=2, A2 g=2, B1 g=1.67, p=2.33.
- o21ai: pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2): A1 g=2, A2 g=2, B1 g=1.33, p=2.67.
- a211oi: pull-down A1-A2 series (2,2) || B1 || C1 (1 each); pull-up (A1||A2)-B1-C1 series (6 each): A1 g=2.67, A2 g=2.67, B1 g=2.33, C1 g=2.33, p=3.33.

## Series stacks: input ordering

Stacks found from the netlist (transistors of one type joined through internal diffusion nets); the edge a stack pulls (NMOS: output fall, PMOS: rise); the delay spread across its pins at f = 4 ((slowest - fastest) / fastest) against the worst fit or held-out error of those pins. Flagged when the spread exceeds it: then the input order is a design lever the model resolves. `rail end` = pins whose transistor sits on the stack's rail (VGND for NMOS, VPWR for PMOS); `fast pin` = the fastest at f = 4 (f per pin's own Cin, as logical effort compares them).

| cell | stack | edge | pins | rail end | delay ps at f=4 | spread % | model err % | flagged | fast pin | same fast pin at every training f |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_8 | NMOS | fall | A B | B | A:388.1 B:391.4 | 0.852 | 1.46 | False | A | False |
| nand4_1 | NMOS | fall | A B C D | D | A:511.5 B:540.6 C:535.3 D:516.4 | 5.68 | 0.773 | True | A | False |
| nor3_2 | PMOS | rise | A B C | A | A:1501.0 B:1457.6 C:1352.7 | 11 | 0.21 | True | C | True |
| a21oi_1 | PMOS | rise | A1 A2 B1 | A1 A2 | A1:972.6 A2:990.4 B1:986.2 | 1.83 | 0.306 | True | A1 | False |
| a21oi_1 | NMOS | fall | A1 A2 | A2 | A1:386.1 A2:370.2 | 4.29 | 0.713 | True | A2 | False |
| o21ai_2 | PMOS | rise | A1 A2 | A1 | A1:1037.0 A2:914.8 | 13.4 | 0.435 | True | A2 | True |
| o21ai_2 | NMOS | fall | A1 A2 B1 | A1 A2 | A1:393.4 A2:369.9 B1:374.2 | 6.37 | 0.742 | True | A2 | False |
| mux2i_1 | NMOS | fall | A1 S | S | A1:408.5 S:594.0 | 45.4 | 0.71 | True | A1 | True |
| mux2i_1 | PMOS | rise | A0 S | S | A0:971.1 S:1748.8 | 80.1 | 1.38 | True | A0 | True |
| xnor2_1 | PMOS | rise | A B | A | A:1495.5 B:1505.8 | 0.689 | 0.286 | True | A | False |
| xnor2_1 | NMOS | fall | A B | A B | A:591.3 B:614.6 | 3.95 | 0.371 | True | A | True |
| a211oi_1 | PMOS | rise | A1 A2 B1 C1 | A1 A2 | A1:1624.3 A2:1650.7 B1:1707.5 C1:1564.9 | 9.12 | 0.224 | True | C1 | True |
| a211oi_1 | NMOS | fall | A1 A2 | A2 | A1:407.8 A2:388.5 | 4.97 | 1.17 | True | A2 | True |

## The model file played back

`effort_model.json` (here, and under build/effort/; cell, pin, output edge, side state, Cin, g, p, tau, training range in f and in farads, fit and held-out worst errors). Read back and predicted d = tau (p + g f) at f in {1.5, 9, 14} against direct ngspice runs: worst |error| **2.49%** (a211oi_1 A1 fall, f=1.5). Per cell: inv_1 0.11%, inv_4 1.00%, nand2_8 1.41%, nand4_1 2.00%, nor3_2 0.97%, a21oi_1 2.34%, o21ai_2 0.66%, mux2i_1 2.40%, xnor2_1 0.38%, a211oi_1 2.49%.

## Run

| cell | pins | m per pin | ngspice s | wall s |
|---|---|---|---|---|
| inv_1 | A | 1 | 1.7 | 2.0 |
| inv_4 | A | 4 | 5.8 | 6.1 |
| nand2_8 | A B | 8 8 | 44.3 | 44.8 |
| nand4_1 | A B C D | 2 2 2 1 | 17.1 | 17.6 |
| nor3_2 | A B C | 2 2 3 | 30.4 | 30.7 |
| a21oi_1 | A1 A2 B1 | 2 1 2 | 18.2 | 18.4 |
| o21ai_2 | A1 A2 B1 | 3 2 2 | 31.0 | 31.3 |
| mux2i_1 | A0 A1 S | 2 2 2 | 42.5 | 42.8 |
| xnor2_1 | A B | 2 2 | 23.8 | 24.1 |
| a211oi_1 | A1 A2 B1 C1 | 2 1 2 2 | 52.4 | 52.8 |

Total wall time 371 s (cells in parallel, plus the inverter's fanout and ramp runs and the playback).
